* ------------------------------------------------------------------------------
* munsspll_analog.spice   analog top of the sub-sampling PLL
* ------------------------------------------------------------------------------

.subckt munsspll_analog vdda vddvco vddd vss ref_in clk_out_p clk_out_n clk_ctrl
+ band0 band1 band2 band3 band_slow fll_en ss_en dll_en vctrl_preset dll_preset div_reset
+ fb fll_active phase_far comp_hi comp_lo dll_eor

* ==============================================================================
* Bias
* ==============================================================================
xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss  bias

* ==============================================================================
* Oscillator and tank
* ==============================================================================
xcoil    tankp tankn vddvco                                            coil
xvco     tankp tankn vctrl band0 band1 band2 band3 band_slow ib_vco vddvco vss  vco

* ==============================================================================
* Sub-sampling loop and SSDLL
* ==============================================================================
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss  sspd
xfilter  vcp vctrl vctrl_preset vdda vss                               loop_filter
xdelay   ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss        dll_delay
xrefbuf  ref_in ref_dly ref refb vdda vss                              ref_buffer

* ==============================================================================
* Output, dividers and frequency-locked helper
* ==============================================================================
xoutbuf  tankp tankn clk_out_p clk_out_n ib_cml vdda vss               cml_buffer
xdiv16   tankp tankn div16 ib_div vddd vss                             cml_div16
xdiv2    div16 fb div_run vddd vss                                     cmos_div2
xpfd     ref_in fb div_hold up dn vddd vss                             pfd
xfll     up dn ref_in fll_en vcp fll_active phase_far ib_fll vddd vdda vss  fll_pump
xwindow  vctrl comp_hi comp_lo ib_comp vdda vss                        window_comp
xclkdiv  ref_in clk_ctrl vddd vddd vss                                 cmos_div2

* The PFD is held from the ref_in rising edge after div_reset rises to the
* rising edge after it falls, and the CMOS divider half a reference period
* later on each side, so fb first rises 0 to 2 ns after the PFD's first
* reference edge, never before it.
xalign   div_hold div_hold_b ref_in div_reset vddd vddd vss             sg13g2_dfrbp_1
xrefinv  ref_in_b ref_in vddd vss                                       sg13g2_inv_1
xrelease div_run div_run_b ref_in_b div_hold_b vddd vddd vss            sg13g2_dfrbp_1

* ==============================================================================
* Wire loads, estimated
* ==============================================================================
* The tank runs to five loads across the oscillator's floor plan. ref and refb take
* their wiring from sspd's extraction.
cwtankp  tankp  vss  4f
cwtankn  tankn  vss  4f
cwvctrl  vctrl  vss  5f
cwvcp    vcp    vss  5f
cwfb     fb     vss  3f

.ends munsspll_analog
