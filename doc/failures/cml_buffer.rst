.. ----------------------------------------------------------------------------
.. cml_buffer.rst   design failures of the CML output buffer
.. ----------------------------------------------------------------------------

cml_buffer design failures
==========================

1. None met so far
------------------

The first cut (NMOS predriver at 2 mA, npn13G2 output pair at 6 mA into 50 Ohm
rppd loads) was simulated with the block testbench at 7.2, 8.0 and 8.8 GHz at
tt, at mos_ss with 1.14 V and 125 C, at mos_ff with 1.26 V and -40 C, at mos_ss
with 1.14 V and -40 C, and at mos_ff with 1.14 V and 125 C. Every run gave more
than 600 mV differential peak-peak into 150 fF a side, so no design failure has
been met.
