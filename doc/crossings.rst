.. ----------------------------------------------------------------------------
.. crossings.rst   blocks at the crossings of the corner ranges
.. ----------------------------------------------------------------------------

======================================
Blocks at the crossings of the corners
======================================

The sign-off corners move process, supply, temperature and the passives
together: tt (mos_tt, 1.20 V, 27 C, typical passives), slow (mos_ss, 1.14 V,
125 C, res_wcs, cap_wcs, hbt_wcs) and fast (mos_ff, 1.26 V, -40 C, res_bcs,
cap_bcs, hbt_bcs). The specification's ranges also allow the crossings
below, where a block meets a combination that no sign-off corner gives.
Each block's shortest testbench was run once at each of them, outside CI.

1. Crossings
============

The crossings are given below with the kit's section names in the corner
libraries of the ngspice models (cornerMOSlv.lib and cornerMOShv.lib for
the MOS devices, then cornerRES.lib, cornerCAP.lib, cornerHBT.lib and
cornerDIO.lib). tt is run with them as the reference column.

.. table:: Crossings

   ============  ======  =======  =======  =======  ======  ======  =======
   Crossing      MOS     RES      CAP      HBT      DIO     vdd     Temp.
   ============  ======  =======  =======  =======  ======  ======  =======
   tt            mos_tt  res_typ  cap_typ  hbt_typ  dio_tt  1.20 V  27 C
   slow_cold     mos_ss  res_wcs  cap_wcs  hbt_wcs  dio_ss  1.14 V  -40 C
   fast_hot_low  mos_ff  res_bcs  cap_bcs  hbt_bcs  dio_ff  1.14 V  125 C
   ss_bcs        mos_ss  res_bcs  cap_bcs  hbt_wcs  dio_ss  1.14 V  125 C
   ff_wcs        mos_ff  res_wcs  cap_wcs  hbt_bcs  dio_ff  1.26 V  -40 C
   ============  ======  =======  =======  =======  ======  ======  =======

slow_cold is slow devices with the lowest bias current. fast_hot_low is fast
devices at the low supply and the hot end. ss_bcs and ff_wcs set the
passives against the transistors, with the HBT on the transistors' side.

2. Testbenches and drive
========================

``make crossings`` (``benches/blocks/crossings.py``) writes each
crossing's header in the form of the sign-off headers, puts it in place of
each block deck's corner section and runs the deck in its own folder under
``build/crossings/CROSSING/``, one ngspice run at a time. It reads each
deck's measure results and echoed rows, judges them and prints a table of
every figure, the checks that missed and the processor minutes. A failed
measure, an aborted analysis or a missing figure counts as a miss.
``--table`` prints the table of the runs made, and ``--reuse --decks D``
runs deck D again on a crossing's stored oscillator figures.

At each crossing the bias deck runs first, then the oscillator, then the
block decks and last the model bench's helper and window decks. The drive
that each deck gets is listed below. The measure levels of the decks
(0.6 V for half the supply, 0.24 V and 0.96 V for 20% and 80%) are scaled
to the crossing's supply.

.. table:: Drive of each testbench at a crossing

   =====================  ===================================================  =============================================
   Testbench              Taken from the crossing                              Fixed stimulus kept from the deck
   =====================  ===================================================  =============================================
   bias                   supply                                               1 us supply ramp, NMOS diode on each output
   oscillator             vco bench runs with Magic's extraction of sspd       none
   cmos_div2              supply                                               500 MHz from a kit buffer, 50 ps source edges
   ref_buffer, dll_delay  bias current of the bias deck at the crossing in     ref_in at 250 MHz, 50 ps edges, 50 and 55%
                          place of the deck's ideal 50 uA                      duty, vdll held at 0.6 V or swept
   cml_buffer             tank swing at 8.0 GHz from the oscillator runs,      7.2, 8.0 and 8.8 GHz
                          bias cell
   cml_div16              tank swing at 8.0 GHz, the oscillator's lowest and   none
                          highest frequency and 8.0 GHz, bias cell
   window_comp            bias cell                                            vctrl ramp 0.1 to 1.1 V at 25 mV/us
   sspd                   tank swing and vctrl (as vcp) at 8.0 GHz, bias cell  vdll at 0.6 V, estimated wire loads
   helper and window      vcp at the oscillator's 8.0 GHz vctrl, bias cell     reference lags of the model bench
   =====================  ===================================================  =============================================

