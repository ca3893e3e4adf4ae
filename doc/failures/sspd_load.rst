.. ----------------------------------------------------------------------------
.. sspd_load.rst   tank load of the sampler pair through the reference cycle
.. ----------------------------------------------------------------------------

==============================
sspd tank load failures
==============================

1. Testbench and measurement
============================

Exactly one sampler of each pair tracks the tank in each reference phase
(sampler B while ref is high, sampler A while it is low), so the tank should
see the same load in both phases. A difference switches the oscillator
frequency at the reference rate and puts a spur beside the carrier. The
sign-off row of the drawn sspd limits the magnitude of the difference to
0.6 fF (load.step_ff).

The load testbench (benches/sspd/load_bench.py with benches/sspd/load.sp)
holds the sspd alone with the bias cell, dll_delay and ref_buffer on
transistors as the loop has them. The tank pins are driven differentially at
8.0 GHz with the swing of the oscillator fitted at the corner, loaded by the
sspd under test, through zero-volt sources that carry the pin currents. ss_en
and dll_en are high, vcp is held at the fitted vctrl and vdll at 0.6 V. The
oscillator fit (the loop testbench's, without its two gain runs) gives band,
vctrl and swing. A short alignment run gives the delay from ref_in to ref, so
the tank rises through zero on the ref rising edge. One load run then drives
ref_in from a 50 Ohm source with 50 ps edges: two settling cycles at 50% duty,
then one cycle each at 45%, 50% and 55%, and a last rising edge. When the
netlist given to the bench defines the sspd alone (an extracted block), every
other cell comes from the schematic netlists in build/netlist, and the
oscillator fit sees the same sspd netlist.

The kit draws mismatch instance by instance in deck order, so the sspd
instance is placed first in the load deck. An oscillator deck that places it
first as well gives a mismatch sample the same sspd devices (section 5).

The load of one tank node in one phase is the imaginary part of the pin
admittance at 8.0 GHz over omega. Voltage and current phasors are fitted by
weighted least squares (offset, drift, cosine and sine) over a whole number
of oscillator cycles. A phase runs from one ref crossing of vdd/2 to the
next, the window starts two oscillator cycles after the crossing and ends at
least two cycles before the next one, and partial phases at the ends of the
record are dropped. A cycle is a ref-high phase and the ref-low phase after
it, and the step of each duty comes from its own cycle. On a synthetic record
with edge spikes and settling tails the rule returns the set loads within
0.01%, and without the guards it reads 1% low.

The bench prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - step_ff
     - Worst over the duties of the magnitude of the mean over both tank nodes
       of the ref-high load minus the ref-low load, in fF
   * - step_45_ff, step_50_ff, step_55_ff
     - The same in the cycle at each duty
   * - step_worst_duty
     - Duty of the cycle that gives step_ff
   * - high_p_ff, low_p_ff, high_n_ff, low_n_ff
     - Load of each tank node in each ref phase of that cycle, in fF
   * - ref_fall_to_tank_45_ps (and 50, 55)
     - ref falling edge after the nearest tank zero crossing
   * - fit_band, fit_vctrl, fit_swing, fit_frequency_ghz
     - The oscillator fit at the corner, swing on one side
   * - fit_runs, fit_core_minutes
     - Oscillator runs of the fit and their processor minutes
   * - load_core_minutes
     - Processor minutes of the alignment and load runs
   * - fit_share_pct, core_minutes
     - The fit's share of the processor minutes, and the bench's total
   * - pulling_mhz_per_ff, step_shift_mhz
     - With --pulling, the oscillator's pulling per fF added on each tank node
       and the frequency step that step_ff gives

2. Load step of the schematic
=============================

The hand runs below use the schematic netlists without mismatch, at the three
sign-off corners, with the earlier form of the testbench (the fit with its gain
runs, and one run of one settling and three measured cycles at each duty). The typical run is build/load_tt. The slow and fast runs
(build/load_slow, build/load_fast) were given the sspd netlist alone, as the
analog configuration will, and took the other cells from build/netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt, 1.20 V, 27 C
     - slow, 1.14 V, 125 C
     - fast, 1.26 V, -40 C
   * - Fitted band, vctrl
     - 8, 0.730 V
     - 12, 0.650 V
     - 4, 0.780 V
   * - Fitted swing a side
     - 0.440 V
     - 0.356 V
     - 0.535 V
   * - high_p_ff, low_p_ff
     - 40.40, 41.63
     - 41.92, 43.30
     - 37.93, 39.23
   * - high_n_ff, low_n_ff
     - 40.32, 41.50
     - 42.19, 42.65
     - 37.85, 39.20
   * - step at 45, 50, 55% (fF)
     - 1.210, 1.208, 1.219
     - 0.909, 0.920, 0.904
     - 1.333, 1.328, 1.299
   * - step_ff
     - 1.219
     - 0.920
     - 1.333
   * - Pulling a side
     - -2.676 MHz/fF
     - -2.826 MHz/fF
     - -2.534 MHz/fF
   * - Frequency step
     - 3.26 MHz
     - 2.60 MHz
     - 3.38 MHz
   * - Processor minutes (wall)
     - 15.6 (12.4)
     - 16.3 (11.8)
     - 22.4 (16.9)

The tank load is higher while sampler A tracks at every corner, and step_ff
misses the 0.6 fF limit by a factor of 1.5 to 2.2 before any mismatch. The
duty moves the step by under 0.035 fF. Moving vdll from 0.6 V to 0.5 V at tt
moved the ref falling edge from 30.1 ps to 25.7 ps after a tank crossing and
the step from 1.208 fF to 1.203 fF, so the fixed vdll does not hide the step.
The oscillator fit takes about 80% of the run time.

One mismatch sample was run at tt (build/load_tt_seed1), with the kit's
mismatch libraries and seed 1 in the header. It gave 40.47 and 41.73 fF on
tankp, 40.26 and 41.48 fF on tankn, and a step_ff of 1.252 fF at 55% duty,
0.033 fF above the run without mismatch, in 12.0 processor minutes.

3. Failures
===========

3.1 Sampler A loads the tank more than sampler B
------------------------------------------------

The hold node of sampler A carries the gate of pump A's input pmos
(16.2 um, L 0.35 um, on a tail of 21.6 um), and the hold node of sampler B
the gate of pump B's (12 um on a tail of 4 um). The tracking sampler puts its
coupling capacitor (46 fF) in series with the hold node on the tank, so the
larger gate capacitance of pump A's pair reaches the tank while sampler A
tracks. Through that series connection a change of hold-node capacitance
reaches the tank pin reduced about fifteen times (0.8 fF for the 12 fF of the
6.9 um trial below).

Trial netlists (copies of build/netlist/sspd.spice under build/load_trial,
run at tt with the typical fit at 50% duty) gave the steps below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Trial
     - step_ff
   * - As drawn (6.3 um hold capacitors)
     - 1.208
   * - Pump B's input pair widened to 16.2 um
     - 0.799
   * - Sampler B's hold capacitors at 6.9 um
     - 0.412
   * - Sampler B's hold capacitors at 7.2 um
     - 0.034 (slow 0.268, fast 0.286, worst duty)

The hold capacitors of sampler B at 7.2 um would bring the schematic's step
to 0.29 fF or less at every corner. The MIM capacitor and the gate capacitance
do not track, so the step changes sign between the slow corner (high-phase
load larger) and the fast corner. The larger capacitor lowers sampler B's held
slope, and with it the SSDLL's loop gain, by roughly a tenth. cells/sspd.sch is
not changed yet, because the SSDLL's settling and the dll_edge row must be run
with the larger capacitor first, and the 0.3 fF left is all the margin that
mismatch and layout will get.

4. Pulling and spur
===================

The pulling runs (benches/sspd/pulling.py) add the same capacitor from each
tank node to vss in the oscillator bench's deck at the fitted band and vctrl,
and compare its settled frequency with the fit's own centre run. At tt,
10 fF and 20 fF a side gave -2.679 and -2.676 MHz/fF (build/pull_tt_10 and
build/pull_tt_20), so 20 fF (a 54 MHz shift) is linear and far above the
frequency measurement's resolution.

A load step of dC on both tank nodes switches the oscillator by pulling times
dC at the reference rate. The carrier's spur is then that of a square-wave
frequency modulation, whose fundamental has a peak deviation of 2/pi times the
step. The steps of section 2 give 2.08 MHz (-47.6 dBc) at tt, 1.66 MHz
(-49.6 dBc) at slow and 2.15 MHz (-47.3 dBc) at fast. A step of 0.6 fF at tt
gives 1.02 MHz (-53.8 dBc).

Note that the pulling above is a side, for a load from each tank node to
ground, which is how the samplers load the tank. A capacitor across the tank
pulls twice as hard a fF (5.35 MHz/fF at tt). The design review's R2-2 figure
of 6.7 MHz for 1.2 fF matches the second, so for the samplers it is about
twice the step that the schematic shows.

5. Sign-off runs on the extracted sspd
======================================

The load_step row is judged in the drawn sampler pair's sign-off on Magic's
extraction of sspd (parasitics "c") with 5 mismatch samples at each corner.
The runs below were made with `signoff sim signoff/sspd.toml load --corner
CORNER --samples 2`, because signoff sim takes no single sample, and sample 1
is given unless a column says otherwise. Three forms of the bench were run:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Form
     - Runs
   * - Earlier
     - Commit cc5284c with the bench added to signoff/sspd.toml: the fit with
       its gain runs, an alignment run and one run a duty of one settling and
       three measured cycles. Its second sample stopped on a load template
       edited while it ran, so only sample 1 holds.
   * - One settling cycle
     - Commit af87195: the fit without its gain runs, an alignment run and one
       load run of one settling cycle and one cycle at each duty.
   * - Two settling cycles
     - Commit 51a3ee7, the committed form: as above with two settling cycles.

The table below gives tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, tt
     - Earlier
     - One settling cycle
     - Two settling cycles
   * - Fitted band, vctrl, swing a side
     - 9, 0.589 V, 0.424 V
     - 9, 0.589 V, 0.424 V
     - 9, 0.589 V, 0.424 V
   * - Oscillator runs, fit_core_minutes
     - 10, 6.87
     - 8, 6.09
     - 8, 5.41
   * - step at 45, 50, 55% (fF)
     - 0.394, 0.382, 0.378
     - 0.394, 0.393, 0.355
     - 0.396, 0.392, 0.354
   * - step_ff
     - 0.394 (45%)
     - 0.394 (45%)
     - 0.396 (45%)
   * - high_p_ff, low_p_ff
     - 56.03, 56.43 (50%)
     - 56.02, 56.59 (45%)
     - 56.00, 56.57 (45%)
   * - high_n_ff, low_n_ff
     - 56.88, 57.24 (50%)
     - 57.16, 57.38 (45%)
     - 57.13, 57.35 (45%)
   * - Load runs, processor minutes
     - 1.91
     - 0.76
     - 1.09
   * - Bench, processor minutes
     - 8.78
     - 6.85
     - 6.51
   * - Fit's share
     - 78%
     - 89%
     - 83%

Sample 2 at tt gave a step_ff of 0.353 fF (45%) in 6.41 processor minutes
with one settling cycle, and 0.354 fF (45%) in 6.84 with two. The earlier
form's load runs are its bench minutes less its fit minutes. The same eight
oscillator runs took 6.09 and 5.41 processor minutes in two runs of the
bench, so the machine's load moves these minutes by about a tenth.

The table below gives slow and fast with one settling cycle, both samples.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow, 1
     - slow, 2
     - fast, 1
     - fast, 2
   * - Fitted band, vctrl
     - 12, 0.761 V
     - 13, 0.488 V
     - 5, 0.621 V
     - 5, 0.667 V
   * - Fitted swing a side
     - 0.371 V
     - 0.360 V
     - 0.514 V
     - 0.547 V
   * - step at 45, 50, 55% (fF)
     - 0.246, 0.228, 0.242
     - 0.195, 0.159, 0.155
     - 0.502, 0.519, 0.505
     - 0.502, 0.523, 0.494
   * - step_ff
     - 0.246
     - 0.195
     - 0.519
     - 0.523
   * - Oscillator runs, fit_core_minutes
     - 10, 7.10
     - 10, 6.53
     - 8, 7.85
     - 8, 8.88
   * - Load runs, processor minutes
     - 1.09
     - 0.97
     - 0.95
     - 0.99
   * - Bench, processor minutes
     - 8.20
     - 7.50
     - 8.81
     - 9.87

The extracted sspd meets the row in these six samples. The fast corner comes
closest, at 0.52 fF against 0.6, and the tank load is higher while sampler A
tracks at every corner. The tank pins carry 53 to 59 fF a side (about 40 fF
in the schematic runs of section 2, on the earlier cell). The present cell's
schematic (0.81 fF at tt in the sspd testbench) was not run on this bench.

The forms do not hold the same chip. With sspd first, the load deck's sspd
takes other draws than it did behind the bias cell, so the earlier and later
steps differ by the sample and not only by the form. A parse of three decks of
tt sample 1 (hand run on the decks of the run at commit af87195) printed the delvto of sspd's devices x0, x1 and x4. The load deck
and an oscillator deck with sspd placed first gave 4.97, -0.85 and -1.00 mV
alike, and the oscillator deck as benches/vco/vco.sp still builds it (sspd
behind the bias cell, coil and vco) gave 2.35, 0.99 and 0.35 mV. The fit and
the load run draw one chip only once the oscillator deck also places sspd
first.

5.1 Run lengths
---------------

The first reference cycle of a run reads off at every corner, and from the
third cycle on the step holds within 0.002 fF. The table below gives the mean over both tank
nodes of the ref-high load minus the ref-low load (fF) in the 50% cycles of
hand runs with more settling cycles, on the saved fit of sample 1 (branch
load, code of commit 51a3ee7 with --settle 6 at slow and 4 at fast), and at
tt in the earlier form's 50% run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cycle
     - tt
     - slow
     - fast
   * - 1
     - -0.260
     - +0.072
     - -0.479
   * - 2
     - -0.371
     - -0.207
     - -0.516
   * - 3 and later
     - -0.373
     - -0.219 (3 to 6)
     - -0.518 (3 and 4)

Two settling cycles are therefore kept. With one, the 45% cycle at slow read
0.246 fF, against 0.261 and 0.263 fF after three and six settling cycles, and
fast moved by 0.002 fF or less. The committed form at slow (commit 51a3ee7,
the sign-off command with two samples) gave a step_ff of 0.260 and 0.211 fF
(45% in both), against 0.246 and 0.195 fF with one settling cycle, in 7.80 and
7.43 processor minutes, 85% of them the fit's.

The duty moves the step by up to 0.04 fF at tt and slow and 0.03 fF at
fast. Because vdll is held, a duty changes both the phase lengths and the
place where ref's falling edge lands on the tank (13, 26 and -24 ps after a
zero crossing at 45, 50 and 55% at tt, one settling cycle). 45% gave the worst
step at tt and slow and 50% at fast, and the schematic runs of section 2 gave
55%, 50% and 45% at tt, slow and fast. No duty can be left out, so the load
run holds one cycle of each after the settling cycles, 5.1 cycles in one run
against 12 in three runs before. With the duties in reverse order (hand run
on branch load at commit af87195, tt sample 1), the steps at 55, 50 and 45%
were 0.355, 0.387 and 0.396 fF, within 0.006 fF of the forward order, so a
cycle keeps little of the cycle before it.

