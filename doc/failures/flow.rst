.. ----------------------------------------------------------------------------
.. flow.rst   failures met in the logic's OpenROAD flow
.. ----------------------------------------------------------------------------

=====================
Logic flow failures
=====================

1. Corner slack asked of report_worst_slack
===========================================

The first final-report hook called ``report_worst_slack -corner slow``, which this OpenROAD
does not take (STA-0562), so the final step stopped after the stock report had been written.
The hook now calls ``worst_slack -max -corner`` and ``worst_slack -min -corner`` for each
corner and writes the numbers itself.

2. Stale report after a failed step
===================================

After that failure, a second ``make finish`` in the same work folder ran only the GDS merge.
The failed step had left its log behind, so make took the final report as built, and the
corner report still held the error text. The bench now deletes the work folder before every
run, so no file of an earlier run can be read as a result.

3. Figure names with the bench prefix
=====================================

The first bench printed ``flow.setup_slack_slow_ns = ...``, and signoff found none of its
figures, because it adds the bench name itself. The bench now prints the bare names
(``setup_slack_slow_ns = ...``).

4. Hold slack at the repair margin
==================================

The first routed run (40% core utilisation, hold margin 0.05 ns) ended with 0.049 ns of hold
slack at fast, positive but just under the margin that repair aims at. The margin was raised
to 0.10 ns and the utilisation to 50%, which gave 0.113 ns at fast and a core a fifth smaller,
so a small change of the logic does not put hold at zero.
