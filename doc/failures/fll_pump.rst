.. ----------------------------------------------------------------------------
.. fll_pump.rst   design failures of the FLL pump and its testbench
.. ----------------------------------------------------------------------------

==========================
fll_pump design failures
==========================

1. Dead zone too wide with two delay gates
==========================================

The first cut delayed each exclusive pulse through two sg13g2_dlygate4sd1_1
cells (about 240 ps) before the NAND that gates it with its own delayed copy.
The fll_pump testbench at tt gave no charge for up pulses up to 403 ps wide and
0.2 pC at 453 ps, so the dead zone was about 400 ps instead of 250 ps. The NAND,
the switch driver and the switch itself need about 90 ps of gated pulse before
the switch conducts, and the exclusion gate shortens the pulse by about 30 ps.
One delay gate is used now, and the same testbench gives no charge at 277 ps
and 38 fC at 302 ps.

2. Zero-width pulse in the testbench
====================================

The first point of the width sweep gave 1.35 pC for a pulse of zero width.
ngspice takes a PULSE width of zero as the whole run, so the pump was driven
for the full transient. The sweep now starts at 1 ps.
