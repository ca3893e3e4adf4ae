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
     - bandwidth and phase_margin rows of the model bench at every corner, pending while the
       oscillator gain falls at the low comparator threshold.
   * - DR-2
     - Pump pulses taken from the reference phases grew with input duty, and pulse B
       overran the low phase.
     - high
     - Pulse A from ref rising + 0.15 ns to ref_in falling - 0.15 ns, pulse B 1.0 ns from a
       fixed delay after ref falls.
     - Guard times printed by the loop bench from its 55% duty run, and the model's
       bandwidth and phase margin at 45% and 55% duty.
   * - DR-3
     - A band step arrived within 0.1 us, and a binary bank passed through 1111 on a carry.
     - high
     - Fifteen equal cells decoded as a thermometer, a slow switch drive held under
       20 MHz/us, and blanking after a step (250 us since DR-16).
     - Peak df/dt of the slow step in the vco bench, ramp_lock_losses of the model bench and
       the drift case of the logic bench, which passes since the comparator window was
       narrowed to 7/16 to 3/4 of vdda.
   * - DR-4
     - One count of fb over 256 ns was 125 MHz, so the search could end one band off and
       reach FAIL.
     - high
     - Both fb edges counted in the fb domain, one cell step toward a tripped comparator
       in ACQUIRE.
     - Logic bench cases boundary_low and boundary_high, and the lock_time row of the model
       bench.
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
     - The loop bench starts vdll at its preset, and the logic bench's ssdll_end case. The
       sspd bench and the one-off runs from each end of the range are not yet built.
   * - DR-7
     - An exact fb count as the lock monitor gave false losses of lock from divider drift.
     - medium
     - fb-domain counter in Gray code, 128 plus or minus 1, and a PFD pulse monitor in
       LOCKED.
     - ramp_lock_losses of the model bench, and the logic bench's forced_loss and
       harmonic_loss cases.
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
     - slow_delay_us and slow_duration_us of the vco bench, the logic's blanking register
       (250 us by default) and the model's gate-to-frequency curve in ramp_lock_losses.
   * - R2-2
     - A load difference of 1.2 fF between the two samplers switches the oscillator by
       6.7 MHz at 250 MHz, a spur of about -41 dBc that the ripple-only figure misses.
     - high
     - The sspd bench must measure the tank load through the reference cycle with
       mismatch, convert it with the vco bench's pulling per fF and add it to the ripple.
       The load bench measured 1.22, 0.92 and 1.33 fF at tt, slow and fast on the
       schematic before pump B's pair was widened, and a pulling of 2.68 MHz/fF a side at
       tt. The samplers load each tank node to ground, where a fF pulls half as hard as
       one across the tank, so 1.2 fF gives about -47.6 dBc rather than -41 dBc.
     - The load bench (load.step_ff of the drawn sspd) and the sspd bench are built and
       run by hand. Neither is in CI yet, for their processor time (see the pending list).
       The transistor loop's output spur includes the load step.
   * - R2-3
     - Input duty and vctrl are lasting conditions, so their spreads add linearly and the
       bandwidth can leave 9 to 16 MHz.
     - high
     - The model must report the worst bandwidth and phase margin over 45% and 55% duty
       and both comparator thresholds.
     - bandwidth and phase_margin rows of the model bench.
   * - R2-4
     - The loop can slip three oscillator cycles without the edge count or the PFD
       monitor flagging it.
     - medium
     - The ramp bench must count oscillator cycles against 32 a reference cycle, and the
       phase monitor must flag a lasting one-period shift of fb from its phase at lock.
     - ramp_lock_losses of the model bench counts every slip against 32 oscillator cycles a
       reference cycle. The logic's fb shift monitor counts a lasting shift of fb by about
       half an fb period (16 oscillator cycles) or more from its phase at LOCKED entry as a
       loss of lock, and phase_far flags fb more than 1 ns from the reference edge (cases
       fb_shift and fb_shift_short of the logic bench, model only). A lasting slip that
       leaves fb within 1 ns of the reference edge, R2-4's three cycles among them, is
       still seen by the model alone.

3. Review of the first closed loop and of the third plan
========================================================

