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
