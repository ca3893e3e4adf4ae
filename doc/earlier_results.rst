.. ----------------------------------------------------------------------------
.. earlier_results.rst   figures of earlier revisions of munsspll
.. ----------------------------------------------------------------------------

=============================
Results of earlier revisions
=============================

The README gives the figures of the current revision from its latest clean-clone CI run. The
figures below come from earlier revisions and from hand runs made while the blocks were
repaired, and are kept for comparison. Each table names the run that made it,
and whether it comes from the model, the schematic or the extracted layout. Cells, benches and
fits have changed since, so no figure here describes the current design.

1. Block figures from hand runs
===============================

The table below gives the block figures measured while the blocks were repaired, in the
landing that ends at commit 8bdb28b. They come from hand
runs of the block and model benches on the schematic netlists, one corner at a time, and each
names its bench. Some were taken on netlists that later changed, as the last column says.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Kind and run
   * - VCO range, GHz (vco bench, settled envelope)
     - 7.241 to 8.858 (-40 C)
     - 6.852 to 8.480 (125 C)
     - 7.603 to 9.169 (-40 C)
     - schematic, vco bench, before the 4 fF tank wire loads
   * - Gain and swing at 8.0 GHz
     - 391 MHz/V, 0.424 V
     - 431 MHz/V, 0.353 V
     - 258 MHz/V, 0.527 V
     - schematic, vco bench, same runs
   * - Swing times gain, spread over 0.3 to 0.9 V
     - 62.8 %
     - 54.3 %
     - 57.9 %
     - schematic, vco bench, same runs
   * - Most forward HBT base-collector voltage
     - 0.63 V
     - 0.40 V
     - 0.74 V
     - schematic, vco bench, same runs (0.4 V taken as the edge of saturation)
   * - K_PD of pump A at 50% duty, loop's own swing
     - 18.85 uA/rad
     - 11.05 uA/rad
     - 24.65 uA/rad
     - schematic, sspd block bench (swing 0.50, 0.33, 0.61 V)
   * - Pulse A window over 45 to 55% duty
     - 1.1 %
     - 0.5 %
     - 1.4 %
     - schematic, sspd block bench
   * - Pulse A window
     - 0.949 ns
     - 1.054 ns
     - 0.860 ns
     - schematic, sspd block bench
   * - Dump charge outside the pulse, pump A / B
     - 0.95 / 0.30 %
     - 0.87 / 1.04 %
     - 0.98 / 2.28 %
     - schematic, sspd_dump block run at 0.50 V, before the pump B change; 0.78 / 0.64 % at tt at the loop's 0.440 V on the committed cell (``benches/blocks/dump_check.py``)
   * - FLL dead zone, fb late / early
     - 313 / 360 ps
     - 435 / 510 ps
     - 234 / 266 ps
     - schematic, fll_pump block bench
   * - phase_far threshold, fb late / early
     - 952 / 982 ps
     - 1175 / 1064 ps
     - 830 / 840 ps
     - schematic, fll_pump block bench (1724 / 1734 ps at ss, 1.14 V, -40 C)


The pulse A window rows are from the schematic. On the extraction at slow, pulse A ends 171 to
172 ps after ref_in falls at every duty, so its width (1.125, 1.325 and 1.526 ns at 45, 50 and
55%) and pump A's gain follow the input duty (hand runs of the model bench's sampler fit, sspd
failure notes, section 19).

The loop filter was then R1 1.47 kOhm, C1 180 pF, C2 1.15 pF, R3 1 kOhm and C3 0.5 pF, with pump A
at 135 uA, and the window comparators trip at 7/16 and 3/4 of vdda. The CML divide-by-16 divides at 7.2 to 8.8 GHz with 31.5 uA from the bias cell at
ss, 1.14 V and -40 C (cml_div16 block bench). The logic bench, on the model with the hand-written
nominal parameter file, gives a lock time of 4.07 us, worst over four fb start phases.

2. First closed loop
====================

