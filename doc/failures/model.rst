.. ----------------------------------------------------------------------------
.. model.rst   failures of the real-number model and of the loop it runs
.. ----------------------------------------------------------------------------

=====================
Model failures
=====================

1. Failures met and mended
==========================

Each failure below was met while the real-number model (model/munsspll_model.sv), its
scenario testbench (model/munsspll_bench.sv) and its runner (model/sv_model.py) were
built. All runs are Icarus runs of the model with the nominal parameter file
tests/cases/model_typical.params.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - M-1
     - The first model took 1.27 ms of one core a reference cycle, so the 1 ms
       temperature ramp would have taken over 5 minutes.
     - Icarus spends about 1 us on each real-valued statement, and every one of the
       18 segments of a cycle was stepped on its own.
     - A cycle in which pump A alone drives the filter is stepped by the product of
       the segment maps from the cycle's start, and the phase is evaluated only at
       the segment boundaries around each fb toggle. The cycle-by-cycle results are
       unchanged to the printed digit, and a cycle takes about 0.3 ms.
   * - M-2
     - Every parameter name lost its first letter (``ef_period``) and the file was
       rejected.
     - Icarus reads ``"\r"`` in a string literal as a plain ``r``, so the blank
       test trimmed the letter r.
     - Blanks are compared with their byte codes.
   * - M-3
     - The phase step showed no error at the first edge after it and the full step
       one cycle late.
     - The step was asked for after the model had already set the period that ends
       at the next edge.
     - The testbench asks for the step at the reference edge itself, before the
       model reads its inputs.
   * - M-5
     - A model bench run at tt stopped because pulse A's width servo still moved
       26 mV over the last five of its 25 settling cycles. The same deck with vcp
       0.2 mV higher settled within 0.2 mV.
     - The sampler deck's operating point failed gmin and source stepping, and the
       transient operating point that took over dropped the servo's .ic, so the
       servo started at 0 V instead of 0.55 V.
     - The sampler deck takes the loop deck's 1 GOhm shunts, a gmin of 1 nS and
       KLU. Dynamic gmin stepping then completes at once, and the failing deck
       settles at 0.5352 V.

2. Open failures
================

The failures below are measured and not mended. Each is stated with its figure and the
run that gave it. The parameter file is hand-written and nominal, so each figure is a
model figure from nominal values, not from a corner's block simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failure
     - Figure, run and way forward
   * - M-4
     - Start-up with the logic often ends in FAIL when the band search leaves the
       oscillator off 8.0 GHz.
     - Model with the logic of rtl/, lock scenario at 27 C, with the oscillator
       moved by -50 to +50 MHz in 10 MHz steps (``osc_offset``). Five of the eleven
       runs lock (3.54 us with no offset, 3.9 to 4.2 us at -30, +20 and +50 MHz,
       8.7 us at +30 MHz), and the other six reach FAIL. The cold start of the ramp
       scenario at -40 C reaches FAIL in the same way, so the ramp gives no figure. Three mechanisms are seen. First, the PFD keeps the
       state it built during SEARCH on another band, so the first cycles with the
       FLL pump on can drive the wrong way at 1 mA and take vctrl to a rail within
       a cycle (at -10 and -20 MHz vcp fell from 0.6 V to 0 V while the
       oscillator was slow). Second, the comparator held tripped by that transient for 100 ns
       steps the band the wrong way (8 to 7 in the same run). Third, the FLL
       leaves 6 to 8 MHz of error after a correction (+6.8 MHz at -10 MHz, +7.5 MHz
       at -40 C), and fb then crosses the 500 ps dead zone in about 130 cycles, so
       the 180 quiet cycles need a second correction, which does not fit in the
       1.5 us ACQUIRE timeout. Ways forward, for the logic and the FLL: clear the
       PFD or blank the comparators at the start of ACQUIRE, lower the FLL pump
       current or add damping, and size the ACQUIRE timeout to two corrections and
       the quiet count.

       Since then the comparators are ignored for 63 cycles after every entry to
       ACQUIRE, the ACQUIRE time-out is 255 cycles and the nominal file holds the
       measured typical blocks with the FLL pump at 2 mA (the logic failures,
       section 5). The PFD cannot be cleared, because the transistor PFD has no
       input for it. With that file the lock scenario gives 4.07 us, the worst of
       four fb start phases (4.07, 3.90, 3.96 and 4.02 us), and 4.09 us with the
       450 ps dead zone. The ramp scenario locks at -40 C and gives no loss, no
       slip and one band step. The osc_offset sweep above was not run again.

3. Lock time at the slow and fast corners
=========================================

The lock-time row is judged on the worst lock time of the model's lock scenario over fb
start phases. The CI run before this study gave 4.43 us at tt, 5.99 us at slow and 6.20 us
at fast, against 5 us. Every run in this section is an Icarus run of the model with the logic
of rtl/, on the model bench's parameter files of the last CI run at tt and slow and of the
run before it at fast, so every figure is a model figure from schematic fits. Each corner was
run at eight fb start phases (0 to 28 oscillator cycles in steps of 4). The runner takes the
worst of the four at 0, 8, 16 and 24 cycles, and both worst cases are given. A second set of
runs used copies of the same files with the pending filter and comparator edits applied
(pump A gain x1.25, C1 x0.833, C2 /1.25, window thresholds 0.52 and 0.90 V at tt, 0.50 and
0.84 V at slow, 0.55 and 0.94 V at fast).

3.1 Trace
---------

In every run reset release to SEARCH took 0.312 us, SEARCH 1.728 us, HANDOVER 0.248 us and
the lock qualification in LOCKED 0.522 us, 2.81 us in all. The time left is ACQUIRE, shown
below for the logic before this study. A step is a band correction by a held comparator,
and a time-out is the first ACQUIRE time-out of 2.04 us.

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 8 12 18 8 16

   * - Start
     - tt band
     - tt ACQUIRE (us)
     - tt lock
     - slow band
     - slow ACQUIRE (us)
     - slow lock
     - fast, band and ACQUIRE (us)
   * - 0
     - 9
     - 1.080
     - 3.890
     - 12
     - 2.048 time-out, 0.928
     - 5.786
     - 5, 2.048 time-out, 0.728
   * - 4
     - 9
     - 1.008
     - 3.818
     - 12
     - 2.048 time-out, 0.904
     - 5.762
     - 4, 1.584
   * - 8
     - 8
     - 1.120
     - 3.930
     - 12
     - 2.048 time-out, 0.936
     - 5.794
     - 4, 1.448
   * - 12
     - 8
     - 1.128
     - 3.938
     - 12
     - 2.048 time-out, 0.728
     - 5.586
     - 5, 0.616 step to 4, 2.048 time-out, 0.728
   * - 16
     - 9
     - 0.616 step to 8, 1.008
     - 4.434
     - 12
     - 2.048 time-out, 1.128
     - 5.986
     - 5, 0.616 step to 4, 2.048 time-out, 0.728
   * - 20
     - 9
     - 0.616 step to 8, 1.000
     - 4.426
     - 12
     - 2.048 time-out, 0.936
     - 5.794
     - 4, 1.464
   * - 24
     - 8
     - 1.200
     - 4.010
     - 12
     - 2.048 time-out, 0.904
     - 5.762
     - 4, 1.496
   * - 28
     - 8
     - 1.232
     - 4.042
     - 12
     - 2.048 time-out, 1.016
     - 5.874
     - 5, 0.616 step to 4, 2.048 time-out, 0.728

