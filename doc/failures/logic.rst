.. ----------------------------------------------------------------------------
.. logic.rst   design failures of the control logic
.. ----------------------------------------------------------------------------

======================
Logic design failures
======================

1. Design
=========

The logic was run in Icarus around the real-number model by ``benches/logic/logic_bench.py``
with the hand-written nominal parameter file ``tests/cases/model_typical.params`` and its
variants (dead zone 450 ps and 200 ps). Every figure below comes from the model,
not from transistors, and from a hand run of that bench at the typical corner. Sections 2 to 4
used the first hand-written nominal file. Sections 5 and 6 use the nominal file typed from the
model bench's run at corner tt (schematic blocks) with the resized loop filter.

2. Time-out blocked by a pinned comparator
==========================================

In the first runs a comparator stayed tripped in ACQUIRE after the two band corrections had
been used. The comparator branch came ahead of the time-out in the sequencer, so the time-out
was never taken and the sequencer stayed in ACQUIRE for good. The time-out is now tested
before the comparators.

3. Second band step on the same excursion
=========================================

After a correction step in ACQUIRE the comparator output still showed the old vctrl, because
it sits behind its RC (200 ns in the model) and the FLL needs time to move vctrl on the new
band. The restarted hold counter saw the comparator still tripped and stepped the band a
second time 12 cycles after the first, two bands away from 8.0 GHz. The comparators are now
ignored for 63 cycles (504 ns) after a correction step.

4. A search again after a time-out
==================================

A first time-out of ACQUIRE first sent the sequencer back to SEARCH. The search presets vctrl
and leaves the FLL an arbitrary fb phase again, so the progress of the FLL was lost and the
next acquisition often timed out as well. A time-out without a pinned comparator means that the
FLL was still settling, since a band it cannot reach is caught by the comparators. A first
time-out now restarts ACQUIRE from the vctrl reached. In a hand run of the logic bench with its
lock and relock bounds widened to 1250 and 1000 cycles, every case then locked, the slowest at
cycle 771 (6.2 us) of a cold start.

5. Acquisition longer than the ACQUIRE time-out
===============================================

With the old nominal file (FLL current 1 mA), three cases missed their bounds: cold_start_phase
locked at cycle 632, dead_zone_60mhz at cycle 771 and the third relock of forced_loss took 383
cycles against 375. The same runs with the measured typical blocks (FLL pump 1.5 mA, dead zone
242 ps, the resized filter of R1 1.47 kOhm and C1 60 pF) showed three causes.

First, fb starts ACQUIRE at an arbitrary phase, because the divider runs free during SEARCH on
other bands. The PFD's first pulses can then be several ns long and in the wrong direction, and
vctrl stayed at 0 V for about 20 cycles. The transistor PFD (cells/pfd.sch) has only ref, fb,
up and dn, and its reset comes from its own up and dn, so no logic output can clear it. A clear
would need a new input on the PFD and a new output of munsspll_logic, whose ports are fixed, so
the model keeps the PFD running.

Second, the comparators read that transient as a band that vctrl cannot reach. comp_lo held
for 13 cycles and the band was stepped from 8 to 7, then back to 8 on comp_hi, and ACQUIRE
timed out. The comparators are now ignored for 63 cycles (504 ns) after every entry to ACQUIRE,
as after a correction. A band that is truly out of reach still pins a comparator once this
time has passed.

Third, the FLL is underdamped. With the oscillator gain K (Hz/V), the pump current I and the
ratio N, the loop has a natural frequency of sqrt(K I / (N C1)) and a damping of R1 C1 times
half of it. This gives 0.75 at 1.5 mA and 369 MHz/V, and 0.86 at 2 mA. Where the band search
leaves 8.0 GHz at a low vctrl (band 9 at 0.34 to 0.39 V, 120 to 170 MHz/V), the damping falls
to about 0.55 at 2 mA. The FLL then enters its dead zone with 5 to 8 MHz
left, fb crosses the dead zone in 130 to 170 reference cycles, and the quiet count of 180 is
lost and started again after a second short settling. A sweep of the FLL current from 0.25 to
6 mA (cold_start_phase with fb started at 16 phases 0 to 3.75 ns from the reference, dead zone
200, 242 and 450 ps) gave the shortest worst-case lock at 2 mA. Below 2 mA the overshoot is
larger. Above 2.5 mA every pulse beyond the dead zone moves the frequency so far that the FLL
keeps crossing its dead zone and ACQUIRE times out. The FLL pump is therefore set to 2.0 mA in
the nominal file. The transistor fll_pump gives 1.50 mA today, and a change to 2.0 mA is needed
in cells/fll_pump.sch.

Even at 2 mA, a second settling is sometimes needed, and ACQUIRE took up to 251 cycles. The
ACQUIRE time-out is therefore 255 cycles (2.04 us) instead of 188, where the age counter
saturates. The budget still fits. BIAS 38, SEARCH 216, ACQUIRE at most 255, HANDOVER 31 and the
harmonic check 64 cycles make 604 cycles (4.83 us) against the specification's 625 cycles
(5 us). The search was left as it is, because the lower two bits need the 512 ns
windows for their resolution and the upper two bits decide between halves that meet at band
boundaries too.

The table below gives the lock times of the logic bench with the nominal file at 2 mA and the
present logic, in clk_ctrl cycles from reset release (hand runs of cold_start_phase with the fb
start moved in 16 steps of 2 oscillator cycles, model only).