The oscillator runs are those of the vco bench at the crossing: two short
runs of the end codes at mid-range to name the 8.0 GHz band, settled runs
that place vctrl at 8.0 GHz and give the gain and the one-side swing there,
and settled runs of code 0 at 0.2 V and code 15 at 0.2 V below the supply.
The band step at 8.0 GHz is read from the bank's f^-2 line through the two
end runs. The sspd block deck and every other block are schematic netlists.

The pfd block deck was not run at the crossings, and the fll_pump block
deck only at slow_cold, ss_bcs and fast_hot_low (section 4.4), because its
threshold bisection takes about 70 transients. The model bench's helper deck stands
in for both at every crossing. It fits the FLL pump current and dead zone
from the charge at two lags on each side, takes phase_far from the ramp
behind a 1.5 ns one-sided pulse with the pump on, and gives the PFD's reset
pulse. The loop filter has no block deck, and the model bench's window deck
gives its R1, C1, C2, R3 and C3 from an AC run, next to the comparator
thresholds.

3. Checks
=========

Each result is judged against the block's own design figures, as below. A
check whose bound rests on a figure of another block or of the start-up
sequence names it.

.. table:: Checks at each crossing

   ===========  ========================================================  =====================================================
   Testbench    Check                                                     Source of the bound
   ===========  ========================================================  =====================================================
   bias         starts within the 3 us run, every output at least 32 uA   CML and FLL currents sized at the bias cell's lowest
                                                                          output (bias failures, section 2)
   oscillator   code 0 at 0.2 V at or below 7.8 GHz, code 15 at vdd less  the specification's tuning range, the vco bench's
                0.2 V at or above 8.2 GHz, 8.0 GHz reached inside the     control range
                control range
   cmos_div2    divides by 2 at 500 MHz                                   function
   ref_buffer   ref and refb cross within 5 ps at both edges              ref_buffer failures, section 1 (5 ps at slow)
   dll_delay    delay rises with vdll, range at least 125 ps, preset to   one oscillator period, the BIAS state's 0.3 us
                0.5 V within 300 ns
   cml_buffer   at least 400 mV differential peak-peak                    clk_out port
   cml_div16    divides by 16 (within 0.5) at both band ends and 8 GHz    function at every band the search visits
   window_comp  thresholds inside 0.2 V to vdd less 0.2 V, at least 5 mV  window_comp failures, sections 1 and 2 (12 mV of
                of hysteresis on each, window wider than one band step    design, a band step inside the window)
   sspd         pump A gain positive at 45, 50 and 55% duty, pulses A     function, pulse guards
                and B inside their reference phases
   helper       FLL dead zone at most 450 ps, phase_far at least 175 ps   start-up sequence (widest dead zone, 75 ps of
                beyond it, FLL current times oscillator gain at most      handover and 100 ps of drift), the model's sweep of
                2.5 mA times 369 MHz/V, comparator thresholds inside the  the FLL current (logic failures, section 5), PFD
                control range, PFD reset pulse under 2 ns                 reset inside a reference half period
   ===========  ========================================================  =====================================================

4. Results
==========

Every figure below comes from hand runs on branch crossings, through
``benches/blocks/crossings.py`` or, for the fll_pump deck, its deck
rewriting, with the netlists and decks of commit 06d378c. The window_comp
rows and the helper and window rows were run after the window_comp change
of section 5, the others before it on the same netlists of every other
cell. The oscillator figures simulate Magic's extraction of sspd and the
schematic of every other cell. Every other figure is from the schematic.

4.1 Bias, oscillator and dividers
---------------------------------

The table below gives the bias, the oscillator and the dividers. The bias
current is one output into its NMOS diode.

