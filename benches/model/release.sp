munsspll divider release against ref_in
* ------------------------------------------------------------------------------
* release.sp   fb's first edge after the divider hold
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies and bias
* ==============================================================================
vvdda    vdda   0  {vdd}
vvddd    vddd   0  {vdd}
vvss     vss    0  0

xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss  bias
rivco    ib_vco   0  10k
risspd   ib_sspd  0  10k
ridll    ib_dll   0  10k
ricml    ib_cml   0  10k
rifll    ib_fll   0  10k
ricomp   ib_comp  0  10k

* ==============================================================================
* Tank, reference and div_reset
* ==============================================================================
* The tank is a sine behind the tank's parallel resistance per side at the
* fitted swing, @TANK@ Hz, so each release finds it two periods later against
* ref_in. div_reset comes through a kit buffer as from the logic, high for
* 8 ns from 0.3 ns after a ref_in edge, every @SPACING@ s, into the analog
* top's two flip-flops.
vtankp   tankp  0  sin({vdd} @SWING@ @TANK@)
vtankn   tankn  0  sin({vdd} -@SWING@ @TANK@)
rtankp   tankp  inp  150
rtankn   tankn  inn  150

vref     ref_source    0  pulse(0 {vdd} {@TEDGE@-25p} 50p 50p {@PERIOD@/2-50p} @PERIOD@)
rref     ref_source    ref_in  50
vlogic   logic_source  0  pulse(0 {vdd} {@TEDGE@+@PERIOD@+0.3n} 50p 50p 7.95n @SPACING@)
xlogic   div_reset  logic_source  vddd vss  sg13g2_buf_1
xalign   div_hold div_hold_b ref_in div_reset vddd vddd vss  sg13g2_dfrbp_1
xrefinv  ref_in_b ref_in vddd vss  sg13g2_inv_1
xrelease div_run div_run_b ref_in_b div_hold_b vddd vddd vss  sg13g2_dfrbp_1
.ic v(xalign.net5)=0 v(xrelease.net5)={vdd}

* ==============================================================================
* Dividers, loaded as in the loop
* ==============================================================================
@DIV16@
@DIV2@
xpfdflop pfdq pfdqn fb vddd vddd vddd vss  sg13g2_dfrbp_1
cwfb     fb  0  3f

.options method=trap
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let k = 1
repeat @RELEASES@
  meas tran held when v(div_hold)=@HALF@ fall=$&k
  meas tran fb_first when v(fb)=@HALF@ rise=1 td=$&held
  meas tran fb_second when v(fb)=@HALF@ rise=2 td=$&held
  echo RESULT release $&held $&fb_first $&fb_second
  let k = k + 1
end
.endc
.end
