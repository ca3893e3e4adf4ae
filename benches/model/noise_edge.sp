munsspll reference buffer at sampler A's sampling edge
* ------------------------------------------------------------------------------
* noise_edge.sp   slew and noise of each stage of the ref rising edge
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies, bias and reference
* ==============================================================================
.param level=0 forced=0
vvdda    vdda        0  {vdd}
vvss     vss         0  0
vref     ref_source  0  @SOURCE@
rref     ref_source  ref_in  50
xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss  bias
rivco    ib_vco   0  10k
ricml    ib_cml   0  10k
ridiv    ib_div   0  10k
rifll    ib_fll   0  10k
ricomp   ib_comp  0  10k

* ==============================================================================
* Tank, sampler pair as the buffer's load, SSDLL delay
* ==============================================================================
@TANK@
vssen    ss_en       0  {vdd}
vdllen   dll_en      0  {vdd}
vpreset  dll_preset  0  0
vvdll    vdll        0  @VDLL@
vvcp     vcp         0  @VCP@
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss  sspd
xdelay   ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss              dll_delay
xrefbuf  ref_in ref_dly ref refb vdda vss                                   ref_buffer
@FORCE@

* KLU stays off, because it breaks .noise.
.options method=trap reltol=1e-4 gmin=1e-9 rshunt=1e9

.control
set num_threads=1
set filetype=ascii
@RUNS@
.endc
.end
