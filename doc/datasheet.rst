.. ----------------------------------------------------------------------------
.. datasheet.rst   munsspll 8.0 GHz sub-sampling PLL datasheet
.. ----------------------------------------------------------------------------

=====================================================
munsspll, 8.0 GHz integer-N sub-sampling PLL
=====================================================

1. Design
=========

munsspll is a hard clock source for an 8 GS/s ADC on IHP SG13G2. A 250 MHz reference
samples an LC oscillator directly at a ratio of 32, so the detector and pump noise reach the
output without the N² gain of a divider loop. Two identical samplers on complementary
reference phases keep the tank's load the same in both halves of the reference cycle, and
each drives a current-steering pump with a dump capacitor. A sub-sampling DLL (SSDLL) delays
the reference falling edge until it lands on an oscillator zero crossing. A frequency-locked
helper (CML divide-by-16, CMOS divide-by-2, three-state PFD and pump) brings the oscillator to
the 32nd harmonic first and hands over to the sampler loop at its dead zone.

The oscillator is a cross-coupled npn13G2 pair with capacitively coupled bases, a MOS varactor
and a 4-bit thermometer bank, on a 0.55 nH coil modelled with a Q of 11 at 8 GHz. The control
logic, clocked at 125 MHz from the halved reference, runs the start-up sequence, the binary
band search, the handover, lock and loss-of-lock detection, drift tracking through window
comparators on vctrl, and an APB3 register block.

Every figure below names the run that made it and says whether it comes from the model, from
schematics, or from the extracted layout of the sampler pair. Ranges are the least and the
greatest over the corners of table 6.1.

2. Block diagram
================

The blocks and their signals are shown below. Each analog block is an xschem leaf cell on
kit devices, and the sampler pair (sspd) is also drawn.

::

    ref_in -+-> dll_delay --ref_dly--> ref_buffer -+- ref --> sampler A -> pump A --> loop_filter -+- vctrl -> vco
            |      ^ vdll                           +- refb -> sampler B -> pump B --+             +-> window_comp
            |      +---------------------------------------------------------------+
            +-> cmos_div2 -> clk_ctrl (125 MHz)
    coil + vco (tankp/tankn) -> sampler A and B, cml_buffer -> clk_out_p/n
                             -> cml_div16 -> cmos_div2 -> fb -> pfd (against ref_in) -> fll_pump -> vcp
    bias -> every block          logic (rtl/) <-> band, presets, enables, fb, flags, APB3

3. Ports
========

The IP has the ports below. Its three supplies are separate pins and each is 1.2 V within 5%.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Port
     - Direction
     - Description
   * - vdda, vddvco, vddd
     - supply
     - analog, oscillator, dividers and logic
   * - vss
     - ground
     - one substrate ground
   * - ref_in
     - input
     - 250 MHz CMOS clock, 45 to 55% duty, 50 ps edges
   * - rst_n
     - input
     - asynchronous reset, active low, synchronised inside
   * - clk_out_p, clk_out_n
     - output
     - 8.0 GHz CML, at least 400 mV differential peak-peak
   * - clk_ctrl
     - output
     - 125 MHz, the register port's clock
   * - paddr[5:0], psel, penable, pwrite, pwdata[15:0]
     - input
     - APB3 register port
   * - prdata[15:0], pready
     - output
     - APB3 register port
   * - lock
     - output
     - lock flag

4. Register map
===============

The registers are 16 bits wide at word addresses and are reached through APB3 with pready
always high. The map is given in the table below. The fields of each register are listed in
the register document (doc/registers.rst, section 6).

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 10 50

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - IDENT
     - R
     - 0x5301
     - identification
   * - 0x04
     - CONTROL
     - R/W
     - 0x0088
     - restart, relock, manual band, tracking enable
   * - 0x08
     - STATUS
     - R
     - 0x0800
     - state, lock, fail, band and failure cause
   * - 0x0C
     - LOSSES
     - R, write clears
     - 0x0000
     - loss of lock count
   * - 0x10
     - BLANKING
     - R/W
     - 0x7A12
     - blanking time after a drift step, in clk_ctrl cycles
   * - 0x14
     - SEARCHED
     - R
     - 0x0000
     - result of the last band search
   * - 0x18
     - HARMONIC
     - R
     - 0x0000
     - fb edge count of the last 256 ns window in LOCKED
   * - 0x1C
     - EVENTS
     - R, write clears
     - 0x0000
     - drift steps and SSDLL re-presets
   * - 0x20
     - LOCK_TIME
     - R
     - 0x0000
     - clk_ctrl cycles from reset release or restart to the first lock
   * - 0x24
     - INPUTS
     - R
     - 0x0000
     - synchronised analog flags
   * - 0x28
     - ACQUIRE
     - R
     - 0x0000
     - band corrections and failed acquisitions

