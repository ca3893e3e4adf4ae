.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings on the plan
=======================

The plan was read against the specification by reviewers who had no part in it, and they
worked concrete cases through it by hand. The table below keeps each fault with its
severity, the fix taken in the plan and the test or run that covers it. Where that test
comes with a part that is not built yet, the row says so, and the part is on the pending
list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The loop was sized to its unity gain, so +13% loop gain reached 16 MHz of
       closed-loop bandwidth.
     - high
     - Loop sized to the closed-loop -3 dB bandwidth, 12.0 MHz at typical (K_PD 15 uA/rad,
       C1 45 pF, C2 1.2 pF, 280 MHz/V).
     - bandwidth and phase_margin rows of the model bench, not yet built.
   * - DR-2
     - Pump pulses taken from the reference phases grew with input duty, and pulse B
       overran the low phase.
     - high
     - Pulse A from ref rising + 0.15 ns to ref_in falling - 0.15 ns, pulse B 1.0 ns from a
       fixed delay after ref falls.
     - Guard times printed by the loop bench from its 55% duty run, at least 210 ps at tt
       (schematic). The model's bandwidth at 45% and 55% duty is not yet built.
   * - DR-3
     - A band step arrived within 0.1 us, and a binary bank passed through 1111 on a carry.
     - high
     - Fifteen equal cells decoded as a thermometer, a slow switch drive held under
       20 MHz/us, 10 us of blanking after a step.
     - Peak df/dt of the slow step in the vco bench. ramp_lock_losses and the drift case
       of the logic bench are not yet built.
   * - DR-4
     - One count of fb over 256 ns was 125 MHz, so the search could end one band off and
       reach FAIL.
     - high
     - Both fb edges counted in the fb domain, one cell step toward a tripped comparator
       in ACQUIRE.
     - Logic bench cases at a band boundary and the lock_time row, not yet built.
   * - DR-5
     - A 7.4 to 8.6 GHz typical range sat exactly on the limits at the slow and fast
       corners.
     - medium
     - Typical range 7.2 to 8.8 GHz.
     - vco_fmin, vco_fmax and vco_overlap rows at every corner and both temperature ends.
   * - DR-6
     - vdll started at one end of its range, and a /2 after P1 stopped clk_ctrl when the
       falling edge never came.
     - high
     - vdll preset while dll_en is low, an end-of-range detector, a floor current in the
       delay, clk_ctrl from ref_in before P1.
     - The loop bench starts vdll at its preset. The sspd bench and the one-off runs from
       each end of the range are not yet built.
   * - DR-7
     - An exact fb count as the lock monitor gave false losses of lock from divider drift.
     - medium
     - fb-domain counter in Gray code, 128 plus or minus 1, and a PFD pulse monitor in
       LOCKED.
     - ramp_lock_losses and the forced-loss cases, not yet built.
   * - DR-8
     - The CPU table ran over, and a loop started from an unloaded VCO bench was 16 to
       32 MHz off.
     - medium
     - The vco bench carries the loop's own loads, and the loop starts in HANDOVER with fb
       inside the dead zone.
     - The loop bench finds its band and vctrl on the loaded oscillator. The whole loop on
       transistors ran 55 s of one core a reference cycle at tt, so the two-run form took its
       place. The README records both run times and CI's wall time.

2. Cases from the second reading
================================

A second reading of the plan raised four more cases. They were found by reading, and the
table below gives what this project holds for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The logic gets no signal that a slow step has ended, so a fixed count can step a
       second cell while vctrl is still out of the window.
     - high
     - The vco bench measures the slow step's delay and duration. The logic's blanking
       and the hold of band_slow must use the longest of them over the corners, and the
       model must take the measured gate-to-frequency curve.
     - slow_delay_us and slow_duration_us of the vco bench. Logic and model not yet built.
   * - R2-2
     - A load difference of 1.2 fF between the two samplers switches the oscillator by
       6.7 MHz at 250 MHz, a spur of about -41 dBc that the ripple-only figure misses.
     - high
     - The sspd bench must measure the tank load through the reference cycle with
       mismatch, convert it with the vco bench's pulling per fF and add it to the ripple.
     - sspd bench, not yet built. The transistor loop's output spur includes it.
   * - R2-3
     - Input duty and vctrl are lasting conditions, so their spreads add linearly and the
       bandwidth can leave 9 to 16 MHz.
     - high
     - The model must report the worst bandwidth and phase margin over 45% and 55% duty
       and both comparator thresholds.
     - Model bench, not yet built.
   * - R2-4
     - The loop can slip three oscillator cycles without the edge count or the PFD
       monitor flagging it.
     - medium
     - The ramp bench must count oscillator cycles against 32 a reference cycle, and the
       phase monitor must flag a lasting one-period shift of fb from its phase at lock.
     - Model ramp bench and logic, not yet built.
