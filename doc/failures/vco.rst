.. ----------------------------------------------------------------------------
.. vco.rst   design failures of the oscillator, coil and its bench
.. ----------------------------------------------------------------------------

======================
Oscillator failures
======================

1. Failures met and mended
==========================

Each failure below was met while the oscillator (cells/vco.sch, cells/coil.spice) and
its testbench (benches/vco/) were designed. All runs are schematic simulations in
ngspice with the development loads of section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - V-1
     - At ff, 1.26 V and -40 C the first transient stopped with "timestep too small"
       in the HBT 19 ps after the start.
     - The kick was ``.ic`` of 0.3 V on each tank node. The coil is a DC short from
       tankp to tankn through its centre tap, so the operating point put about 240 mA
       in the coil and the tank started far above its natural swing.
     - The kick is 25 mV a side, which leaves about 20 mA in the coil and starts the
       tank close to its full swing.
   * - V-2
     - The tail node sat at 0.16 V at tt and the tail gave 5.1 mA instead of 6 mA.
     - The base bias replica was fed 100 uA from a pmos mirror whose drain sat at
       1.07 V, so the pmos ran in triode and gave about 60% of its current.
     - The replica is a self-biased string from vddvco (rppd, diode HBT, rppd), and
       the base resistors were halved to 1.6 kOhm to cut the base-current drop at
       125 C.
   * - V-3
     - A 4 ns run took 27 s, 24 s of it in the standard cells.
     - Each switched cell had its own inv_1, buf_1 and two ebufn_2 (22 transistors).
     - Each cell has one inv_1 and two transmission gates across its slow resistors
       (6 transistors), so a 2.5 ns run takes about 9 s.
   * - V-4
     - The first sizing tuned 7.1 to 9.4 GHz with 136 MHz bands.
     - The bank cells were too large and the fixed tank capacitance too small.
     - Smaller cells (5.44 um MIM, 22.4 um switch) and a 0.43 pF cap_cmim across the
       tank give 7.25 to 8.82 GHz.
   * - V-5
     - With a 25 um varactor the gain at 8.0 GHz was 387 MHz/V, 38% above the
       280 MHz/V that the loop is designed to.
     - The inversion-mode varactor is steepest in the middle of the control range,
       where the band search places 8.0 GHz.
     - The varactor was cut to 18 um, which gives 273 MHz/V at 8.0 GHz at tt.

   * - V-11
     - The quick 8.0 GHz search that other benches call returned band 9 at 0.25 V at
       tt, below the 0.30 V window comparator.
     - The bisection over the codes stopped at the first band that held 8.0 GHz,
       however near the edge of its control range.
     - The search also runs the neighbouring band and keeps the one that holds
       8.0 GHz nearer the middle of the control range.

   * - V-12
     - The gain at tt was 264 MHz/V with one worker and 273 MHz/V with four.
     - Runs that share a deck carried state from one to the next, so the same
       point came out 1 to 2 MHz apart after another run.
     - Each run starts with ``reset`` before its ``alter`` lines, and a point now
       gives the same frequency wherever it stands in a deck.

2. Open failures
================