The fast lock times are 5.586, 4.394, 4.258, 6.202, 6.202, 4.274, 4.306 and 6.202 us in
the order of the table.

3.2 Cause
---------

At slow the FLL is well damped. It brings the oscillator to 8.0 GHz within 1 ppm about
0.45 us into ACQUIRE, and fb then comes to rest from outside at the edge of the 385 ps dead
zone, approaching it with a time constant of about 80 ns. fll_active is high in every cycle
of that approach, so the 180 quiet cycles never start and ACQUIRE runs into its time-out in
all eight phases. The quiet run that follows the time-out began only when the excess over
the dead zone fell below the model's time resolution, about 2.2 us after the approach began.
The block figure that sets this is the FLL pump current of 2.02 mA with the slow filter
(R1 1.62 kOhm, C1 66 pF). Half that current left the FLL underdamped, so fb overshot into
the dead zone and the worst phase locked in 4.13 us, while 1.5 times the current gave
6.78 us.

At fast two mechanisms add up. The dead zone is 86 ps, against 209 ps at tt, so 180 quiet
cycles need a frequency error below 1.9 MHz. The FLL, less damped at fast, entered the zone
with 2.0 MHz left in the worst phases, and fb crossed the 172 ps zone in 170 cycles, ten
short of the count, before the pump acted again. The search ends in band 5 in four of the eight phases, because
band 5 gives 8.044 GHz at the preset, on the boundary between a kept and a dropped bit. From
an arbitrary fb phase the FLL then takes vctrl to 0 V, where band 5 gives 7.984 GHz, only
16 MHz below 8.0 GHz, and fb needs about 620 ns to come back to the dead zone. comp_lo stays
tripped beyond the 504 ns blanking and steps the band to 4 in three phases, although band 5
reaches 8.0 GHz at 0.41 V, and band 4 must then be pulled from 7.90 GHz. The time-out then
restarted ACQUIRE and cleared a quiet run that had reached 139 cycles. The block figures are
the fll_pump dead zone at fast and the FLL pump current. With the dead zone at 1.5 times its
fitted value (130 ps) the fast worst case was 4.90 us with either logic.

At tt the worst case is the same false step (band 9 to 8) after the FLL's first cycles,
4.43 us, within the 4.8 us of one correction.

The model takes one dead zone for both the pump and fll_active, while the fll_pump testbench
places fll_active 14 to 28 ps beyond the pump's dead zone at tt and slow and 5 to 9 ps
beyond it at fast (fll_pump failure 5). The model bench fits the pump's dead zone alone, so
the slow figure above is for a flag threshold exactly at the dead zone's edge.

3.3 Attempts
------------

Each attempt below changed rtl/munsspll_logic.sv and was run at the three corners over the
eight phases. The figures are the worst over eight phases, in us.

.. list-table::
   :header-rows: 1
   :widths: 6 46 8 8 8 24

   * - Attempt
     - Change
     - tt
     - slow
     - fast
     - Result
   * - 1
     - ACQUIRE also ends on 64 cycles of fll_active high with phase_far low, after which
       the FLL pump is switched off, and a further 180 such cycles.
     - 4.442
     - 5.658
     - 6.202
     - Rejected. C1 had not caught up with vcp when the pump stopped, so vctrl fell
       8.5 mV, and slow phases handed over 3.5 to 4.3 MHz off with fb about 350 ps
       beyond the dead zone. The FLL's 16 cycles in HANDOVER then kicked the loop, and
       in two phases the harmonic check failed twice and the sequencer reached FAIL.
   * - 2
     - ACQUIRE also ends on 180 cycles in a row of fll_active high with phase_far low,
       the FLL pump on throughout.
     - 4.434
     - 3.866
     - 6.202
     - Kept. Slow hands over 0.72 us after fb comes to rest.
   * - 3
     - As 2, and the first time-out restarts the time-out and the corrections without a
       fresh entry, so a running quiet or held count carries on.
     - 4.434
     - 3.866
     - 5.786
     - Kept, the logic now in rtl/.
   * - 4
     - As 3, and the FLL pump is held off at each entry to ACQUIRE until fll_active is
       low, at most 64 cycles, to spare the FLL its phase transient.
     - 4.402
     - 4.250
     - 5.786
     - Rejected. The wait costs up to 512 ns, and at fast the FLL then enters the dead
       zone with 7 MHz left and crosses it as before.
   * - 5
     - As 3, and vctrl is preset for 13 cycles after each band correction.
     - 4.746
     - 3.866
     - 5.322
     - Rejected. With the pending edits tt gave 4.818 and fast 5.586 us, because the FLL
       again starts from an arbitrary fb phase after the preset.
   * - 6
     - As 5, with the wait of 4.
     - 4.402
     - 4.250
     - 5.786
     - Rejected. With the pending edits tt gave 5.834 us, and four fast phases did not
       lock within 40 us.

3.4 Fix and figures
-------------------

ACQUIRE now ends on either of two runs of 180 reference cycles, fll_active low (the pump
idle in its dead zone) or fll_active high with phase_far low (fb held by the FLL between
its dead zone and phase_far). A loop still 10 MHz off moves fb 5 ps a cycle, so it cannot
stay in that band for 180 cycles while phase_far exceeds the dead zone by no more than
900 ps (at most 740 ps in the fitted files). The first ACQUIRE time-out no longer clears
either run. The figures before and after are in the table below, worst of eight phases, with
the worst of the runner's four phases in parentheses where it differs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Logic and files
     - tt (us)
     - slow (us)
     - fast (us)
     - Run
   * - Before, fitted files
     - 4.434
     - 5.986
     - 6.202
     - model, schematic fits
   * - After, fitted files
     - 4.434
     - 3.866
     - 5.786 (5.674)
     - model, schematic fits
   * - Before, pending edits
     - 5.154 (4.658)
     - 5.586
     - 5.330 (5.210)
     - model, schematic fits, edited copies
   * - After, pending edits
     - 5.154 (4.658)
     - 3.866
     - 5.330 (5.210)
     - model, schematic fits, edited copies

