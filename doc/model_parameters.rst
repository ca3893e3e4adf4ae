.. ----------------------------------------------------------------------------
.. model_parameters.rst   parameter file of the loop model
.. ----------------------------------------------------------------------------

=========================
Loop model parameters
=========================

1. File format
==============

The model bench measures the blocks at one corner and writes one parameter file, which both
the numpy loop and the real-number SystemVerilog model read. Each line holds one name, an equals
sign and one number in SI units (seconds, hertz, volts, amperes, ohms, farads, degrees Celsius).
Lines starting with ``#`` are comments. A reader must reject the file when a name below is
missing, a value does not parse as a finite number, or a line holds anything else. Unknown names
are rejected too, so that a misspelt name never leaves a default in place.

The logic bench and the bring-up code use ``tests/cases/model_typical.params``, a hand-written
file with nominal values, and say so.

2. Names
========

The table below lists every name. An index runs from 0 (``_0``) up to the count given.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Name
     - Unit
     - Meaning
   * - ``temp_c``
     - C
     - temperature of the corner
   * - ``vdd``
     - V
     - supply of the corner
   * - ``ref_period``
     - s
     - reference period (4 ns)
   * - ``ratio``
     -
     - sub-sampling ratio (32)
   * - ``osc_v_lo``, ``osc_v_hi``
     - V
     - ends of the control range used for the band table (0.2 V and vdd - 0.2 V)
   * - ``osc_f_lo_0`` .. ``osc_f_lo_15``
     - Hz
     - oscillator frequency of each band at ``osc_v_lo``, run at the codes that the model bench
       names and from the bank's f^-2 law at the others
   * - ``osc_f_hi_0`` .. ``osc_f_hi_15``
     - Hz
     - oscillator frequency of each band at ``osc_v_hi``, likewise
   * - ``osc_band_8g``
     -
     - band that holds 8.0 GHz nearest the middle of the control range
   * - ``osc_curve_v_0`` .. ``osc_curve_v_8``
     - V
     - nine control voltages over 0.3 to 0.9 V at ``osc_band_8g``
   * - ``osc_curve_f_0`` .. ``osc_curve_f_8``
     - Hz
     - oscillator frequency at those points; every band takes this shape between its own ends
   * - ``osc_curve_swing_0`` .. ``osc_curve_swing_8``
     - V
     - tank swing, one side, peak, at those points
   * - ``osc_tc``
     - Hz/C
     - frequency change with temperature at ``osc_band_8g`` near 8.0 GHz, from runs at -40 and 125 C
   * - ``osc_gain_cold``, ``osc_gain_hot``
     - Hz/V
     - oscillator gain at -40 C and at 125 C at ``osc_band_8g`` and the control voltage of 8.0 GHz
       at ``temp_c``
   * - ``osc_swing_cold``, ``osc_swing_hot``
     - V
     - tank swing, one side, peak, at -40 C and at 125 C at that band and control voltage
   * - ``pd_gain_45``, ``pd_gain_50``, ``pd_gain_55``
     - A/rad
     - pump A's mean current over a reference period for one radian of oscillator phase, at 45, 50
       and 55% input duty, measured at the swing ``pd_swing``
   * - ``pd_swing``
     - V
     - tank swing, one side, peak, at which the detector gain was measured
   * - ``pd_offset``
     - s
     - stable point of sampler A and pump A, after the tank's rising zero crossing
   * - ``pd_curve_phase_0`` .. ``pd_curve_phase_9``
     - rad
     - tank phase behind the stable point, rising from -pi to pi, at which pump A's transfer
       curve is measured at 50% duty and ``pd_swing``. Two points are the runs of ``pd_gain_50``
       and one run at pi gives both ends
   * - ``pd_curve_out_0`` .. ``pd_curve_out_9``
     - rad
     - pump A's mean current over a reference period at those phases, over ``pd_gain_50``. The
       model's detector is linear between the points and scaled by ``pd_gain`` at the input duty
       and by the swing
   * - ``pulse_a_start``, ``pulse_a_width``
     - s
     - pump A's pulse after the ref rising edge, and its width, at 50% duty
   * - ``lf_r1``, ``lf_c1``, ``lf_c2``, ``lf_r3``, ``lf_c3``
     - Ohm, F
     - loop filter: R1 in series with C1, C2 across them, then R3 and C3 to vctrl
   * - ``fll_current``
     - A
     - FLL pump current beyond the dead zone
   * - ``fll_dead_zone``
     - s
     - half width of the FLL dead zone, the error at which the pump's charge, extrapolated
       from errors of 600 and 900 ps, falls to zero
   * - ``fll_flag_late``, ``fll_flag_early``
     - s
     - error at which fll_active is asserted, with fb late (up pulses) and with fb early (dn
       pulses), found by halving a 128 ps bracket on the flag's catch flip-flop
   * - ``phase_far``
     - s
     - error at which phase_far is asserted
   * - ``pfd_min_pulse``
     - s
     - PFD reset pulse width
   * - ``fb_release_delay``
     - s
     - fb's first rising edge after the divider hold less the releasing ref_in edge and 32
       oscillator periods, with the CMOS divider released just before a rising edge of the
       CML divider's output (the earliest of eight releases two oscillator periods apart);
       the model adds the wait for that edge, up to 16 oscillator periods
   * - ``comp_hi``, ``comp_lo``
     - V
     - window comparator thresholds on vctrl
   * - ``comp_delay``
     - s
     - time constant of the RC ahead of the comparators
   * - ``dll_slope``
     - s/V
     - SSDLL delay against vdll
   * - ``slow_up_t_0`` .. ``slow_up_t_15``
     - s
     - times after band_slow steps one cell up
   * - ``slow_up_frac_0`` .. ``slow_up_frac_15``
     -
     - share of the band step reached at those times (0 to 1)
   * - ``slow_down_t_0`` .. ``slow_down_t_15``
     - s
     - times after a slow step back down
   * - ``slow_down_frac_0`` .. ``slow_down_frac_15``
     -
     - share of the downward step reached at those times (0 to 1)
   * - ``bias_current``
     - A
     - output of the bias cell at the corner

