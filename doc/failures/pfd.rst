.. ----------------------------------------------------------------------------
.. pfd.rst   design failures of the phase-frequency detector
.. ----------------------------------------------------------------------------

=====================
pfd design failures
=====================

1. Pump charge read with the wrong sign
=======================================

The first run of the pfd testbench reported negative pump charge when ref
led fb. The charge was taken as the negative integral of the current in the
source that holds the pump output, but that current is already positive when
the pump sources into vcp. The testbench now integrates it without the sign
change. The PFD itself needed no change.