The table below keeps the figures of the first closed loop, from its own landing, for
comparison. They were made on the first-cut cells, before the repairs of section 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Kind
     - Run
   * - VCO lowest frequency (vco.fmin_ghz)
     - 7.221 / 7.180 GHz
     - tt, -40 / 125 C
     - transistors, schematic
     - vco bench, ``signoff run``
   * - VCO highest frequency (vco.fmax_ghz)
     - 8.733 / 8.839 GHz
     - tt, -40 / 125 C
     - transistors, schematic
     - vco bench, ``signoff run``
   * - Least band overlap (vco.overlap_pct)
     - 35.9 / 50.3 %
     - tt, -40 / 125 C
     - transistors, schematic
     - vco bench, ``signoff run``
   * - VCO range, slow and fast corners
     - 6.85 to 9.23 GHz
     - slow, fast, both temperatures
     - transistors, schematic
     - vco bench, ``signoff run``
   * - Gain at 8.0 GHz
     - 235 / 420 MHz/V
     - tt, -40 / 125 C
     - transistors, schematic
     - vco bench, ``signoff run``
   * - Slow band step, peak df/dt
     - 6.5 / 10.1 MHz/us
     - tt, -40 / 125 C
     - transistors, schematic
     - vco bench, ``signoff run``
   * - Slow band step, duration to 90%
     - 107 / 57 us
     - tt, -40 / 125 C
     - transistors, schematic
     - vco bench, ``signoff run``
   * - Loop locked (loop.locked)
     - 1
     - tt
     - transistors, schematic
     - loop bench, both runs
   * - Ratio error, last 16 cycles
     - 2.2 ppm
     - tt
     - schematic, fitted VCO and dividers
     - loop bench, settling run
   * - Phase spread, last 16 cycles
     - 0.085 ps
     - tt
     - schematic, fitted VCO and dividers
     - loop bench, settling run
   * - Settling time to 2 ps
     - 138 ns
     - tt
     - schematic, fitted VCO and dividers
     - loop bench, settling run
   * - Start error from the lock point
     - 20.8 ps (32.4 ps from the tank crossing)
     - tt
     - schematic, fitted VCO and dividers
     - loop bench, settling run
   * - SSDLL edge error after 80 cycles
     - 18.2 ps
     - tt
     - schematic, fitted VCO and dividers
     - loop bench, settling run
   * - Pulse guards at 55% duty (A start, A end, B start, B end)
     - 240, 379, 210, 290 ps
     - tt
     - transistors, schematic
     - loop bench, guard run
   * - Oscillator cycles per reference cycle
     - 32 in all 18 cycles
     - tt
     - transistors, schematic
     - loop bench, check runs
   * - Phase gap of the check runs, start to end
     - 30.7 to 5.7 ps
     - tt
     - transistors, schematic
     - loop bench, check runs
   * - Supply power (loop.power_mw)
     - 19.2 mW
     - tt
     - transistors, schematic
     - loop bench, late check run
   * - Output reference spur (loop.ref_spur_dbc)
     - -50.3 dBc
     - tt
     - transistors, schematic
     - loop bench, late check run, last 8 cycles, not settled
   * - Loop run time on one core
     - 55 s a reference cycle
     - tt
     - transistors, schematic
     - whole-loop trial, 3 cycles
   * - Loop locked, fast corner
     - 0 (settling run locked at 0.39 ppm, check run slipped)
     - fast
     - transistors, schematic
     - loop bench, both runs
   * - CI wall time
     - 54 minutes
     - all
     - 
     - ``.ci/run`` on a clean clone, 8 cores

The whole loop on transistors ran at about 55 s of one core per reference cycle at tt in the
trial above, so 80 reference cycles of settling on transistors would have taken about 73
minutes. That is why the loop bench's settling run has the oscillator and dividers fitted and
behavioural.

3. Sampler pair, drawn and extracted
====================================