With the pending edits the tt search ends in band 9, whose lock point (0.45 V) lies below the
new comp_lo, so every such start takes one correction, and at a start of 20 cycles the second
ACQUIRE took 1.72 us.

The fast corner and, with the pending edits, the tt corner stay above 5 us with the logic
alone. The FLL pump current was therefore raised in copies of the parameter files. At 1.5
times the fitted current the worst of eight phases is 4.154, 3.778 and 4.930 us at tt, slow
and fast, and 4.626, 3.778 and 4.794 us with the pending edits. At twice the current it is
4.154, 3.778 and 4.554 us, and 4.194, 3.778 and 4.810 us. Before the change in the logic
1.5 times the current made slow worse (6.78 us), because the FLL came to rest outside its
dead zone more surely. The way forward is a larger fll_pump source and sink (about 40 units
instead of 27), which needs its own fll_pump and model bench runs at every corner.

With a 3 mA FLL pump in a copy of the nominal file, the logic bench's cold start ends
ACQUIRE on the held run, and its acquire_cycles check, which counts from the last cycle of
fll_active high, fails although the lock is good. That check must count the run that ended
ACQUIRE before the pump current is raised.

The logic bench passes 12 of its 13 cases with the new logic, including the 60 MHz case at
the 450 ps dead zone (handover 1.19 MHz off). The drift case misses with the same two checks
and figures as before the change. Yosys reads rtl/ through read_slang with no warning, the
reset test finds no unknown output, and the two logic fault patches are still caught. The
ramp scenario with the new logic and the fitted files gives no loss of lock and no slip at
tt, slow and fast, with one, one and no band step, as in the CI run.

3.5 With the resized loop
-------------------------

The edits above were an intermediate sizing. The loop that was kept has pump A at 135 uA,
which the model bench measured at only 1.10 times the earlier gain, C1 at 180 pF and C2 at
1.15 pF (Loop model failures, section 4). On the parameter files of its model bench runs
(``signoff sim`` at each corner, commit d2da614) the logic with the held run gives 4.39,
3.79 and 4.59 us at tt, slow and fast, worst of the runner's four phases, and the ramp gives
one band step, no loss and no slip at each corner. The logic before the held run reached FAIL
on those files. The FLL pump was left at 27 units. The cold start's acquire_cycles check now
counts from the start of the quiet or held run that ended ACQUIRE, and the logic bench passes
all 13 cases on the nominal file of the resized loop, with the quiet-count fault still caught
(12 cycles into a held run).

4. Cost of the model bench
==========================

The model bench must fit its share of the sign-off budget (the architecture, section 6),
about 37 core-minutes a corner, and it took 51, 47 and 61 at tt, slow and fast in CI run 4.
Device evaluation in the oscillator runs was most of that time, so the bench now makes only
the oscillator runs whose figures the model reads, and every oscillator run after the first
starts from a settled neighbour.

4.1 What the model reads
------------------------

The numpy loop reads the nine-point curve, K_PD, pump A's pulse, the loop filter and the
comparator thresholds, so bandwidth and phase margin do not depend on the band table, the
temperature terms or the slow step. The real-number model reads all of them: the band table
in the band search, the band corrections and the ramp's drift steps, the temperature terms and
the slow-step curve in the ramp. The table below gives each oscillator part, its runs at tt
before and after, and what the cut does to what the model reads.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Part
     - Runs before
     - Runs after
     - What the model reads after the cut
   * - Band table
     - 32
     - 22
     - The walk up the bank runs both ends of each code as before, each from the last
       code's run, and stops at the first code above the 8 GHz band that lies wholly above
       8.0 GHz. The codes above it come from a quadratic in the code fitted to f^-2 of the
       codes run. A law that misses a run by more than 3 MHz sends the walk on to code 15.
   * - Nine-point curve
     - 9
     - 9
     - Unchanged. The first run starts from the band table's run nearest in vctrl instead of
       the operating point.
   * - Temperature
     - 8
     - 4
     - osc_tc comes from the same two runs at each temperature as before. The gain and swing
       at -40 and 125 C are taken from those runs, across the control voltage of 8.0 GHz at the
       corner's temperature, instead of from two more runs across the 8.0 GHz point of each
       temperature. The model scales the curve about that point at a fixed control voltage,
       so the new terms are the ones its formula assumes.
   * - Slow step
     - 1 drive, 5 held
     - 1 drive, 5 held
     - Unchanged. The first held run starts from the curve's nearest run instead of the
       operating point.

The sampler, helper and window decks are unchanged, apart from the lock point search of
section 5.

4.2 Band law
------------

No code can hold 8.0 GHz once a code lies wholly above it, so only the band search and the
ramp read the codes above the walk, and they read them far from the output frequency. The law
was checked against the measured 32-run table of the tt run before the cut (extracted sspd,
band steps of 74 to 115 MHz). Fitted to codes 0 to 10, which the walk runs at tt, it misses
the runs by at most 0.72 MHz and gives codes 11 to 15 within 1.2, 2.5, 4.3, 7.2 and 10.3 MHz.
Code 11, the next above the walk, is 125 MHz above 8.0 GHz at its low end, and one count of
the band search is 31 MHz. The before run's parameter file with its band table replaced by the
walk and the law gave the same worst lock time (4.154 us), one start phase 0.032 us earlier
(3.802 against 3.834 us) because the fb phase at handover follows the frequencies visited
during the search, and the same ramp (no loss, one band step, no slip). The file with the
temperature terms taken at the corner's control voltage, from the same run's -40 and 125 C
runs (gain 396.5 and 327.8 MHz/V against 381.4 and 320.7, swing 0.432 and 0.445 V against
0.418 and 0.464 V), gave the same lock times and ramp. These are Icarus runs of the model with
the logic of rtl/ on edited copies of the parameter file.