.. table:: Bias, oscillator and dividers

   ==================================  ========  =========  ============  ========  ========
   Figure                              tt        slow_cold  fast_hot_low  ss_bcs    ff_wcs
   ==================================  ========  =========  ============  ========  ========
   Bias output, uA                     50.9      32.3       82.5          77.1      37.4
   Lowest band, 0.2 V, GHz             7.183     6.883      7.483         7.464     6.903
   Highest band, vdd less 0.2 V, GHz   8.765     8.498      8.999         9.040     8.476
   Band and vctrl at 8.0 GHz           9, 0.588  12, 0.537  6, 0.592      6, 0.563  12, 0.596
   Gain at 8.0 GHz, MHz/V              360       509        288           347       355
   One-side swing at 8.0 GHz, V        0.432     0.329      0.501         0.433     0.419
   Band step at 8.0 GHz, MHz           96.8      112.2      85.3          86.9      109.0
   Most forward HBT base-collector, V  0.74      0.71       0.70          0.62      0.80
   cmos_div2 ratio, delay (rise), ps   2, 281    2, 389     2, 251        2, 392    2, 202
   cml_div16 ratio at the band ends    15.99,    16.17,     16.02,        16.01,    15.99,
   and 8.0 GHz                         15.99,    16.11,     16.01,        16.01,    16.01,
                                       15.99     16.13      15.98         16.00     16.01
   cml_div16 delay at 8.0 GHz, ps      499       969        340           502       462
   cml_buffer swing at 8.0 GHz, mV pp  653       419        877           688       575
   cml_buffer supply, mA               8.1       4.9        12.1          10.2      6.4
   ==================================  ========  =========  ============  ========  ========

The oscillator covers 7.8 to 8.2 GHz and reaches 8.0 GHz inside the control
range at every crossing. slow_cold (6.88 to 8.50 GHz) matches the slow
corner's -40 C figures of CI run 8 (6.885 to 8.497 GHz), which differ from
it only in the passives' temperature. The CML divider's ratio is read over
one output period 6 ns into the run, while its coupling capacitors still
settle (cml_div16 failures, section 7), so it reads up to 1% off 16 at
slow_cold. No run skipped or added an input cycle.

4.2 Reference path and SSDLL delay
----------------------------------

The table below gives the reference buffer and the SSDLL delay, with the
bias current of the bias deck at each crossing in place of the decks' ideal
50 uA. Skews are ref against refb at the rising edge of ref (sampler A) and
at its falling edge (sampler B), at 50% duty. 55% gave the same to 0.01 ps.

.. table:: Reference path

   ==================================  ========  =========  ============  ========  ========
   Figure                              tt        slow_cold  fast_hot_low  ss_bcs    ff_wcs
   ==================================  ========  =========  ============  ========  ========
   Skew at ref rising, ps              -1.11     2.20       0.00          -0.37     0.05
   Skew at ref falling, ps             1.42      5.92       -3.73         -0.51     -0.33
   Slowest 20 to 80% edge, ps          42.1      51.8       40.9          58.4      30.5
   Floor delay (vdll 0.2 V), ps        170       270        134           218       132
   Delay range over vdll, ps           436       880        200           279       714
   End-of-range thresholds, V          0.263,    0.243,     0.259,        0.247,    0.279,
                                       0.941     0.901      0.874         0.915     0.980
   Preset to 0.5 V, ns                 65        97         60            76        60
   ==================================  ========  =========  ============  ========  ========

The sign-off slow corner gave skews of -0.39 and -0.92 ps and fast 0.08 and
-0.03 ps through the same deck rewriting (hand runs), so the 5.9 ps at
slow_cold belongs to the crossing.

4.3 Sampler pair
----------------

The table below gives the sspd block deck at the tank swing and vctrl of
the oscillator runs at each crossing. The guard is the least time between a
pulse and the edge of its reference phase over the three duties.

.. table:: Sampler pair, schematic

   ==================================  ========  =========  ============  ========  ========
   Figure                              tt        slow_cold  fast_hot_low  ss_bcs    ff_wcs
   ==================================  ========  =========  ============  ========  ========
   K_PD of pump A at 45, 50, 55%,      21.3,     13.2,      22.6,         17.0,     23.2,
   uA/rad                              21.9,     13.8,      23.0,         17.0,     23.7,
                                       22.5      14.5       23.2          17.4      24.1
   Pulse A width at 50%, ns            1.001     1.180      0.973         1.166     0.892
   Least pulse guard, ns               0.294     0.094      0.303         0.098     0.275
   ==================================  ========  =========  ============  ========  ========

The product of K_PD at 50%, the oscillator gain and R1 (from section 4.4)
is 0.97 of tt's at slow_cold, 0.77 at fast_hot_low, 0.69 at ss_bcs and 1.16
at ff_wcs. The loop bandwidth goes about as this product to the power 1.2.
These are block figures at one vdll over the second and third reference
cycles, not the model bench's fit, and no model was run at the crossings.