The oscillator fit still takes four fifths to nine tenths of the bench, 5.4
to 8.9 processor minutes a sample. The sign-off line of 3 processor minutes a sample
is not met by this bench alone. It needs the cheaper fit (runs started from a
settled neighbour, the band from the bank's inverse-square law). The load
runs alone take 0.8 to 1.1 processor minutes a sample with one settling cycle
and 1.1 to 1.3 with two.

6. Time-out of a niced sample in CI
===================================

The first clean-clone CI run with the load bench in sign-off (commit a910796) failed in
signoff/sspd.toml: tt sample 3 had not finished after the bench's 30 minutes. The sample
benches ran at nice 10 so as not to slow the loop bench, and with both configurations started
at once the machine carried about 16 runnable simulations, so the niced sample got a small
share of a core. Its oscillator fit took 28 minutes of wall time for about 5 processor
minutes. The nice is removed and the bound is 60 minutes. In CI run 6 (commit 6a85a2f) the
five tt samples took 5.6 to 6.0 processor minutes each and gave 0.282 to 0.399 fF.

7. Oscillator fit with short end runs
=====================================

The fit took four fifths of the bench. Its first two runs, codes 0 and 15 at mid control,
only place the inverse-square line that names the code of the check run, yet they settled
from rest in 12 and 8 ns, which the slow amplitude settling of the bias network sets. The
load and sspd benches now call the fit with short end runs (``band_chunks``). Both end runs
stop after three chunks of 0.5 ns, and their frequency is taken over the last two. The check
run, any walk to a neighbouring code, the run off the middle and the centre run settle as
before, so the band and vctrl still rest on settled runs. While no run has settled, a run
starts from the bias means of the nearest short run. A centre run more than 2 MHz from
8.0 GHz is moved by up to three secants through the band's settled runs, and the bench fails
if it is still off. The loop and model benches call the fit without the option and keep it
unchanged.

The table below gives what the short runs read against the settled runs of the same sample
before the change, at tt (commit e0ab77e for settled, branch cost for short, both under
``signoff sim signoff/sspd.toml load --corner tt --samples 2``). Both samples are from the
oscillator schematic with the extracted sspd and mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run at 0.60 V, tt
     - Started from
     - Sample 1
     - Sample 2
   * - Code 0, three chunks
     - operating point
     - +4.3 MHz
     - +5.3 MHz
   * - Code 15, three chunks
     - code 0's short run
     - -23.5 MHz
     - -18.9 MHz
   * - Check run (code 9), three chunks, first form
     - code 15's short run
     - -5.0 MHz
     - -0.9 MHz

Bands lie about 94 MHz apart at tt, so the end runs move the line by a quarter of a code at
most, and a line that names the wrong code costs one settled walk run. That happened at fast
in sample 1, where the line named code 6 and the settled check run walked to code 5. A first form of the
change also ran the check run short. At fast it read about 33 MHz low in sample 2 (against
the band's settled runs) and about 38 MHz low in sample 1, where the secant then asked band 6
for 1.115 V and the bench failed (``signoff sim signoff/sspd.toml load --corner fast
--samples 2`` on commit 3be6c79), so the check run settles again.

The first settled run starts either from rest or from a short run. In tt sample 1 the check
run took 26 chunks from the operating point (a hand run of the fit alone on the sign-off
header and cell list, code of commit 2e1313b) and 23 from code 15's short run (the after run
below). In the first form the run off the middle took 22 and 17 chunks (hand runs alike). The
short runs therefore hand their bias means on. That first settled run passes the envelope
test while its frequency still drifts. The check run read 1.5 MHz below the same run of the
before form, and the first form's 2.3 MHz below the before form's runs interpolated to its
vctrl. The centre secant therefore prefers runs that started from a settled run, and the
fit's gain (sspd bench only) rests on those alone.

The table below gives the bench before (commit e0ab77e) and after (commit 334a448) at tt,
both with ``signoff sim signoff/sspd.toml load --corner tt --samples 2``, one ngspice run at
a time on a machine shared with other work. Every figure is from the extracted sspd with
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, tt
     - Sample 1, before
     - Sample 1, after
     - Sample 2, before
     - Sample 2, after
   * - Fitted band, vctrl
     - 9, 0.5964 V
     - 9, 0.6004 V
     - 9, 0.5736 V
     - 9, 0.5736 V
   * - Fitted frequency, swing a side
     - 8.0000 GHz, 0.4346 V
     - 8.0013 GHz, 0.4379 V
     - 8.0001 GHz, 0.3988 V
     - 8.0001 GHz, 0.4006 V
   * - Oscillator runs, chunks of 0.5 ns
     - 5, 62
     - 5, 44
     - 5, 59
     - 5, 37
   * - step at 45, 50, 55% (fF)
     - 0.3992, 0.3941, 0.3527
     - 0.3999, 0.3947, 0.3531
     - 0.3572, 0.3516, 0.3414
     - 0.3576, 0.3519, 0.3418
   * - step_ff
     - 0.3992 (45%)
     - 0.3999 (45%)
     - 0.3572 (45%)
     - 0.3576 (45%)
   * - Fit, processor minutes
     - 2.24
     - 1.67
     - 2.12
     - 1.41
   * - Load runs, processor minutes
     - 0.63
     - 0.61
     - 0.63
     - 0.61
   * - Bench, processor minutes
     - 2.87
     - 2.28
     - 2.74
     - 2.02

The fit costs a quarter to a third less and the bench a fifth to a quarter less. The step
moves by 0.0007 fF at most. The swing moves by 0.8% in sample 1 and 0.5% in sample 2. Part
of it is the centre's own place (4 mV higher in sample 1, inside the 2 MHz allowed), and the
rest is the envelope test, which stops a run once its envelope moves less than 0.15% a chunk.
The check run, at the same code and vctrl in both forms, rose to its level before and fell to
it after, and stopped at 0.869 and 0.880 V (sample 1) and 0.804 and 0.821 V (sample 2) of
differential peak. The later runs, each started from the one before, bring the centre's
swing within 0.8%, which is the fit's own resolution rather than a change of the oscillator.

The table below gives the fast corner, before (commit e0ab77e, from an export of that
commit) and after (commit 334a448), each with ``signoff sim signoff/sspd.toml load --corner
fast --samples 2``.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, fast
     - Sample 1, before
     - Sample 1, after
     - Sample 2, before
     - Sample 2, after
   * - Fitted band, vctrl
     - 5, 0.6550 V
     - 5, 0.6523 V
     - 5, 0.5859 V
     - 5, 0.5877 V
   * - Fitted frequency, swing a side
     - 8.0007 GHz, 0.5348 V
     - 7.9999 GHz, 0.5348 V
     - 8.0002 GHz, 0.4869 V
     - 8.0006 GHz, 0.4875 V
   * - Oscillator runs, chunks of 0.5 ns
     - 5, 65
     - 6, 56
     - 5, 63
     - 5, 43
   * - step at 45, 50, 55% (fF)
     - 0.5109, 0.5270, 0.5115
     - 0.5109, 0.5270, 0.5115
     - 0.4833, 0.5018, 0.4768
     - 0.4836, 0.5021, 0.4770
   * - step_ff
     - 0.5270 (50%)
     - 0.5270 (50%)
     - 0.5018 (50%)
     - 0.5021 (50%)
   * - Fit, processor minutes
     - 3.07
     - 2.61
     - 2.94
     - 2.23
   * - Bench, processor minutes
     - 3.72
     - 3.23
     - 3.58
     - 2.85

The table below gives the slow corner in the same way (``--corner slow``, after on commit
d5f96a5, whose fit runs as on commit 334a448 where no gain is asked for).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, slow
     - Sample 1, before
     - Sample 1, after
     - Sample 2, before
     - Sample 2, after
   * - Fitted band, vctrl
     - 13, 0.4984 V
     - 13, 0.4984 V
     - 13, 0.4752 V
     - 13, 0.4778 V
   * - Fitted frequency, swing a side
     - 7.9997 GHz, 0.3537 V
     - 7.9997 GHz, 0.3542 V
     - 7.9995 GHz, 0.3273 V
     - 8.0002 GHz, 0.3279 V
   * - Oscillator runs, chunks of 0.5 ns
     - 5, 46
     - 5, 36
     - 5, 46
     - 5, 37
   * - step at 45, 50, 55% (fF)
     - 0.2612, 0.2296, 0.2393
     - 0.2611, 0.2295, 0.2392
     - 0.2180, 0.1674, 0.1541
     - 0.2179, 0.1673, 0.1540
   * - step_ff
     - 0.2612 (45%)
     - 0.2611 (45%)
     - 0.2180 (45%)
     - 0.2179 (45%)
   * - Fit, processor minutes
     - 1.79
     - 1.43
     - 1.79
     - 1.52
   * - Bench, processor minutes
     - 2.41
     - 2.01
     - 2.37
     - 2.11

At fast, the extra run of sample 1 is the walk from code 6 to code 5. The fast corner,
closest to the row's 0.6 fF, keeps its steps within 0.0003 fF, and slow within 0.0001 fF.
Every sample at every corner now takes 2.0 to 3.2 processor minutes on this machine, against
2.4 to 3.7 before.

The processor minutes depend on the machine's load. The same bench took 5.6 to 6.0 processor
minutes a sample in CI run 6 with both configurations running, against 2.7 to 2.9 here, so
minutes are compared only within one table.

8. Load step over 0.6 fF at fast after pump B's mirror change
=============================================================

With pump B's mirror returned to one to one and a dummy finger beside MN3B (sspd notes, section
28), the load bench in a clean-clone run of ``.ci/run`` on commit 0ec1ad0 (stopped once the
sspd configuration had ended) gave 0.4606 to 0.6022 fF at fast, two samples over the row's
0.6 fF, against 0.460 to 0.554 fF in CI run 9. The change does not touch the tank's path, but
the kit draws each instance's mismatch in instance order, so a device added to the extraction
gives every later device other draws. The same five seeds then hold another five chips, and
the fast corner, whose steps sat 0.05 fF under the row, had no margin for them.

