.. ----------------------------------------------------------------------------
.. sspd_bench.rst   failures met by the closed sampler-pair bench
.. ----------------------------------------------------------------------------

===========================
sspd bench failures
===========================

The sspd bench closes sampler A, pump A and the loop filter, and sampler B,
pump B and the SSDLL delay, on the oscillator fitted at the corner (frequency,
gain and swing from the loaded transistor oscillator, behavioural in the
closed deck). ref_in comes through 50 Ohm with 50 ps edges, the bias comes
from the bias cell, and ss_en and dll_en are high. Pulse A's width servo is
settled on a still tank in the same deck, and the oscillator's pulling is
measured once a sample. Open runs of the deck with vcp and vdll held find
the lock values of vctrl and vdll at 45, 50 and 55% input duty, and one
closed run of 16 reference cycles starts from them at the duty whose open
run injects the largest phase into the tank (section 5). The PFD, FLL pump
and clock divider that also load ref_in, and the varactor and window
comparators on vctrl, are left out of the deck.

Sections 1 to 4 were met on the schematic with the earlier form of the
bench, which made three closed runs of 40 reference cycles, one a duty.
Sections 5 to 8 were met on Magic's extraction of sspd with mismatch.

1. SSDLL edge far outside 5 ps
==============================

In the typical hand run of the bench of commit 10ff476 on the cells of
commit e6cbfa0 (no mismatch, fit of band 8 at 0.730 V, 352 MHz/V, 0.440 V a
side) the 50% point of the ref falling edge at
the sampler gates sits 17.7 ps (45% duty), 18.0 ps (50%) and 17.9 ps (55%)
after the falling zero crossing of the tank, against the specification's
5 ps. The SSDLL settles where pump B's charge is zero, which puts the instant
at which sampler B's switch opens near the crossing. The switch opens while
its gate is still a threshold above the sampler's 0.3 V common mode, and the
ref falling edge at the sspd pin takes 47 ps from 80% to 20%, so the gate
passes 0.75 V 9.3 ps and 0.9 V 20.3 ps before its 50% point. Sampler A shows
the same lead on the rising edge (the ref rising 50% point sits 12.6 ps after
the tank's rising crossing), which only moves the loop's lock phase.

The table below gives the edge at each corner for mismatch sample 2 (seed 2),
each from the oscillator fitted in that sample. The slow and fast closed runs
are hand runs of the bench with the header of the sign-off run and its fit.

.. table:: SSDLL edge, ref falling 50% point after the falling tank crossing

   ======  =========================  ==========  ==========  ==========  ==============================
   Corner  Fit (band, vctrl, gain)    45% duty    50% duty    55% duty    Run
   ======  =========================  ==========  ==========  ==========  ==============================
   tt      8, 0.754 V, 335 MHz/V      16.0 ps     16.3 ps     16.1 ps     sign-off run, commit 10ff476
   slow    12, 0.668 V, 432 MHz/V     25.4 ps     25.0 ps     (32.8 ps)   45%: hand run, commit 4363e34;
                                                                          50, 55%: sign-off run, cb0a254
   fast    4, 0.820 V, 223 MHz/V      10.0 ps     10.2 ps     10.0 ps     hand run, commit b54749e
   ======  =========================  ==========  ==========  ==========  ==============================

The slow 55% figure comes from a run that started 9 mV of vdll from pump B's
lock (section 2) and was still moving, so it is not a settled figure. Every
other run held its edge within 0.7 ps over its last 32 cycles.

In the typical hand run of section 3, on the cells with pump B's input pair
at 16.2 um and MN3B at 1.8 um, the edge is 13.7, 14.1 and 13.7 ps (45, 50
and 55% duty).

Not mended. The offset must be cancelled in sampler B or pump B (a faster
ref falling edge at the sampler gates, a dummy or threshold match, or an
offset current in pump B), as the design review's SSDLL finding asks. The
dll_edge row stays on the pending list.

2. Lock search of the SSDLL
===========================

The first cut of the lock search assumed that a higher vdll shortens the
delay and chose pump B's zero by that sign. The open runs at tt show the
falling edge moving later by 854 ps/V, so the search stopped. The stable
zero of pump B is now taken from the sign of the measured slope, and the
secant at each duty checks that pump B's charge falls as vdll rises.

At slow (sign-off run, mismatch sample 2) a single secant pair about the
first guess left vdll 13 mV (45% duty) and 9 mV (55%) from pump B's zero,
because both points of the pair lay on the flat part of pump B's curve. The
closed runs then walked from 38.8 and 36.3 ps toward the 25.0 ps that the 50%
run held from its start, and were still moving by 1.5 to 2.9 ps over the last
32 cycles. Two causes were found. The secant pair had both points on the
flat part of pump B's curve, so the search now takes up to four more secant
steps at each duty until pump B's charge is within 2% of the sweep's span of
zero, and fails the bench if it does not get there. The steps alone moved
vdll by 1.3 mV only, because the open runs measured the first reference
cycle after the operating point, in which dll_delay's falling edge comes
early. In the closed runs at slow the delay from ref_in falling to ref
falling was 547.9, 596.3 and 522.1 ps in the first cycle and 564.8, 601.1
and 536.9 ps from the second on (45, 50 and 55% duty), and pump B's charge
went from about zero to -12.3, -2.6 and -7.3 fC a cycle. The open runs now
last two reference cycles and take the second.

3. Reference spur set by the tank load step
===========================================

The control ripple at 250 MHz alone is a small spur. In sample 2 the worst
over the duties is -76.7 dBc at tt, -75.0 dBc at slow and -80.1 dBc at fast
(0.22, 0.21 and 0.22 mV, all at 45% duty). The spur is set instead by the
difference of the tank load between the two reference phases. Each closed
run records the current into both tank pins, and the load of each side in
each phase is taken over the last 32 reference cycles (those of the SSDLL
edge and its drift). The frequency deviation over those cycles is the
oscillator gain times the ripple plus the pulling of the tank times the load
of the present phase, each less its mean, and its 250 MHz component gives
the spur as a narrow-band sideband. The pulling is measured once a sample by
one run of the fitted oscillator with 20 fF added on each tank node.

The typical hand run of the bench of commit 5613f87 on the cells of commit
d452ca7 (no mismatch, run folder build/spur_tt, fit of band 8 at 0.730 V,
352 MHz/V, 0.440 V a side) gives the figures in the table below. Every
figure is from the schematic.

.. table:: Reference spur in the typical hand run

   ==========================  ==========  ==========  ==========
   Figure                      45% duty    50% duty    55% duty
   ==========================  ==========  ==========  ==========
   Ref duty at the sspd pin    54.7%       57.9%       64.1%
   Load, ref high / low        40.78 /     40.78 /     40.78 /
                               41.59 fF    41.59 fF    41.58 fF
   Load step, tankp / tankn    -0.806 /    -0.797 /    -0.790 /
                               -0.813 fF   -0.815 fF   -0.808 fF
   Control ripple              0.186 mV    0.185 mV    0.182 mV
   Ripple alone                -77.7 dBc   -77.7 dBc   -77.9 dBc
   Load step alone             -51.3 dBc   -51.5 dBc   -52.2 dBc
   Peak deviation              1.30 MHz    1.27 MHz    1.18 MHz
   ref_spur_dbc                -51.7 dBc   -51.9 dBc   -52.5 dBc
   SSDLL edge                  13.7 ps     14.1 ps     13.7 ps
   ==========================  ==========  ==========  ==========

The pulling is -2.677 MHz/fF a side. The tank sees 0.81 fF less a side while
ref is high, so the oscillator runs faster in that phase. The ripple lies
nearly in antiphase with the step and takes 0.4 dB off the spur. The worst,
-51.7 dBc at 45% duty, meets the specification's -42 dBc and its -45 dBc
stretch row in this run. The 55% run has the lowest spur because the SSDLL
widens the duty at the sspd pin to 64%, which weakens the square wave's
fundamental. The run took 21.4 minutes on two cores (31.4 core-minutes),
of which the closed runs took 4.6 to 5.1 minutes each.

The typical run of the open load bench (sspd load failures, section 2) found
1.21 fF with the tank pins driven, against 0.81 fF here on the closed
oscillator. The two runs differ in drive and in the duty at the sspd pin, and
the cell revision of the open run was not checked, so no cause is drawn from
the difference. The mismatch samples and the slow and fast corners of the
spur have not been run.

4. Run time over the budget
===========================

A sample takes 31 to 33 core-minutes against the 8 a sample that the CI
budget allows (120 core-minutes for 15 samples). The sign-off runs of sample
2 took 31.2 core-minutes at tt and 32.6 at slow (22 minutes on two cores),
of which the oscillator fit took 6.4, 8.7 and 11.6 minutes at tt, slow and
fast on two cores. The rest goes to pulse A's servo level (1.5 core-minutes),
the open runs (4) and the three closed runs of 40 reference cycles (4.4 to
6.2 minutes each, at the 5 ps step of the loop's fitted runs). Since the open
runs last two cycles they take about 2 core-minutes more. Fifteen samples
take about 500 core-minutes. The fit is
the loop bench's own oscillator search, and the closed runs are fixed by
their count of cycles and duties, so neither can be cut inside this bench.
Section 5 gives the bench as it was cut since.

5. Run time cut to one closed run
=================================

A sample took about 30 core-minutes against the 8 that the bench's line of
120 core-minutes gives to 15 samples (5 mismatch samples at 3 corners). The
three closed runs of 40 cycles took 13.7 of them in the typical run of the
table below, and the oscillator fit most of the rest.

The spur is set by the duty whose ref duty at the sspd pin lies nearest
50%, because the SSDLL widens ref (54.7, 57.9 and 64.1% at the pin for 45,
50 and 55% input, section 3) and a phase-to-phase difference has its
largest fundamental at half duty. The 45% input duty set the spur in every
earlier run. The kicks at the two ref edges add or cancel with the pin
duty, and in the run below the 50% duty injects 7 dB less than 45 and 55%,
so the order no longer follows the load step alone (section 6). The SSDLL
places the falling edge at pump B's zero whatever the duty, and at tt the
duty moves the edge by under 1.5 ps through vdll and the delay cell's edge
rate. The worst edge came at 50% duty at tt and fast and at 45% at slow in
section 1, and at 50% against 55% for the spur in the slow sample below,
where the edge at lock runs from 6.9 to 20.0 ps over the duties. The worst
duty of both rows therefore differs between corners and samples, so the
open runs are kept at every duty and only the closed run is cut to one.

The bench now runs as follows.

* Open runs, each two reference cycles with vcp and vdll held: a sweep of
  six tank lags at 50% duty (eight before), pump A's secant pair, which
  also takes vdll either side of its preset for the delay slope (the two
  slope runs are gone), and pump B's secant at each duty, every run of it
  recorded. Pump B's lock is placed on the line through the run nearest to
  zero charge and the nearest of the opposite sign, and the edge and the
  injected phase at lock are taken on the same line, so the closed run
  starts at B's zero and not at the nearest run.
* One closed run of 16 reference cycles at the duty whose open run injects
  the largest phase, from sampler A's lock lag, the lock vctrl and that
  vdll. Its edge is the mean over its last 6 falling edges, with the drift
  against the 6 before, and its spur is taken over its last 12 cycles.
* dll_edge is the largest of the open runs' edges at lock at every duty and
  the closed run's edge. ref_spur is the closed run's at its duty, and at
  each other duty the open run's injected phasor with the closed run's
  ripple added in magnitude, an upper bound, because the ripple's phase at
  that duty is not simulated.
* The oscillator fit is the loop bench's, with its oscillator runs held to
  the bench's count of runs at once (one in sign-off).

The table below gives mismatch sample 1 (seed 1) on the extracted sspd,
at tt before and after the cut and at slow after it. Each is a hand run on
branch sspd with the header and cell list that `signoff sim` hands the
bench, one ngspice run at a time, because `signoff sim` takes no single
sample. Before is the bench of commit b9a9a3c with the cell list split into
include files, because that bench reads only include lines (section 8), and
with the fit of its first attempt read from a file, so its pulling started
from rest. After is the bench of commit 8a5a1f7, fit included. The same ten
fit runs at tt took 7.56, 8.42 and 5.56 core-minutes in three attempts, as
the load of the machine varied, so the fit's cost is known to about 30%.

.. table:: Sample 1 on the extracted sspd, before and after the cut

   ============================  ======================  ======================  ======================
   Figure                        tt, before              tt, after               slow, after
   ============================  ======================  ======================  ======================
   Fit: band, vctrl              9, 0.5885 V             9, 0.5885 V             12, 0.7612 V
   Fit: gain, one-side swing     371.9 MHz/V, 0.423 V    371.9 MHz/V, 0.423 V    400.3 MHz/V, 0.371 V
   ref_spur_dbc                  -56.83 dBc, 45%,        -60.53 dBc, 55%,        -49.28 dBc, 55%,
                                 ripple and load step    open run and bound      closed run
   Closed run's spur             -56.83, -57.08, -57.82  -62.32 dBc at 45%       -49.28 dBc at 55%
   Open runs' injected phase     not made                -60.71, -67.96, -62.29  -63.67, -56.36, -49.96
   dll_edge_ps                   21.58 ps, 50%           18.13 ps, closed, 45%   19.99 ps, open, 50%
   Edge at lock, open runs       not made                16.74, 18.04, 16.88 ps  16.75, 19.99, 6.89 ps
   Load step, side figure        -0.443 fF, 45%          -0.475 fF, 45%          -0.372 fF, 55%
   Ripple alone, side figure     -78.15 dBc, 45%         -75.31 dBc, 45%         -70.95 dBc, 55%
   K_PD at 50% duty              23.13 uA/rad            22.32 uA/rad            12.86 uA/rad
   Lock vctrl                    0.5911 V                0.5911 V                0.7590 V
   Lock vdll                     0.6407, 0.5534, 0.6148  0.6377, 0.5510, 0.6120  0.6700, 0.5836, 0.6295
   Servo level                   0.5374 V, model deck    0.5453 V, this deck     0.5654 V, this deck
   Fit, core-minutes             7.56                    5.56                    8.36
   Servo and pulling             2.9                     1.10                    1.44
   Open runs                     5.55, 20 runs           4.81, 16 runs           5.37, 18 runs
   Closed runs                   13.66, 3 of 40 cycles   1.56, 1 of 16 cycles    2.57, 1 of 16 cycles
   Sample in all                 29.7                    13.03                   17.74
   ============================  ======================  ======================  ======================

Figures in dBc and ps without a unit are at 45, 50 and 55% duty, and vdll
is in volts at the same duties. The before open and closed minutes are the
bench's wall minutes at one run at a time. dll_edge misses its 5 ps in both
samples, and ref_spur meets -42 dBc and its -45 dBc stretch row at tt and
slow in this sample.

Not mended. A sample takes 13 to 18 core-minutes, about 230 for 15 samples
against 120. An open run costs about 18 s of one core, about 5 s of it the
operating point, so the 16 to 18 open runs cost two to three times the
closed run, and the fit is the loop bench's own search. The fast corner and
the other four samples at each corner are not run here.

6. Spur from the phase the samplers inject
==========================================

The spur of section 3 was the ripple plus the pulling times the tank load
step between the ref phases. The load step is taken two tank cycles after
each ref edge, so it leaves out the charge that a switch takes when it
closes, and adding it to a phase that already holds the edges would count
the step twice. ref_spur now takes the phase that the tank pin currents
inject over whole tank cycles, every edge included, and adds the control
ripple as a phasor.

For a differential tank A sin(psi), with psi linear between the rising zero
crossings, a charge q into the tank moves its phase by q cos(psi) / (C A).
C is the tank's capacitance on each node, -f / (2 x pulling), from the
pulling run (1.459 pF at tt, sample 1). The injected frequency deviation is
that rate over 2 pi, and its 250 MHz phasor is taken over whole reference
cycles that end on a tank crossing, the last 12 of the closed run and one
in each open run. The load step and the ripple alone are printed as side
figures and never added to ref_spur. As a check, the mean injected
deviation over the typical closed run is -154.5 MHz, against the pulling
times the pins' mean load, -2.741 MHz/fF times 56.89 fF, or -155.9 MHz.

In the typical after run of section 5 the closed run at 45% injects
-60.80 dBc, 0.09 dB from its open run, and at slow the two agree within
0.01 dB. The ripple alone is -75.31 dBc and lies nearly in antiphase, so
the typical closed run gives -62.32 dBc. Setting the two tank cycles after
each ref edge to their phase's mean deviation in that record gives
-58.90 dBc, so in this sample the edge cycles take about 2 dB off the
steady load's spur rather than adding to it (a hand analysis of the
record). The pulling from the fit's settled start was -2.741 MHz/fF, and
from rest -2.798 MHz/fF. The comparison with the transistor loop's output
spur in one mode belongs to the loop's check run in LOCKED and is not made
here.

7. One chip a sample
====================

ngspice draws each device's mismatch in instance order, so the decks of a
sample see the same sspd only where sspd's instance comes first. sspd.sp
now places it first, and pulse A's servo is settled in this deck and no
longer in the model's sampler deck, where the bias cell comes first. The
oscillator fit and the pulling run on the oscillator deck, which in this
revision places sspd after the bias cell, the coil and the oscillator.

A hand run on branch sspd at commit 9025766, on the decks that the bench
wrote for the typical sample 1, printed two sspd devices of the extraction
(X0, NMOS 3 by 0.13 um, and X1, PMOS 2 by 1 um) after an operating point in
this bench's deck and in the fit's oscillator deck, as written and with
sspd's instance moved first. The table below gives the drawn threshold shift (delvto) and the threshold at each
deck's own operating point.

.. table:: Threshold of two sspd devices in two decks of seed 1

   ===============================  ==================  ==================
   Deck                             X0 delvto, vth      X1 delvto, vth
   ===============================  ==================  ==================
   sspd bench, sspd first           4.969 mV, 454.8 mV  -0.846 mV, 352.4 mV
   oscillator, as written           2.347 mV, 479.6 mV  0.988 mV, 354.3 mV
   oscillator, sspd first           4.969 mV, 479.9 mV  -0.846 mV, 352.5 mV
   ===============================  ==================  ==================

The draws agree once sspd comes first in both decks, and differ with the
oscillator deck as written. The thresholds of X0 differ by the operating
point, not the draw. Until the oscillator deck places sspd first, the fit
and the pulling of a sample see another set of sspd devices than the servo,
the open runs and the closed run.

8. Cell list read inline
========================

Under `signoff sim` the bench stopped with "no subcircuit sspd in the
corner's netlists". signoff hands the cells inline, and the bench and the
model bench's servo look-up read only include lines. The bench now reads
both forms. It keeps every inline subcircuit but the transistor oscillator,
which the fitted file replaces, and any other line outside a subcircuit
still fails.

9. Pulse A's servo off its level at slow
========================================

The servo is settled at 50% duty on a still tank. In the slow sample of
section 5 the closed run at 55% duty moved it by 27.4 mV over 16 cycles
(1.0 mV at tt), and the run's edge drifted 1.2 ps between its last two
groups of 6 edges. The closed run's edge, 9.45 ps, differs from its open
run's 6.89 ps by about that motion. The bench judges the larger of the
two, and the edge at 50% duty sets the row at slow in any case. Not
mended: settling the servo at the closed run's duty and on the swinging
tank would cost one more servo run.

10. Oscillator fit cut
======================

The oscillator fit took 2.7 to 2.9 of the 7.3 to 7.5 processor minutes of a sample at tt in
the before runs below. The bench now calls it with short end runs, as the load bench does
(sspd load failures, section 7, which give the runs and why the check run still settles). The
centre run still settles at 8.0 GHz within 2 MHz. The gain is the slope between a run below
and a run above the centre, each 20 to 100 mV from it and started from a settled run, and a
side without one gets a run 50 mV from the centre, as in the full fit. fit_gain_span_v prints
the two runs' distance in vctrl. At tt the run off the middle serves one side, so one of the
full fit's two gain runs is left out. The gain only turns the control ripple into frequency,
and the ripple alone lies at -75 to -80 dBc.

The table below gives mismatch samples 1 and 2 at tt on the extracted sspd, before (commit
e0ab77e) and after (commit 9b6bc54), each from ``signoff sim
signoff/sweeps/sspd_samples.toml sspd --corner tt --samples 2 -j 2`` with the bench's own
``--jobs 1``, on a machine shared with other work. The minutes in parentheses are an earlier
after run (commit 334a448) that made the same oscillator runs, and show how far the machine's
load moves them.

.. table:: Samples 1 and 2 at tt before and after the fit cut

   ============================  ================  ================  ================  ================
   Figure                        1, before         1, after          2, before         2, after
   ============================  ================  ================  ================  ================
   Fit: band, vctrl              9, 0.5964 V       9, 0.6004 V       9, 0.5736 V       9, 0.5736 V
   Fit: frequency                8.0000 GHz        8.0013 GHz        8.0001 GHz        8.0001 GHz
   Fit: gain                     367.4 MHz/V       361.2 MHz/V       390.3 MHz/V       392.2 MHz/V
   Gain runs' distance           0.100 V           0.100 V           0.100 V           0.074 V
   Fit: one-side swing           0.4346 V          0.4379 V          0.3988 V          0.4006 V
   Fit runs, chunks of 0.5 ns    7, 77             6, 50             7, 73             6, 44
   K_PD at 50% duty              23.00 uA/rad      23.13 uA/rad      22.55 uA/rad      22.63 uA/rad
   Lock vdll, 45 / 50 / 55%      0.6383, 0.5518,   0.6383, 0.5518,   0.6407, 0.5574,   0.6408, 0.5574,
                                 0.6127 V          0.6128 V          0.6159 V          0.6159 V
   Edge at lock, open runs       16.42, 17.64,     16.42, 17.63,     14.06, 15.41,     14.08, 15.42,
                                 16.55 ps          16.55 ps          14.14 ps          14.15 ps
   Open runs' injected phase     -60.23, -66.05,   -60.19, -65.96,   -60.59, -66.37,   -60.61, -66.40,
                                 -62.82 dBc        -62.92 dBc        -60.48 dBc        -60.55 dBc
   Closed run: duty, edge        45%, 17.79 ps     45%, 17.79 ps     55%, 15.19 ps     55%, 15.21 ps
   Closed run's spur             -61.85 dBc        -61.77 dBc        -58.89 dBc        -58.95 dBc
   Ripple alone                  -75.33 dBc        -75.44 dBc        -80.07 dBc        -79.96 dBc
   dll_edge_ps                   17.79, closed     17.79, closed     15.41, open 50%   15.42, open 50%
   ref_spur_dbc                  -60.97, open 55%  -61.07, open 55%  -58.89, closed    -58.95, closed
   Fit, processor minutes        2.86              2.28 (1.89)       2.68              2.21 (1.67)
   Servo and pulling             0.73              0.67 (0.67)       0.73              0.64 (0.67)
   Open runs                     2.79, 17 runs     2.69 (2.76)       2.65, 16 runs     2.51 (2.55)
   Closed run                    1.15              1.02 (1.08)       1.19              1.01 (1.09)
   Sample in all                 7.53              6.66 (6.40)       7.26              6.36 (5.99)
   ============================  ================  ================  ================  ================

dll_edge moves by 0.01 ps and ref_spur by 0.1 dB. The gain moves by 1.7 and 0.5%, and the
swing by 0.8 and 0.5% for the reasons given in the load failures, section 7. The fit makes
35 and 40% fewer chunks. The same runs took 1.67 to 2.28 processor minutes in the two after
runs, so the machine moves these minutes by a quarter, and a sample costs 12 to 18% less.

The table below gives slow, sample 1, before (commit e0ab77e, from an export of that commit)
and after (commit 9b6bc54), each from ``signoff sim signoff/sweeps/sspd_samples.toml sspd
--corner slow --samples 2``. Sample 2 stops in both (section 11).

.. table:: Sample 1 at slow before and after the fit cut

   ============================  ========================  ========================
   Figure                        Before                    After
   ============================  ========================  ========================
   Fit: band, vctrl, frequency   13, 0.4984 V, 7.9997 GHz  13, 0.4984 V, 7.9997 GHz
   Fit: gain, runs' distance     352.9 MHz/V, 0.100 V      353.6 MHz/V, 0.100 V
   Fit: one-side swing           0.3537 V                  0.3542 V
   Fit runs, chunks of 0.5 ns    7, 60                     7, 50
   Edge at lock, open runs       17.08, 20.16, 9.83 ps     17.09, 20.17, 9.87 ps
   Closed run: duty, edge        55%, 11.10 ps             55%, 11.14 ps
   dll_edge_ps                   20.16, open 50%           20.17, open 50%
   ref_spur_dbc                  -49.94, closed 55%        -49.93, closed 55%
   Fit, processor minutes        2.29                      1.96
   Servo and pulling             1.04                      1.11
   Open runs                     2.73, 17 runs             2.97, 17 runs
   Closed run                    1.02                      1.06
   Sample in all                 7.07                      7.09
   ============================  ========================  ========================

At slow, code 0 settled from rest in 4 chunks before the cut, so the short end runs save
less, and the run off the middle lay 7.5 mV from the centre, so both gain runs were made.
The fit's saving of 0.33 processor minutes is lost in the machine's spread of the other runs,
which made exactly the runs they made before.

A first form of the cut (commit 3be6c79) also took the gain from the first settled run,
which passes the envelope test with its frequency still drifting, and gave 327.1 MHz/V in
sample 1, 11% low. Its ref_spur moved by 0.2 dB only. In sample 2 of that form the open runs
at 45 and 55% injected -60.55 dBc alike, so the closed run went to 45%, and ref_spur became
the bound of the open run at 55% (-59.59 dBc) in place of the closed run at 55% (-58.89 dBc),
which injected 0.86 dB more than its own open run. Two open runs within 0.1 dB of each other
can therefore move ref_spur by 0.7 dB with any small change of the fit. Not mended, because
a closed run at each of the two duties would cost 1.0 to 1.2 processor minutes more. A second
form (commit 334a448) took a least-squares gain over the runs within 100 mV of the centre,
with runs on one side only where they spanned 50 mV. At slow the band bends (316 MHz/V over
the 50 mV below the centre and 390 over the 50 mV above, sample 1 before the cut), and that
form read 364.2 MHz/V in sample 2 against 307.5 before, so the gain now spans the centre.

The open runs were not cut. Taking every other lag of the recorded six-lag sweeps (three
lags) moved the zero of pump B by up to 8.2 ps in sample 1 and 14.0 ps in sample 2 (9 and
16 mV of vdll), against the 0.4 to 4.7 mV by which the six-lag guesses already missed over
the six duties of both samples, so fewer lags would buy back their saving in pump B's secant
steps. Pump B's pair lies 2.3 mV either side of its guess, outside the tolerance (2% of the
sweep's span, 0.5 to 0.7 fC, about 0.8 mV), so a third run at a duty is normal. A pair that
starts at the guess would have saved one run of the 33 above (sample 2 at 55%, 0.4 mV off).
Neither cut was run.

On this machine the bench meets its line of 8 processor minutes a sample at tt and in the
slow sample, before the cut and after it. The load bench took twice its minutes here in CI
run 6, where both configurations ran at once, so in CI this bench may take 12 to 14
processor minutes a sample and about 200 for 15 samples against 120. That is an estimate
from the load bench, not a CI run of this bench. What is left is the open runs (2.5 to 3.0
processor minutes here), the fit (1.7 to 2.3), the closed run (1.0 to 1.2) and the servo and
pulling (0.6 to 1.1).

11. No zero of pump B in the sweep at slow
==========================================

At slow, mismatch sample 2, the bench of commit e0ab77e stopped after the six-lag sweep with
"0 downward zeros over one period, need one" (``signoff sim signoff/sweeps/sspd_samples.toml
sspd --corner slow --samples 2``, run from an export of that commit), and the same with the
fit cut (commit 334a448, fit of band 13 at 0.4778 V). Pump B's charge stayed negative at
every lag (-9.8, -17.0, -15.8, -7.7, -0.7 and -1.6 fC at the vdll preset of 0.6 V), so the
sweep holds no zero of B to start its search from. Pump A's charge crossed zero as usual.
The figures above are from the run before the cut (fit of band 13 at 0.4752 V, 0.327 V a
side).

The lobe of pump B's charge over the lag sweep sits on an offset that falls as vdll rises.
Hand open runs of the six lags on the same fit, header and extraction (vcp 0.4771 V, 50%
duty) gave the lobe's top below.

.. table:: Pump B's charge over the six lags at slow, sample 2, by vdll preset

   ==========  ===========================================  ==========
   vdll        Charge at the six lags, fC                   Zero
   ==========  ===========================================  ==========
   0.4 V       -16.5, -17.3, -8.3, +1.6, +2.6, -6.7         yes
   0.5 V       -8.7, -0.2, +0.7, -7.0, -15.9, -16.6          yes
   0.6 V       -9.8, -17.1, -15.8, -7.7, -0.7, -1.6          no
   0.7 V       -2.5, -5.3, -14.1, -19.9, -17.6, -9.7         no
   0.8 V       -20.7, -10.6, -4.7, -10.2, -20.4, -25.0       no
   ==========  ===========================================  ==========

The SSDLL can lock in this sample only below about 0.55 V, and there B's lobe clears zero by
a few fC. Pump B's offset is as large as its signal at slow, which is one more reason for
the fourth attempt at the SSDLL edge.

Fix: where the sweep at the 0.6 V preset holds no zero of B, the lags are swept again at a
preset 0.1 V lower (a lobe wholly below zero) or higher (wholly above), twice at most, and
B's zero and the tolerance of its secant come from that sweep. A sweep with no zero after
that fails the bench, because the SSDLL then has no lock. Tests in tests/test_sspd.py run the
lock search on a pair whose pump B offset falls with vdll, in both directions, and with no
zero at all. ``signoff sim signoff/munsspll.toml sspd --corner slow --samples 2`` on commit
998ccca then gave sample 1 from the 0.6 V sweep (19 open runs, 7.25 processor minutes,
dll_edge 20.17 ps, ref_spur -49.93 dBc) and sample 2 from a sweep at 0.5 V (27 open runs,
8.27 processor minutes, 20.49 ps, -50.88 dBc, vdll at B's lock 0.522, 0.583 and 0.464 V at 45,
50 and 55% duty).