5. Start-up sequence and timing
===============================

After rst_n is released the sequencer steps through the states below, each wait a count of
clk_ctrl cycles (8 ns). No register write is needed to reach lock.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - State
     - Action
     - Wait
   * - BIAS
     - bias and oscillator start, vctrl and vdll preset, band 8
     - 38 cycles (304 ns)
   * - SEARCH
     - binary band search, fb edges counted over 256 ns for bits 3 and 2 and 512 ns for
       bits 1 and 0
     - 216 cycles (1.728 us)
   * - ACQUIRE
     - div_reset holds the PFD and the CMOS divider for one cycle and releases them on
       reference edges, so fb first rises 0 to 2 ns after the PFD's first reference edge;
       FLL on until fll_active has rested for 180 compared reference cycles, up to two band
       corrections
     - time-out 255 cycles (2.04 us)
   * - HANDOVER
     - sampler pump on beside the FLL, then the FLL pump off
     - 31 cycles (248 ns)
   * - LOCKED
     - two good harmonic windows assert lock, then the SSDLL and drift tracking run
     - 64 cycles (512 ns)
   * - FAIL
     - a band end still pins a comparator, or acquisition failed twice
     - until reset or restart

A loss of lock (phase_far for eight reference cycles, or a harmonic window outside 127 to
129) clears lock and returns to ACQUIRE, or to SEARCH when it follows another loss within
10 us. Drift tracking steps the band by one thermometer cell in slow mode after a comparator
has been tripped for 1 us, and then ignores the comparators for the blanking time.

6. Electrical characteristics
=============================

6.1 Conditions
--------------

Figures are given at the three corners of the sign-off below. Where a bench also runs the
temperature ends, the column says so.

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 12 48

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - bcs

6.2 Characteristics
-------------------

