.. ----------------------------------------------------------------------------
.. loop_integration.rst   failures met closing the loop on transistors
.. ----------------------------------------------------------------------------

===========================
Loop integration failures
===========================

1. Design
=========

The transistor cells were swapped into the behavioural loop one at a time at the typical
corner, each swap closing the loop again from HANDOVER with the reference 30 ps late over
80 reference cycles. The order and the result of each swap are given in section 2. The
failures met on the way, with their cause and fix, are given in section 3.

2. Swap sequence
================

Each run below adds one transistor cell to those of the run before it. The figures come from
the schematic netlists at tt, made by ``benches/loop/loop_bench.py --transistor LIST``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 12 12 12 12 14

   * - Run
     - Cell added
     - locked
     - ratio (ppm)
     - spread (ps)
     - settle (ns)
     - dll edge (ps)
     - minutes
   * - swap1
     - loop_filter
     - 1
     - 3.57
     - 0.12
     - 138
     - 1.38
     - 6.4
   * - swap2
     - bias
     - 1
     - 3.52
     - 0.12
     - 138
     - 1.38
     - 7.5
   * - swap3
     - window_comp
     - 1
     - 3.69
     - 0.12
     - 142
     - 1.39
     - 9.7
   * - swap4
     - cml_buffer
     - 1
     - 3.68
     - 0.12
     - 142
     - 1.39
     - 9.3
   * - swap5
     - fll_pump
     - 1
     - 3.69
     - 0.12
     - 142
     - 1.39
     - 12.9
   * - swap6
     - pfd
     - 1
     - 3.71
     - 0.12
     - 142
     - 1.40
     - 20.2
   * - swap7
     - dll_delay
     - 1
     - 3.73
     - 0.12
     - 142
     - 14.6
     - 21.5
   * - swap8
     - ref_buffer
     - 1
     - 4.32
     - 0.14
     - 154
     - 4.72
     - 27.1
   * - swap9
     - sspd
     - 0
     - 376
     - 14.6
     - none
     - 21.0
     - 32.5

The run times were taken with nine runs sharing eight cores. swap9 did not lock, and its
settling run at tt on the fitted oscillator (the first settling run of section 4) failed the
same way. Both started with the PFD's dn flip-flop set by the operating point (I-6), and both
were made before the PFD preset. The loop with every cell on transistors is then closed in the
two-run form of section 4, whose figures are in the README. In swap7 the SSDLL had not
settled after 80 cycles, because the transistor delay rises with vdll while the behavioural
pump B was written for a falling delay. The SSDLL then made for the crossing of the other slope,
half a period away, and vdll was still moving at the end of the run. With the transistor
pump B of swap9 both signs are the designed ones.

3. Failures met and mended
==========================

