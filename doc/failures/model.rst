.. ----------------------------------------------------------------------------
.. model.rst   failures of the real-number model and of the loop it runs
.. ----------------------------------------------------------------------------

=====================
Model failures
=====================

1. Failures met and mended
==========================

Each failure below was met while the real-number model (model/munsspll_model.sv), its
scenario testbench (model/munsspll_bench.sv) and its runner (model/sv_model.py) were
built. All runs are Icarus runs of the model with the nominal parameter file
tests/cases/model_typical.params.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - M-1
     - The first model took 1.27 ms of one core a reference cycle, so the 1 ms
       temperature ramp would have taken over 5 minutes.
     - Icarus spends about 1 us on each real-valued statement, and every one of the
       18 segments of a cycle was stepped on its own.
     - A cycle in which pump A alone drives the filter is stepped by the product of
       the segment maps from the cycle's start, and the phase is evaluated only at
       the segment boundaries around each fb toggle. The cycle-by-cycle results are
       unchanged to the printed digit, and a cycle takes about 0.3 ms.
   * - M-2
     - Every parameter name lost its first letter (``ef_period``) and the file was
       rejected.
     - Icarus reads ``"\r"`` in a string literal as a plain ``r``, so the blank
       test trimmed the letter r.
     - Blanks are compared with their byte codes.
   * - M-3
     - The phase step showed no error at the first edge after it and the full step
       one cycle late.
     - The step was asked for after the model had already set the period that ends
       at the next edge.
     - The testbench asks for the step at the reference edge itself, before the
       model reads its inputs.
   * - M-5
     - A model bench run at tt stopped because pulse A's width servo still moved
       26 mV over the last five of its 25 settling cycles. The same deck with vcp
       0.2 mV higher settled within 0.2 mV.
     - The sampler deck's operating point failed gmin and source stepping, and the
       transient operating point that took over dropped the servo's .ic, so the
       servo started at 0 V instead of 0.55 V.
     - The sampler deck takes the loop deck's 1 GOhm shunts, a gmin of 1 nS and
       KLU. Dynamic gmin stepping then completes at once, and the failing deck
       settles at 0.5352 V.

2. Open failures
================

The failures below are measured and not mended. Each is stated with its figure and the
run that gave it. The parameter file is hand-written and nominal, so each figure is a
model figure from nominal values, not from a corner's block simulations.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failure
     - Figure, run and way forward
   * - M-4
     - Start-up with the logic often ends in FAIL when the band search leaves the
       oscillator off 8.0 GHz.
     - Model with the logic of rtl/, lock scenario at 27 C, with the oscillator
       moved by -50 to +50 MHz in 10 MHz steps (``osc_offset``). Five of the eleven
       runs lock (3.54 us with no offset, 3.9 to 4.2 us at -30, +20 and +50 MHz,
       8.7 us at +30 MHz), and the other six reach FAIL. The cold start of the ramp
       scenario at -40 C reaches FAIL in the same way, so the ramp gives no figure. Three mechanisms are seen. First, the PFD keeps the
       state it built during SEARCH on another band, so the first cycles with the
       FLL pump on can drive the wrong way at 1 mA and take vctrl to a rail within
       a cycle (at -10 and -20 MHz vcp fell from 0.6 V to 0 V while the
       oscillator was slow). Second, the comparator held tripped by that transient for 100 ns
       steps the band the wrong way (8 to 7 in the same run). Third, the FLL
       leaves 6 to 8 MHz of error after a correction (+6.8 MHz at -10 MHz, +7.5 MHz
       at -40 C), and fb then crosses the 500 ps dead zone in about 130 cycles, so
       the 180 quiet cycles need a second correction, which does not fit in the
       1.5 us ACQUIRE timeout. Ways forward, for the logic and the FLL: clear the
       PFD or blank the comparators at the start of ACQUIRE, lower the FLL pump
       current or add damping, and size the ACQUIRE timeout to two corrections and
       the quiet count.

       Since then the comparators are ignored for 63 cycles after every entry to
       ACQUIRE, the ACQUIRE time-out is 255 cycles and the nominal file holds the
       measured typical blocks with the FLL pump at 2 mA (the logic failures,
       section 5). The PFD cannot be cleared, because the transistor PFD has no
       input for it. With that file the lock scenario gives 4.07 us, the worst of
       four fb start phases (4.07, 3.90, 3.96 and 4.02 us), and 4.09 us with the
       450 ps dead zone. The ramp scenario locks at -40 C and gives no loss, no
       slip and one band step. The osc_offset sweep above was not run again.
