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
from the bias cell, and ss_en and dll_en are high. Each run starts with vctrl,
vcp and vdll at their lock values, found by open runs of the same deck with
vcp and vdll held, and lasts 40 reference cycles at 45, 50 and 55% input
duty. The PFD, FLL pump and clock divider that also load ref_in, and the
varactor and window comparators on vctrl, are left out of the deck. Every
figure below is from the schematic.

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
