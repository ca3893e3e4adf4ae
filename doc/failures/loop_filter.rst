.. ----------------------------------------------------------------------------
.. loop_filter.rst   design failures of the loop filter
.. ----------------------------------------------------------------------------

=============================
loop_filter design failures
=============================

Each entry names the run that showed the failure, its cause and the change
that was made. Bandwidth and phase margin are computed with the linear loop
(open loop K_PD Z(s) 2 pi Kvco / s with a 1.2 ns delay to the pulse centre,
Z(s) the filter impedance of the model's loop module), from K_PD measured on
the schematic by the sspd block testbench and the oscillator gains of the
first loop's fits (284 MHz/V at tt, 474 at slow, 216 at fast). 0.15 pF of
varactor and wire load is added to C3. At slow and fast, R1, R3 and the
capacitors take the kit's corner values (rppd +10% and 170 ppm/K,
cap_cmim +10% at slow, -10% and -10% at fast).

1. Loop gain low at the loop's own swing
========================================

With K_PD measured at the loop's own tank swing (about 9.4 uA/rad at tt) the
first filter gave an estimated 8.1 MHz closed-loop bandwidth at tt, under the
9 MHz limit. Pump A was raised to a 100 uA tail (see the sspd notes), which
gave 18.85 uA/rad at tt and 50% duty, and the filter was scaled down in
impedance with its time constants kept (R1 C1 about 88 ns, R1 C2 about
2.4 ns, R3 C3 0.5 ns). R1 sets 12.0 MHz at tt.

The filter values are listed below.

.. table:: Filter devices

   ======  ==========================  ===========  ===========
   Device  Kit device and size          Typical      First cut
   ======  ==========================  ===========  ===========
   R1      rppd, 1 x 5.4 um             1.47 kOhm    2.0 kOhm
   C1      cap_cmim, 12 x 57.7 um sq.   60.0 pF      45 pF
   C2      cap_cmim, 33.05 um sq.       1.64 pF      1.2 pF
   R3      rppd, 1 x 3.58 um            1.0 kOhm     same
   C3      cap_cmim, 18.2 um sq.        0.50 pF      same
   RDT     rppd, as R1                  1.47 kOhm    2.0 kOhm
   RDB     rppd, as R1                  1.47 kOhm    2.0 kOhm
   ======  ==========================  ===========  ===========

The preset switches were widened by 4/3 with C1 (MNP and MNC 10.8 um, MPP and
MPC 21.6 um, MPD 10.8 um, MND 5.4 um), so that the preset still settles C1
with a time constant of about 50 ns through the 0.73 kOhm divider. The
capacitor plates take 0.041 mm² against 0.031 mm² before, without spacing.

The computed loop is given below for the worst cases of each corner.

.. table:: Computed loop from measured K_PD (K_PD in uA/rad)

   ======  ============  =====  ==========  =========  ==========================
   Corner  Case          K_PD   Bandwidth   Margin     Oscillator gain -10%/+10%
   ======  ============  =====  ==========  =========  ==========================
   tt      50%           18.85  11.99 MHz   62.8 deg   10.71 / 13.33 MHz
   tt      vcp 0.3 V     20.71  13.31 MHz   62.6 deg   11.85 / 14.83 MHz
   slow    45%           10.80  13.02 MHz   62.7 deg   11.56 / 14.54 MHz
   slow    vcp 0.3 V     12.86  15.93 MHz   61.3 deg   14.10 / 17.77 MHz
   fast    50%           24.65  10.65 MHz   61.2 deg   9.61 / 11.72 MHz
   fast    vcp 0.9 V     23.96  10.35 MHz   61.0 deg   9.36 / 11.38 MHz
   ======  ============  =====  ==========  =========  ==========================

The product of K_PD and oscillator gain stays within 0.956 to 1.139 of tt
over the corners, 45 to 55% duty and vcp 0.3 to 0.9 V, inside 0.765 to 1.235.
The bandwidth still spreads further than the product, because R1 follows the
rppd corner (+12% at slow, -11% at fast) while the pump's gm does not follow
1/R (its PMOS input pair is not the constant-gm core's device). Together with
a 10% allowance for swing times gain over the vctrl window, slow at vcp 0.3 V
reaches 17.8 MHz, over the 16 MHz limit, and fast stays above 9.36 MHz. This
is open. It closes when pump A's gm follows 1/R of its own rppd, or when the
measured swing times gain over the window replaces the 10% allowance and
leaves room.