The failures below are measured and not mended. Each is stated with its figure and the
run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failure
     - Figure, run and way forward
   * - V-6
     - The band step is not 107 MHz at every code.
     - A fixed capacitance step moves the frequency in proportion to its cube, so the
       15 equal cells give 74 MHz at band 0 and 113 MHz at band 15 (91 MHz on
       average) over 7.25 to 8.82 GHz at tt. A range of 7.2 to 8.8 GHz with 107 MHz
       at every code is not possible with equal cells, because the varactor adds
       about 0.19 GHz above the top band. The least overlap is 30% (ss, 1.14 V, -40 C).
   * - V-7
     - The HBTs saturate at the peaks of the swing.
     - The tank is voltage limited at every corner. From 3 ns runs at the top of the
       control range, the base-collector voltage reaches 0.91 V and the
       collector-emitter voltage falls to 0.10 V (ff, 1.26 V, -40 C, band 15), and
       0.66 V and 0.29 V at tt. At ss, 1.14 V and 125 C in band 0 the swing is
       1.08 V peak-to-peak differential with 0.27 V across the base-collector
       junction. Halving the coupling capacitors gained only 0.05 to 0.08 V. A
       smaller tail current or amplitude control is needed before the phase noise
       estimate.
   * - V-8
     - The testbench exceeds its CPU budget.
     - The bench makes 42 oscillator runs of about 9 s each and one drive
       transient. With the capacitive loads that took 7.6 to 9.9 minutes of one
       core for each corner and temperature on a machine loaded by other runs, and
       about 6.5 minutes unloaded at tt (9 s a run). The real cml_div16 toggles
       in every run and will add to this.
   * - V-9
     - The oscillator gain at 8.0 GHz spreads far beyond the 15% that the loop
       budget gives it.
     - The bench gives 207 MHz/V at tt and -40 C and 421 MHz/V at tt and 125 C, and
       203 to 421 MHz/V over the six sign-off cases. The varactor's capacitance
       against vctrl is S-shaped, and the tank swing that smears it runs from 1.1 V peak-to-peak differential (ss, 125 C)
       to 3.0 V (ff, -40 C). A second varactor section biased 0.25 to 0.3 V lower
       through a cap_cmim widened the curve but left 197 to 473 MHz/V across the
       corners in the 0.35 to 0.95 V window, so it was not taken. Amplitude control of
       the tail would narrow the spread of both the gain and the HBT headroom (V-7).
   * - V-10
     - A slow step that switches a cell on takes far longer than one that switches
       it off.
     - The gate falls from vdd through its RC and the cell turns off near 0.85 V, early
       in the fall, but it turns on near the same voltage late in the rise. At tt the
       upward step takes 28 us to reach 90% of its move and the downward step 85 us
       (delay 48 us). At ss, 1.14 V and -40 C the downward step takes 200 us
       (delay 88 us). The peak df/dt is 3.1 and 7.7 MHz/us at tt and 13.8 MHz/us at
       worst (ff, 125 C, upward), against the 20 MHz/us aim. Drift tracking must wait
       for the longer step.

3. Runs
=======

The figures above come from ``benches/vco/vco_bench.py`` run by hand with
SIGNOFF_HEADER set to the kit's corner sections and SIGNOFF_NETLIST holding
build/netlist/coil.spice, build/netlist/vco.spice and a capacitive stand-in for the
loads. The stand-in puts 20 fF on each tank side for the two samplers and 15 fF each
for cml_buffer and cml_div16, so every figure is schematic with estimated loads until
the real cells are netlisted. The table below lists the bench's figures for each run.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Figure
     - tt, 27 C
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - fmin_ghz
     - 7.251
     - 7.232
     - 7.207
     - 6.940
     - 6.883
     - 7.564
     - 7.576
   * - fmax_ghz
     - 8.817
     - 8.736
     - 8.861
     - 8.437
     - 8.521
     - 9.084
     - 9.241
   * - overlap_pct
     - 40.0
     - 32.2
     - 47.3
     - 30.3
     - 46.4
     - 31.2
     - 48.1
   * - gain_mhz_per_v
     - 273
     - 207
     - 421
     - 215
     - 381
     - 203
     - 418
   * - band_8g
     - 8
     - 9
     - 8
     - 12
     - 11
     - 5
     - 4
   * - vctrl_8g
     - 0.697
     - 0.499
     - 0.755
     - 0.450
     - 0.769
     - 0.619
     - 0.786
   * - slow_dfdt_mhz_per_us
     - 7.7
     - 6.3
     - 9.9
     - 5.2
     - 8.7
     - 8.0
     - 13.8
   * - slow_delay_us
     - 47.5
     - 57.5
     - 34.6
     - 88.1
     - 51.2
     - 36.9
     - 22.0
   * - slow_duration_us
     - 84.9
     - 111.5
     - 56.6
     - 200.1
     - 90.0
     - 64.3
     - 37.2
   * - supply_ma
     - 6.58
     - 6.67
     - 6.29
     - 6.28
     - 5.89
     - 7.12
     - 6.65

The ss runs are at 1.14 V with res, cap and hbt at wcs, and the ff runs at 1.26 V with
bcs. The held run at band_8g and vctrl_8g lands within 2 MHz of 8.0 GHz in every run.