The failures below were found while closing the loop.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - I-1
     - The operating point of the loop with the transistor sampler pair failed gmin and source
       stepping, and ngspice's transient operating point took its place. That one drops the
       ``.ic`` values, so vcp started at 0.425 V instead of 0.758 V.
     - The sampler hold nodes, the pump dump nodes and the switched capacitor nodes float while
       their switches are open.
     - The loop deck sets rshunt to 1 GOhm and gmin to 1 nS. The leakage is below 1 nA at every
       node, against pump currents of tens of microamperes.
   * - I-2
     - A start with a transient ``uic`` instead of an operating point stopped at the eighth time
       point with a time step too small.
     - Every node without an initial condition started at 0 V with the supplies at 1.2 V.
     - Not used. The operating point of I-1 is kept.
   * - I-3
     - With the first reference edge placed 10 ns into the run, the loop never locked
       (225 ppm off after 80 cycles).
     - fb ran from 2 ns on, so the PFD held dn until the first ref_in edge. The FLL pump pulled
       vcp down by about 0.2 V, 56 MHz of oscillator frequency, before the loop started.
     - A short alignment run now finds the first fb edge, the free tank crossings and the ref
       buffer's delay. The first ref_in edge is then placed at that fb edge, moved by less than
       half a VCO period so that ref lands the wanted error after a tank crossing.
   * - I-4
     - The whole loop on transistors ran at about 55 s of one core per reference cycle, so
       80 cycles would take about 73 minutes.
     - About 27 ms a time step for some 530 devices with the kit's compact models, and a
       2.5 ps step.
     - The two-run form of the plan replaced it (section 4).
   * - I-5
     - The first transistor check runs drifted off the sampled crossing, and the pump raised
       vcp for an oscillator that was early.
     - The loop runs used a netlist of sspd built before pump A's input pair was crossed over,
       so the pump had the old polarity and the loop made for the falling crossing instead.
     - The netlists were rebuilt from the schematics and every loop run after it repeated.
       CI always builds the netlists afresh.
   * - I-6
     - The first settling run at tt slipped two cycles and had not locked after 80 cycles
       (80 ppm, 4.1 ps of spread).
     - vcp fell from 0.758 V to 0.12 V in the first 2 ns. The operating point had left the
       PFD's dn flip-flop set, so the FLL pump sank 1 mA until the first reference edge.
     - Both PFD flip-flops are preset low with the dividers.
   * - I-7
     - The fitted oscillator parameters were written into the cml_buffer's behavioural cell.
     - The parameter pattern was searched through the whole behavioural file.
     - The search is held to the oscillator's subcircuit.
   * - I-8
     - At the slow corner the settling deck's operating point failed gmin stepping, source
       stepping and the transient operating point, which stopped at the cml_buffer's input
       HBT with every node at NaN. The all-transistor deck found its operating point there.
       After the FLL pump gained its flag flip-flops, the all-transistor deck failed the same
       way at tt.
     - The LU factors of Sparse 1.3, ngspice's default solver. The ``.ic`` clamps put 1e10 S
       on the diagonal next to the 1 nS shunts and gmin of I-1, and the factors came out
       as NaN. Whether a deck failed did not follow one block: a spare divider with its
       inputs tied to vddvco and no connection to the loop made the slow settling deck
       converge, the same deck converged at 27 C with the slow models, and the tt
       all-transistor deck converged with ``pivrel=0.1`` or with vctrl started at 0.6 V.
       Switching the behavioural oscillator's phase current off at DC, a plain DC tank,
       hysteresis in the behavioural slicer, diode bias terminations and dropping every
       ``.ic`` did not help.
     - The loop deck is solved with KLU. Both decks then passed dynamic gmin stepping at
       tt, slow and fast on the netlists after the FLL pump change, and the slow settling
       deck also on those before it. No convergence tolerance was changed. The operating
       point stays close to failing on Sparse 1.3, and the conditioning behind it is not
       understood.
   * - I-9
     - The logic's outputs were 0 at the operating point and rose 1 ns into the run.
     - d_cosim delivers outputs only after the operating point, and its output delay
       defaults to 1 ns.
     - The model sets ``delay=10p``. Each buffer input holds its HANDOVER level through
       the operating point and the first 40 ps, by when the logic's level has reached it.
   * - I-10
     - The logic started in BIAS with band 8 although the wrapper had set HANDOVER and the
       fitted band at time 0.
     - The wrapper's assignments ran after a ``#0`` but before the nonblocking assignments
       of the reset branches, which then overwrote them.
     - The wrapper releases reset and sets the registers 1 ps into the run.
   * - I-11
     - In the check runs the tank envelope was still falling (1.00 to 0.885 V differential
       peak over 40 ns at tt), and at the fast corner the reference walked 23 ps a
       reference cycle against the tank until the loop slipped.
     - The transistor oscillator started from a fixed 25 mV tank offset and from the
       operating point of its bias nodes, so its swing, and with it its frequency, was not
       the fitted one. The fit itself was taken 2.5 ns after the same start.
     - Open. The check runs size the tank offset so that the coil current at t = 0 is the
       peak current of the fitted swing, and start the oscillator's bias nodes at the fitted
       run's settled means where the oscillator bench gives them (its committed version
       does not yet). The alignment run reports the free tank frequency and swing of the
       transistor deck before the first fb edge, against the fit. With the offset alone
       the tt check runs of section 6 still fail, because the fit is taken before the
       envelope settles.
   * - I-12
     - With that start the free tank of the all-transistor deck at tt ran at 7.9905 GHz
       with a one-side peak of 0.512 V over the nanosecond before the first fb edge (0.9 to
       1.9 ns into the alignment run), 9.8 MHz below the fitted 8.0004 GHz at the same
       vctrl (0.758 V), so the reference walks about 4.9 ps a reference cycle against it.
       The envelope was still falling there, so part of the offset may be the swing's.
     - The analog top puts an estimated 4 fF of wire load on each tank node, which the
       oscillator bench does not have. 2 fF of differential load on the 720 fF tank lowers
       8 GHz by 11 MHz.
     - Open. The oscillator bench must carry the analog top's tank wire loads, so that the
       fit and the loop deck see one tank.
   * - I-13
     - The guard run at 55% duty found no pump B pulse, and the bench stopped on it.
     - The logic holds the SSDLL in preset from HANDOVER until it reports lock, which comes
       after the six guard cycles and after the 80 settling cycles too.
     - The guard run judges pump A alone. Pump B's guards need a run that starts the logic
       in LOCKED. The check run now starts there (section 9), but the guard run still
       starts in HANDOVER.
   * - I-14
     - Under ``signoff sim`` with the extracted sspd the loop bench stopped at its sampler
       fit (no subcircuit sspd in the corner's netlists).
     - signoff hands the cells over in one file, each under a comment line naming it, and
       the model's decks read cells through include lines. The settling deck included the
       schematic netlists of build/netlist, so it would not have seen the extraction either.
     - The loop bench writes each cell's section to a file of its own in the run folder and
       gives the model's decks include lines to them. The settling deck takes its cells
       from the same files.
   * - I-15
     - At ss, 1.14 V, -40 C with wcs passives the check run stopped in its alignment run
       with "alignment run shows no fb or ref edge" (section 11).
     - The divider's CML-to-CMOS converter inputs were preset at the typical corner's
       levels, 55 mV above where the converter settles at that crossing, so its first edge
       was a runt that the divide-by-2 missed and fb first rose after the alignment run
       had ended.
     - The converter inputs start at their own self-biased level at the corner, from an
       operating point of the divider on the bias cell, and the CML latch levels follow
       the supply.
   * - I-16
     - The check run's output spur was taken over cycles whose phase gap still moved by
       several picoseconds a cycle (section 12).
     - The run starts 15 ps off its lock point, so the correction can be told from the
       lock point estimate's own error, and ten cycles do not reach the end of the
       loop's slow tail.
     - The run lasts 16 cycles, and its last six are judged settled or not by a stated
       test. A spur or power from an unsettled record carries a note. Open at the cold
       slow crossing.

4. Two-run form
===============

Because the whole transistor loop took over 30 minutes at the typical corner, two runs take its
place at every corner. The settling run has every cell on transistors except the oscillator and
the dividers, which are behavioural. The oscillator is fitted at that corner by the vco bench's
own runs (the band and vctrl for 8.0 GHz, the frequency there, the gain across 25 mV and the tank
swing). The dividers are ideal counters, because fb only has to fall inside the FLL dead zone and
the alignment run places the reference by the measured fb edge. The check run is the whole loop
on transistors for ten reference cycles, started in LOCKED as the product runs there (section 9),
with the reference 15 ps after sampler A's lock point. It must count 32 oscillator cycles and one
fb edge in every reference cycle, and its phase error must move toward the lock point in the
first reference cycle and end less than half its start away from it, which shows a correction of
the right sign. The loop counts as locked only when both runs pass.

5. Logic, lock window and phase step
====================================

Every loop run has the logic in it, compiled by Icarus and run through d_cosim. A wrapper
(``benches/loop/logic_cosim.sv``) gives the logic one input vector and one output vector, ties
the register bus off and starts the logic in HANDOVER or LOCKED on the fitted band. Its inputs
come back through bridges at vdd/2 with 10 ps delays, and each output drives the analog top
through a kit buffer (sg13g2_buf_1) on the bench's digital supply. In HANDOVER the logic keeps
the FLL pump on for 16 clk_ctrl cycles (32 reference cycles) and the SSDLL in preset, and it
moves to LOCKED after 31 clk_ctrl cycles, so the SSDLL stays in preset for the whole settling
run and no SSDLL figure is taken from it.

The settling run judges lock over reference cycles 32 to 48 (within 10 ppm and 2 ps). From
cycle 48 on every reference edge comes 10 ps later, and the run goes on to cycle 72. The
transistor trajectory is the phase error at each reference edge after the step (the ref 50%
point minus the nearest tank rising crossing), less its mean over cycles 32 to 48. The model
takes the same step with the corner's parameter file, and ``step_error_pct`` is the largest
difference of the two trajectories in any of the 24 reference cycles after the step, in
percent of the step. Up to section 8 the run went on to cycle 80. Section 9 gives why lock
is not judged sooner.

6. Results
==========

The table below gives the figures of the loop bench at tt with the logic through d_cosim,
from the schematic netlists of commit a176a84 with the loop deck of commit cfdc01d (KLU). The
oscillator fit comes from the committed oscillator bench, whose fit is taken 2.5 ns after the
start. The check runs are all transistors, each ten reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Fitted band, vctrl, frequency, gain
     - 8, 0.758 V, 8.0004 GHz, 284 MHz/V
     - oscillator bench runs inside the loop bench
   * - Fitted one-side swing
     - 0.496 V
     - oscillator bench, 1.5 to 2.5 ns
   * - Tank envelope, differential peak, start to end
     - 1.031 to 0.889 V (late), 1.031 to 0.889 V (early)
     - check runs
   * - Phase error (tank crossing minus ref edge), first to last
     - -18.0 to -59.6 ps (late), 12.7 to -55.3 ps (early)
     - check runs
   * - vctrl, start to end
     - 0.758 to 0.724 V (late), 0.758 to 0.712 V (early)
     - check runs
   * - Oscillator cycles per reference cycle
     - 32 in 17 cycles, 33 in the late run's last cycle
     - check runs
   * - Correction of the right sign
     - 0 (the runs crossed over)
     - check runs
   * - Supply power
     - 19.3 mW
     - late check run, last 8 cycles, not locked
   * - Output reference spur
     - -49.1 dBc
     - late check run, last 8 cycles, not locked
   * - Run time
     - 44 minutes each, with the machine loaded to about 10 runs on 8 cores
     - check runs

The tank ran about 6 ps a reference cycle ahead of the reference once its envelope had
settled, although vctrl had already fallen by 35 to 46 mV, so the settled oscillator of the
loop deck runs about 20 MHz above the fit at the fitted vctrl. The check runs therefore fail
at tt until the fit is taken at a settled envelope. The oscillator bench that fits at a
settled envelope and keeps the bias-node means for the start landed after these runs and has
not been run in the loop bench yet. No slow or fast loop run was made with the logic.

The loop bench was then run twice more at tt, with the oscillator fitted at a settled envelope
and its bias nodes started at the fitted run's means, pulse A's servo started at its settled
level, and the tolerances of section 7. The first run (``signoff sim`` at tt, 2.5 ps steps)
stopped at its guard run on a template edited while it ran, so its figures below were taken
from its settling and check data with the bench's own functions. The second run is a typical
hand run of ``benches/loop/loop_bench.py`` with 5 ps steps in the settling run. Both are
schematic runs of this commit's cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - First run
     - Second run
   * - Fitted band, vctrl, gain and swing
     - 8, 0.7268 V, 352.8 MHz/V, 0.440 V
     - same
   * - Settling run: ratio error, phase spread (cycles 32 to 48)
     - 14.3 ppm, 0.51 ps
     - 14.0 ppm, 0.50 ps
   * - Settling run: start error, final offset, FLL off
     - -20.5 ps, -11.9 ps, cycle 33
     - same
   * - Check runs: 32 oscillator cycles and one fb edge a cycle
     - every cycle
     - every cycle
   * - Check runs: phase spread, first to last
     - 30.5 to -1.7 ps
     - same
   * - Check runs: tank swing, start to end
     - 0.444 to 0.442 V, 0.447 to 0.444 V
     - 0.442, 0.443 V at the end
   * - Supply power, output spur (late check run)
     - not taken
     - 19.6 mW, -49.3 dBc
   * - Guard times of pulse A at 55% duty
     - not taken
     - 428 ps, 1111 ps

The settled fit removed the drift of the earlier check runs, and the tank envelope now holds
within 1%. Two failures remain. First, the settling run is still moving in the lock window.
Its phase error overshoots to -9.5 ps at cycle 15 and then creeps to -12.2 ps at cycle 47,
about 0.05 ps a cycle, which is 14 ppm against 10. This is the tail of the loop's zero
(R1 C1 = 88 ns, 22 reference cycles), and the linear model gives the same tail (18 ppm from the
same start). Second, the early check run overshoots the late one by 1.7 ps after ten cycles, so
the correction check, which asks for the gap to close without crossing, fails although both
runs move towards the lock point. The late run starts only 3 ps from the lock point, because
the runs are placed about the tank crossing rather than about the sampler's own lock point.

The second run's model step gave 34.6%, but its sampler fits ran on the sampler deck before
the operating-point repair of the model failures (M-5) and gave K_PD 27.0 uA/rad. The lock
point check on the repaired deck gives 15.4 uA/rad, and with it the linear model's step lies
within 8.3% of the first run's measured step.

A clean-clone run of ``.ci/run`` on commit 63e6625 (CI run 1) then ran the loop bench at slow
and fast on the schematic netlists; its tt loop run was stopped to free the machine, because the
two hand runs above had already given the tt figures. At slow the loop locked: 4.2 ppm and 0.18 ps in the settling
run, 32 oscillator cycles and one fb edge in every reference cycle of both check runs, and a
check gap closing from 30.5 to 0.3 ps. The start there lies 10.6 ps from the lock point, so the
zero's tail is smaller. Pump A gave 9.4 uA/rad at the fitted 0.356 V swing, and the linear
model's step lay within 9.4% of the settling run's. At fast the settling run did not
lock: 36.2 ppm and a 1.26 ps spread from a 24.6 ps start, the same tail, while both check runs
counted every cycle right and closed their gap from 30.6 to 0.5 ps. Pump A gave 23.0 uA/rad
there, and the model's step lay within 18.9%. The fast loop run took 126.7 minutes of processor
time, on a machine loaded well past its 8 cores.

7. Run time against the CI limit
================================

This failure is open. A clean-clone run of ``.ci/run`` on the commit that first carried the
logic, the phase step and the repaired cells was stopped after 55 minutes, because it was on
course to pass the 120-minute limit of CI. At that time the six vco bench runs were about three
quarters done, and the tt and slow loop runs had reached reference cycles 15 and 21 of 80 of
their settling runs and cycles 4 and 7 of 10 of their check runs, with the machine loaded to
about 14 runs on 8 cores. The fast loop run and the three model bench runs had not started.

Short timing runs of the tt settling deck of that run gave the figures below, as ngspice user
time for two reference cycles with the operating point included. Each pair was run side by side
on an otherwise idle machine, and the same deck varied by about a fifth from one pair to the
next, so only the ratios within a pair are compared.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Pair
     - First deck
     - Second deck
   * - Logic through d_cosim, against static control levels
     - 121 s
     - 101 s
   * - Static levels: fll_pump of the first loop, against today's fll_pump
     - 83 s
     - 117 s
   * - fll_pump of the first loop: with the first loop's sspd, against today's sspd
     - 59 s
     - 67 s

The first loop's settling run took 24.75 s a cycle. The latched flags of the fll_pump
(flip-flops, the phase_far ramp and its filtered bias) cost about 40% more time a cycle,
d_cosim about 20% and the sspd repairs about 13%. With about 60 core-minutes for each settling
run, 50 for the two check runs, 40 for the model part and 240 for the six vco runs (settled
envelopes), the whole CI needs about 850 core-minutes, over 100 minutes on 8 cores before any
imbalance.

Two changes followed. First, the maximum time step is not what sets the settling deck's run
time. Runs of the tt settling deck over 24 ns with a maximum step of 2.5, 5 and 10 ps reached
16.0, 15.4 and 14.7 ns in the same 3.6 minutes of processor time, so the steps are set by the
truncation error at the switching events. The tolerances are. Four two-cycle runs of the same
deck, side by side, gave the times below. The loop decks now use the last set. vcp and vctrl
agreed to 10 uV at every reference edge and the sampled phase error to 2 fs, with 8% fewer
time points.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Tolerances
     - Processor time
   * - reltol=1e-4, abstol=1e-12, vntol=1e-6 (before)
     - 124.5 s
   * - reltol=1e-4 with trtol=20
     - 123.6 s
   * - reltol=1e-3
     - 93.8 s
   * - reltol=1e-3, abstol=1e-11, vntol=1e-5
     - 80.2 s

Second, the loop bench no longer repeats the model bench's block fits. The step comparison
needs only pump A's gain and pulse and the loop filter at the corner, so the loop bench runs the
model bench's sampler and filter fits at its own fitted swing and lock point, and the linear
loop of the model takes the step with the fitted oscillator gain and swing in place of the
nine-point curve. The same sampler run gives the level of pulse A's width servo, which now
starts every loop run.

8. Check runs started off lock
==============================

In CI run 2 (commit cd1dbc7, schematic) the tt check runs counted every cycle right, but
the correction check failed, because the early run ended 1.7 ps below the late one. Three
causes were found in their data.

- The transistor tank ran 2.6 MHz above the oscillator bench's fit at the fitted vctrl
  (3.4 MHz at fast), so both runs drifted by up to 1.3 ps a cycle while C1 charged.
- The runs were placed 15 ps either side of the tank crossing, but the sampler locks
  about 12 ps after the crossing at tt (21 ps at slow). The late run started 6 ps from
  lock and the early run 25 ps, and at slow both started on the same side.
- The check counted any crossing of the two runs as a wrong sign. A loop with 64 deg of
  margin overshoots by about a tenth, so two runs that start either side of lock cross
  once the faster one overshoots, whatever the sign of their correction.

The settling run also started from the fitted vctrl, whose frequency is the fit's own
(up to 0.5 MHz off 8.0 GHz), so its transient held a frequency step as well as the phase
error.

Every loop run now starts at the vctrl that gives 8.0 GHz on the fitted gain, and the
check runs correct it by the free-running frequency that their own alignment run
measures. The check runs straddle the sampler's lock point (pd_offset of the sampler
fit) by 15 ps each way. The correction is right when each run moves toward the other in
the first reference cycle and the gap has closed to under half its start after ten
cycles, either sign. The old rule passed a gap that closed by any amount.