3. Detector curve and flag thresholds
=====================================

The table below gives the parameters of pump A's transfer curve and of the fll_active gate at
each corner, from ``signoff sim`` of the model bench on branch modelfit (sspd extracted, the
other blocks schematic), at commit 4ba6b25 for tt and a1dc3b5 for slow and fast. Before these
the model took a sine for the curve and the pump's dead zone for fll_active (207.9, 383.8 and
84.8 ps at tt, slow and fast in CI run 8).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Parameter
     - tt
     - slow
     - fast
   * - ``pd_curve_phase_1`` .. ``pd_curve_phase_8`` (rad)
     - -2.189, -1.189, -0.489, -0.140, 0.161, 0.511, 1.211, 2.211
     - -2.203, -1.203, -0.503, -0.154, 0.148, 0.497, 1.197, 2.197
     - -2.197, -1.197, -0.497, -0.148, 0.153, 0.503, 1.203, 2.203
   * - ``pd_curve_out_0`` (at -pi and pi, rad)
     - 0.041
     - -0.431
     - 0.072
   * - ``pd_curve_out_1`` .. ``pd_curve_out_8`` (rad)
     - -0.813, -0.880, -0.464, -0.140, 0.161, 0.494, 0.941, 0.788
     - -1.152, -1.020, -0.494, -0.154, 0.148, 0.468, 0.833, 0.447
     - -0.731, -0.796, -0.453, -0.148, 0.153, 0.488, 0.882, 0.778
   * - ``fll_flag_late``, ``fll_flag_early`` (ps)
     - 329.3, 364.2
     - 470.7, 517.1
     - 237.1, 264.1