A law fitted to a few far codes was tried first and dropped. Its runs jump seven or eight
codes from their starting neighbour, and such a run passed the oscillator bench's settling
test 3 to 5 MHz off the 32-run table at tt (code 8 at 0.2 V 4.9 MHz low after a jump from code
0, code 15 at 1.0 V 4.6 MHz low). A run from the operating point at code 8 settled 11.9 MHz low.
The runs of the walk are the runs of the 32-run table, so they give the same band ends.

4.3 Figures before and after
----------------------------

Both runs are ``signoff sim signoff/munsspll.toml model --corner tt`` on the extracted sspd,
hand runs on branch model: before at commit cc5284c with only the netlist lookup of section 6
added, after at commit 1d955c2. The figures are model figures from extracted-sspd and
schematic fits. Two runs of the unchanged bench gave identical band tables of 32 runs, so
the spread between runs comes from the starting points alone. The walk's runs start as before,
and the curve's first point, which started from the operating point before and from a settled
neighbour after, moved 1.05 MHz, while the other eight points moved at most 0.22 MHz. The table
below gives every printed figure that the cuts could move.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - After
     - Change
   * - Bandwidth, lowest case (MHz)
     - 10.51
     - 10.52
     - +0.01
   * - Bandwidth, highest case (MHz)
     - 13.84
     - 13.79
     - -0.05
   * - Bandwidth, typical (MHz)
     - 13.08
     - 13.08
     - +0
   * - Phase margin, worst (deg)
     - 72.47
     - 72.5
     - +0.03
   * - Phase margin, typical (deg)
     - 72.9
     - 72.9
     - +0
   * - Lock time, worst of four phases (us)
     - 4.154
     - 4.154
     - +0
   * - Ramp losses of lock
     - 0
     - 0
     - +0
   * - Ramp band steps
     - 1
     - 1
     - +0
   * - Ramp slips
     - 0
     - 0
     - +0
   * - band_8g
     - 9
     - 9
     - +0
   * - vctrl_8g (V)
     - 0.5855
     - 0.5851
     - -0.0004
   * - Gain at vctrl_8g (MHz/V)
     - 351.8
     - 352.1
     - +0.3
   * - Swing at vctrl_8g (V)
     - 0.4318
     - 0.4311
     - -0.0007
   * - K_PD at 45% (uA/rad)
     - 18.25
     - 18.23
     - -0.02
   * - K_PD at 50% (uA/rad)
     - 18.39
     - 18.38
     - -0.01
   * - K_PD at 55% (uA/rad)
     - 18.44
     - 18.42
     - -0.02
   * - pd_offset (ps)
     - 24.45
     - 24.47
     - +0.02
   * - osc_tc (MHz/C)
     - -0.5461
     - -0.5437
     - +0.0024
   * - Gain at -40 C (MHz/V)
     - 381.4
     - 396
     - +14.6
   * - Gain at 125 C (MHz/V)
     - 320.7
     - 325.2
     - +4.5
   * - Swing at -40 C (V)
     - 0.4182
     - 0.4319
     - +0.0137
   * - Swing at 125 C (V)
     - 0.4638
     - 0.4436
     - -0.0202
   * - Slow step up to 90% (us)
     - 29.34
     - 29.87
     - +0.53
   * - Slow step down to 90% (us)
     - 81.98
     - 81.71
     - -0.27
   * - core_minutes
     - 44.64
     - 31.97
     - -12.67
   * - Wall minutes
     - 33.48
     - 22.03
     - -11.45

The temperature terms moved because they are now taken at the corner's control voltage
(section 4.1), by the amounts that the before run's own runs predicted (396.5 and 327.8 MHz/V,
0.432 and 0.445 V). The slow step's 90% times moved 0.53 and 0.27 us, under 2%, because its
first held run started from the curve instead of the operating point. The highest bandwidth
moved 0.05 MHz with the curve points of 4.3. The ramp, the lock time and every sampler figure
did not move. The after run made 3 runs in the lock point search, as the secant did before.

4.4 Processor time
------------------

The table below gives the processor time of each part, the run times of its single-threaded
ngspice runs summed from the run folders, and the bench's own core_minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Before (min)
     - After (min)
     - Runs before, after
   * - Band table
     - 17.4
     - 10.9
     - 32, 22
   * - Nine-point curve
     - 6.3
     - 4.7
     - 9, 9
   * - Temperature
     - 9.7
     - 5.6
     - 8, 4
   * - Slow step
     - 4.9
     - 3.2
     - 5, 5
   * - Sampler and pump A
     - 4.5
     - 4.8
     - 
   * - Helper and window
     - 1.9
     - 1.9
     - 
   * - Model runs in Icarus and the bench itself
     - under 0.1
     - 0.8
     -
   * - core_minutes
     - 44.64
     - 31.97
     -

The core_minutes of the bench fell from 44.6 to 32.0 at tt. The walk runs codes 0 to the first
code wholly above 8.0 GHz, so it saves most at fast, whose 8 GHz band was 4 in CI run 4, and
least at slow (band 12). At fast the law reaches codes ten above the walk, and on the tt table a
walk to code 5 gave the law's largest error as 35 MHz at code 15, more than 600 MHz from 8.0 GHz.
The slow and fast corners were not run.

5. Lock point search
====================

The loop bench stopped at ss, 1.14 V, -40 C with "no lock point of sampler A within 5 steps".
Pump A's charge was -1.6e-14 C at 72.6 ps of lag, -4.0e-14 C at 95.4 ps and +3.8e-14 C at
148.4 ps. The secant took the two charges nearest zero, which lay on either side of the
charge's extremum, and returned 95.4 ps four times. The same search serves the model bench and
the loop bench's lock point.

The search is now a function of its own that takes the charge as a function of the tank offset.
A negative charge lies below the next zero on the detector's working slope (charge rising with
lag) and a positive one above the last, so the search walks by the sign. Its step is the
secant's where the charge rises with the offset and a quarter of the tank period where it does
not, at most a quarter period, so it cannot pass a whole lobe. Once the charge changes sign
from negative to positive, regula falsi with the Illinois weight narrows the bracket and never
leaves it. The search ends when the charge lies within 0.3 ps of lag of zero on the bracket's
slope, and fails after 10 runs or after a tank period with no sign change. Tests run it on a
sine of known zero from a first guess at and near the extremum, from the wrong-slope zero, on a
charge that falls with lag, on a saturated charge, on a charge that never changes sign, with a
step limit of one run and on a charge that turns to NaN. The loop bench at ss, 1.14 V, -40 C and
ff, 1.14 V, 125 C was not run again.

6. Netlist lookup with the extracted sspd
=========================================

