.. ----------------------------------------------------------------------------
.. cml_div16.rst   design failures of the CML divide-by-16
.. ----------------------------------------------------------------------------

cml_div16 design failures
=========================

1. Switched tails in the later stages
-------------------------------------

A four-stage prototype was simulated at tt with an 8.8 GHz input. Stages 2 to 4
had npn13G2 latches whose two NMOS tails were the clock switches, driven
pseudo-differentially from the previous stage through 100 fF with a gate bias of
0.71 V. Stage 2 gave 17 mV of swing with 2 um tails and toggled erratically with
8 um tails. The previous stage swings only 0.25 V, so the tail gates moved by
about 0.12 V around a bias 0.2 V above threshold and both tails conducted in both
clock phases. Every stage now has a differential NMOS clock pair over its own
mirrored tail, which steers fully on 70 mV.

2. NMOS latches in stages 2 to 4
--------------------------------

The same prototype was simulated with sg13_lv_nmos track and hold pairs (4 um,
0.2 mA a side, 1 kOhm loads) over a clock pair and tail. Master and slave outputs
decayed to the balanced point within 1 ns and stayed there. At this current
density the NMOS hold loop gain is about 1.3, too little to regenerate within a
half clock period. The track and hold pairs were changed to npn13G2, whose loop
gain exceeds 5 at 0.25 V swing.

3. Later stages faster than their clock
---------------------------------------

A single stage of npn13G2 latches at 0.66 mA with 500 Ohm loads was simulated at
tt with an ideal 4.4 GHz sine clock. It divided only with 0.25 V or more a side
and otherwise ran at 7 to 18 GHz. Its free-running frequency lay far above the
input, so the slow crossings of a sine clock left both latches transparent too
long. The stages were scaled down to 150 uA with 2 kOhm (stage 2), 75 uA with
4 kOhm (stage 3) and 50 uA with 6 kOhm (stage 4). Stage 2 then divides
3.6 to 4.4 GHz with 70 mV of clock.

4. Stage 4 at the fast-hot crossing
-----------------------------------

The block testbench at mos_ff, 1.14 V and 125 C gave a ratio of 14.2 and 60%
duty at 7.2 GHz, while 8.0 and 8.8 GHz were correct. Stage 4 was at fault. Its
clock came through 50 fF into a 20 kOhm bias resistor, a 1 ns time constant, so
the 900 MHz clock drooped within each half period and both latches became
transparent near its end. A 100 fF dummy capacitor to ground on s4n also loaded
that side four times more than the converter loaded s4p. Raising stage 4 to
100 uA with 3 kOhm made the fault worse. Stages 3 and 4 now couple through
100 fF into 100 kOhm (10 ns), and s4n drives a replica of the self-biased
inverter in place of the dummy capacitor.

5. Delay search window in the testbench
---------------------------------------

At mos_ss, 1.14 V and -40 C the testbench printed a negative delay. The
converter delay there exceeds 0.5 ns, so the search for the s4 crossing behind
the out edge started after the causing crossing. Each search window now opens
seven eighths of a period of that node before the later edge.

6. Stage 2 at half the tank amplitude
-------------------------------------

The block testbench was run with 0.3 V a side, half the lowest tank amplitude.
At 7.2 GHz it gave a ratio of 8.0 at mos_ff, 1.14 V and 125 C, and 9.7 at
mos_ss, 1.14 V and -40 C. Stage 2 failed in both. In the fast-hot case the
0.25 V swing of stage 1 was too weak a clock for the fast stage 2 latches. In
the slow-cold case the stage 2 emitters sat at 0.21 V and the tail node at
0.15 V, so the clock pair had 60 mV across it and steered poorly. The stage 1
loads were raised from 400 to 500 Ohm (0.3 V swing), and the clock bias was
lowered from 0.2 to 0.15 V above vbt (R1 from 4 to 3 kOhm). Both cases then
divide by 16.

7. Drift after a preset
-----------------------

A run at tt and 8.0 GHz started from an .ic preset of the latch outputs alone
showed the out period at 2.03 ns instead of 2.00 ns for 20 ns. The coupling
capacitors into stages 2 to 4 charge to the preset's 0.24 V differential during
the operating point, and this offset decays with 2 ns and 10 ns time constants.
The preset must also set the clock nodes (ck2p to ck4n) to the bias plus or
minus half the previous stage's swing. With that, the period settles to
2.000 ns within 5 ns.

8. Stage 4 held at the slow-cold crossing
-----------------------------------------

To start the FLL from a small phase error, stage 4 was first held through a
4 um NMOS in each latch that took its 50 uA tail (m4p and s4n low), released on
a reference edge with the CMOS divider. The block testbench's eight releases,
one tank period apart, gave fb's first edge 257 ps early to 580 ps late at tt
and 479 ps early to 373 ps late at fast, but at mos_ss, 1.14 V and -40 C it
came 3.4 to 5.2 ns late and fb's next periods were 28 to 31 tank periods. The
converter's input is AC-coupled to s4p and self-biased through 100 kOhm, so it
drifts to its trip point during the 8 ns hold and sits there once stage 4
toggles again. At tt the first fb period after a release was already 31.6 to
31.8 tank periods, and 31.3 to 31.6 at slow. Stage 4 keeps running now, and
only the CMOS divider and the PFD are held (model failure notes, section 13).

The first runs of the testbench's release section printed no delay. The
measures searched from ``td=held``, a vector name where ngspice takes a number,
and the tank frequency was set with ``let`` before the transient, so it lived
on the earlier plot. The search now starts at ``$&held`` and the frequency is
set again after the transient.