The characteristics over the corners of table 6.1 are given in the table below. Min and
max are taken over the three corners (and over both temperature ends and the five mismatch
samples where the bench runs them), and typ is the tt figure (for mismatch rows, the median of
tt's five samples). Every figure comes from CI run 12, a clean-clone run of commit 5fd549e.
Rows that miss the specification say so and stand in the pending list with their analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Kind and run
   * - VCO lowest frequency, every band end
     - 6.815
     - 7.200
     - 7.557
     - GHz
     - vco bench, transistors, -40 and 125 C, CI run 12
   * - VCO highest frequency
     - 8.412
     - 8.781
     - 9.087
     - GHz
     - vco bench, transistors, -40 and 125 C, CI run 12
   * - Least band overlap
     - 35.7
     - 43.7
     - -
     - %
     - vco bench, transistors, CI run 12
   * - Oscillator gain at 8.0 GHz
     - 252
     - 352
     - 398
     - MHz/V
     - model bench fit, transistors, CI run 12
   * - Tank swing at 8.0 GHz, one side
     - 0.375
     - 0.431
     - 0.526
     - V
     - model bench fit, transistors, CI run 12
   * - Free-running phase noise at 1 MHz
     - -113.0
     - -113.0
     - -99.3
     - dBc/Hz
     - model bench, estimate from ISF and .noise, CI run 12
   * - K_PD of pump A at 50% duty
     - 13.3
     - 19.4
     - 25.4
     - uA/rad
     - model bench fit, extracted sspd, CI run 12
   * - Loop bandwidth over duty and control window (limit 9 to 16, unmet)
     - 8.18
     - 13.64
     - 14.90
     - MHz
     - model, CI run 12
   * - Phase margin, worst case (limit 55 min)
     - 72.4
     - 72.7
     - -
     - deg
     - model, CI run 12
   * - Lock time from reset release, worst start phase (limit 5 max)
     - 3.95
     - 3.95
     - 4.80
     - us
     - model, CI run 12
   * - Integrated jitter, 10 kHz to 100 MHz (limit 1.2 max)
     - 0.130
     - 0.131
     - 0.141
     - ps rms
     - model, estimate, CI run 12
   * - Losses of lock over -40 to 125 C in 1 ms
     - 0
     - 0
     - 0
     - count
     - model, CI run 12
   * - Reference spur, five mismatch samples (limit -42 max)
     - -61.6
     - -55.1
     - -46.3
     - dBc
     - sspd bench, extracted sspd, CI run 12
   * - SSDLL edge from the oscillator crossing (limit 5 max, unmet)
     - 17.8
     - 25.9
     - 45.8
     - ps
     - sspd bench, extracted sspd, CI run 12
   * - Tank load step between reference phases (limit 0.6 max)
     - 0.092
     - 0.132
     - 0.369
     - fF
     - load bench, extracted sspd, CI run 12
   * - Analog supply power in lock (limit 55 max at tt)
     - 19.7
     - 19.7
     - 20.8
     - mW
     - loop bench, transistors, CI run 12
   * - Output spur in the transistor check run, from a record that never settled
     - -69.5
     - -59.8
     - -50.9
     - dBc
     - loop bench, transistors, CI run 12
   * - FLL pump dead zone
     - 86
     - 209
     - 386
     - ps
     - model bench fit, transistors, CI run 12
   * - fll_active threshold, fb late
     - 238
     - 330
     - 472
     - ps
     - model bench fit, transistors, CI run 12
   * - fll_active threshold, fb early
     - 265
     - 366
     - 519
     - ps
     - model bench fit, transistors, CI run 12
   * - Bias reference current
     - 48.4
     - 50.9
     - 59.2
     - uA
     - model bench fit, transistors, CI run 12
   * - Window comparator, low threshold
     - 0.499
     - 0.524
     - 0.550
     - V
     - model bench fit, transistors, CI run 12
   * - Window comparator, high threshold
     - 0.857
     - 0.902
     - 0.947
     - V
     - model bench fit, transistors, CI run 12
   * - Slow band step to 90%, up
     - 22.6
     - 29.9
     - 31.3
     - us
     - model bench fit, transistors, CI run 12
   * - Slow band step to 90%, down
     - 65.6
     - 81.7
     - 90.6
     - us
     - model bench fit, transistors, CI run 12

The logic and the output buffer are given in the table below, from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 12 20

   * - Parameter
     - slow
     - fast
     - Unit
     - Kind and run
   * - Logic power at 125 MHz, inputs at 0.1 activity
     - 4.99
     - 7.65
     - mW
     - routed netlist, OpenROAD flow of CI run 12 (its report of both corners)
   * - Logic worst setup / hold slack, 5% derate
     - 0.430 / 0.181
     - 2.401 / 0.109
     - ns
     - routed netlist, OpenROAD flow, CI run 12
   * - clk_out differential swing at 8 GHz, into 150 fF a side
     - 419 (ss, 1.14 V, -40 C)
     - 877 (ff, 1.14 V, 125 C)
     - mV peak-peak
     - schematic, cml_buffer block bench at the crossings (doc/crossings.rst); 653 mV at tt

The analog supply power of table 6.2 leaves out the logic, which the flow puts at 5.0 to
7.7 mW, so the whole IP draws about 25 to 29 mW against the limit of 55 mW at tt.

7. Plots
========

The plots below are drawn by doc/plots/plots.py from the files that the benches write in
their run folders, and each names its run. They come from the tt run folders of CI run 12
(README, section 2.4).

The tuning plot gives the loaded oscillator's sixteen bands at both ends of the control range
and the product of swing and gain on the 8.0 GHz band's nine points, from the band table and
curve of the model bench's parameter file (model bench at tt in CI run 12, schematic
oscillator with the extracted sspd, 27 C).

.. image:: plots/tuning.png