Since sspd is simulated from its extraction, signoff writes every cell into the corner's
netlist itself instead of including the schematic netlists. The bench read the subcircuits
only from included files, so the helper fit stopped with "no subcircuit fll_pump in the
corner's netlists" after 24 minutes of oscillator runs at tt. The bench now reads the corner's
netlist first and the files it includes after it.

7. Pump A's gain over the second reference period
=================================================

The sampler fit integrated pump A's charge over the first reference period after the
operating point. In that period sampler A's hold nodes start from their DC level, so the fit
gave 0.71 of the gain that the loop sees in lock at slow, 0.93 at tt and 1.06 at fast (sspd
failure notes, the K_PD disagreement at slow). Every sampler run now lasts two reference
periods and the charge is integrated over the second, the first being left to settle the hold
nodes. The lock point search runs on the same charge, so the lock point follows.

The table below compares the fit on both periods. Both are hand runs of sampler_fits at tt on
the extracted sspd, at the oscillator point of the tt model run above (0.4311 V a side,
vctrl 0.5851 V).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - First period (model run above)
     - Second period (this change)
   * - K_PD at 45, 50 and 55% duty
     - 18.23, 18.38, 18.42 uA/rad
     - 22.57, 23.32, 23.87 uA/rad
   * - Lock point offset
     - not printed by that run
     - 17.41 ps
   * - Pulse A start and width
     - 0.474, 1.291 ns
     - 0.474, 1.291 ns
   * - Processor time of the fit
     - 4.8 min
     - 5.5 min

The sspd bench's open runs, which measure the second period as well, gave 23.13 and
22.32 uA/rad at tt on the extraction for mismatch sample 1 (sspd bench notes, section 5), so
the two decks now agree within 4%.

The loop bench compares the settling run's step response with the model. The step trajectory
of the tt settling run on the extraction (loop integration notes, section 9) was compared
again offline with the model's linear loop at three values of K_PD, with the filter at its
design values. The error was 7.7% at 18.39 uA/rad, 4.1% at 20.0 and 8.7% at 23.32, so the
settling run behaves like a detector of about 20 uA/rad and the change keeps the model's
agreement well inside its 20%. Slow and fast were not run again. The loop's bandwidth at tt
rises with the gain, to about 17 MHz by the loop's gain-to-the-1.2 rule, above the
specification's 16 MHz, which the bandwidth row now shows at tt as well as at slow.

8. Sampler runs started from their own operating points
=======================================================

The sampler deck set the tank crossing `offset` after the ref_in edge by moving the tank, so
the two runs of pump A's secant started from different tank levels and held levels at t = 0.
The second reference period still remembers that start, which took about 2% off K_PD against
the sspd bench's open runs, whose two runs share one operating point. The deck now moves the
ref_in edge back by the offset and keeps the tank, and each run's stop, charge window and edge
search move with it. The runs, the cause and the figures are in the sspd failure notes (section
18, detector gain of the two benches on one header). On the extraction the fit gives 15.34
uA/rad at slow and 23.70 uA/rad at tt at 50% duty, against 15.03 and 23.32 before, and every
loop figure that rests on the fit (bandwidth, phase margin, the settling run's model step)
moves with it. These figures come from hand runs of sampler_fits at the model bench's swing
and vctrl of each corner, on branch kpd at commit 81b452e.

The table below gives the whole model bench after the change under `signoff sim`, with sspd
extracted, at slow on branch kpd at commit e286e1e and at tt at commit 77d52d4 (the same bench
code). Before is the same bench at commit e0ab77e, except the lowest bandwidth, which that run
did not print and which comes from CI run 6 (the same K_PD at every duty).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow, before and after
     - tt, before and after
   * - K_PD at 45, 50 and 55% duty (uA/rad)
     - 12.43, 15.03, 17.52; 12.68, 15.34, 17.95
     - 22.57, 23.32, 23.87; 22.89, 23.70, 24.34
   * - Bandwidth, lowest and highest (MHz)
     - 7.96, 18.57; 8.14, 19.18
     - 13.65, 19.29; 13.89, 19.78
   * - Phase margin, worst (deg)
     - 67.6; 67.2
     - 69.4; 69.1
   * - Lock time (us)
     - 4.46; 4.46
     - 4.15; 4.15
   * - SSDLL slope (ps/V)
     - 827; 827
     - 851.3; 851.3
   * - Processor minutes of the bench
     - 19.7; 19.4
     - 17.5; 18.5

The fast corner was not run again, and the loop bench, whose detector fit is the same
function, was not run.

9. fll_active on its own threshold
==================================

The model raised fll_active at the FLL pump's dead zone, which the model bench fits as the
error at which the pump's charge, extrapolated from 600 and 900 ps, falls to zero. In CI run 8
that gave 199 ps with fb late and 217 ps with fb early at tt, 345 and 423 ps at slow and 90 and
80 ps at fast. The flag has its own gate in fll_pump, and the fll_pump block testbench puts it
at 327.3 ps (fb late) and 378.9 ps (fb early) at tt on the schematic, by bisection on the
latched flag to within 2.3 ps, while the pump's first 10 fC comes at 313.3 and 360.2 ps (hand
run of ``benches/blocks/fll_pump.sp`` on branch modelfit at commit f765b11). The model
therefore raised the flag some 130 ps early, and the FLL could not rest between the two
errors without keeping ACQUIRE open.

The helper deck now finds the flag's threshold on each side. On the pump's own runs at 600 and
900 ps the flag gate's output falls a fixed delay into the exclusive pulse, and that delay plus
the pulse's shortfall against the lag gave 271 ps and 310 ps at tt. The gate's output falls
slowly, though. A hand run of the same deck at lags of 240 to 390 ps saw it reach half the
supply from about 292 ps fb late, and the catch flip-flop was reset only between 330 and 340 ps
fb late and between 350 and 370 ps fb early. The timing therefore starts a search of 128 ps
that is halved five times on the catch flip-flop, ten runs in all, and the model raises
fll_active beyond ``fll_flag_late`` or ``fll_flag_early`` apart from the pump's dead zone. The
helper fit took 130 s of one core at tt on the schematic, against 55 s before.

The first slow run of the bench with the search stopped because the threshold fb late lay
beyond its bracket of 384.7 to 512.7 ps. At slow the up pulse starts 0.59 ns after the ref_in
edge, so near 500 ps of lag the catch flip-flop was reset after the end of its read window,
1 ns after that edge. The flip-flop is now read up to 0.1 ns before the ref_in fall sets it
again. A hand run of the helper fit on CI run 8's slow header and netlist then gave 470.7 ps
fb late and 517.1 ps fb early, against a pump dead zone of 343.8 and 425.4 ps, and the fll_pump
block testbench's notes put the flag 14 to 28 ps beyond its 10 fC points of 435 and 510 ps.
The same hand run at tt gives 329.3 and 364.2 ps, as the tt bench run before the change.

