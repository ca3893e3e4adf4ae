munsspll FLL pump and PFD at the reference edges
* ------------------------------------------------------------------------------
* helper.sp   FLL pump charge, dead zone, flags and PFD pulse
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies, bias and clocks
* ==============================================================================
.param fb_lag=0
vvdda    vdda        0  {vdd}
vvddd    vddd        0  {vdd}
vvss     vss         0  0

xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll_out ib_comp vdda vss  bias
vibfll   ib_fll_out   ib_fll   0
ricomp   ib_comp  0  10k
rivco    ib_vco   0  10k
risspd   ib_sspd  0  10k
ridll    ib_dll   0  10k
ricml    ib_cml   0  10k
ridiv    ib_div   0  10k

vref     ref_source  0  pulse(0 {vdd} {@TEDGE@-25p} 50p 50p {@PERIOD@/2-50p} @PERIOD@)
rref     ref_source  ref_in  50
vfb      fb_source   0  pulse(0 {vdd} {@TEDGE@-25p+fb_lag} 50p 50p {@PERIOD@/2-50p} @PERIOD@)
rfb      fb_source   fb  50

* ==============================================================================
* PFD and FLL pump into a held vcp
* ==============================================================================
vfllen   fll_en   0  {vdd}
vvcp     vcp      0  @VCP@
xpfd     ref_in fb vss up dn vddd vss  pfd
@FLL@
cwvcp    vcp   0  5f

* both detector flip-flops start low
.ic v(xpfd.xupflop.net5)=0 v(xpfd.xdnflop.net5)=0

.options method=trap reltol=1e-4

.control
set num_threads=1
op
let fll_bias = i(vibfll)
echo RESULT bias_current $&fll_bias

* pump charge over the second reference period at each fb lag, then the
* fll_active threshold on each side
@FLAG_RUNS@

@FAR@

* PFD reset pulse with both edges together
alterparam fb_lag = 0
reset
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
meas tran up_width trig v(up) val=@HALF@ rise=1 td=@FROM@ targ v(up) val=@HALF@ fall=1 td=@FROM@
meas tran dn_width trig v(dn) val=@HALF@ rise=1 td=@FROM@ targ v(dn) val=@HALF@ fall=1 td=@FROM@
echo RESULT pfd_pulse $&up_width $&dn_width
.endc
.end