The sspd is drawn by one Magic Tcl script, ``layout/sspd.tcl``, from the kit's generated
transistors, resistors and MIM capacitors and its standard cells. Samplers A and B and their
pumps are mirror images about the centre line, each pump's input pair is interdigitated and its
mirrors are common-centroid, and the tank nodes run as one bar each between the two samplers.
Every bench of both configurations simulates Magic's extraction of it (capacitance only), and
the schematic keeps the layout's finger count for every transistor. The second configuration,
``signoff/sspd.toml``, judges the block alone. The layout figures below are from
``signoff run signoff/sspd.toml`` in CI run 4 and from ``signoff extract`` on the same commit. The
layout had not changed by CI run 9.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Kind
   * - Area
     - 142.0 x 111.5 um, 15,836 um2
     - layout
   * - DRC in the kit's KLayout deck, LVS
     - no errors, 158 devices and 12 ports match
     - layout
   * - Wiring capacitance, all nets
     - 998 fF
     - extracted
   * - tankp, tankn wiring
     - 3.23, 4.79 fF, equal couplings to A and B
     - extracted
   * - Sampling nodes, A / B
     - 16.59 / 16.59 fF (p), 14.54 / 14.54 fF (n)
     - extracted
   * - Hold nodes, A / B
     - 21.25 / 21.25 fF (p), 20.63 / 20.60 fF (n)
     - extracted
   * - Layout fault (sampler B's coupling capacitors on the exchanged tank nodes)
     - caught by LVS
     - layout


The table below sets the schematic and the extraction side by side at tt. The first five rows
are hand runs of the model bench's sampler fit, at the one-side swing of 0.4311 V and vcp of
0.5851 V that the model bench fitted at tt, on the benches of commit 998ccca without mismatch.
The last three rows are ``signoff sim`` runs of mismatch samples 1 and 2 (seeds 1 and 2), the
schematic column with ``--schematic`` on commit 998ccca and the extracted column on the fit cut
of commit 9b6bc54 (sspd bench notes, section 10; load bench notes, section 7).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - K_PD of pump A at 45 / 50 / 55% duty, second reference period
     - 22.49 / 23.15 / 23.55 uA/rad
     - 22.89 / 23.70 / 24.34 uA/rad
   * - Pulse A start after ref, width
     - 0.372 ns, 1.004 ns
     - 0.474 ns, 1.288 ns
   * - Lock point, ref edge after the tank crossing
     - 9.93 ps
     - 17.00 ps
   * - SSDLL delay slope
     - 852.1 ps/V
     - 851.3 ps/V
   * - Pulse A's servo level
     - 0.5310 V
     - 0.5404 V
   * - Reference spur, worst duty, samples 1 / 2
     - -54.43 / -53.67 dBc
     - -61.07 / -58.95 dBc
   * - SSDLL edge, worst duty, samples 1 / 2
     - 13.06 / 11.37 ps
     - 17.79 / 15.42 ps
   * - Tank load step, worst duty, samples 1 / 2
     - 0.72 / 0.79 fF
     - 0.40 / 0.36 fF


The extraction widens pulse A by 28% and moves the lock point by 7 ps. Its load step is about
half the schematic's, and only the extraction meets load_step. The cause of that difference
was not traced.

4. Loop gain and sampler window revision, CI run 9
==================================================

The table below gives the figures of CI run 9, a clean-clone run of ``.ci/run`` on commit
e74256a, before pulse A ended on its own ramp, before the dividers were released on a reference
edge and before pump B's mirror returned to one to one. Every bench simulated the extracted
sspd and the schematics of the other cells, and the sspd and load rows hold five mismatch
samples at each corner. CI run 10, on commit fece235, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Kind and run
   * - VCO lowest and highest frequency at -40 / 125 C, GHz
     - 7.200 to 8.781 / 7.134 to 8.702
     - 6.885 to 8.497 / 6.815 to 8.412
     - 7.557 to 9.088 / 7.470 to 8.995
     - vco bench, schematic oscillator with extracted sspd
   * - Least band overlap at -40 / 125 C
     - 43.8 / 44.9 %
     - 52.2 / 48.8 %
     - 36.2 / 43.9 %
     - vco bench
   * - Loop fit: band, vctrl, gain, one-side swing
     - 9, 0.584 V, 366 MHz/V, 0.428 V
     - 13, 0.487 V, 334 MHz/V, 0.351 V
     - 5, 0.638 V, 256 MHz/V, 0.525 V
     - loop bench
   * - Oscillator fit: runs, processor minutes
     - 7, 2.8
     - 7, 2.1
     - 7, 3.7
     - loop bench
   * - K_PD of pump A at 50% duty, second reference period
     - 23.6 uA/rad
     - 15.0 uA/rad
     - 30.9 uA/rad
     - loop bench's sampler fit
   * - Settling run, cycles 32 to 48: ratio error, phase spread
     - 5.08 ppm, 0.20 ps
     - 5.90 ppm, 0.23 ps
     - 5.67 ppm, 0.22 ps
     - loop bench, fitted oscillator and dividers
   * - Check run in LOCKED: count right, correction, gap from lock start to end
     - 1, 1, -17.7 to 3.7 ps
     - 1, 1, -18.7 to -3.3 ps
     - 1, 1, -16.8 to 4.4 ps
     - loop bench, transistors
   * - Check run: pulse B peak and pulses, vdll start and end
     - 1.23 V, 10; 0.5641 to 0.5628 V
     - 1.17 V, 10; 0.5977 to 0.5960 V
     - 1.29 V, 10; 0.4985 to 0.4969 V
     - loop bench, transistors
   * - Supply power, output spur
     - 19.5 mW, -62.4 dBc
     - 19.6 mW, -58.7 dBc
     - 20.7 mW, -57.7 dBc
     - loop bench, check run in LOCKED
   * - Model step against the settling run
     - 8.8 %
     - 7.1 %
     - 8.4 %
     - loop bench
   * - loop.locked
     - 1
     - 1
     - 1
     - loop bench
   * - Model K_PD at 45 / 50 / 55% duty
     - 22.9 / 23.7 / 24.3 uA/rad
     - 12.7 / 15.3 / 17.9 uA/rad
     - 30.9 / 31.0 / 32.0 uA/rad
     - model bench's sampler fit
   * - Model bandwidth: 8 GHz point; lowest, highest
     - 18.11; 13.81, 19.78 MHz
     - 14.70; 8.14, 19.18 MHz
     - 13.79; 11.42, 15.30 MHz
     - model
   * - Model phase margin, worst
     - 69.1 deg
     - 67.2 deg
     - 73.3 deg
     - model
   * - Model lock time, worst of four start phases
     - 4.59 us
     - 4.72 us
     - 5.08 us
     - model
   * - Model FLL dead zone; fll_active threshold, fb late / early
     - 208; 329 / 364 ps
     - 384; 471 / 517 ps
     - 85; 237 / 264 ps
     - model bench's helper fit
   * - Free-running oscillator at 1 / 10 MHz; flicker corner
     - -113.0 / -133.5 dBc/Hz; 126 kHz
     - -102.2 / -128.8 dBc/Hz; 4505 kHz
     - -97.9 / -128.8 dBc/Hz; 25090 kHz
     - model bench, estimate from ISF and .noise
   * - Jitter, 10 kHz to 100 MHz: total; oscillator, samplers and pumps, reference input
     - 0.144; 0.024, 0.032, 0.137 ps
     - 0.151; 0.049, 0.043, 0.132 ps
     - 0.140; 0.059, 0.023, 0.124 ps
     - model, estimate
   * - Model ramp: losses, band steps, slips
     - 0, 1, 0
     - 0, 1, 0
     - 0, 1, 0
     - model
   * - Reference spur, five samples
     - -61.0 to -57.2 dBc
     - -50.9 to -47.7 dBc
     - -57.1 to -55.5 dBc
     - sspd bench, extracted sspd, mismatch
   * - SSDLL edge, five samples
     - 15.4 to 20.9 ps
     - 20.2 to 30.2 ps
     - 11.3 to 15.1 ps
     - sspd bench, extracted sspd, mismatch
   * - Tank load step, five samples
     - 0.282 to 0.400 fF
     - 0.070 to 0.261 fF
     - 0.460 to 0.554 fF
     - load bench, extracted sspd, mismatch
   * - Processor minutes a sample: sspd, load
     - 6.4 to 7.1, 2.2 to 2.5
     - 6.2 to 7.7, 2.1 to 2.2
     - 7.5 to 8.1, 3.1 to 3.7
     - CI run
   * - Processor minutes: vco at -40 / 125 C, model, loop
     - 10.6 / 9.4, 25.4, 26.8
     - 8.3 / 8.7, 26.9, 24.0
     - 11.8 / 10.3, 26.6, 33.0
     - CI run