The first closed loop was read as a design review, with three block benches rerun at the
loop's own operating point, and the revised plan was read again by hand calculation. The table
below gives each fault with the fix taken in this project and the test or run that covers it.
A cover whose figure is not met names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - K_PD was measured on a 0.8 V tank, while the loop's own tank swings 0.33 to 0.61 V a
       side, so the loop gain was 0.47 to 0.68 of the design and the bandwidth under 9 MHz.
     - high
     - The sspd block bench and the model bench drive the samplers at the swing fitted at the
       corner, with the reference through the real ref_buffer and dll_delay and the bias from
       the bias cell. Pump A runs at 135 uA and the loop filter is resized (R1 1.47 kOhm,
       C1 180 pF, C2 1.15 pF), with the comparator window narrowed to 7/16 to 3/4 of vdda.
     - bandwidth and phase_margin rows of the model bench at every corner, from K_PD measured
       at the fitted swing.
   * - DR-10
     - The oscillator gain spreads 2.2 to 1 over temperature, and a swing regulator would
       pass it into the loop gain.
     - high
     - No swing regulator. The vco bench settles every point and prints swing and gain at nine
       points over 0.3 to 0.9 V at the 8 GHz band, with the spread of their product.
     - vco bench figures swing_K_v, gain_K_mhz_per_v and swing_gain_spread_pct at every corner
       and both temperature ends; the model's worst bandwidth over the comparator window.
   * - DR-11
     - The dump nodes returned their charge to vcp and vdll through 200 kOhm.
     - high
     - Each dump node is held at its output's voltage by a unity-gain buffer, with no
       resistive return.
     - benches/blocks/sspd_dump.sp at tt, slow and fast: charge outside the pulse under 1% of
       the pulse's charge for pump A and under 2.3% for pump B (schematic).
   * - DR-12
     - The SSDLL locks the falling edge 6 to 7 ps late.
     - high
     - Measured again on the open SSDLL it was 16.0, 24.6 and 10.5 ps at tt, slow and
       fast, because sampler B's switch opens near vcm plus Vt while ref is still near
       0.85 V. Pump B's pair now equals pump A's; its mirror sank 1.5 times, which left
       11.7, 15.9 and 7.9 ps, until CI run 11 found no SSDLL lock at slow on two samples,
       so the mirror is one to one again (sspd notes section 28). A sampler common mode of
       0.15 V gave 2.3 ps or less at every corner but cost pump A a tenth of its gain, so
       it was not kept. Not mended.
     - benches/blocks/dll_edge.sp at every corner (schematic), and the dll_edge row of the
       sspd bench, which runs by hand and not yet in CI (pending).
   * - DR-13
     - The logic could not time raw up and dn, and a 1 ns rule tripped on the PFD's own reset
       pulse.
     - high
     - fll_pump latches fll_active and phase_far once a reference cycle from gates on
       up-and-not-dn and dn-and-not-up, and the analog top exports them in place of up and dn.
     - fll_pump block bench at tt, slow and fast; logic bench cases dead_zone_edge and
       forced_loss.
   * - DR-14
     - The bias cell gives 32 to 59 uA, while the block benches used an ideal 50 uA.
     - medium
     - Block benches take their bias from the bias cell. The CML divide-by-16 already divides
       at 31.5 uA, so it is unchanged. The FLL pump's mirrors are 27 units, for about 2 mA.
     - cml_div16 block bench at ss, 1.14 V, -40 C (divides by 16 at 7.2 to 8.8 GHz, schematic);
       fll_pump block bench there (phase_far at 1.72 ns, above the 1.5 ns aim, open); the loop
       deck carries the bias cell at every corner.
   * - DR-15
     - No loop at slow, and a slip at fast.
     - high
     - The loop deck is solved with KLU, which finds the operating point at every corner. The
       oscillator fit is taken at a settled envelope with the analog top's tank wire loads, and
       the check runs start with the tank and the oscillator's bias nodes at their settled
       values, at the vctrl of 8.0 GHz on their own tank and either side of the sampler's
       lock point. C1 at 180 pF takes the settling tail of the zero out of the lock window.
     - lock_typical and lock_every_corner rows of the loop bench, met at every corner in hand
       runs of the loop bench (schematic).
   * - DR-16
     - A slow band step takes up to 200 us, against 10 us of blanking.
     - high
     - The logic holds band_slow in LOCKED and blanks the comparators for a register value of
       250 us by default. The model takes the measured gate-to-frequency curve.
     - Logic bench case drift, in which comp_lo trips inside the blanking time and the step
       down waits for its end; ramp_lock_losses of the model bench.
   * - DR-17
     - Pulse A's charge followed the input duty by 12.5% over 45 to 55%.
     - medium
     - Pulse A's width is held at a quarter of the reference period by a servo in sspd.
     - sspd block bench: pulse A's window moves 0.5 to 1.4% over duty at each corner
       (schematic); the model's worst bandwidth over 45 and 55% duty.
   * - DR-18
     - CI time grows past its limit.
     - medium
     - The settling run carries the phase step. The loop decks take relaxed tolerances and the
       settling run 5 ps steps on its ideal oscillator, the loop bench fits only pump A and the
       filter for its step, and the check runs and the model bench give way to the settling run
       on a loaded machine. The benches print their minutes, and the budget is counted in
       core-minutes.
     - core_minutes of the loop and model benches, run_minutes of the vco bench, and CI's wall
       time in the README.
   * - DR-19
     - Loss of lock on the dead zone's edge flagged a good lock.
     - high
     - Loss of lock is judged on phase_far, above 1 ns; fll_active only ends ACQUIRE.
     - Logic bench case dead_zone_edge, with fb resting past the dead zone at both ends of the
       dead-zone range; ramp_lock_losses.
   * - DR-20
     - ACQUIRE could end with 60 MHz of frequency error.
     - high
     - ACQUIRE ends after 180 reference cycles in a row of fll_active low, or of fll_active
       high with phase_far low, where a well damped FLL rests at the edge of its dead zone.
       The comparators are ignored for 504 ns after every entry to ACQUIRE, and the time-out
       is 2.04 us.
     - Logic bench case dead_zone_60mhz; lock_time row at every corner.
   * - DR-21
     - A swing regulator's reference would follow the bias current.
     - high
     - No swing regulator for loop gain.
     - The model's bandwidth at every corner and the vco bench's swing at both temperature
       ends.
   * - DR-22
     - A pulse width made of gate delays spreads 2.25 to 1 over the corners.
     - high
     - The quarter-period servo of DR-17 replaces the gate-delay width. Its window still moves
       +11% and -9% over the corners (0.949, 1.054 and 0.860 ns at tt, slow and fast), against
       6%, so the corner spread stays open.
     - sspd block bench at every corner; the model's bandwidth rows.
   * - DR-23
     - The CPU budget was three to five times low.
     - high
     - Benches start from settled states found by short runs, the dump return and the pump
       offsets are checked by short block runs, and each bench prints its minutes. The
       8 GHz band search jumps to the code that the tank's f^-2 line predicts (30 settled
       runs for the three corners' fits instead of 44). The sspd bench still takes about
       33 core-minutes a sample (11 for the oscillator fit, 17 for the three closed runs)
       and the load bench about 15 (four fifths of it the fit), against 8 in the plan, so
       neither runs in CI yet.
     - core_minutes and run_minutes of the benches, and CI's wall time in the README.
   * - DR-24
     - Pump A's tail was one 21.6 um finger in the schematic and four in the layout, and
       the kit's threshold rises with finger width above about 10 um, so the schematic's
       pump had less gain than the drawn one.
     - high
     - Every MOS of sspd carries its layout's finger count, and every MOS wider than 10 um
       a finger in any cell is drawn in fingers, with the total width kept. K_PD at tt rose
       from 18.42 to 21.10 uA/rad on the schematic, and the extraction gives 19.72. The
       typical lock point on the first-cycle fit moved from 12.8 to 15.2 MHz, inside the
       window. Pump A was not resized.
     - tests/test_fingers.py on every built netlist, with a planted netlist that must fail;
       LVS of sspd; the schematic and extracted fits side by side in the sspd failure notes
       (hand runs at tt).
   * - DR-25
     - At slow the sspd block testbench gave about 14 uA/rad and the model bench's sampler
       fit 10.8, at one swing, vctrl and duty.
     - high
     - Found on one header and one netlist: the sampler fit integrated the first reference
       period after the operating point, where the hold nodes start from the DC level. That
       cycle gives 0.71 of the gain of the next two at slow, 0.93 at tt and 1.06 at fast.
       The block testbench takes the second and third cycles and now runs at the loop's
       swing and vctrl. The sampler fit now integrates the second reference period, which
       gives 23.32 uA/rad at tt on the extraction against 18.38 on the first, and 23.13 in
       the sspd bench's open runs. The typical loop then sits near 17 MHz, above the
       window, which the bandwidth row shows. Run again on one header and netlist, the
       benches still differed by 7.7% at slow and 4.9% at tt, from two artefacts. The sspd
       bench took pump A's secant with vdll moved between its two runs, and pump A's charge
       moves with vdll, so the pair now holds vdll and two runs of its own give the delay
       slope. The sampler fit moved the tank by the offset, so each run of its secant
       started from its own operating point, and its deck now moves ref_in instead. On the
       extraction the fit then gives 15.34 and 23.70 uA/rad and the sspd bench 15.37 and
       23.89 at slow and tt.
     - Hand runs of both decks at tt, slow and fast, and at slow of the fit's deck over 32
       cycles and from a settled state, recorded with the cause in the sspd failure notes;
       the fit on both periods at tt in the model failure notes. Runs of both benches on
       one header, netlist, swing and vctrl at slow and tt, before and after, with the
       further pairs that separate the causes, in the sspd failure notes (0.2% and 0.8%
       apart after); tests of both changes in tests/test_sspd.py and
       tests/test_model_bench.py. Fast was not run again, so the 5% agreement is shown at
       slow and tt only. The bandwidth at slow was then taken again in CI run 7: 8.14 to
       19.18 MHz over duty and the control window, against 7.96 to 18.57 MHz before.
   * - DR-26
     - Sign-off with the sampler rows would not fit CI: about 1,325 core-minutes against
       CI's 120 minutes on 8 cores.
     - high
     - Each bench makes only the runs its figures need. The vco bench keeps its 32
       band-end runs a temperature, the fit finds the band from the bank's inverse-square
       line, the model bench walks the band table only up to the 8 GHz band, the loop
       bench makes one transistor check run, the sspd bench one closed run of 16 cycles and
       the load bench one load run. Both configurations start at once. The sspd and load
       benches choose the band from short end runs of the oscillator and take its gain
       from settled runs either side of the 8 GHz point, so the sspd bench runs in the
       loop configuration with its 15 samples and the load bench at every corner.
     - core_minutes of every bench, and CI's wall time and core-minutes in the README.
   * - DR-27
     - The spur bench left out the kick at each reference edge.
     - medium
     - ref_spur takes the phase that the tank pin currents inject over whole tank cycles,
       edges included, with the control ripple added as a phasor.
     - Tests of the injected phase in tests/test_sspd.py; hand runs at tt and slow in the
       sspd bench notes.
   * - DR-28
     - A mismatch sample was not one chip across the decks of a bench.
     - medium
     - sspd's instance comes first in the oscillator, sspd and load decks. One seed gave
       the same threshold shift of two sspd devices (4.969 and -0.846 mV) in the sspd deck
       and in the oscillator deck with sspd first, and different ones (2.347 and 0.988 mV)
       before. The loop's analog top still places the bias first.
     - Hand runs recorded in the sspd bench and load bench notes.
   * - DR-32
     - The bench lines were set below the benches' least cost.
     - high
     - As DR-26. Every bench prints core_minutes.
     - The README's table of CI's processor minutes by bench.
   * - DR-33
     - The critical path was the fast corner's loop fit and settling run, about 70 minutes.
     - high
     - Both configurations start at once, the fit is cheaper, the settling run is 72 cycles
       (lock is still judged over cycles 32 to 48, because cycles 16 to 32 gave 13.6 ppm at
       tt against 10), and the mismatch-sample benches run at a lower priority.
     - CI's wall time in the README.
   * - DR-36
     - The spur comparison mixed two modes, and the pin-current phase counted the load step
       twice.
     - medium
     - The injected phase replaces the load-step term. The loop's output spur now comes
       from its check run in LOCKED (-62.1 dBc at tt, against -50.0 dBc in HANDOVER), beside
       the sspd bench's -60.5 dBc at tt for one sample.
     - Loop integration notes, section 9; sspd bench notes, section 5.
   * - DR-37
     - The lock point search stalled when its first guess landed near the charge's
       extremum.
     - medium
     - The search walks by the charge's sign on the working slope, at most a quarter tank
       period a step, then narrows the bracket by regula falsi.
     - tests/test_lock_search.py. The loop bench at the two crossings was not run again.
   * - DR-38
     - The loop never ran in its locked mode on transistors.
     - medium
     - The check run starts with the logic in LOCKED, dll_en high and vdll at the SSDLL's
       lock value from the sspd deck's open runs, and prints pulse B's activity and vdll. At
       tt pulse B fired in 10 of 10 cycles with vdll held at 0.5616 to 0.5605 V. The
       settling run no longer prints an SSDLL edge.
     - loop bench at every corner; loop integration notes, section 9.
   * - DR-29, DR-34
     - The loop gain spans about 1.7 over corners, duties and the control window, against
       1.54 for 9 to 16 MHz.
     - high
     - Fourth attempt: pulse A on its own edge (the duty term at slow from 1.42 to 1.04),
       pump A's tail on its own bias, and each term of the product printed at every corner.
       The product still spans about 1.64 (0.70 to 1.16 of the 12.5 MHz centre), mostly
       swing times gain over the control window (1.24 to 1.39) and the corners' centres
       (1.18). Varactor sections, a servo on pump A's switch and a constant-gm reference were
       tried and not kept. One pump current cannot meet both slow's low case and tt's high
       case.
     - The bandwidth row at every corner, pending with its best figure.
   * - DR-30, DR-35
     - Pump B's mirror offset moves the SSDLL edge, and pump B's pair loads sampler B's hold
       nodes unlike pump A's.
     - medium
     - Open. The lower sampler common mode and pump B as a copy of pump A come after the
       specification is built. At slow, mismatch sample 2, pump B's offset is as large as
       its signal, so its charge crosses zero only below about 0.55 V of vdll; the sspd
       bench sweeps again at a moved vdll preset to find that lock.
     - dll_edge (pending) and load_step on the extraction; the sspd bench notes, section 11.
   * - DR-31
     - The model's detector is kinder than pump A at a band step.
     - low
     - The model bench's sampler fit runs pump A at seven more phase offsets (out to pi) and
       writes the curve as ten points, which the model's detector interpolates. The slow band
       step's peak df/dt is printed from its measured curve (6.5, 7.9 and 7.1 MHz/us at tt,
       slow and fast in hand runs of the model bench) and the model's own step gives the same
       peaks, so the ramp was left as it was.
     - ramp_lock_losses at every corner, on the measured curve.
   * - DR-39
     - ref_in ended pulse A on the extraction, so K_PD followed the input duty, and the
       width servo switched a node that pump A's switches never see.
     - high
     - Pulse A ends on its own ramp edge, and ref_in acts only through XL2 as a guard whose
       margin is printed (pulse_a_guard_ps). K_PD now moves 4 to 6.5% over 45 to 55% duty,
       against 39% at slow before. The servo on a replica of pump A's switch at vcp was not
       built: three forms failed (sspd notes, sections 24 and 25), and the window's spread over
       the corners (0.63 to 0.86 ns on the schematic) runs against gm's, so gm times the
       window spans 1.09 while a flat window alone would leave gm's 1.48.
     - K_PD at 45, 50 and 55% duty in the model bench at every corner on the extraction;
       the guard in the sspd bench.
   * - DR-40
     - Pump A's tail sat in triode, so its gm followed the common mode and the supply.
     - high
     - The tail has its own diode and bias, and its enable is on the gate. It carries 0.98 of
       its mirror at tt, tt at 1.14 V and slow, but at slow its |Vds| is 31 mV under the
       kit model's Vdsat. The tail check's bounds are 0.9 to 1.1 of the drawn ratio.
     - The tail check and its fault; the sspd_tail testbench hand runs in the sspd notes,
       section 23.
   * - DR-41
     - The loop bench stopped at the cold slow crossing.
     - high
     - At slow_cold the divider's CML-to-CMOS converter started from typical levels and its
       first edge was a runt, so it now starts at the corner's own level. At fast_hot_low the
       free tank was read while the oscillator settled, so it is now read before the trial
       reference edge. Loop integration notes, sections 11 to 13.
     - ``make loop-crossings``, recorded in the crossings document, section 7.
   * - DR-42
     - Some spur and edge figures came from records that had not settled.
     - medium
     - The check run lasts 16 cycles and judges its last six settled or not by a stated
       test (gap steps within 0.125 ps, vdll's span within 0.5 ps of edge), printing the
       verdict beside its spur. No record settled at tt, slow_cold or fast_hot_low in hand
       runs, nor at tt, slow or fast in CI run 12, so the output spur is printed as unsettled.
     - meas/settle.py and its tests; loop bench at every corner.
   * - DR-43
     - A clean machine with a system Python could not run the README's commands, and some
       records had no generator.
     - medium
     - numpy and pytest go into a venv under build/, first on PATH for sign-off. The MOS
       noise case is built from its deck at test time, the plots are drawn from the run
       folders of this revision's benches, the oscillator fit and the lock-point search
       live in one module, and the README opens with this revision's table.
     - ``.ci/run``; tests/test_bench_imports.py, tests/test_plots.py and tests/test_noise.py.
   * - DR-44
     - The fast corner's lock time went past 5 us.
     - high
     - Every entry to ACQUIRE asserts div_reset. The PFD is held from a ref_in edge and the
       CMOS divider half a period later, so fb first rises 0 to 2 ns after the PFD's first
       reference edge. The 180 quiet cycles count only real comparisons. CI run 12 gave
       3.95, 4.80 and 3.95 us at tt, slow and fast (model).
     - lock_time at every corner; the worst-phase logic case.
