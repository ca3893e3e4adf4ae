.. ----------------------------------------------------------------------------
.. loop_behavioural.rst   failures of the behavioural closed loop
.. ----------------------------------------------------------------------------

==================================
Behavioural loop failures
==================================

1. Design
=========

The first closed loop of munsspll runs on the behavioural cells of
benches/loop/behavioural.spice inside the loop testbench template
benches/loop/loop.sp. Every cell has the name and ports of its transistor cell.
The coil is the hand-written pi model of cells/coil.spice. The loop starts in
HANDOVER at the typical corner with the reference 30 ps late and settles within
63 reference cycles. The failures below were met on the way, in the order found.

2. Failures met and mended
==========================

The failures are listed in the table below, each with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - L-1
     - The first divider test gave its first output edge 1 ns late.
     - XSPICE adc_bridge defaults to 1 ns rise and fall delays.
     - Every bridge, gate and flip-flop model sets its own delays (1 ps to
       20 ps). The PFD reset delay (0.2 ns) is the only long one.
   * - L-2
     - The operating point reported a singular matrix at the hold node of
       sampler A.
     - A sampler in hold has no DC path, and one of the two always holds at
       t = 0.
     - A 1 GOhm leak on each 50 fF hold capacitor. Its 50 us time constant
       droops the held value by less than 1e-4 in one 4 ns cycle.
   * - L-3
     - The oscillator, a quadrature pair of B-source integrators with amplitude
       control, ran at 7.993 GHz (-860 ppm) when set to 8.000 GHz. The first
       closed loop started about 8 MHz off, its phase error grew from 1.9 ps to
       17 ps, and vctrl settled at 0.629 V instead of 0.600 V.
     - The trapezoidal rule shortens the phase advance of each step by about
       (omega h)^2 / 12, which is 1300 ppm at 2.5 ps. The error also moves
       with the step size.
     - The oscillator integrates its phase in cycles on a linear capacitor and
       drives the tank with the sine of it. The loop now locks at 0.600 V.
   * - L-4
     - The SSDLL delay ramp sat at 2.6e8 V at the operating point.
     - The ramp charges while ref_in is low, and ref_in is low at t = 0. It
       has no DC path.
     - A 100 Ohm path that turns on above 1 V holds the ramp at 1.1 V, well
       above the largest threshold (0.4 V). A first clamp that cut off the
       charge current left the operating point to gmin stepping.
   * - L-5
     - With the first divider preset fb rose 170 ps after ref_in, only 80 ps
       inside the 250 ps FLL dead zone.
     - The preset counted one tank period too few.
     - One count more puts fb 42 ps after ref_in in lock.
   * - L-6
     - With the first reference edge moved to 2.0 ns, a preset of zero in
       cml_div16 made fb rise at t = 0. fb led ref_in by 1.99 ns, the FLL pump
       drove vctrl to -0.3 V within two cycles and the loop slipped.
     - d_fdiv with a zero initial count rises on the edge seen at t = 0, not
       sixteen periods later.
     - cml_div16 keeps a zero count (div16 rises at 0 and every 2 ns) and
       cmos_div2 is preset to 1, so fb first rises on the tank crossing at
       2.0 ns.
   * - L-7
     - The lock measurement stopped with "time must rise strictly" on a
       72-cycle run.
     - wrdata writes eight digits by default, so two steps less than 1 fs
       apart were written with the same time.
     - The testbench sets numdgt to 12 before wrdata.

3. Settling
===========

The phase error stays inside 2 ps of its final value from the 35th reference
cycle on, but the 10 ppm frequency test passes only from the 63rd. Over 16
reference cycles 10 ppm is a phase drift of 0.64 ps, and the tail set by R1 and
C1 (90 ns) drifts faster than that until about 250 ns. The length of the loop
run is therefore set by the frequency test, and the testbench runs 72 cycles
so that the ratio error (5.5 ppm) keeps a margin for the corners.