4.4 FLL helper, comparators and loop filter
-------------------------------------------

The table below gives the model bench's helper and window decks, with vcp
at the oscillator's 8.0 GHz vctrl, and the window_comp block deck. The
window span is the threshold difference times the oscillator gain.

.. table:: FLL helper, comparators and loop filter, schematic

   ==================================  ========  =========  ============  ========  ========
   Figure                              tt        slow_cold  fast_hot_low  ss_bcs    ff_wcs
   ==================================  ========  =========  ============  ========  ========
   FLL pump current, mA                1.99      1.37       2.72          2.30      1.80
   FLL current times gain, mA MHz/V    719       695        783           796       638
   Dead zone, fb late / early, ps      201/216   313/378    200/232       350/431   81/69
   phase_far, ps                       804       1473       460           605       1024
   PFD reset pulse, ps                 452       621        417           638       327
   comp_hi, comp_lo (window deck), V   0.902,    0.858,     0.856,        0.856,    0.948,
                                       0.524     0.497      0.499         0.500     0.550
   comp_hi, comp_lo (block deck), V    0.893,    0.851,     0.843,        0.845,    0.940,
                                       0.531     0.503      0.510         0.511     0.556
   Hysteresis of comp_hi, mV           14.3      8.7        24.0          20.1      12.3
   Hysteresis of comp_lo, mV           13.0      9.4        19.3          20.0      10.8
   Window span, MHz                    130       177        96            116       136
   R1, kOhm; C1, pF                    1.457,    1.586,     1.337,        1.338,    1.586,
                                       180.2     198.1      162.3         162.3     198.1
   C2, pF; R3, kOhm; C3, pF            1.168,    1.283,     1.055,        1.055,    1.283,
                                       0.985,    1.072,     0.902,        0.902,    1.072,
                                       0.503     0.552      0.454         0.454     0.552
   ==================================  ========  =========  ============  ========  ========

The fll_pump block deck was run by hand at the two crossings where the
helper deck put phase_far nearest the dead zone, and at slow_cold, where
the bias is lowest, through the same deck rewriting. It takes the dead zone and fll_active where a cycle's charge
passes 10 fC and the flag rises, and phase_far with the pump off as in
lock, each by bisection. The table below gives its thresholds, fb late /
fb early, and the pump current 1.7 ns into a 1.9 ns pulse at vcp 0.6 V.

.. table:: fll_pump block deck, schematic

   ==================================  =============  =============  ==============
   Figure                              slow_cold      ss_bcs         fast_hot_low
   ==================================  =============  =============  ==============
   Dead zone, ps                       426 / 505      435 / 510      290 / 337
   fll_active, ps                      435 / 520      454 / 538      309 / 346
   phase_far with the pump off, ps     1724 / 1734    789 / 830      586 / 607
   Pump source / sink, mA              1.26 / 1.16    2.02 / 2.18    2.57 / 2.39
   Processor minutes                   6.1            7.3            5.1
   ==================================  =============  =============  ==============

The dead zone at ss_bcs is that of the slow corner in the block figures of
the munsspll overview (section 2.2, 435 / 510 ps), because the gates that
set it see the same MOS section, supply and temperature. phase_far at
slow_cold is the open case of the fll_pump failures (section 8), unchanged.

4.5 Processor minutes
---------------------

Each crossing took 9.6 to 11.1 processor minutes in one run (tt 9.7,
slow_cold 10.8, fast_hot_low 9.8, ss_bcs 9.6, ff_wcs 11.1), of which the
oscillator took 2.6 to 3.8 and the sspd deck 4.3 to 4.5. The cml_div16 runs
at the band ends took 2.2 minutes for all five, the window_comp runs after
the change 0.40 and the helper and window decks after it 4.9. Besides these,
a first timing run of the tt decks was stopped in the pfd deck, a first run
of slow_cold gave the two testbench failures of section 5 (10.0 minutes),
and single hand runs tried rshunt in the sspd deck at slow_cold
(4.6 minutes) and the wider comp_hi loads in the window_comp deck at every
crossing, slow and fast (under 0.1 minutes each).

5. Misses and changes
=====================

The misses below stand as found. None was mended, for the reasons given.

