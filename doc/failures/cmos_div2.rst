.. ----------------------------------------------------------------------------
.. cmos_div2.rst   design failures of the CMOS divide-by-2
.. ----------------------------------------------------------------------------

===========================
cmos_div2 design failures
===========================

1. Delay taken on the wrong output edge
=======================================

The first cmos_div2 testbench gave 2.25 ns from an input rising edge to the
output falling edge. It counted output edges from the start of the run, and
the edge it named belonged to the next input cycle, one input period later.
The measurement now pairs the sixth input rising edge with the third output
falling edge and gives 246 ps. The divider itself needed no change.