The table below compares the runs at each corner. Before is CI run 8 (commit 7404e14). After is
``signoff sim`` of the model bench on branch modelfit, at commit 4ba6b25 for tt and a1dc3b5 for
slow and fast, whose only change to the fit is the flip-flop's read window. All runs hold the
extracted sspd and the other blocks as schematics. Each cell gives before, then after.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - tt
     - slow
     - fast
   * - Pump dead zone, fb late and early (ps)
     - 199.0, 216.8; the same
     - 344.8, 422.7; the same
     - 90.0, 79.6; the same
   * - fll_active threshold, fb late and early (ps)
     - the dead zone; 329.3, 364.2
     - the dead zone; 470.7, 517.1
     - the dead zone; 237.1, 264.1
   * - Model lock time, worst of four start phases (us)
     - 4.154; 4.586
     - 4.458; 4.722
     - 4.794; 5.082
   * - Processor minutes of the bench
     - 18.19; 20.88
     - 19.59; 21.90
     - 18.77; 21.70

The lock time grows at every corner, and at fast it now misses the specification's 5 us. The
whole change comes from the flag. With each after run's parameter file and both thresholds set
back to the mean dead zone, the model gives the before figure again at every corner (Icarus
runs of the lock scenario: 4.154, 4.458 and 4.794 us), and the transfer curve of section 10
moves no lock time. At fast the four start phases give 5.082, 3.602, 4.050 and 4.226 us with
the measured thresholds, against 4.794, 3.738, 3.786 and 3.890 us. With the flag wider the FLL
goes quiet for the 180 cycles that end ACQUIRE further from the reference, and the start with
fb aligned to the reference needs longer after it. The lock time row at fast is left to the
FLL and the logic, which were not changed here.

The nominal file gives 4.234 us worst with the block testbench's thresholds and 3.778 us with
the flag at its dead zone of 242 ps. The logic bench's two dead zone variants put the flag at
the dead zone, and its edge case rests fb 30 ps beyond the flag, and all 13 cases pass.

10. Pump A's transfer curve and the slow band step
==================================================

The model's detector was a sine scaled by K_PD, while the review of the model found pump A
saturating near 0.5 rad, so a band step that leaves a tracking error of 0.5 to 0.8 rad could
be kinder in the model than in the circuit. The sampler fit now runs pump A at 50% duty at
tank phases of plus and minus 0.5, 1.2 and 2.2 rad and at pi about the searched lock point,
seven runs beside the two of the gain, and the model interpolates the ten points linearly.
A hand run of the same deck at 17 phases (tt, extracted sspd, the swing and vctrl of CI run 8)
found no saturation at tt. The curve follows a sine within 7% out to 1 rad and peaks at 23.2
uA near 1.5 rad against 23.7 uA/rad of K_PD. It leaves 0.97 uA at pi, where a sine gives
none. Linear interpolation between ten points understates a sine by up to 12% beyond 1.2 rad,
so the model's restoring current at large errors is the smaller one.

The slow band step's measured curve gives a peak df/dt of 6.52 MHz/us stepping up and 2.53
MHz/us stepping down from band 9 at tt, 7.85 and 3.06 MHz/us at slow and 7.08 and 2.74 MHz/us
at fast, far below the review's bound of 20 MHz/us. The model bench also runs the model's own
slow step up in lock, sampled every 0.2 us, and its peak (``model_slow_up_peak_mhz_per_us``)
equals the curve's at every corner, so the ramp's band step follows the measured curve at its
peak and needed no mending. The peak is taken over the curve's points, whose widest steep
interval is a tenth of the step, and the drive's own waveform was not differentiated. The
model's step slips are not read, because band 10 starts at 8.026 GHz at tt and cannot hold
8.0 GHz.

At slow the curve is far from a sine. Its late side peaks at 0.83 rad near 1.2 rad and falls
to 0.45 at 2.2 rad, its early side reaches -1.15 at -2.2 rad, and it leaves -0.43 at pi. A
band step that pushed the oscillator's phase more than about 2 rad late would therefore slip
sooner than the sine said. The table below gives the detector's figures and the rows that rest
on them, from the same runs as section 9 (before, then after).

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - tt
     - slow
     - fast
   * - Detector output near 1.2 and 2.2 rad, over K_PD (rad)
     - 0.936, 0.802; 0.941, 0.788
     - 0.931, 0.809; 0.833, 0.447
     - 0.933, 0.807; 0.882, 0.778
   * - Detector output near -1.2 and -2.2 rad and at pi (rad)
     - -0.928, -0.815, 0; -0.880, -0.813, 0.041
     - -0.933, -0.806, 0; -1.020, -1.152, -0.431
     - -0.931, -0.810, 0; -0.796, -0.731, 0.072
   * - Peak df/dt of the slow step up, measured curve and model (MHz/us)
     - not printed; 6.52, 6.52
     - not printed; 7.85, 7.85
     - not printed; 7.08, 7.08
   * - Ramp: losses, band steps, slips
     - 0, 1, 0; 0, 1, 0
     - 0, 1, 0; 0, 1, 0
     - 0, 1, 0; 0, 1, 0
   * - Bandwidth lowest and highest (MHz), phase margin (deg)
     - 13.89, 19.78, 69.1; the same
     - 8.14, 19.18, 67.2; the same
     - 11.41, 15.30, 73.3; the same