.. table:: Misses

   ============  ===========  =================================================  ==============================================
   Crossing      Testbench    Seen                                               Reason left
   ============  ===========  =================================================  ==============================================
   slow_cold     ref_buffer   ref falls 5.92 ps before refb rises, against 5 ps  a retrim of the refb path moves both sampling
                              (the rising edge 2.20 ps)                          edges at every corner, and the sspd, load and
                                                                                 loop benches that carry them were not run here
   ss_bcs        helper deck  phase_far 605 ps with the pump on, 174 ps beyond   the fll_pump block deck, with the pump off as
                              the 431 ps fitted dead zone, against 175 ps        in lock, gives 789 / 830 ps against its own
                                                                                 dead zone of 435 / 510 ps and passes
   ss_bcs        fll_pump     dead zone 510 ps with fb early (505 ps at          the slow corner gives 510 ps, so it is no
                              slow_cold), against the 450 ps that the start-up   crossing's own, and the helper fit that the
                              sequence takes as the widest                       model reads gives 431 ps (378 ps)
   slow_cold     fll_pump     phase_far 1724 / 1734 ps, above the 1.5 ns aimed   a phase_far delay that does not follow the
                              at (no check of section 3)                         bias (fll_pump failures, section 8)
   ============  ===========  =================================================  ==============================================

Two testbenches and one cell were changed on the way.

* The sspd block deck found no operating point at slow_cold, and the
  window_comp deck stopped on too small a timestep at the bias cell during
  its falling ramp there. Both now set rshunt to 1e12 Ohm, as the dll_delay
  and ref_buffer decks do (dll_delay failures, section 5). Neither cell
  changed.
* comp_hi had no hysteresis at fast_hot_low (0.2 mV) and ss_bcs (0.8 mV),
  because its first stage ran out of headroom at the bias cell's high output.
  Its PMOS loads and gain stage were widened (window_comp failures,
  section 3), and the window_comp deck and the helper and window decks were
  run again at every crossing and, for window_comp, at slow and fast.

Some figures pass with little room or move far from the sign-off corners,
and are listed for the corners' closure.

* The bias cell gives 82.5 uA at fast_hot_low and 77.1 uA at ss_bcs, above
  the 48 to 59 uA of the sign-off corners. The FLL pump then gives
  2.72 mA, above the 2.5 mA at which the model's ACQUIRE timed out, but the
  oscillator gain there is 288 MHz/V, and the product of the two stays below
  that case. The CML output buffer draws 12.1 mA against its 8 mA.
* phase_far lies 228 ps beyond the fitted dead zone at fast_hot_low in the
  helper deck, and at least 270 ps beyond it in the fll_pump block deck.
* The CML output buffer gives 419 mV at slow_cold, 19 mV above the clk_out
  minimum, at the oscillator's swing there and the bias cell's 32.3 uA.
* The least pulse guard of the sspd deck is 94 ps at slow_cold and 98 ps
  at ss_bcs, against about 0.3 ns at tt.
* The loop product of section 4.3 spans 0.69 to 1.16 of tt's over the
  crossings, a ratio of 1.68 between ss_bcs and ff_wcs at 50% duty alone,
  against the 1.54 that the bandwidth window allows over every case.
* The HBTs' most forward base-collector voltage reaches 0.80 V at ff_wcs,
  as at the fast corner (vco failures, V-7).

6. Not run
==========

The following were not run at the crossings.

* The pfd block deck anywhere, and the fll_pump block deck at tt and
  ff_wcs, because of their run time. The helper deck of the
  model bench stands in for both (section 2).
* The sign-off benches themselves (vco with its band overlap over all 16
  codes, model, sspd and load), the loop bench at any crossing but
  slow_cold and fast_hot_low (section 7), mismatch samples, and the model
  with the crossings' fits, so no row of the specification is judged here.
* The sspd block deck on Magic's extraction. It simulates the schematic
  with its estimated wire loads.
* The CML output buffer at the oscillator's band ends (it runs at 7.2, 8.0
  and 8.8 GHz), and the decks' fixed stimuli of section 2 at other values.
* The dll_edge, dump and tail checks, which are set to the typical corner.

7. Loop bench at slow_cold and fast_hot_low
===========================================

