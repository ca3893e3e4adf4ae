=====================================================
sspd.rst   design failures of the sampler pair and pumps
=====================================================

Each entry names the run that showed the failure, its cause and the change
that was made. All runs are transients at the typical corner (tt, 1.2 V,
27 C) of the sspd block testbench, with an 8 GHz tank sine of 0.8 V a side
and ref edges of 50 ps behind 100 Ohm.

1. Held common mode pulled down by the sampling switch
======================================================

The held voltages of both samplers fell about 0.16 V below the sampler
common mode at every sampling edge. The channel charge of the 12 um sampling
switch was dumped onto the 60 fF hold capacitor. A half-size dummy switch,
driven by the complementary clock, was added on every hold node. The held
common mode now sits about 0.05 V below vcm, and the two clocks still see the
same load.

2. Detector gain half of the design value
=========================================

The first phase sweep gave a pump A gain of about 7.5 uA/rad against
15 uA/rad. Two causes were found. The held slope was 0.16 V/rad while the
tracked slope was 0.22 V/rad, because the switch turns off over a finite part
of the gate edge and averages the 8 GHz signal. The pump mirrors (L 0.5 um)
were still settling from the tracking phase when the pulse began, with a time
constant of about 0.35 ns, so part of the pulse carried the wrong current.
The coupling capacitor was raised from 31 fF to 43 fF (held slope
0.27 V/rad), the input pair was widened from 6 um to 12 um and the mirror
length was cut to 0.3 um. The gain reached 14.7 uA/rad, and 15.1 uA/rad after
the change in section 5.

3. Pulse A ended late after ref_in falling
==========================================

With the enable taken into a three-input NAND, pulse A ended 87 ps after the
ref_in falling edge, which left 0.11 ns before the sampler A switch reopens at
the shortest DLL delay of 0.2 ns. The enable was moved into an AND gate on the
ref side and ref_in was put on the input of a two-input NAND next to its
output. The end delay is now 73 ps, and the guard at the 0.2 ns delay is
0.127 ns (0.102 ns at the slow corner). The 0.15 ns guard is met only when ref
falls at least 0.223 ns after ref_in at the typical corner, so this remains
open.

4. Pulse B ran into the next sampling phase at the slow corner
==============================================================

At the slow corner (ss, 1.14 V, 125 C) the three delay cells stretched pulse B
from 1.04 ns to 1.49 ns. At 50% and 55% input duty with a 0.6 ns DLL delay it
ended 0.14 ns and 0.20 ns after the next ref rising edge, so pump B saw the
tracking sampler. Pulse B is now formed by a three-input NOR that also takes
ref_in, so the ref_in rising edge ends it whenever the delay cells are slow.

5. Pulse start guards short at the fast corner
==============================================

At the fast corner (ff, 1.26 V, -40 C) both pulses started 0.135 ns to
0.14 ns after their sampling edges, short of the 0.15 ns guard. A buffer was
added after the enable gate of pulse A, and pulse B gained an inverter stage
in the NOR form above. The coupling capacitor was raised from 43 fF to 46 fF
to win back the 3% of pump A gain that the shorter pulse lost.

6. Detector gain spread over the corners
========================================

With an ideal 50 uA into ib_sspd, pump A gave 10.2 uA/rad at the slow corner,
15.1 uA/rad at the typical corner and 17.4 uA/rad at the fast corner, which
is -33% and +15% against a loop budget of 23% in root sum of squares. The
split between pump transconductance and held slope was not measured. The
constant-gm bias is meant to hold the transconductance, but the block has not
been run with the bias cell, so this remains open.

7. Testbench control script
===========================

Three faults of the testbench itself gave wrong results before they were
found. An alterparam given an indexed vector kept its old value, so every
phase point returned the same current, and the value is now copied to a
scalar first. Vectors created after a transient disappeared when the next
transient opened a new plot, so results are written by index into vectors
made before the first run. An alter placed before a reset was undone by the
reset, so the enables must be altered after it.
