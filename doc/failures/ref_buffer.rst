.. ----------------------------------------------------------------------------
.. ref_buffer.rst   design failures of the reference buffer
.. ----------------------------------------------------------------------------

============================
ref_buffer design failures
============================

Each entry names the run that showed the failure, its cause and the change
that was made. The runs are transients of the ref_buffer block testbench,
with ref_in at 250 MHz behind a kit buffer, ref_dly from dll_delay at vdll
0.6 V and 30 fF on ref and refb.

1. Crossing skew of ref and refb
================================

With a 1 um / 2 um transmission gate and a 1 um / 2 um inverter in the refb
path, ref rose 16 ps before refb fell and fell 10 ps before refb rose at the
typical corner. Halving the gate turned the skew to 42 ps and 60 ps the other
way, because the gate then charges the output inverter slowly. The gate was
set to 1.5 um / 3 um with 6 um / 12 um output inverters. The first refb
inverter sets the sampling edge through its PMOS and the other edge through
its NMOS, so the two widths were trimmed one at a time (4.8 um and 2.1 um).
The skews are now within 2 ps at the typical and fast corners and within
5 ps at the slow corner.

2. Slow falling edge of ref
===========================

The falling edge of ref (20 to 80%) took 53 ps at the typical corner while
the other edges took 30 to 44 ps. Node x is pulled up through two series
PMOS, and the transmission gate passes its slow edge on to the ref inverter.
Both PMOS were widened to twice the N1 width (9 um), which brought that edge
to 44 ps.

3. Skew moved by the dll_delay output stage
===========================================

When the three-inverter output chain of dll_delay was replaced by one
inverter, ref_dly fell more slowly and the falling-edge skew at the slow
corner went from -8.5 ps to -10.6 ps. The NMOS of the first refb inverter was
retrimmed from 1.95 um to 2.1 um.

4. Edges above 50 ps at the slow corner
=======================================

At the slow corner the edges of ref take 54 ps (rising) and 66 ps (falling)
from 20 to 80%, against about 30 to 50 ps. Scaling every device of the cell
by 4/3 gained only 4 ps on each edge and raised the falling-edge skew to
-7.8 ps, because node x and the 50 ps ref_in edge set most of the time. The
scaling was not kept, and the slow-corner edges stay open.