The loop bench runs of commit d2da614 (``signoff sim`` at each corner, schematic), with this
start and C1 at 180 pF, gave the figures below. The loop locked at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Free tank at the fitted vctrl, against 8.0 GHz
     - +2.39 MHz
     - -0.45 MHz
     - +3.83 MHz
   * - Check runs: phase gap, first to last
     - 29.9 to -0.3 ps
     - 29.9 to -0.7 ps
     - 30.3 to 1.8 ps
   * - Settling run: ratio error and phase spread, cycles 32 to 48
     - 5.67 ppm, 0.21 ps
     - 4.59 ppm, 0.19 ps
     - 8.20 ppm, 0.31 ps
   * - Step against the model
     - 5.7 %
     - 9.9 %
     - 11.0 %

9. Check run in LOCKED and a shorter settling run
=================================================

Every loop run used to start the logic in HANDOVER with dll_en low and vdll at its 0.6 V
preset, so neither the SSDLL nor pump B's load on sampler B's hold nodes ever acted in a loop
run, and the output spur was taken in that mode. The check run now starts as the product runs
in lock. The wrapper sets the logic to LOCKED with lock already reported, which drives
dll_en high, dll_preset low, fll_en low and band_slow high from the first clk_ctrl edge, and
vdll starts at the SSDLL's lock value. That value is found by the sspd bench's own open-run
search on its sampler-pair deck (fitted oscillator, vcp and vdll held), at 50% duty and one
run at a time, beside the settling run. The same search gives sampler A's lock point, the
time from a tank rising crossing to the ref rising edge at which pump A's charge is zero,
and the check run starts with the reference 15 ps after it. One run replaces the two runs
that straddled the lock point. Its correction is right when the phase error moves toward the
lock point in the first reference cycle and ends less than half its start away from it.
The settling run keeps the logic in HANDOVER, where the SSDLL is held in preset, and no longer
prints an SSDLL edge.