The lock transient is the loop bench's settling run at tt in CI run 12 (extracted sspd,
schematic netlists of the other cells, with the oscillator and dividers fitted). It starts in
HANDOVER 13.5 ps from the lock point, and the reference steps by 10 ps at cycle 48.

.. image:: plots/lock_transient.png

The phase noise at the output by source is the model's estimate (doc/noise_budget.rst) at tt,
from the phase_noise.csv of the same model bench run.

.. image:: plots/phase_noise.png

The layout of the sampler pair is drawn by doc/plots/layout_plot.py from the GDS that
layout/sspd.tcl writes on commit 5fd549e.

.. image:: plots/sspd_layout.png

8. Area
=======

The area of each part is given in the table below. The sampler pair is drawn and the logic
is routed. The rest is not drawn, and its area is an estimate: the sum of the kit device areas
(MIM capacitors, resistors and transistors, from the schematic netlists) times 1.3 for spacing
and wiring, and the coil at 200 by 200 um with its keep-out.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area
     - Kind
   * - Sampler pair with pulsers and pumps (sspd)
     - 17,257 um² (153.0 by 112.8 um)
     - drawn, Magic Tcl layout (layout/sspd.tcl)
   * - Control logic and registers
     - 65,159 um² core
     - routed by the OpenROAD flow (doc/flow.rst, section 4)
   * - Oscillator without its coil (MIM 149,907 um², resistors 33,125 um²)
     - 238,000 um²
     - estimate
   * - Coil
     - 40,000 um²
     - estimate
   * - Loop filter (MIM 120,950 um²)
     - 157,000 um²
     - estimate
   * - SSDLL delay (MIM 15,009 um²)
     - 19,600 um²
     - estimate
   * - Bias, CML buffer and divider, FLL pump, window comparators, reference buffer,
       CMOS divider and PFD
     - 5,000 um²
     - estimate
   * - Total
     - about 0.54 mm²
     - estimate


9. What was and was not simulated
=================================

The figures of this datasheet come from the runs below. Each analog block is a transistor
schematic on the kit's devices, simulated in ngspice with junction areas and estimated wire
loads, except the sampler pair, which every bench simulates as Magic's capacitance extraction
of its layout.

- The oscillator's range and band overlap were simulated on transistors at every corner, at
  -40 and 125 C.
- The closed loop was simulated at every corner in two runs: a settling run with the
  oscillator and dividers behavioural, fitted to their transistor runs at that corner, with
  every other block on transistors and the logic acting through ngspice's d_cosim, and a check
  run of ten reference cycles with every block on transistors, started in LOCKED. Power and the
  output spur come from the check run.
- The sampler pair's spur, SSDLL edge and tank load step were simulated on transistors with
  five mismatch samples at every corner, on the oscillator fitted at that corner and sample.
- Bandwidth, phase margin, lock time, the temperature ramp and jitter come from the model,
  whose parameters are fitted to transistor runs at each corner. The model's phase step agrees
  with the settling run within the step_error figure of table 6.2.
- Jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices
  are silent in a transient, so the oscillator's noise is taken from the impulse sensitivity
  function of charge kicks in one transient and from .noise at 32 instants of the cycle, and
  the other sources from .noise at their bias points. No noisy transient was run, and the
  jitter of a noiseless run is not random jitter.
- The logic was simulated at register-transfer level in Icarus (self-checking bench and reset
  test) and in Verilator (bring-up code), and routed by the OpenROAD flow, whose slack and power
  come from its own timing of the routed netlist at the slow and fast Liberty corners.
- Each block's shortest bench was run once at the crossings of the specification's ranges
  (doc/crossings.rst).

The following were not simulated:

- start-up from power-up on transistors (the model covers cold start, and every transistor run
  starts from a settled state);
- the whole loop on transistors for more than ten reference cycles;
- the analog top's layout other than the sampler pair, its supply and substrate coupling, and
  the coil's field (the coil is a pi model with a Q of 11);
- the logic's gates against the analog blocks at transistor level, and its layout's DRC and LVS
  (the flow's make lvs fails as installed);
- electrostatic discharge, ageing and supply ramps other than the benches' own.
