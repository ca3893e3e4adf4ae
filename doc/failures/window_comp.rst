.. ----------------------------------------------------------------------------
.. window_comp.rst   design failures of the window comparators
.. ----------------------------------------------------------------------------

=============================
window_comp design failures
=============================

1. Hysteresis of the low comparator twice the target
====================================================

Hysteresis was added to both comparators by switching a small mirrored
current into the diode side of the first-stage load while the output is
asserted. With 3 uA in each, the window_comp testbench at tt gave 11 mV on
comp_hi but 23 mV on comp_lo at the filtered node. The PMOS input pair of the
low comparator has about half the transconductance of the NMOS pair at the
same current. Its hysteresis current was halved to 1.5 uA, which gives 12 mV.

2. Loop bandwidth collapses at the low threshold
================================================

With the ladder at 1/4 and 3/4 of vdda the comparators tripped at 0.30 V and
0.90 V. The model bench runs before the change put the worst bandwidth and
phase margin over the window at 3.2 MHz and 45.9 degrees at tt and 3.0 MHz
and 49.8 degrees at the slow corner, both at the low threshold. The
oscillator gain at 0.30 V is about a quarter of that at the 8.0 GHz point,
and the larger tank swing does not make up for it.

The ladder was redrawn as 16 identical rppd units of 6.3 kOhm (0.5 um by
12.1 um), which keeps the 12 uA ladder current. vreflo is taken 7 units above
vss and vrefhi 12 units above, so the thresholds sit at 7/16 and 3/4 of vdda
(0.525 V and 0.90 V at 1.2 V). The comparator bias and hysteresis devices
are unchanged.

The low threshold is set by two needs that pull apart. The bandwidth wants
the window on the part of the curve where swing times gain holds, which
starts near 0.5 V. Drift tracking wants the window to span more than one
band step in frequency, so that a step taken at either threshold leaves
vctrl inside the window with room to the other threshold. The upper
threshold stays at the top of the fitted curve, because the gain falls
beyond 0.9 V. A low threshold of 0.55 V at 1.2 V gives the same worst
bandwidth at tt, where the upper threshold sets the worst case, but its
ratio puts the fast corner's low threshold at 0.58 V. The oscillator bench's
fast curve at -40 C moves about 81 MHz from there to 0.90 V, against 87 MHz
from 0.55 V, and the band step near 8.0 GHz is 93 to 96 MHz at tt. The band
step at fast has not been measured.

The thresholds below were measured on the schematic with a short deck that
ramps vctrl up and down over 10 us through the comparators' own RC, biased
from the bias cell. The model takes the edge with vctrl rising for comp_hi
and with vctrl falling for comp_lo. Hysteresis is given for comp_hi, then
comp_lo.

.. table:: Thresholds at the filtered node (V), schematic

   ======  ============  =============  ============  =============  =============
   Corner  comp_hi up    comp_hi down   comp_lo up    comp_lo down   Hysteresis
   ======  ============  =============  ============  =============  =============
   tt      0.8977        0.8853         0.5389        0.5240         12.3, 14.9 mV
   slow    0.8360        0.8295         0.5173        0.4986         6.5, 18.7 mV
   fast    0.9448        0.9326         0.5637        0.5500         12.2, 13.7 mV
   ======  ============  =============  ============  =============  =============

The window deck of the model bench gave 0.8974 V and 0.5240 V at tt. With
0.55 V at the input of the low comparator its PMOS tail keeps 0.16 V across
it at tt and 0.11 V at slow.

The band step was checked against the window with the numpy loop on the
nine-point curve and band table of each corner, from the tt and slow runs
described below.

.. table:: Window against the band step, model

   ======  ===========  ======  ==============  ===============  ===============
   Corner  Window (V)   Span    Step down, up   vctrl after a    vctrl after a
                        (MHz)   (MHz)           step at comp_lo  step at comp_hi
   ======  ===========  ======  ==============  ===============  ===============
   tt      0.524-0.897  129     92.6, 96.2      0.780            0.613
   slow    0.499-0.836  138     106.7, 113.4    0.753            0.564
   ======  ===========  ======  ==============  ===============  ===============

The real-number model was run through -40 to 125 C and back, and through
125 to -40 C and back, in 1 ms each way, on the typical file below and on
the slow file of the run before the change.
Each gave one band step each way, no loss of lock and no slip, so a step
does not return the loop to the opposite threshold.