The table below compares three ``signoff sim`` runs of the loop bench at tt, each on Magic's
extraction of sspd and the schematics of the other cells, side by side with at most two
ngspice runs at once. The first is the bench of commit cc5284c with only the cell-file split
of I-14 added (hand run on branch loop). The second is commit f175fef, whose settling run
judged lock over cycles 16 to 32 and stepped at 32 (56 cycles). The third is commit 7e67028,
the form kept. Processor minutes are the ngspice run's own, and wall minutes are its elapsed
time. The first run's bench printed wall minutes only, and its pulse B and vdll figures were
read from its late check run's data afterwards.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - cc5284c, two checks in HANDOVER
     - f175fef, 56 cycles
     - 7e67028, 72 cycles
   * - loop.locked
     - 1
     - 0 (settling run not locked)
     - 1
   * - Settling run: ratio error, phase spread
     - 5.07 ppm, 0.198 ps (cycles 32 to 48)
     - 13.57 ppm, 0.453 ps (cycles 16 to 32)
     - 5.07 ppm, 0.198 ps (cycles 32 to 48)
   * - step_error_pct
     - 8.04 % over 32 cycles
     - 8.16 % over 24 cycles, step at 32
     - 8.04 % over 24 cycles
   * - K_PD of pump A, 50% duty
     - 18.39 uA/rad
     - 18.39 uA/rad
     - 18.39 uA/rad
   * - Supply power (loop.power_mw)
     - 19.72 mW, late check in HANDOVER
     - 19.55 mW, check in LOCKED
     - 19.55 mW, check in LOCKED
   * - Output spur (loop.ref_spur_dbc)
     - -50.04 dBc, late check in HANDOVER
     - -62.05 dBc, check in LOCKED
     - -62.05 dBc, check in LOCKED
   * - Check: 32 cycles and one fb edge a cycle
     - every cycle of both runs
     - every cycle (9 cycles)
     - every cycle (9 cycles)
   * - Check: correction
     - right, gap 29.6 to -1.66 ps
     - right, -17.5 to 3.5 ps from the lock point
     - right, -17.5 to 3.5 ps from the lock point
   * - Check: pulse B peak and pulses
     - 0.014 V, none (late run)
     - 1.225 V, 10 in 10 cycles
     - 1.225 V, 10 in 10 cycles
   * - Check: vdll at start and end
     - 0.600 to 0.586 V (late run)
     - 0.5616 to 0.5605 V (lock value 0.5616 V)
     - 0.5616 to 0.5605 V (lock value 0.5616 V)
   * - Check: free tank against 8.0 GHz
     - +1.62 MHz (HANDOVER)
     - -0.50 MHz (LOCKED)
     - -0.50 MHz (LOCKED)
   * - Oscillator fit
     - 8.1 processor minutes
     - 6.9 processor minutes
     - 5.9 processor minutes
   * - Settling run
     - 28.2 wall minutes
     - 18.1 processor, 18.5 wall minutes
     - 23.5 processor, 23.8 wall minutes
   * - Check runs
     - 12.9 and 12.1 wall minutes
     - 10.3 processor, 11.0 wall minutes
     - 11.0 processor, 11.1 wall minutes
   * - SSDLL lock search and check alignment run
     - none
     - 4.4 wall minutes, then 1.0 processor, 1.2 wall minutes
     - 4.0 wall minutes, then 1.3 processor, 1.4 wall minutes
   * - Guard run
     - 2.0 wall minutes
     - 2.1 processor, 2.1 wall minutes
     - 2.4 processor, 2.4 wall minutes
   * - Whole bench
     - 66.0 processor, 44.5 wall minutes
     - 45.4 processor, 26.7 wall minutes
     - 51.9 processor, 32.1 wall minutes

