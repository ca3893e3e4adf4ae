munsspll window comparators and loop filter
* ------------------------------------------------------------------------------
* window.sp   comparator thresholds and RC, loop filter AC
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies and bias
* ==============================================================================
vvdda    vdda  0  {vdd}
vvss     vss   0  0
xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss  bias
rivco    ib_vco   0  10k
risspd   ib_sspd  0  10k
ridll    ib_dll   0  10k
ricml    ib_cml   0  10k
ridiv    ib_div   0  10k
rifll    ib_fll   0  10k

* ==============================================================================
* Window comparators on a slow ramp up and back down
* ==============================================================================
vramp    vctrl_ramp  0  pwl(0 0 @RAMP@ {vdd} {2*@RAMP@} 0)
xwindow  vctrl_ramp comp_hi comp_lo ib_comp vdda vss  window_comp
xloadhi  load_hi comp_hi vdda vss  sg13g2_inv_1
xloadlo  load_lo comp_lo vdda vss  sg13g2_inv_1

* ==============================================================================
* Loop filter, current into vcp, vctrl unloaded
* ==============================================================================
vfbias   filter_bias  0  @VCP@
rfbias   filter_bias  filter_in  1g
ifilter  0  filter_in  dc 0 ac 1
vfpreset filter_preset  0  0
xfilter  filter_in filter_out filter_preset vdda vss  loop_filter

.options method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* thresholds at the filtered input, and the RC as the lag behind the ramp
tran @RAMP_STEP@ @RAMP_STOP@ 0 @RAMP_STEP@
meas tran comp_hi find v(xwindow.vfilter) when v(comp_hi)=@HALF@ rise=1
meas tran comp_lo find v(xwindow.vfilter) when v(comp_lo)=@HALF@ rise=1 td=@RAMP@
meas tran input_time when v(vctrl_ramp)=@HALF@ rise=1
meas tran filtered_time when v(xwindow.vfilter)=@HALF@ rise=1
let comp_delay = filtered_time - input_time
echo RESULT comp $&comp_hi $&comp_lo $&comp_delay

* loop filter nodes for the fit
ac dec 10 @AC_START@ @AC_STOP@
let vcp_re = real(v(filter_in))
let vcp_im = imag(v(filter_in))
let c1_re = real(v(xfilter.vc1))
let c1_im = imag(v(xfilter.vc1))
let out_re = real(v(filter_out))
let out_im = imag(v(filter_out))
wrdata @AC_OUT@ vcp_re vcp_im c1_re c1_im out_re out_im
.endc
.end