Cause: sampler A loads the tank more than sampler B at every corner, because pump A's pair on
sampler A's hold nodes carries more current and gate charge than pump B's (section 3.1), and
the step at fast was almost all this systematic part. Fix: sampler B's hold capacitors grow
from 6.3 um to 6.6 um a side (60 to 66 fF), so sampler B's tracking phase loads the tank as
much as sampler A's. DRC and LVS pass, and the cell grows to 17,257 um². ``signoff sim
signoff/sspd.toml load`` with five samples on the extraction gave the steps below.

.. table:: Load step with sampler B's hold capacitors at 6.6 um (load bench, extracted sspd)

   ======  =====================  ======================
   Corner  step_ff (fF)           processor minutes
   ======  =====================  ======================
   tt      0.1092 to 0.2090       2.6 to 2.8
   fast    0.2916 to 0.3688       4.7 to 5.1
   slow    0.0915 to 0.2337       2.6 to 2.9
   ======  =====================  ======================

The larger capacitors slow sampler B's track a little, and ``signoff sim`` of bench sspd at slow
on samples 1 and 2 (extracted sspd) gave dll_edge 39.69 and 40.55 ps and ref_spur -46.30 and
-49.34 dBc, against 37.66 and 36.14 ps and -47.53 and -49.02 dBc with 6.3 um capacitors, so the
spur keeps 4.3 dB to its row at slow on these samples.

A pump B that copies pump A's pair and tail would remove the systematic part at its source,
and the capacitors would then return to sampler A's size.