The 56-cycle run did not lock, and that cut was not kept. Its settling run followed the
80-cycle run exactly up to cycle 32, and the 80-cycle run's own data give the ratio error
of each 16-cycle window below. The tail of the loop's zero decays by about a third every
8 cycles, so at tt lock can be judged from cycle 24 at the earliest. At fast the window of
cycles 32 to 48 already gave 8.28 ppm in CI run 4, about 1.5 times the typical, so any earlier
window would fail there. Lock is therefore still judged over cycles 32 to 48, and the cut is
made after the step, where the model comparison keeps 24 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Window (reference cycles)
     - Ratio error
     - Phase spread
   * - 16 to 32
     - 13.57 ppm
     - 0.453 ps
   * - 20 to 36
     - 10.20 ppm
     - 0.311 ps
   * - 24 to 40
     - 8.55 ppm
     - 0.251 ps
   * - 28 to 44
     - 6.90 ppm
     - 0.239 ps
   * - 32 to 48
     - 5.07 ppm
     - 0.198 ps

Three figures moved by more than the run-to-run spread, and each follows from the mode of the
check run. The output spur fell from -50.0 to -62.1 dBc. In HANDOVER pump B's tail is off, so
its pair no longer loads sampler B's hold nodes as in lock and the tank load steps between the
reference phases (the design review's finding on the spur comparison), while in LOCKED pump B
fired every cycle and vdll moved by about 1 mV. The loop deck does not save the tank pin
currents, so the load step itself was not measured here. The free tank before the first fb
edge moved from +1.62 to -0.50 MHz against 8.0 GHz at the same vctrl, which at the sspd
bench's -2.68 MHz/fF is about 0.8 fF a side of added tank load in LOCKED. Power fell by
0.17 mW, under 1%. The step comparison, K_PD and the settling figures up to the
step come from identical decks and did not move. The largest step difference lies within the
first 24 cycles after the step, so the shorter run gives the same 8.04 %.

The sspd deck places sampler A's lock 19.98 ps after a tank rising crossing, against 24.5 ps
from the model's sampler fit (pd_offset). The transistor check run ended 16.5 ps after the
crossing and still moving, so the lock point estimate is a few picoseconds off the whole
loop's, and the check's end distance of 3.5 ps against a limit of 8.8 ps holds that error.
The guard run is kept, at 2.1 to 2.4 processor minutes.

10. Lock vdll of the check run after the sspd bench changed
===========================================================

The check run takes the SSDLL's lock vdll from the sspd bench's open-run search. The sspd bench
was changed at the same time to return the runs at each duty instead of a vdll, so the merged
loop bench stopped at slow with a KeyError on "vdll" before its check run (hand run of commit
35f0e8f). The loop bench now places vdll with the sspd bench's own secant on pump B's runs at
50% duty, and the search takes its duties as an argument instead of from a module setting. A
hand run of the search alone at slow gave 0.5975 V and a lock offset of 31.0 ps in 2.2
processor minutes. In CI run 6 the check run started in LOCKED at every corner, with pulse B
firing in 10 of 10 cycles.

11. Alignment run at the cold slow crossing
===========================================

The check run's alignment run puts a trial ref_in edge at 3.5 ns, ends 0.4 ns later and takes
the first fb edge before it. At slow_cold (ss, 1.14 V, -40 C, wcs passives, as in Blocks at
the crossings of the corners) the loop bench of commit 2d5aa66 passed its oscillator, sampler
and SSDLL fits (band 12, 0.538 V, 510 MHz/V, 0.328 V one-side swing, K_PD 11.85 uA/rad, vdll
of B's lock 0.5865 V) and stopped there with "alignment run shows no fb or ref edge" (hand
run through the crossing's header, Magic's extraction of sspd and the schematics of the other
cells). The tank swung at 7.997 GHz, ref rose on time and fb never rose in the 3.9 ns.

A 7 ns copy of that alignment deck that also saved the divider's nodes showed all four CML
latches dividing from the first cycle, and the CML-to-CMOS converter missing its first edge.
Its output fell at 1.71 ns and rose 60 ps later, a runt that the divide-by-2 did not count, so
fb first rose at 4.53 ns. The table below gives the first fb edge of the same deck for other
start levels of the converter inputs cx and cxr (hand runs, same netlists).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Start of cx and cxr
     - cx, cxr
     - First fb edge
   * - Typical corner's preset (with cy, cz and div16)
     - 0.680, 0.530 V
     - 4.53 ns
   * - Half the supply plus 80 mV and less 70 mV (cy, cz and div16 from the operating point)
     - 0.650, 0.500 V
     - 4.38 ns
   * - Self-biased level plus and less half the last latch's static swing
     - 0.638, 0.507 V
     - 4.44 ns
   * - Settled peak and trough of the 7 ns run
     - 0.626, 0.518 V
     - 2.38 ns
   * - Self-biased level plus and less 0.7 of half the static swing (kept)
     - 0.618, 0.527 V
     - 2.47 ns
   * - Self-biased level, every converter node from the operating point
     - 0.573, 0.573 V
     - none in 7 ns

At this crossing the bias cell gives 32 uA, the last latch swings about 0.1 V differential, and
cx swings 0.52 to 0.63 V about the converter's self-biased 0.573 V. Its level settles through
the feedback resistor and coupling capacitor in about 9 ns, so a start 12 mV or more above its
settled peak costs the first edge. The typical preset's 0.68 V lay 55 mV above it.

The loop deck now starts cx and cxr at the converter's own self-biased level at the corner,
moved toward the preset state by 0.7 of half the last latch's static swing. A short operating
point of cml_div16 on the bias cell gives both, and 0.7 is the ratio that the typical preset
shows (0.075 V about 0.605 V against a static half swing of 0.105 V), because the latch does not
reach its static swing in its 1 ns half period. The cy, cz and div16 nodes now follow from the
operating point, and the CML latch levels are given from the supply down. The levels come to
0.679 and 0.532 V at tt (0.68 and 0.53 V before), 0.618 and 0.527 V at slow_cold and 0.698 and
0.462 V at fast_hot_low. With them the alignment run at slow_cold found the first fb edge at
2.47 ns and the whole loop bench ran through (Blocks at the crossings of the corners,
section 7).

The converter's margin of about 10 mV on its start level at slow_cold belongs to cml_div16.
In the product the divider starts from power-up and its converter settles within tens of
nanoseconds, inside the BIAS state's 0.3 us, so no product run is known to miss an edge. The
check runs at slow_cold counted 32 oscillator cycles and one fb edge in each of their 15 cycles.

12. Check record judged settled or not
======================================

The check run used to last ten cycles from a start 15 ps off sampler A's lock point and took
the output spur and power over its last eight. In CI run 9 its gap still moved from -17.7 to
3.7 ps and vdll by 1.3 mV in those ten cycles, so the spur came from cycles that had not
settled, and pulse B firing in every cycle said nothing about the SSDLL's lock.

The check run now lasts 16 cycles. Its count is checked in every cycle and its correction on
the first ten ref edges, by the same rule as before. Its last six cycles are the locked record,
over which the spur and power are taken, and ``meas.settle`` judges them from the gap and vdll
at the seven ref edges that bound them. The record has settled when the gap moves by at most
0.125 ps from any ref edge to the next (the lock judgement's 2 ps spread over its 16 cycles)
and vdll's span over the record moves the SSDLL's falling edge by at most 0.5 ps (a tenth of
the specification's 5 ps, on the slope that the SSDLL lock search measures). The bench prints
the gap at both ends of the record, its largest step, vdll's span and the edge it moves, and
the verdict, and a spur or power from an unsettled record carries a note.

The start stays 15 ps off the lock point, because the correction is judged against the sspd
deck's open-run estimate of that point, which misses the whole loop's lock by a few
picoseconds. The ten-edge check of CI run 9 ended 3.7, -3.3 and 4.4 ps from it at tt, slow
and fast, and at slow_cold the settling run locked 2.1 ps from it. A start of 5 ps would have
to close to under 2.5 ps of an estimate that is itself that far off. Six more cycles cost
about 4.4 processor minutes a corner (11.76 minutes for the 16-cycle check run at slow_cold on
commit b25aa26), and the check run's path (lock search, alignment and check, 15.6 processor
minutes there) is about as long as the settling run's path beside it (16.2).

At slow_cold (section 11, commit 2dfcb31) the record was not settled. Its gap went from 1.85
to 0.95 ps with steps growing to 0.275 ps a cycle, while vdll moved by 0.075 mV (0.15 ps of
edge). The loop's slow tail was still on its way from the overshoot toward the settling run's
lock point, about 2 ps on the other side of the estimate. Its spur of -47.85 dBc is therefore
no settled figure (commit b25aa26 gave 2.47 to 1.61 ps, 0.277 ps and -47.72 dBc). At
fast_hot_low (commit 2dfcb31) the record was not settled either. Its gap went from 1.54 to 3.47 ps with steps of 0.71, 0.50, 0.34, 0.21, 0.13 and
0.04 ps, and vdll rose 1.44 mV (0.48 ps of edge, just inside its bound), so its -59.4 dBc is
no settled figure either. A ``signoff sim`` of the loop bench at tt on commit 2dfcb31 (one
ngspice run at a time, Magic's extraction of sspd) locked, with its check gap going from
-17.99 to 1.93 ps on the first ten edges, and its record was not settled: gap 1.93 to 1.05 ps
with steps up to 0.226 ps, and vdll's span 0.88 mV (0.74 ps of edge at 843 ps/V). Its spur
of -62.81 dBc and power of 19.55 mW carry the note. The bench took 31.5 processor minutes
there (9.06 for the check run), against 26.8 in CI run 9.

This is open. A settled record at a 15 ps start needs a longer run or a lock point estimate
good to about a picosecond, so that the start can be nearer. The settling run's own lock
point would serve, but it runs beside the check run, and waiting for it would add the check
run's 14 wall minutes to the bench's critical path.

13. Free tank and operating point of the check run at the hot fast crossing
===========================================================================

At fast_hot_low (ff, 1.14 V, 125 C, bcs passives) the loop bench of commit b25aa26 ran through
but reported no lock. Its check run's gap went from -16.88 to 8.86 ps on its first ten ref
edges, against an end under half the start (8.44 ps), and kept moving to 10.24 ps, while the
settling run locked 0.03 ps from the lock point estimate. The check run had started at vctrl
0.5634 V, and its mean vctrl rose to 0.579 V by its last cycle. The alignment run's free tank
had been taken over the nanosecond before the first fb edge, which came at 1.60 ns, while the
oscillator still settled from its start. Over successive nanoseconds from 0, 0.5, 1.0, 1.5, 2.0
and 2.5 ns it ran at 8.0132, 8.0049, 8.0028, 8.0019, 8.0013 and 8.0008 GHz, so the free tank
read 4.15 MHz fast and the check run started 15 mV of vctrl low. At slow_cold the same
settling moved the tank by only 0.35 MHz. The old divider preset gave the first fb edge at
1.65 ns there, so this start came before the divider change of section 11.

In LOCKED the FLL pump is off and pump A acts only after the trial ref_in edge at 3.5 ns, so
the free tank is now taken over the nanosecond before that edge (0.8 MHz fast at
fast_hot_low). HANDOVER keeps the nanosecond before the first fb edge, because its FLL pump acts
from there.

The check run then started at 0.57479 V, and its deck found no operating point (gmin and
source stepping failed, and the transient aborted at its first time point). The same deck
found it in about six seconds at 0.57469 and 0.57489 V and at 0.5634 V. A loop deck whose
operating point fails that way is now run once more with vcp and vctrl 0.1 mV higher (about
30 kHz at that corner's gain), and the bench prints a note. Any other failure stops the bench
as before.

With both changes the loop bench of commit 2dfcb31 locked at fast_hot_low. Its check run
started at 0.57489 V after the retry, and its gap went from -17.64 to 1.54 ps on its first ten
ref edges (Blocks at the crossings of the corners, section 7). At tt the free tank before the
trial edge read 1.86 MHz slow and the loop locked as well (section 12). The slow and fast
sign-off corners were not run with these changes.
