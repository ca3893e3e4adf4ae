.. ----------------------------------------------------------------------------
.. logic.rst   design failures of the control logic
.. ----------------------------------------------------------------------------

======================
Logic design failures
======================

1. Design
=========

The logic was run in Icarus around the real-number model by ``benches/logic/logic_bench.py``
with the hand-written nominal parameter file ``tests/cases/model_typical.params`` and its
variants (dead zone 450 ps and 200 ps, temp_c -40 C). Every figure below comes from the model,
not from transistors, and from a hand run of that bench at the typical corner.

2. Time-out blocked by a pinned comparator
==========================================

In the first runs a comparator stayed tripped in ACQUIRE after the two band corrections had
been used. The comparator branch came ahead of the time-out in the sequencer, so the time-out
was never taken and the sequencer stayed in ACQUIRE for good. The time-out is now tested
before the comparators.

3. Second band step on the same excursion
=========================================

After a correction step in ACQUIRE the comparator output still showed the old vctrl, because
it sits behind its RC (200 ns in the model) and the FLL needs time to move vctrl on the new
band. The restarted hold counter saw the comparator still tripped and stepped the band a
second time 12 cycles after the first, two bands away from 8.0 GHz. The comparators are now
ignored for 63 cycles (504 ns) after a correction step.

4. A search again after a time-out
==================================

A first time-out of ACQUIRE first sent the sequencer back to SEARCH. The search presets vctrl
and leaves the FLL an arbitrary fb phase again, so the progress of the FLL was lost and the
next acquisition often timed out as well. A time-out without a pinned comparator means that the
FLL was still settling, since a band it cannot reach is caught by the comparators. A first
time-out now restarts ACQUIRE from the vctrl reached. In a hand run of the logic bench with its
lock and relock bounds widened to 1250 and 1000 cycles, every case then locked, the slowest at
cycle 771 (6.2 us) of a cold start.

5. Acquisition longer than the ACQUIRE time-out
===============================================

This failure is open. Three cases of the logic bench miss their bounds because the FLL in the
model does not come to rest and then stay quiet for 180 reference cycles within the 188-cycle
(1.5 us) time-out of ACQUIRE.

In dead_zone_60mhz (dead zone 450 ps, the oscillator set 60 MHz high as ACQUIRE starts) the
FLL pulls the 60 MHz in about 12 cycles, overshoots to -12.8 MHz and comes to rest inside the
dead zone with -9.5 MHz left and vctrl at 0.296 V, below comp_lo (0.3 V). The comparator steps
the band down once, which moves 8.0 GHz from 0.33 V to about 0.73 V on the new band, as
intended. The FLL then overshoots to +20 MHz and comes to rest at -1.6 MHz 140 cycles after the
step, so its quiet count needs 42 cycles beyond the restarted time-out. ACQUIRE starts again and
lock follows at cycle 771 (6.2 us), against the 625-cycle (5 us) bound. No handover started with
more than 10 MHz of error in any run.

The cold start passes only because the model starts with fb aligned to the reference, so that
fll_active is low from the first cycle of ACQUIRE. In cold_start_phase fb starts 2 ns away
from the reference, the first ACQUIRE times out and lock follows at cycle 632, 7 cycles past
the bound. In forced_loss (kicks of 10 oscillator cycles, fb 1.25 ns off) the relocks take
253, 599 and 383 cycles, and the last misses its 375-cycle bound.

The FLL's settling time (about 50 to 140 cycles in these runs, with fll_current 1 mA) and the
quiet time (90 cycles) together exceed the time-out. The fix belongs to the loop, either an FLL
current and filter that settle without overshoot within about 100 cycles, or a longer ACQUIRE
budget in the plan. The logic keeps the planned 180 quiet reference cycles and the 1.5 us
time-out.
