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

3. Error set at the fb source
=============================

The first flag runs at the slow corner set the phase error at the pulse
source of fb. The kit driver that stands in for the divider's output adds
about 140 ps there, so a set error of 1200 ps gave exclusive pulses of
1253 ps with fb lagging and 974 ps with fb leading, and phase_far stayed low
for fb leading by a set 1200 ps. The testbench now measures the driver delay
in a first run and sets every error at the PFD pins.

4. Threshold bisection lost between runs
========================================

ngspice keeps a vector in the plot of the run that made it. The bracket of
the threshold bisection was held in vectors, so it was lost after the first
transient and every threshold printed the bracket's centre. The bracket and
every value carried from one run to the next are now control variables.

5. fll_active against the pump's dead zone
==========================================

The first flag gate took the pump gates' own nets. The fll_pump testbench
gave fll_active thresholds of 365 ps (fb lagging) and 355 ps (fb leading) at
tt, while the pump's first 10 fC came at 360 ps and 416 ps. The sink switch
delivers its charge later than the source switch, so with fb leading just
inside the sink's dead zone fll_active stayed high while the pump gave almost
no charge, and the FLL could rest there without ACQUIRE ending. The added
gate load had also widened the dead zone, from 313 ps to 360 ps with fb
lagging at tt. The flag gate now has its own copy of the exclusive gates and
delays, so the pump's nets keep their load, and its dn side passes one more
kit buffer. fll_active then sits 14 to 28 ps beyond the dead zone on each side
at tt and slow, and 5 to 9 ps beyond it at fast.

6. phase_far moved by the pump's switching
==========================================

The ramp of the phase_far delay first took its sink current straight from the
ib_fll diode. Each time the pump's sink switch closed, the gate-drain
capacitance of the 20 sink units kicked ib_fll, the ramp ran faster and
phase_far tripped at 1023 ps with fb leading against 1155 ps with fb lagging
at tt (850 ps and 1013 ps at fast). With the pump off, as in lock, the kicks
are absent and the threshold would have moved. The ramp's mirror gate now sits
behind 100 kOhm and 0.5 pF, and phase_far is measured with the pump off.

7. Pump current at the lowest bias
==================================

The pump mirrors took 20 units of ib_fll, so the pump fell from 1.0 mA at
50 uA to 0.65 mA at the bias cell's 32.3 uA at ss, 1.14 V, -40 C. The FLL's
acquisition sets the upper bound. The logic's failure notes give the fastest
worst-case lock on the model at 2 mA and a time-out of ACQUIRE above 2.5 mA,
and the model's fit of the 20-unit pump at tt was 1.5 mA. A first cut of 31
units would have given about 2.7 mA at slow. Both mirrors now take 27 units,
which would scale that fit to about 2.0 mA at tt, 2.3 mA at slow and 1.3 mA at
the lowest bias if the charge followed the current. The switches keep their
40 um and 20 um.

With its bias from the bias cell, the fll_pump testbench gives 726 fC and
722 fC a cycle for a 1200 ps error (fb lagging and leading) at tt, against
705 fC and 699 fC from 20 units, and 607 fC and 660 fC at ss, 1.14 V, -40 C,
against 618 fC and 678 fC from 31 units. The charge follows the current only
weakly, because 1 mA through R1 of the loop filter (2 kOhm in this testbench)
would lift vcp by 2 V, so vcp meets the pump's headroom within each pulse. The
FLL's gain is therefore set by the filter and the supply more than by the
mirror, and a fit of the model to this testbench will not reach 2 mA. With
27 units the dead zone and fll_active thresholds at tt and fast are those of
entry 5 to within the 2.3 ps step of the bisection, while slow has not been
rerun.

8. phase_far at the lowest bias
===============================

The ramp current follows the bias, so the phase_far threshold grows as the
bias falls. With a 54 fF ramp capacitor the testbench gave 1043 ps and
1074 ps at tt, 1186 ps and 1155 ps at slow and 911 ps and 921 ps at fast (fb
lagging and leading, pump off). The capacitor was cut to 47 fF, which gives
952 ps and 982 ps at tt, 1175 ps and 1064 ps at slow and 830 ps and 840 ps at
fast. At ss, 1.14 V, -40 C the threshold is still 1724 ps and 1734 ps, above
the 1.5 ns aimed at, and this case stays open. A threshold that holds there
needs a delay that does not follow the bias current.
