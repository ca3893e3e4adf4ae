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

3. Ripple alone leaves the spur to the load step
================================================

The control ripple at 250 MHz is 0.20 mV in the typical hand run, which
with 352 MHz/V is a spur of -77 dBc. In sample 2 the worst over the duties is
-76.7 dBc at tt, -75.0 dBc at slow and -80.1 dBc at fast (0.22, 0.21 and
0.22 mV), all at 45% duty. The reference spur is therefore set by the
difference of the tank load between the two reference phases, which the
bench takes from the tank pin currents once the load measurement and the
pulling of the loaded tank are built. Until then the bench prints
ripple_spur_dbc and no ref_spur_dbc, so the ref_spur row fails.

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