.. list-table::
   :header-rows: 1

   * - Dead zone
     - Shortest
     - Median
     - Worst
   * - 200 ps
     - 473
     - 502
     - 588 (4.70 us)
   * - 242 ps
     - 477
     - 502
     - 604 (4.83 us)
   * - 450 ps
     - 485
     - 507
     - 567 (4.54 us)

The worst runs are those in which the search ends in band 9 and a second settling follows. The
margin of 0.17 us is small. The way forward is a damping that does not depend on the band, for
example an FLL current that follows the oscillator gain, or a divider that restarts in step
with the reference at the start of ACQUIRE, which would remove the phase transient. Either needs
a change outside the logic.

6. Drift case with the measured oscillator
==========================================

This failure is closed by the narrower comparator window (last paragraph). The drift case first ran on a variant of the typical file with temp_c
-40 C, which takes the measured band table as a table at -40 C, and ramped to 125 C in 200 us
and back in 100 us. The band stepped up from 8 to 9 at about 57 C as intended. On the way back,
vctrl only fell to 0.384 V, above comp_lo (0.299 V), so the step down that the case waits for
never came and the case ended at its watchdog with lock held and no slip. The logic was
correct. The stimulus was at fault. It did not reach comp_lo, and it changed the temperature
faster than the specification allows.

The case now uses the typical file as it stands, with the band table at 27 C. It locks at
27 C, heats at 165 C/ms (the specified -40 to 125 C in 1 ms) until the first step, and from
that step cools towards -40 C at the same rate. The temperatures at which the bands reach the
comparators are taken from the model's oscillator and printed by the case. The run of the
case (``logic_bench.py --case drift``, model only) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - band 8 reaches comp_hi (0.897 V)
     - 121.4 C
   * - first step, band 8 to 9
     - 121.6 C, 127 cycles after comp_hi rose
   * - band 9 reaches comp_lo (0.299 V)
     - -0.2 C
   * - comp_lo high after the first step
     - 92274 cycles (738 us)
   * - second step after the first
     - 92401 cycles, to band 8
   * - blanking time
     - 31250 cycles (250 us)
   * - lock, slips, ACQUIRE entries
     - held, 0, 1
   * - drift steps in EVENTS
     - 2

A band step moves the oscillator by about 97 MHz, while the span between the comparator
thresholds is about 175 MHz at 27 C. After a step up, vctrl therefore sits far above comp_lo,
and the die must cool by 121.6 C before comp_lo trips. At 165 C/ms this takes at least 737 us,
while the temperature can move by no more than 41 C in the blanking time. The same holds with
the blanking register at its largest value (65535 cycles, 524 us). A step down followed by a
step up needs the same 121.6 C. Of the other band pairs, none has both temperatures inside
-40 to 125 C. Band 7 reaches comp_hi at -7.9 C, but band 8 never reaches comp_lo in that
range, and band 9 reaches comp_hi only above 250 C (these two from the model's oscillator
formula evaluated on the typical file, not simulated). A pass would need the full range crossed in
about 0.34 ms, three times the specified rate.

No temperature change within the specification can therefore trip the opposite comparator
inside the blanking time with this oscillator, and the case is kept as a listed miss. The
checks blanked and step_down fail, while step_up, step_hold, lock_held and drift_steps pass.
With this oscillator the blanking time does not delay a second step at the specified rates. It
still keeps the comparators from acting while a slow step moves, which takes up to 190 us to
reach 99.5% on a step down.

The comparator ladder was later moved to 7/16 and 3/4 of vdda, for the loop bandwidth over the
window, and the typical file took the thresholds of that ladder (0.524 and 0.897 V at tt). Band
9 now reaches comp_lo at 99.1 C, 135 us after band 8 reaches comp_hi at the specified rate. The
logic bench run on the nominal file of this revision (``signoff sim`` of bench logic, model
only) passes every check of the case: comp_lo rises 17760 cycles (142 us) after the first step,
inside the blanking time, and the step down follows 31375 cycles after the first step, exactly
at the end of blanking and hold. Lock is held with no slip and two steps are counted. The logic
was not changed for this.

7. fb shift cases that the old rules caught
===========================================

The first fb_shift case moved fb one period early by kicks of 4 oscillator cycles at eight
reference edges in a row, 12 cycles before a harmonic window ended. The whole shift fell
inside one window, which read 130, so the window rule took the loss before the fb shift
monitor could. A slip that the old rules miss straddles two windows, so the shift now starts
3 cycles before a window ends and each window gains or loses one count (129 and 129 early,
127 late). With eight kicks the late shift also held phase_far for 7 reference cycles, one
short of a loss, which was too close to show that phase_far misses it. Kicks of 8 cycles at
four edges hold it for 2 reference cycles early and 5 late.

The first fb_shift_short case waited for the next window end before it moved fb back, so fb
stayed shifted for 31 cycles, one under the monitor's rule of 32. A pass there would not have
shown that a halved rule fails. fb is now moved back 24 cycles after the shift ends, and the
count stays off for 25 cycles in a row.

The figures above come from hand runs of the logic bench on branch logicmon, on the model with
the typical file, the final cases at commit b276233.
The model's ramp scenario (``model/sv_model.py``, function ``ramp``) was run by hand with the
monitor on the parameter files of CI run 8 at tt, slow and fast. Each gave no lock fall, no
slip and one band step, as in CI run 8, in 0.57, 0.65 and 0.64 processor minutes.