The sign-off loop bench was run through at the two crossings that the
specification names for the corners' closure, slow_cold and fast_hot_low.
``make loop-crossings`` (``crossings.py --loop --jobs 1 slow_cold
fast_hot_low``) hands the bench each crossing's header and a cell list of
Magic's extraction of sspd followed by the schematics of the other cells,
through the same variables that signoff sets at a corner, and runs it in
``build/crossings/CROSSING/loop/`` with one ngspice run at a time. A bench
that stops, a figure printed twice or a loop without lock is a miss. No
row of the specification is judged, because the crossings are no sign-off
corners.

Before this section's runs the bench stopped at slow_cold in its check
run's alignment run, and at fast_hot_low its check run ended 8.86 ps from
the lock point against the 8.44 ps that its correction allows, so the loop
was reported unlocked there. The causes and mends are given in the loop
integration failures (sections 11 to 13). The table below gives each
crossing's run, whose figures come from the schematics with Magic's
extraction of sspd, except the settling run's, which has the fitted
oscillator and dividers.

.. table:: Loop bench at the crossings

   ==================================================  ======================  ======================
   Figure                                              slow_cold               fast_hot_low
   ==================================================  ======================  ======================
   Commit of the run                                   2dfcb31                 2dfcb31
   Oscillator fit: band, vctrl, gain                   12, 0.538 V, 510 MHz/V  6, 0.581 V, 293 MHz/V
   One-side swing of the fit                           0.328 V                 0.496 V
   K_PD of pump A at 50% duty                          11.85 uA/rad            22.66 uA/rad
   Settling run, cycles 32 to 48: ratio error, spread  6.53 ppm, 0.211 ps      3.66 ppm, 0.217 ps
   Model step against the settling run                 7.48 %                  5.99 %
   Check run: count right, correction right            1, 1                    1, 1
   Check run: gap at its first and tenth ref edge      -18.63, 1.85 ps         -17.64, 1.54 ps
   Free tank against 8.0 GHz, check run's vctrl        -3.11 MHz, 0.5424 V     +0.80 MHz, 0.5748 V
   Pulse B peak and pulses in 16 cycles                1.175 V, 16             1.157 V, 16
   vdll at the start and end of the check run          0.5865, 0.5859 V        0.4556, 0.4530 V
   Record, last 6 cycles: gap first and last           1.85, 0.95 ps           1.54, 3.47 ps
   Record: largest gap step a cycle                    0.275 ps                0.706 ps
   Record: vdll span, SSDLL edge moved                 0.075 mV, 0.146 ps      1.436 mV, 0.479 ps
   Record settled                                      no (gap)                no (gap)
   Supply power over the record                        11.26 mW                28.32 mW
   Output spur over the record                         -47.85 dBc              -59.41 dBc
   loop.locked                                         1                       1
   ==================================================  ======================  ======================

Both runs were made on commit 2dfcb31. At fast_hot_low the check run's
first deck found no operating point at 0.57479 V and ran again from
0.57489 V (loop integration failures, section 13). An earlier run of
slow_cold on commit b25aa26, with the free tank taken before the first fb
edge, gave the same fits and settling run, a check gap of -18.52 to
2.47 ps and an unsettled record with a spur of -47.72 dBc in 39.0
processor minutes.

The record is the check run's last six cycles, judged by the test of the
loop integration failures (section 12). Neither record had settled, so
their spur and power are printed with a note and are no settled figures.
At slow_cold the gap still moved toward the settling run's lock point,
about 2 ps beyond the lock point estimate, and at fast_hot_low the gap's
first steps in the record were 0.71 and 0.50 ps and its last 0.04 ps,
while vdll rose 0.27 mV a cycle.

The table below gives the processor minutes of each run, one ngspice run
at a time. The whole bench includes the sampler and filter fits, the
divider's operating point and, at fast_hot_low, the failed first check
deck.

.. table:: Processor minutes of the loop bench at the crossings

   ==================================  ==========  ============
   Run                                 slow_cold   fast_hot_low
   ==================================  ==========  ============
   Oscillator fit                      4.26        4.23
   SSDLL lock search (sspd deck)       2.74        2.77
   Check run's alignment run           0.84        0.78
   Check run, 16 cycles                12.58       10.00
   Settling run, 72 cycles             15.29       13.32
   Guard run                           1.36        1.31
   Whole bench                         41.15       35.62
   ==================================  ==========  ============