The vctrl preset was left at vdda/2. The search keeps a bit up to about half
a band step above 8.0 GHz at the preset, so the lock point lands within
about a band step around the preset and can fall below the new low
threshold, and ACQUIRE then corrects the band once. The model was swept over
a band step of oscillator offsets in 10 MHz steps, with four fb start phases
each, on the same two files. A private copy of the model took the
preset at 7/12 of vdda (0.70 V at 1.2 V, the middle of the window in
frequency) for comparison. The table gives the runs that needed a
correction and the worst lock time.

.. table:: Lock over a band step of offsets, model

   ====================  ==============  ==============  ==============
   Case                  Old window,     New window,     New window,
                         vdda/2          vdda/2          7/12 vdda
   ====================  ==============  ==============  ==============
   tt, 27 C              5/72, 4.43 us   22/72, 4.47 us  7/72, 4.80 us
   tt, start at 125 C    14/72, 5.86 us  27/72, 5.97 us  8/72, 5.97 us
   tt, start at -40 C    3/72, 4.51 us   16/72, 4.51 us  not run
   slow                  5/84, 5.59 us   22/84, 5.59 us  7/84, 5.59 us
   ====================  ==============  ==============  ==============

A preset in the middle of the window removes most corrections but does not
shorten the worst lock at any corner, and the model holds its preset at
vdd/2, so the preset was not moved. About a third of the corrections at the
new window are not needed. They come from the FLL's first swing toward a
rail, which outlasts the 504 ns blanking when the lock point lies within
about 0.07 V of the low threshold. A blanking of 704 or 800 ns removed only
4 and 6 of the 22 at tt and lengthened the worst lock to 4.67 and 4.76 us,
so the logic was left as it is.

The new window makes a start at 125 C worse. At tt the lock takes longer
than 5 us at 13 of 18 offsets against 9 of 18 before, and 5.09 us against
4.24 us in the model's ramp from 125 C, because of one unneeded correction.
The lock time at the bench's own temperature stays below 5 us at tt. A start
at 125 C already missed 5 us before the change, and the slow corner misses
it at its own temperature with either window.

The loop figures in the two tables below were made before the sampler deck's
operating point was repaired (Model failures, M-5), so their pump A gains
are too high at tt (27.1 against 15.4 uA/rad at
50% duty after the repair) and the tt bandwidths with them. The thresholds
above are unaffected. The ladder was taken onto the main line together with a
larger pump A, and the figures of that design are in the loop model failures.

The typical figures come from a parameter file put together from two tt
runs, because neither run of the model bench finished at tt. The signoff run
on the netlists before the change stopped in the sampler fit, since pulse
A's width servo still moved 26 mV over five cycles after 25. A hand run of
``benches/model/model_bench.py`` with the new ladder and the servo allowed
45 cycles (it moves 0.9 mV over the last five) completed the window deck and
the duty runs of the sampler fit, and then stopped when the SSDLL run at a
vdll of 0.5 V found no operating point. The file takes the oscillator, FLL
pump, PFD and filter fits of the first run, the thresholds and detector
fits of the second, and dll_slope and the slow-step shares of the earlier
typical run. The table gives the model's figures.

.. table:: Loop figures at tt, model from schematic fits

   ==========================  ==========  ==========  ===============
   Figure                      Old window  New window  Limit
   ==========================  ==========  ==========  ===============
   Bandwidth, lowest case      4.53 MHz    15.6 MHz    9 to 16 MHz
   Bandwidth, highest case     27.2 MHz    27.2 MHz    9 to 16 MHz
   Phase margin, worst case    53.9 deg    57.8 deg    at least 55 deg
   Lock time, worst of four    4.43 us     4.47 us     at most 5 us
   Ramp losses of lock         0           0           0
   Ramp band steps             1           1           at least 1
   ==========================  ==========  ==========  ===============

The bench reports the case nearer a limit as its bandwidth, which is
4.53 MHz with the old window and 27.2 MHz with the new one.

The window now holds swing times gain within 0.81 of its peak at tt, against
0.22 before. The tt bandwidth still misses, now on the high side, because
pump A's gain in that run is 23.5, 27.1 and 30.6 uA/rad at 45, 50 and 55%
duty (0.441 V of swing). Pulse A lasts 1.62 ns at 50% duty and ends 0.16 ns
after the ref_in falling edge at every duty, so the width servo does not hold
the quarter period at tt, and its charge follows duty. The new window takes
the ratio of highest to lowest bandwidth from 6.0 to 1.74, and the gain's
ratio over duty alone is 1.30.

