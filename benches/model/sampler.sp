munsspll sampler A and pump A on the fitted tank, SSDLL delay
* ------------------------------------------------------------------------------
* sampler.sp   detector gain, lock point, pulse A and SSDLL slope
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies, bias and reference
* ==============================================================================
.param offset=0  duty=0.5  vdll_level=@VDLL@  swing=@SWING@
vvdda    vdda        0  {vdd}
vvss     vss         0  0
vref     ref_source  0  pulse(0 {vdd} {@TEDGE@-offset-25p} 50p 50p {duty*@PERIOD@-50p} @PERIOD@)
rref     ref_source  ref_in  50

xbias    ib_vco ib_sspd_out ib_dll_out ib_cml ib_div ib_fll ib_comp vdda vss  bias
vibsspd  ib_sspd_out  ib_sspd  0
vibdll   ib_dll_out   ib_dll   0
rivco    ib_vco   0  10k
ricml    ib_cml   0  10k
ridiv    ib_div   0  10k
rifll    ib_fll   0  10k
ricomp   ib_comp  0  10k

* ==============================================================================
* Tank at the fitted swing, rising crossing `offset` after each ref_in edge
* ==============================================================================
* The ref_in edge moves and the tank does not, so every run of a secant starts
* from one operating point. A tank moved by the offset starts each run from its
* own held level, which the second reference period still remembers.
btankp   tankp  0  V={vdd+swing*sin(2*pi*@FREQUENCY@*(time-@TEDGE@))}
btankn   tankn  0  V={vdd-swing*sin(2*pi*@FREQUENCY@*(time-@TEDGE@))}

* ==============================================================================
* Sampler pair, SSDLL delay and reference buffer as in lock
* ==============================================================================
vssen    ss_en       0  {vdd}
vdllen   dll_en      0  {vdd}
vpreset  dll_preset  0  0
vvcp     vcp         0  @VCP@
vvdll    vdll        0  {vdll_level}
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss  sspd
xdelay   ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss              dll_delay
xrefbuf  ref_in ref_dly ref refb vdda vss                                   ref_buffer
cwvcp    vcp   0  5f
@SERVO@

* The hold and dump nodes float while their switches are open. With the default
* solver the operating point failed gmin and source stepping at tt, and the
* transient operating point then dropped the servo's .ic, so the deck takes the
* loop deck's shunts and KLU.
.options method=trap reltol=1e-4 gmin=1e-9 rshunt=1e9
.options klu

.control
set num_threads=1
op
let bias = i(vibsspd)
echo RESULT bias_current $&bias
@RUNS@
.endc
.end
