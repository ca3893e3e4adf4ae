.. ----------------------------------------------------------------------------
.. noise_budget.rst   phase noise and jitter budget of the loop
.. ----------------------------------------------------------------------------

=====================
Noise budget
=====================

1. Method
=========

ngspice has no periodic noise analysis and its devices are silent in transient,
so the jitter of munsspll is an estimate. The model bench runs short .noise decks
of the blocks at their bias points in lock, turns each source into a single-sided
phase noise density S_phi(f) in rad²/Hz where the loop adds it, shapes it by the
numpy loop of the corner, and integrates the output density from 10 kHz to
100 MHz. The rms jitter is the square root of that integral over 2 pi f0, with
f0 = 8.0 GHz. Every figure in this document is a model estimate.

The loop is model/loop.py's linear loop at the 8 GHz control voltage, with the
corner's fitted filter, oscillator gain, swing and K_PD. A source referred to the
detector's input is passed by \|H\|², the oscillator's free-running noise by
\|1 - H\|², and the filter resistors by their own transfer to vctrl, then Kvco/s
and 1/(1 + L). The budget is taken at 45, 50 and 55% input duty, each with its own
K_PD, and the duty with the largest total is reported (55% at every corner so
far, because the widest loop passes the most reference noise).

2. Sources
==========

The sources and the way each is referred are listed below. A sampled source is a
white sequence at 250 MHz, so its density is its variance over 125 MHz, folded.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Referral
   * - oscillator
     - read from ``oscillator_noise.csv`` in the bench's run folder (columns
       ``offset_hz`` and ``s_phi_rad2_per_hz``, 10 kHz to 100 MHz). Without a
       readable file the bench prints a note and leaves out ``jitter_ps`` and
       ``jitter_osc_ps``, so the jitter row fails.
   * - sampler kT/C
     - sampler A tracking (ref_in low), the differential hold-node noise of one
       .noise run integrated from 1 kHz to 1 THz, over the tank-to-hold gain at
       8 GHz times twice the tank swing. It is sampled once a period.
   * - pump A
     - pulse A held on and the hold nodes held at their level, the current noise
       into vcp (held at vctrl through a sense source) times pulse A's duty
       (width over period), over K_PD². Flicker is scaled by the duty rather than
       its square, which overstates it.
   * - reference buffer edge
     - each stage of sampler A's edge (x, xb, refb) swept at its input until its
       output sits at half supply, with the stage before held by a source. The
       output noise is divided by the output slew, with the stage's small-signal
       gain capped at its ratio of output to input slew (section 3), folded, and
       times (2 pi f0)². The slews come from a transient of one ref_in edge
       (50 Ohm, 50 ps).
   * - reference input
     - a floor of -150 dBc/Hz at 250 MHz, times 32².
   * - bias
     - the bias cell's share of pump A's output noise, over K_PD².
   * - R1, R3
     - 4kTR of the fitted values at the corner's temperature.

The dll_delay cell sets only the ref falling edge, at which sampler B holds, and
sampler B's pump drives vdll and not vctrl. Pulse A ends at the undelayed ref_in
falling edge. The dll_delay noise therefore reaches the output only through the
tank-load difference between the two phases, and it is not counted in
``jitter_ps``. Its edge is estimated by the same stage method (ramp, ref_dly, x,
ref) and printed as ``dll_edge_jitter_ps``, the rms jitter of the ref falling
edge itself from 10 kHz to 100 MHz, before any loop shaping (section 4).

Every noise deck holds vdll at 0.6 V, the sampler deck's centre, because the
model bench does not find the SSDLL's lock value. The loop bench's check runs
lock it at 0.50 to 0.60 V over the corners, and vdll moves only dll_delay's
ramp. The tank sits at its common mode in the noise decks, with no swing.

In the runs of sampler A's edge, ref_dly is held at its level at x's crossing
(about -0.12 V at tt, from the transient), because at DC dll_delay would pull x
low at a lower ref_in than the NOR gate's own threshold.

3. Hazards of the method
========================

A gate held at its switching point amplifies slow noise by its full DC gain,
while a 20 ps edge passes it with no more than the ratio of output to input slew.
The output-referred estimate put the reference buffer edge at -102 dBc/Hz at
10 kHz and 0.069 ps at tt. With the gain capped at the slew ratio, slow noise
becomes threshold noise over the input slew, and the same runs give 0.014 ps.
The white part still sees the stage's bandwidth at its DC bias point, which is
longer than the edge, so the edge figure stays an upper estimate.

KLU stays off in both noise decks, because it breaks .noise. The decks shunt
every node with 1 GOhm and hold a gmin of 1 nS, as the sampler decks do, because
the dump and servo nodes float at DC.

4. Budget by source
===================

The table below compares each group with its share of the plan's 0.66 ps root
sum of squares. The figures are model estimates from the model bench of CI run 9,
a clean-clone run of commit e74256a, with every block fitted at the corner on
Magic's extraction of sspd and the schematics of the rest, and the oscillator's
own noise from its impulse sensitivity and .noise (oscillator noise failure
notes). The worst of 45, 50 and 55% duty is taken, and it was 55% at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Group, ps rms
     - Plan
     - tt
     - slow
     - fast
   * - oscillator
     - 0.35
     - 0.024
     - 0.049
     - 0.059
   * - samplers (kT/C) and pumps
     - 0.35
     - 0.032
     - 0.043
     - 0.023
   * - reference buffer at sampler A's edge
     - 0.35
     - 0.014
     - 0.022
     - 0.008
   * - loop filter resistors
     - 0.20
     - 0.017
     - 0.024
     - 0.011
   * - bias and reference input
     - 0.15
     - 0.137
     - 0.132
     - 0.124
   * - root sum of squares (``jitter_ps``)
     - 0.66
     - 0.144
     - 0.151
     - 0.140

The parts of the two mixed groups, the oscillator's free-running noise and
sampler B's edge are given below from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Part
     - tt
     - slow
     - fast
   * - sampler A kT/C, ps rms
     - 0.014
     - 0.017
     - 0.010
   * - pump A, ps rms
     - 0.029
     - 0.039
     - 0.020
   * - reference input floor, ps rms
     - 0.137
     - 0.132
     - 0.124
   * - free-running oscillator at 1 MHz / 10 MHz, dBc/Hz
     - -113.0 / -133.5
     - -102.2 / -128.8
     - -97.9 / -128.8
   * - oscillator flicker corner
     - 127 kHz
     - 4.5 MHz
     - 25 MHz
   * - sampler B's edge (dll_delay), unshaped, not in the total, ps rms
     - 0.210
     - 0.291
     - 0.139
   * - processor minutes of the oscillator noise and of the budget
     - 2.90, 1.31
     - 3.08, 1.39
     - 3.82, 1.04

Sampler B's edge is set by dll_delay's starved ramp, which slews at only 1.1 to
1.8 V/ns. Its unshaped figure already lies below the plan's 0.35 ps line, and
the loop's \|H\|² peaks by at most 0.51 dB (fast) over the three duties, so it
would stay near that line even if it acted at sampler A's input.

The reference input floor sets the in-band noise and nearly the whole total. Of
the parts that the IP owns, pump A's flicker is the largest at low offsets, and
the oscillator's flicker through its tail sets its share at slow and fast, where
the flicker corner moves to 4.5 and 25 MHz. The figure below gives the typical
spectra by source from a hand run of the model bench at tt (``signoff sim
signoff/munsspll.toml model --corner tt`` on commit 1f686ee), drawn by
doc/plots/plots.py from the bench's phase_noise.csv.

.. image:: plots/phase_noise.png