ramp_lock_losses holds at zero with the measured curve at every corner, and the ramp gives the
same losses, band steps and slips with a sine at the ten phases (Icarus runs of the ramp
scenario on each after run's parameter file). The numpy loop reads K_PD alone, so bandwidth and
phase margin do not move. The loop bench's model step (``step_error_pct``) comes from the numpy
loop too and was not run again. The curve's seven runs and the flag's ten runs added 2.3 to 2.9
processor minutes a corner, against about 3 minutes a corner that the plan's 110 for the
model bench leaves once the noise budget is in.

11. A loop filter slip that the lock time catches
=================================================

R1 of the loop filter drawn 0.54 um long instead of 5.4 um fits at 208.7 Ohm against 1457 Ohm
(window deck of the model bench at tt on the schematic). ``benches/blocks/model_row_check.py``
puts the fitted filter into the nominal parameter file and runs the model's lock scenario at
its four start phases. With the clean cell the worst lock time is 4.234 us. With the slip, the
logic asserts lock with the oscillator at 7.998 GHz when fb starts 8 cycles off, and the check
fails it as a missed lock, so it fails the specification's 5 us on the slip and passes without
it. Before the model took pump A's measured curve, the same slip gave a lock time of 5.73 us.
Each run took about 5 s of wall time and 0.07 processor minutes of its children (hand runs on
branch modelfit at commit a1dc3b5, the slip applied to a copy of the tree with
``make netlists``). In CI run 9 (commit e74256a) ``signoff run`` planted it and the check
caught it, with the other five faults of the configuration.

12. Lock time at fast over 5 us
===============================

The model bench of CI run 9 (commit e74256a) gives the worst lock time at fast as 5.082 us,
against the specification's 5 us, with tt at 4.586 and slow at 4.722 us. A trace of the
logic's state in an Icarus run of the lock scenario on that run's fast parameter file, with fb
started in phase (start 0), shows SEARCH ending at 2.076 us in band 5 within 1.1 MHz of
8.0 GHz. ACQUIRE is then entered with phase_far high, and the 2 mA FLL pump takes vctrl to
0 V, then up to 1.0 V, and back to 0.55 V before fll_active stays low, so ACQUIRE lasts
2.27 us. With fb started 8 cycles later it lasts 0.79 us. The cause is the FLL's phase
transient from the phase at which ACQUIRE happens to be entered.

The FLL pump current was scaled to 0.75, 0.5 and 0.35 in copies of the same parameter file.
The worst start at fast then took 5.16, 5.28 and 5.39 us, and slow's worst rose to 5.07 us at
0.5, so a smaller pump makes the transient longer. The row stands in the pending list. A PFD
that restarts on the ACQUIRE entry, so that the FLL starts from a small phase error, was not
tried.

13. Terms of the loop product
======================


The bandwidth goes about as the loop gain to the power 1.2, so the specification's 9 to
16 MHz allows the product of K_PD, the oscillator gain and R1 to span at most 1.54 over
the corners, both duties and both comparator thresholds. The model bench now prints each
term of that product at 45 and 55% duty and at both thresholds. Pump A's gm is taken as
the loop sees it, K_PD at the fitted swing over that swing and over pulse A's share of
the period at the same duty, so it holds the sampler's hold step and pump A's pair
together. It is not the small-signal gm of the pair at its operating point. The product
is printed as a ratio to the product that gives 12.5 MHz with the corner's fitted filter
and pulse delay, so the ratios of the three corners can be read side by side. Each corner
also prints the scale of pump A's gm that puts the geometric centre of its products on
that centre.

The table below gives the terms from hand runs of ``signoff sim signoff/munsspll.toml model
--corner CORNER`` on Magic's extraction of sspd and the schematics of the other cells
(branch loop-product at commit 31e2e21). The bandwidth, margin and K_PD of these runs are
those of CI run 9 to the printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, extracted sspd)
     - tt
     - slow
     - fast
   * - Pump A's gm at 45 / 55% duty (uS)
     - 167.8 / 175.4
     - 120.3 / 125.6
     - 208.1 / 215.5
   * - Pulse A's window at 45 / 55% duty (ns)
     - 1.266 / 1.288
     - 1.125 / 1.526
     - 1.131 / 1.131
   * - Thresholds (V)
     - 0.524, 0.902
     - 0.499, 0.857
     - 0.550, 0.947
   * - Swing at the low / high threshold (V)
     - 0.422 / 0.479
     - 0.340 / 0.388
     - 0.514 / 0.565
   * - Gain at the low / high threshold (MHz/V)
     - 320.0 / 266.0
     - 330.1 / 343.4
     - 219.6 / 200.9
   * - R1 (kOhm)
     - 1.457
     - 1.621
     - 1.311
   * - Product at 45% duty, low / high threshold
     - 1.150 / 1.084
     - 0.704 / 0.836
     - 0.925 / 0.930
   * - Product at 55% duty, low / high threshold
     - 1.223 / 1.152
     - 0.997 / 1.184
     - 0.957 / 0.963
   * - Product, lowest and highest over the window
     - 1.084, 1.430
     - 0.704, 1.386
     - 0.925, 1.184
   * - Span at the corner
     - 1.319
     - 1.968
     - 1.280
   * - Centre, the product for 12.5 MHz (MHz/rad)
     - 9.09
     - 8.74
     - 9.41
   * - Scale of pump A's gm that centres the products
     - 0.803
     - 1.012
     - 0.956
   * - Processor minutes of the bench
     - 31.7
     - 30.8
     - 33.5

The span at each corner splits into the swing times gain over the window and the duty.
Swing times gain peaks at 0.675 V at tt and slow and 0.75 V at fast, and spans 1.241,
1.390 and 1.237 between the thresholds. At slow the thresholds follow the 1.14 V supply
down to 0.499 V while the peak stays at 0.675 V, so the low threshold sits on the steep
side of the curve. The duty spans 1.063, 1.416 and 1.035. At tt and fast it comes from gm
more than from the window (at tt the windows differ by 1.7% and gm by 4.5%), while at slow
pulse A ends at ref_in's fall and its window follows the duty. Between the corners the
geometric centres of the products lie at 1.245, 0.988 and 1.046 of 12.5 MHz's product, so
one scale of gm leaves a spread of 1.26 between tt and slow.

Most of the span is in the swing times gain over the window (1.24 to 1.39), next the duty at
slow (1.42), then the spread between the corners (1.26). The varactor sections tried against
the first (oscillator failure notes, section 5) did not narrow it. A loop gain calibrated at
start-up would take out the spread between the corners, but not the window's, because vctrl
crosses the window in lock as the temperature moves. The nine-point curve ends at 0.9 V, so
at fast the gain above it (to 0.947 V) is the value at 0.9 V held. The corners were run one
at a time, so the spread over them is read from this table and is not printed by any run.

14. Dividers and PFD released on a reference edge
=================================================

The FLL now starts ACQUIRE from a small phase error. Every entry to ACQUIRE asserts div_reset
for one clk_ctrl cycle. A kit flip-flop on ref_in in the analog top holds the PFD in reset from
the reference edge after div_reset rises to the edge after it falls, and a second one on the
inverted ref_in holds the CMOS divider half a reference period later on each side. fb is held
high, and after the release it falls on the CML divider's next rising edge and rises on the one
after, so it first rises 0 to 2 ns after the PFD's first reference edge, plus the dividers' own
delay. The PFD misses the releasing edge and compares the next one with that first fb edge.
The CML divider runs throughout.