The slow corner (ss, 1.14 V, 125 C) was run with the new ladder by
``signoff sim signoff/munsspll.toml model --corner slow``, and the old
thresholds were put into that run's parameter file for the comparison. The
table gives the model's figures.

.. table:: Loop figures at slow, model from schematic fits

   ==========================  ==========  ==========  ===============
   Figure                      Old window  New window  Limit
   ==========================  ==========  ==========  ===============
   Bandwidth, lowest case      3.05 MHz    7.32 MHz    9 to 16 MHz
   Bandwidth, highest case     10.2 MHz    10.2 MHz    9 to 16 MHz
   Phase margin, worst case    49.9 deg    63.6 deg    at least 55 deg
   Lock time, worst of four    5.91 us     5.91 us     at most 5 us
   Ramp losses of lock         0           0           0
   Ramp band steps             1           1           at least 1
   ==========================  ==========  ==========  ===============

The phase margin now holds at slow, and the bandwidth still misses at the low
threshold. Pump A gives 9.5 uA/rad at 0.358 V of swing, so the bandwidth at
the 8.0 GHz point is only 10.0 MHz. It holds 9 MHz from 0.57 to 0.815 V,
which spans 103 MHz against a band step of 107 to 113 MHz, so no window that
drift tracking can use keeps 9 MHz at slow. That needs more detector gain at
slow (Loop model failures, section 3). The lock time at slow is the same
with either window, because the FLL acquisition sets it.

3. No hysteresis on comp_hi at the hot crossings
================================================

The window_comp testbench first stopped at mos_ss, res_wcs, 1.14 V and
-40 C on too small a timestep at the bias cell's nbias, 54 us into the
falling ramp. It now sets rshunt to 1e12 Ohm, as the dll_delay testbench
does, and then runs there with the comparators switching both ways.

The window_comp testbench, run at the crossings of the corner ranges with
the bias from the bias cell, gave comp_hi 0.2 mV of hysteresis at mos_ff,
res_bcs, 1.14 V and 125 C, and 0.8 mV at mos_ss, res_bcs, 1.14 V and
125 C, with its threshold 30 to 37 mV below the ladder's 3/4 of vdda. The
bias cell gives 82 and 77 uA there, and the 2 um PMOS loads of the first
stage then need 0.73 V of source-gate voltage. Their drains sat 0.07 V above
the tail node at the trip point, so the NMOS input pair worked in triode.
The sign-off slow corner already had only 4.8 mV. The loads MPloadhi and
MPmirrorhi were widened from 2 um to 8 um and the gain stage MPgainhi from
4 um to 16 um in two fingers, which keeps the current density of the two
stages equal.

The table below gives the filtered-node thresholds and the hysteresis of
comp_hi and comp_lo after the change, from hand runs of the testbench on
branch crossings on the schematic (the crossings through
``benches/blocks/crossings.py --reuse --decks window_comp``, slow and fast
through the same deck rewriting).

.. table:: Thresholds and hysteresis after the change, schematic

   ============  =========  ============  =========  ============
   Corner        comp_hi    Hysteresis    comp_lo    Hysteresis
   ============  =========  ============  =========  ============
   tt            0.8933 V   14.3 mV       0.5314 V   13.0 mV
   slow          0.8458 V   18.6 mV       0.5081 V   17.2 mV
   fast          0.9391 V   12.9 mV       0.5568 V   11.8 mV
   slow_cold     0.8513 V   8.7 mV        0.5030 V   9.4 mV
   fast_hot_low  0.8431 V   24.0 mV       0.5095 V   19.3 mV
   ss_bcs        0.8446 V   20.1 mV       0.5105 V   20.0 mV
   ff_wcs        0.9395 V   12.3 mV       0.5563 V   10.8 mV
   ============  =========  ============  =========  ============

Before the change the same runs gave comp_hi 0.8916 V and 10.9 mV at tt,
0.8328 V and 4.8 mV at slow, and 0.9387 V and 11.6 mV at fast. The model
bench's window deck moves comp_hi at tt from 0.8972 V (CI run 8) to
0.9021 V, which it reads at the rising edge. The model's loop figures were
not run again with the new cell.
