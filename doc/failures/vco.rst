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

   * - V-13
     - Every point was taken at 2.5 ns while the envelope was still moving. In a
       28 ns run at tt, 27 C (band 8, 0.70 V) the envelope rose to 0.99 V
       differential peak at 1.5 ns and fell to 0.871 V at 28 ns, and the frequency
       went from 7.983 GHz at 2.5 ns to 8.001 GHz, 18 MHz higher.
     - The tail mirror is slow. From the operating point the tail node and the gate
       of M2 (ib_vco, 120 fingers behind the diode M1) move for about 20 ns. With an
       ideal 6 mA tail in place of the mirror the envelope settled within 1.5 ns.
       Runs without the loads, without HBT self-heating or without the varactor's
       substrate network kept the slow decay.
     - Each run is extended in chunks of four cycles (0.5 ns) until the envelope
       moves less than 0.15% and vctrl less than 0.5 mV from one chunk to the next,
       at most 40 chunks, and a run that has not settled fails the bench. The bias
       nodes (vbias, ib_vco, tail, bases, vctrl) start at the whole-cycle means of
       the nearest settled run, and the kick is scaled to that run's swing. Section 3
       gives the settling times.

   * - V-14
     - The bench fed ib_vco, ib_sspd, ib_cml and ib_div from ideal 50 uA sources.
     - The loop takes these currents from the constant-gm cell, whose output moves
       with the corner.
     - The bench carries the bias cell, and the outputs that feed blocks outside the
       bench end in 10 kOhm. At tt, -40 C the oscillator's supply current at 8.0 GHz
       is 4.57 mA, against 6.67 mA in the first runs with ideal sources and estimated
       loads (section 3.2).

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
     - The bench prints the most forward base-collector voltage over the cycle at the
       8.0 GHz point (hbt_vbc_max_v) and over all its runs (hbt_vbc_worst_v). The
       HBT counts as out of saturation below 0.4 V. A DC sweep of npn13G2 (Nx=4,
       6 mA from the emitter) loses 0.1% of the emitter current to the
       base-collector junction at 0.55 V and 1% at 0.7 V at 125 C, so 0.4 V keeps
       0.15 V below that onset. The settled runs give 0.63 V at the 8.0 GHz point
       and 0.80 V at worst (tt, -40 C), 0.74 V and 0.85 V (fast, -40 C), and 0.40 V
       and 0.53 V (slow, 125 C), with the other figures in section 3. At the 8.0 GHz point (tt, -40 C) the base sits at 1.077 V with
       0.334 V of swing (0.78 of the opposite collector's 0.427 V) and the collector
       at 1.198 V. Reaching 0.4 V needs 0.23 V less, for example a coupling ratio
       near 0.4 (smaller C1 and C2, or a capacitor from each base to vss) with the
       base bias 70 mV lower, which keeps the tail node near 0.27 V. Two trial
       netlists were run at tt, -40 C (band 8, 0.6385 V, settled, with a point
       0.1 V either side for the gain). With C1 and C2 at 5 um and R4 at 6 um the
       base-collector voltage fell to 0.40 V, the swing to 0.373 V and the gain rose
       to 464 MHz/V (swing times gain 173 MHz, against 166 MHz as drawn). With C1 and
       C2 at 4.5 um and R4 at 5 um it fell to 0.335 V, with 0.355 V of swing and
       478 MHz/V (170 MHz). The second was also started at fast, -40 C (band 4,
       0.658 V), where it gave 0.438 V, 0.446 V of swing and 385 MHz/V (172 MHz), so
       it does not yet reach 0.4 V there. cells/vco.sch is unchanged, because a repair must
       first hold the range rows, the swing and the gain at every corner and both
       temperature ends.
   * - V-8
     - The testbench exceeded its CPU line of about 23 core-minutes a run (140 for
       three corners at both temperature ends).
     - A bench run made 48 settled oscillator runs and one drive transient, 31.6 and
       25.8 core-minutes at tt, -40 and 125 C on the extracted sspd (section 4). It
       now makes the 32 band-end runs alone, 20.8 and 18.0 core-minutes at tt. The
       fast corner took 42.9 core-minutes at -40 C with the earlier bench (section 3),
       and it and the slow corner have not been run since the cut, so the line is not
       yet shown at every corner. The first run settles from the operating point, and
       the others start from a settled neighbour and take 2 to 18 chunks, plus about
       5 s of operating point each. A faster tail mirror (V-13) would let every run
       settle in two or three chunks.
   * - V-9
     - The oscillator gain at 8.0 GHz spreads far beyond the 15% that the loop
       budget gives it.
     - The first runs, taken at 2.5 ns with ideal bias, gave 207 MHz/V at tt and
       -40 C and 421 MHz/V at tt and 125 C, and 203 to 421 MHz/V over the six
       sign-off cases. The settled runs give 391 MHz/V at tt, -40 C, 258 MHz/V at
       fast, -40 C and 431 MHz/V at slow, 125 C, with the other figures in section 3. The varactor's capacitance against vctrl is S-shaped,
       and the tank swing smears it. A second varactor section biased 0.25 to 0.3 V
       lower through a cap_cmim widened the curve but left 197 to 473 MHz/V across
       the corners in the 0.35 to 0.95 V window, so it was not taken.
   * - V-15
     - The product of swing and gain is not flat over the control window.
     - At tt, -40 C the gain at the 8.0 GHz band runs from 100 MHz/V at 0.3 V through
       400 MHz/V at 0.6 V to 281 MHz/V at 0.9 V, while the one-side swing only rises
       from 0.388 to 0.481 V. Swing times gain goes from 39 to 169 MHz, a spread of
       63% about its centre, 58% at fast, -40 C and 54% at slow, 125 C, against the
       10% that the loop budget allows over the window and the corners. The centre of
       the product is 104 MHz (tt, -40 C), 87 MHz (fast, -40 C) and 103 MHz (slow,
       125 C), within 9% between corners, so the compensation holds between corners
       but not across the window. The larger swing does not make up for the varactor's
       steep middle, so the varactor's curve must be flattened over 0.3 to 0.9 V.
       Varactor sections biased below the tank were tried at tt and did not narrow
       the span between the comparator thresholds, 1.245 as drawn (section 5).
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

3.1 Settled runs
----------------

The settled figures come from ``benches/vco/vco_bench.py --jobs 2`` (tt) and
``--jobs 1`` (fast and slow), run by hand with SIGNOFF_HEADER set to the kit's
corner sections as signoff writes them and SIGNOFF_NETLIST holding the schematic
netlists of coil, vco, sspd, cml_buffer, cml_div16 and bias. Every figure is
schematic, with the bias cell and the real loads. The slow corner is ss, 1.14 V with
res, cap and hbt at wcs, and the fast corner ff, 1.26 V at bcs. The table below
lists the bench's figures for each case that was run. supply_ma of the tt run was
printed wrong by the bench (vctrl in place of the current) and is recomputed from
its run files, and the tt run predates hbt_vbc_margin_v, which is 0.4 V less
hbt_vbc_max_v. tt at 125 C, slow at -40 C and fast at 125 C were not run.

.. list-table::
   :header-rows: 1
   :widths: 28 20 20 20

   * - Figure
     - tt, -40 C
     - fast, -40 C
     - slow, 125 C
   * - fmin_ghz
     - 7.241
     - 7.603
     - 6.852
   * - fmax_ghz
     - 8.858
     - 9.169
     - 8.48
   * - overlap_pct
     - 43.86
     - 35.49
     - 48.76
   * - gain_mhz_per_v
     - 391.4
     - 257.6
     - 430.8
   * - band_8g
     - 8
     - 4
     - 12
   * - vctrl_8g
     - 0.6385
     - 0.7376
     - 0.6207
   * - f_8g_ghz
     - 8.00027
     - 8.00131
     - 7.99972
   * - slow_dfdt_mhz_per_us
     - 7.671
     - 8.808
     - 9.117
   * - slow_delay_us
     - 53.91
     - 36.91
     - 50.34
   * - slow_duration_us
     - 91.31
     - 62.71
     - 86.74
   * - supply_ma
     - 4.565
     - 5.83
     - 6.105
   * - swing_0_v
     - 0.3879
     - 0.4853
     - 0.3332
   * - gain_0_mhz_per_v
     - 99.57
     - 75.59
     - 141.2
   * - swing_1_v
     - 0.39
     - 0.486
     - 0.3337
   * - gain_1_mhz_per_v
     - 143.1
     - 85.52
     - 177.2
   * - swing_2_v
     - 0.3948
     - 0.4904
     - 0.3369
   * - gain_2_mhz_per_v
     - 254.9
     - 137.9
     - 269
   * - swing_3_v
     - 0.4069
     - 0.4994
     - 0.3426
   * - gain_3_mhz_per_v
     - 363.9
     - 209.8
     - 373.6
   * - swing_4_v
     - 0.4222
     - 0.5102
     - 0.3516
   * - gain_4_mhz_per_v
     - 400.4
     - 250.4
     - 434.5
   * - swing_5_v
     - 0.438
     - 0.5208
     - 0.3626
   * - gain_5_mhz_per_v
     - 384.6
     - 264.3
     - 437.7
   * - swing_6_v
     - 0.4529
     - 0.5319
     - 0.3739
   * - gain_6_mhz_per_v
     - 343.5
     - 258.9
     - 408.9
   * - swing_7_v
     - 0.4681
     - 0.5424
     - 0.3851
   * - gain_7_mhz_per_v
     - 297.2
     - 240.4
     - 367.6
   * - swing_8_v
     - 0.4808
     - 0.554
     - 0.394
   * - gain_8_mhz_per_v
     - 280.5
     - 230.1
     - 345.9
   * - swing_gain_mid_mhz
     - 103.8
     - 87.19
     - 102.9
   * - swing_gain_spread_pct
     - 62.8
     - 57.92
     - 54.27
   * - swing_8g_v
     - 0.4242
     - 0.5273
     - 0.3531
   * - hbt_vbc_max_v
     - 0.6294
     - 0.7447
     - 0.3965
   * - hbt_vbc_margin_v
     - -0.2294
     - -0.3447
     - 0.003504
   * - hbt_vbc_worst_v
     - 0.8026
     - 0.8545
     - 0.5294
   * - settle_first_ns
     - 12.5
     - 12.5
     - 2
   * - settle_chunks_max
     - 16
     - 13
     - 12
   * - run_minutes
     - 34.97
     - 42.91
     - 31.18

The table below gives how long the envelope takes to settle from the operating
point (the first run, code 0 at 0.2 V) and from a settled neighbour, in chunks of
0.5 ns, under the rule of V-13.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Case
     - From the operating point
     - From a neighbour
     - Median
   * - tt, -40 C
     - 25 chunks (12.5 ns)
     - 2 to 17 chunks
     - 7 chunks
   * - fast, -40 C
     - 25 chunks (12.5 ns)
     - 2 to 13 chunks
     - 8 chunks
   * - slow, 125 C
     - 4 chunks (2 ns)
     - 3 to 17 chunks
     - 6 chunks

3.2 First runs
--------------

The figures of the first runs came from 2.5 ns runs with ideal 50 uA bias, with
SIGNOFF_NETLIST holding coil.spice, vco.spice and a capacitive stand-in for the
loads (20 fF on each tank side for the two samplers and 15 fF each for cml_buffer
and cml_div16). They are kept for the earlier cases that cite them, and the settled
figures above replace them.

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


4. Cost of the bench and of the oscillator fit
==============================================

4.1 Runs
--------

The bench makes the 32 band-end runs at each temperature that fmin_ghz, fmax_ghz and
overlap_pct need, codes 0 to 15 at 0.2 and 1.0 V. The first run settles from the
operating point, and every other run starts from the nearest settled run, one code
away at the same end of the control range. The bench also prints, over those runs,
the most forward base-collector voltage (hbt_vbc_worst_v), the settling of the first
run and the most chunks of any other, the run count and core_minutes.

The 8.0 GHz curve and the slow band step are made by the model bench, which is
where the model reads them, so the vco bench no longer prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figures left out of the vco bench
     - Where they are made now
   * - gain_mhz_per_v, band_8g, vctrl_8g, f_8g_ghz, swing_8g_v, the nine
       swing_N_v and gain_N_mhz_per_v, swing_gain_mid_mhz, swing_gain_spread_pct
     - model bench (band table, nine-point curve at the 8.0 GHz band, gain and swing
       at both temperature ends), and the oscillator fit of the loop, sspd and load
       benches at their corner
   * - slow_dfdt_mhz_per_us, slow_delay_us, slow_duration_us
     - model bench (slow-step curve, slow_up_90_us and slow_down_90_us)
   * - supply_ma, hbt_vbc_max_v and hbt_vbc_margin_v at the 8.0 GHz point
     - not made by any bench (power is the loop bench's figure, and
       hbt_vbc_worst_v over the band-end runs stays in the vco bench)
   * - run_minutes
     - printed as core_minutes

The oscillator fit that the loop, sspd and load benches share finds the band from
the inverse-square law of the bank. Codes 0 and 15 are run at the middle of the
control range (0.6 V at 1.2 V). Each cell takes one unit of capacitance off the tank,
so f^-2 falls on a straight line in the code, and the line through the two runs names
the band. One run of that band at the middle checks it. Only where 8.0 GHz lies more
than half a code from the check, on the line's slope, does the search walk one code
at a time. A run toward 8.0 GHz (a first guess of 350 MHz/V, at least 0.05 V from
the middle) then places vctrl by the secant. The fit runs the point found, and for
the gain a run 0.05 V either side of it. This makes 7 runs with the gain and 5
without, one more for each code walked. The band-end runs of the bench at tt
(section 4.2) lie off the line through codes 0 and 15 by at most 0.14 of a code, at
both temperatures and both ends of the control range, so the check misses only where
8.0 GHz falls within about 0.14 of a code of the midpoint between two bands.

4.2 Before and after
--------------------

The table below compares the bench and the fit before the cut (commit cc5284c) and
after it (commit 809a3c4), at tt with Magic's extraction of sspd and the schematics
of the other cells. The bench figures come from ``signoff sim signoff/munsspll.toml
vco --corner tt -j 1`` (one temperature at a time, two workers each as in sign-off),
the one before in a copy of the tree at cc5284c. The fit figures come from hand runs
at 27 C that call ``fit_oscillator`` from Python on the bench's header and netlist,
with two workers. Processor time rose by up to two times with the load that other
runs put on the machine (the same first fit run took 63 s once and 113 s another
time), so the simulated time of the runs is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - vco fmin_ghz, -40 / 125 C
     - 7.200 / 7.134
     - 7.200 / 7.134
   * - vco fmax_ghz, -40 / 125 C
     - 8.781 / 8.702
     - 8.781 / 8.702
   * - vco overlap_pct, -40 / 125 C
     - 43.75 / 44.94
     - 43.75 / 44.94
   * - vco runs, simulated time, -40 / 125 C
     - 48 and the drive, 177.0 / 161.5 ns
     - 32, 102.5 / 99.0 ns
   * - vco core_minutes, -40 / 125 C
     - 31.59 / 25.82 (run_minutes)
     - 20.78 / 18.04
   * - fit band, vctrl, frequency
     - 9, 0.5836 V, 7.99928 GHz
     - 9, 0.5844 V, 7.99980 GHz
   * - fit gain, one-side swing
     - 359.5 MHz/V, 0.4311 V
     - 365.7 MHz/V, 0.4278 V
   * - fit with gain: runs, simulated time, core-minutes
     - 10, 46.0 ns, 6.58
     - 7, 39.5 ns, 6.02
   * - fit without gain: runs, simulated time, core-minutes
     - 8, 39.0 ns, 6.89
     - 5, 32.0 ns, 2.93

The 32 band-end frequencies agree within 1 kHz at -40 C and exactly at 125 C, so
moving the sspd instance to the top of the deck, which renumbers its nodes, moved
none of the rows. The bench is 0.66 and 0.70 of its processor time before, in line
with two thirds of the runs.

The fit's figures moved by the spread that the start of each run leaves. Each run
stops at the settling rule of V-13, so a point reached from another settled run
comes out slightly elsewhere. At equal vctrl, once the 0.74 mV shift of the point
is taken out at the fitted gain, the two fits' runs of band 9 differ by 0.01 to
0.34 MHz in frequency and 1.8 to 3.3 mV in swing, and these differences make up the
whole move of the gain (1.7%) and of the swing (0.8%). A rerun of the new search with
the gain runs in the earlier order gave the same figures to the last digit, because
each run started from the same neighbour, so the move comes from the search path and
not from the order. The cut was kept on this reading.

The fit without the gain, which the load bench calls, fell from 8 runs to 5. With the
gain the fit fell from 10 runs to 7, but its simulated time only from 46.0 to 39.5 ns.
The run from the operating point at code 0 and 0.6 V took 12.5 ns, where the earlier
first run at code 8 and 0.2 V took 2.0 ns, and the step from code 0 to code 15 took
9.5 ns, so these two runs are more than half of the fit. The processor time of the fit
with the gain (6.58 before, 6.02 and 5.51 in two runs after) is not resolved against
the load spread.

5. Varactor sections against the spread over the control window
===============================================================

The product of swing and gain (V-15) decides how far the loop gain moves while vctrl
crosses the window between the comparator thresholds (0.524 and 0.902 V at tt). On the
curve of the 8.0 GHz band it is a hump that peaks between 0.6 and 0.675 V and falls by
15% toward 0.525 V and by 20% toward 0.9 V, a span of 1.245. The varactor's C-V step
lies near a gate-source voltage of 0.4 V, so near 0.79 V of vctrl with the gate on the
tank (1.19 V), and the swing smears it over about 0.55 V either side. The swing also
rises by 13% from 0.525 to 0.9 V, which takes gain away at the top of the window, so
the hump sits below the window's centre.

Sections biased at other voltages from kit resistors were tried, each with its gate
ac-coupled to the tank through a cap_cmim and its bias taken through rhigh. Such a
section can only be biased below the tank's DC, because no supply lies above vddvco,
so its hump moves to lower vctrl. The table below compares the oscillator as drawn
with three trials. Each is a nine-point curve of settled runs (vco_bench.Bench, one
worker) at band 9, tt and 27 C, on Magic's extraction of sspd and the schematics of
the other cells, with scratch netlists in which only the varactor lines were replaced
(branch loop-product at commit 31e2e21). The curve as drawn agrees with the model
bench's curve of the same corner within 1.3 MHz/V.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (schematic, tt, band 9)
     - As drawn
     - T1
     - T2
     - T3
   * - Varactor
     - 18 um, L 0.5 um, gate on the tank
     - 34.2 um, L 0.3 um, gate on the tank
     - 13.5 um on the tank, 6.3 um behind 297 fF with its gate at 1.05 V
     - 13.5 um on the tank, 9 um behind 51 fF with its gate at vddvco
   * - Swing times gain at 0.525, 0.6, 0.675, 0.75, 0.825, 0.9 V (MHz)
     - 135.6, 155.9, 158.5, 152.3, 141.5, 127.3
     - 135.8, 151.8, 152.6, 146.5, 136.0, 123.8
     - 171.8, 185.0, 183.4, 174.3, 159.0, 141.4
     - 127.0, 154.3, 171.2, 172.9, 162.4, 145.9
   * - Span over the window
     - 1.245
     - 1.232
     - 1.308
     - 1.361
   * - Frequency at 0.3 and 0.9 V (GHz)
     - 7.935, 8.104
     - 7.897, 8.062
     - 7.886, 8.092
     - 7.911, 8.085
   * - vctrl, gain and swing at 8.0 GHz
     - 0.586 V, 352 MHz/V, 0.432 V
     - 0.695 V, 337 MHz/V, 0.449 V
     - 0.647 V, 413 MHz/V, 0.446 V
     - 0.663 V, 372 MHz/V, 0.452 V

The shorter varactor (T1) has less channel resistance, but the swing still rises by
the same 13%, so the swing's rise does not come from the varactor's loss. The section
biased 0.14 V below the tank (T2) adds gain at the bottom of the window and moves the
peak to 0.6 V, which widens the span. The section behind a small coupling capacitor
(T3) sees about half the swing, so its hump is narrower and peaks near 0.75 V, and the
bottom of the window loses gain. Taking T2 and T3 less 0.75 of the drawn curve as the
shapes of their added sections, the best sum of the three shapes spans 1.218, 2% below
the drawn varactor, at two to three times its area. A hump that falls at both ends of
the window cannot be flattened by sections that all peak inside it or below it.
cells/vco.sch is therefore unchanged, and the range, overlap and swing-gain figures of
section 3 and of the README stand. The spread over the window is carried into the loop
budget as measured (model failure notes, the loop product).
