.. ----------------------------------------------------------------------------
.. bias.rst   design failures of the bias reference
.. ----------------------------------------------------------------------------

======================
bias design failures
======================

Each entry names the run that showed the failure, its cause and the change
that was made. The runs are transients of the bias block testbench, with a
1 us supply ramp and a 4 um / 1 um NMOS diode on every output.

1. Output current 8% high
=========================

With R1 at 1.98 kOhm the outputs gave 54 uA at the typical corner. The
square-law estimate of the constant-gm core does not hold in moderate
inversion. R1 was lengthened to 2.07 kOhm (l 7.75 um), which gives 50.9 uA.

2. Users judged on an ideal 50 uA
=================================

The block testbenches of the bias's users drove each block from an ideal
50 uA source, while the bias cell gives 50.9 uA at tt, 59.3 uA at slow,
48.4 uA at fast and 32.3 uA at ss, 1.14 V, -40 C. At the lowest figure the
first tails of the CML divider fall to 0.39 mA and the FLL pump to 0.65 mA,
which no block testbench saw. The testbenches of fll_pump, pfd, cml_div16,
cml_buffer and window_comp now take their current from the bias cell at the
corner, with a diode on every unused output, and print the current that
reaches the block. In the cml_div16 testbench the divider's own pin receives
49.9 uA at tt, 56.9 uA at slow, 47.6 uA at fast and 31.5 uA at ss, 1.14 V,
-40 C.
