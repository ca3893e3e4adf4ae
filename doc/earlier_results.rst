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