How fine the release must be was found first. The lock scenario was run in Icarus with fb's
first edge placed at a fixed delay, to the nearest tank period, after the reference edge that
follows the release, on the fast parameter file of a model bench run of this branch before the
change (blocks as in CI run 9, extracted sspd, ``signoff sim`` at fast), in a copy of the model
whose check on the delay's range was removed for delays beyond half a period. The table below
gives the worst of four start phases.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - fb's first edge against the reference edge (ns)
     - Lock time, worst of four start phases (us)
   * - -3.5, -3.0, -2.5
     - 5.714, 5.610, 5.474
   * - -2.4, -2.2, -2.1
     - 4.226, 4.194, 4.170
   * - -1.5, -1.0, -0.6, -0.2
     - 4.066, 3.946, 3.626, 3.570
   * - 0, 0.4, 1.0, 1.5
     - 3.570, 3.610, 3.650, 3.834
   * - 2.1, 3.0, 3.9
     - 3.962, 4.058, 3.578

An fb edge more than about 2.4 ns early repeats the miss, because the FLL then pumps vctrl down
to the rail and rings. Every other start locks within 4.23 us, and fb late by up to 3.9 ns is
safe. The nominal file gives at most 4.31 us at any delay. A PFD that only restarts on
ACQUIRE entry leaves fb anywhere up to 4 ns early and keeps the miss. Holding the CMOS divider
on the same edge as the PFD leaves fb up to 2 ns early, 0.4 ns from that edge. Releasing it
half a period later puts the whole 2 ns window on the late side, which needs no change to the
CML divider and so costs it no range.

The first design held the last CML stage as well, by a 4 um NMOS in each of its latches that
took the 50 uA tail, with the CMOS divider on the same edge, for a 1 ns window of fb 0.5 to
1 ns early. It failed at the slow-cold crossing (cml_div16 failures, section 8), because the
converter's AC-coupled input drifts to its trip point while stage 4 stands still.

In the circuit, cmos_div2 has a reset_b input and drives out from Q_N, so fb is high while
held. The PFD's reset gate is an a21oi with hold as its third input. The model does the same.
fb_release_delay is the earliest of eight releases two tank periods apart in the model bench's
release deck, and the model adds the wait for the CML output's next rising edge, up to 16 tank
periods.

The table below gives the cml_div16 block testbench of commit 9292bd2, in which cml_div16 is
the cell of the main line and cmos_div2 carries its reset. Each run takes the bias cell's
current at its corner and the one-side tank swing of the loop bench's fit in CI run 9 (tt,
slow, fast) or of the crossings' oscillator runs, with cmos_div2 on the two flip-flops and fb
loaded by the PFD's flip-flop and its wire. The ratio is read over one output period 6 ns into
each run, while the coupling capacitors still settle (cml_div16 failures, section 7). The
release rows come from eight releases, the tank 2/160 above 8.0 GHz so that each finds it two
periods later, and give fb's first edge less the releasing edge and 32 tank periods.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, slow, fast
     - slow_cold
     - fast_hot_low
   * - Tank swing (V), bias (uA)
     - 0.428, 0.351, 0.525; 49.9, 56.9, 47.6
     - 0.329; 31.5
     - 0.501; 79.6
   * - Ratio at 6.8, 7.2, 8.0, 8.8 and 9.2 GHz
     - 15.99, 15.99, 15.99, 15.99, 15.99; 15.98, 15.98, 15.98, 16.04, 15.99; 16.00, 16.00,
       15.99, 15.99, 16.00
     - 16.16, 16.07, 16.11, 16.14, 16.05
     - 15.99, 16.00, 16.01, 16.01, 15.98
   * - Delay at 8.0 GHz (ps)
     - 498, 616, 376
     - 969
     - 340
   * - fb's first edge after release, earliest and latest (ns)
     - 0.694 to 2.423; 1.036 to 2.765; 0.508 to 2.237
     - 1.043 to 2.771
     - 0.648 to 2.376
   * - fb's next period after release (tank periods)
     - 32.00 at every release
     - 32.00
     - 32.00

The model bench at fast (``signoff sim`` of bench model on commit 9292bd2, extracted sspd and
the schematics of the other cells) fitted fb's first edge at 533.4 to 2262 ps after the
reference edge and gave a lock time of 3.954 us, 1.046 us inside the specification's 5 us,
against 5.082 us in CI run 9. Bandwidth (15.30 MHz), phase margin (73.27 deg), the ramp (0
losses, 1 band step, 0 slips) and jitter (0.140 ps) hold. The bench took 37.6 processor minutes
and 25.6 minutes of wall time, of which the release deck took 3.1 minutes of one core, after
the helper deck and before the sampler fit. The tt and slow corners were not run again on the
model bench. On the nominal file the model locks in 3.650 to 3.706 us over the four start
phases, and the logic bench's case that releases at the latest phase locks after 505 clk_ctrl
cycles (4.04 us).

The logic counts no quiet or held cycle until the first comparison after the release has come
through the synchronisers, so ACQUIRE still ends only after 180 reference cycles of real
comparisons.

15. Release deck stopped at slow
================================

CI run 11 on commit 72f1120 stopped the model bench at slow: the release deck of section 14
ended with "Timestep too small" at 32.975 ns, on an HBT of the CML divider, with only one of
its eight releases recorded, so bandwidth, the ramp and jitter had no slow figure. The time is
the start of a ref_in edge, a breakpoint of the pulse source. Hand runs of that deck at slow
(extracted sspd, schematics of the other cells, tank swing 0.20 to 0.40 V) stopped there at
every swing and with the time step at 4 ps under gear, under a tighter reltol, with gmin and
rshunt as in the loop deck, and with the reference edge moved by 1 ps; at a 2 ps step it
stopped at an earlier edge, 26.975 ns. The steps of 4 ps land within a few units of the last
place of the edge's time, and the divider's HBTs do not converge over a step that short.

Cause: the release deck's time step, which is also its largest step, falls into step with the
reference edges. Fix: a 3 ps step (``RELEASE_STEP``). Hand runs of the release deck alone
with a 3 ps step and a 0.3 V swing gave fb_release_delay 836.9 ps at tt, 933.9 ps at slow and
648.4 ps at fast, all eight releases each, and at slow 1046.3 and 940.6 ps at swings of 0.22
and 0.40 V. The deck takes about a third more processor time.
