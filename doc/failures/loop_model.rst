.. ----------------------------------------------------------------------------
.. loop_model.rst   failures found by the model bench
.. ----------------------------------------------------------------------------

=======================
Loop model failures
=======================

Each entry names the model bench run that showed the failure. The block figures of
those runs come from the schematic netlists, and the bandwidth and phase margin from
the numpy loop fed with them.

1. Loop gain collapses at the low comparator threshold
======================================================

The hand run of ``benches/model/model_bench.py`` at tt (1.2 V, 27 C), on the netlists
before the sampler width servo and the filter resize, gave a closed-loop bandwidth of
13.2 MHz and 63.4 degrees at the 8.0 GHz point (0.69 V), but 3.2 MHz and 45.9 degrees at
45% duty and comp_lo (0.30 V). The oscillator gain on the nine-point curve falls from
369 MHz/V at 0.69 V to 87 MHz/V at 0.30 V, and the tank swing falls from 0.44 V to
0.40 V with it, so the product of swing and gain drops from 162 to 35 V·MHz/V. The
swing does not compensate the gain at this end of the curve. The table below gives the
product over the window from the same run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - vctrl (V)
     - gain (MHz/V)
     - swing (V)
     - product (V·MHz/V)
     - bandwidth at 50% (MHz)
   * - 0.30
     - 87
     - 0.403
     - 35
     - 3.5
   * - 0.40
     - 173
     - 0.403
     - 70
     - 5.9
   * - 0.50
     - 298
     - 0.409
     - 122
     - 9.8
   * - 0.60
     - 380
     - 0.423
     - 161
     - 13.2
   * - 0.70
     - 365
     - 0.440
     - 161
     - 13.2
   * - 0.80
     - 327
     - 0.455
     - 149
     - 12.1
   * - 0.90
     - 298
     - 0.470
     - 140
     - 11.3

No change was made here. With the pump scaled for 12.0 MHz at the 8.0 GHz point, the
numpy loop puts the worst case at 9.0 to 13.8 MHz for a window of 0.55 to 0.90 V and at
7.9 to 13.8 MHz for 0.50 to 0.90 V, at tt and before any corner spread. Either the
comparator window is narrowed, which shortens the overlap that drift tracking has
between bands (about 96 MHz a step at band 8), or the varactor is made flatter below
0.5 V.

The run at the slow corner (ss, 1.14 V, 125 C), on the netlists with the width servo and
the resized filter, shows the same shape. It gave 9.9 MHz and 64.4 degrees at the 8.0 GHz
point (0.62 V on band 12) and 3.0 MHz and 49.8 degrees at comp_lo (0.28 V), where the
gain is 117 MHz/V against 435 MHz/V.

2. Detector gain follows the input duty
=======================================

The first typical run gave a pump A gain of 10.5, 11.9 and 13.4 uA/rad at 45, 50 and 55%
duty (at a swing of 0.438 V), a spread of 12% each side, because pulse A ended at the
ref_in falling edge. With the width servo of pulse A the slow run gives 9.41, 9.42 and
9.43 uA/rad, so the duty term of the budget is now below 0.2%.

3. Detector gain per volt of swing falls at the slow corner
===========================================================

At the fitted swing the slow run gives 9.42 uA/rad at 0.355 V, which is 26.5 uA/rad per
volt. A typical run of the sampler deck alone on the same netlists (the typical
oscillator curve taken from the first run) gave 15.9 uA/rad at 0.438 V at 45% duty,
which is 36.3 uA/rad per volt. The product of detector gain and oscillator gain at the
8.0 GHz point is therefore 0.70 of typical at slow, below the 0.765 that the 9 to 16 MHz
window allows, before the comparator window and duty are counted.

4. Settling tail of the loop's zero
===================================

The settling runs of CI run 2 (commit cd1dbc7, schematic) missed lock at tt and fast on
the ratio error alone. The phase error overshot and then crept back at 0.05 ps a
reference cycle through cycles 32 to 48, which reads as 14.0 ppm at tt and 36.2 ppm at
fast against 10. The linear loop of the model, fed with that run's fits and started from
the same error, gave the same tail (18.1 ppm at tt from 20.5 ps). The creep is the charge
that the start error leaves on C1, bled back through the zero (R1 C1 = 88 ns).

The tail falls as the zero moves away from the crossover on either side. A higher zero
costs phase margin, and a 15 MHz loop with 57.6 deg still left 8.2 ppm at tt from 20.5 ps. A lower zero
leaves less charge on C1 and lets it bleed back slowly. The table gives the numpy loop on
the fits of CI run 2 (tt, slow) and CI run 1 (fast), with the comparator window of the
sixteen-unit ladder and the tail started from 30 ps (model from schematic fits, hand runs).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pump A, C1, C2
     - Bandwidth over the window, all corners
     - Worst phase margin
     - Ratio error, cycles 32 to 48, worst corner
   * - 100 uA, 60 pF, 1.64 pF
     - 7.2 to 12.1 MHz
     - 62.5 deg
     - 34.7 ppm
   * - 125 uA, 50 pF, 1.31 pF
     - 9.2 to 15.5 MHz
     - 62.2 deg
     - 23.0 ppm
   * - 135 uA, 150 pF, 1.15 pF
     - 8.8 to 15.6 MHz
     - 71.2 deg
     - 8.4 ppm
   * - 135 uA, 180 pF, 1.15 pF
     - 8.7 to 15.5 MHz
     - 71.8 deg
     - 6.5 ppm

Pump A now runs at 135 uA with its pair and mirrors scaled with it, C1 is 180 pF and C2
1.15 pF. The vctrl preset divider and gates were made three times stronger so that C1
still reaches vdda/2 in about 50 ns. The table rows above scaled K_PD with pump A's current.
The model bench runs of the resized cells (``signoff sim`` at each corner, commit d2da614)
measured 17.0, 10.3 and 25.6 uA/rad at tt, slow and fast, only 1.10 times the gain before
the resize, so the loop came out slower than planned. The table gives what those runs fit.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow
     - fast
   * - Bandwidth at the 8.0 GHz point
     - 11.69 MHz
     - 9.84 MHz
     - 10.88 MHz
   * - Lowest and highest over the window
     - 9.33, 12.07 MHz
     - 6.88, 10.02 MHz
     - 9.02, 11.24 MHz
   * - Worst phase margin
     - 74.0 deg
     - 73.8 deg
     - 75.5 deg

The loop bench at each corner on the same commit locked with 5.67, 4.59 and 8.20 ppm over
cycles 32 to 48 (Loop integration notes, section 8). The bandwidth misses at slow, where the
lowest case sits at comp_lo (0.50 V, 45% duty). That is left for a pump A gain that holds
better at slow (section 3), because the pair's gain did not follow its current. Why it did not
was not traced.

The first model bench runs of the resized cells stopped in the temperature ramp, because the
logic of that commit reached FAIL: with C1 at 180 pF the FLL rests at the edge of its dead
zone, fll_active stays high, and ACQUIRE timed out twice. The logic now also ends ACQUIRE on a
held run (Model failures, section 3). On the same parameter files it gives a lock time of
4.39, 3.79 and 4.59 us at tt, slow and fast (worst of four start phases) and one band step,
no loss and no slip over the ramp at each corner (model from schematic fits, hand runs).
