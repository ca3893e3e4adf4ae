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
