munsspll sampler pair, SSDLL and loop filter on the fitted oscillator
* ------------------------------------------------------------------------------
* sspd.sp   sampler pair closed on the fitted oscillator
* ------------------------------------------------------------------------------

@HEADER@

* ==============================================================================
* Cells
* ==============================================================================
* Transistor cells come ahead of the fitted behavioural file, because ngspice
* keeps the first definition of a subcircuit. Only the oscillator is taken
* from the fitted file.
@CELLS@

* ==============================================================================
* Run parameters
* ==============================================================================
* tref is the 50% point of the first ref_in rising edge. The oscillator's tank
* crosses zero rising at t = 0 and every period after. rhold ties vcp and vdll
* to their sources in the short open runs and leaves them free in the closed
* runs (1 TOhm).
.param duty=0.5  tref=@TREF@  vcp_level=@VCP@  vdll_level=@VDLL@  rhold=@RHOLD@
.param period=@PERIOD@  edge=50p

* ==============================================================================
* Sampler pair
* ==============================================================================
* The kit draws each device's mismatch in instance order, so sspd's instance
* comes first here as in the oscillator decks of the sample, which gives it the
* same devices in every deck of one seed.
xsspd    tankp_pin tankn_pin ref refb ref_in ss_en dll_en vcp_pin vdll_pin ib_sspd vdda 0  sspd
Vpump_a  vcp_pin   vcp   0
Vpump_b  vdll_pin  vdll  0

* ==============================================================================
* Supplies and bias
* ==============================================================================
Vvdda    vdda    0  {vdd}
Vvddvco  vddvco  0  {vdd}

xbias    ib_vco ib_sspd_out ib_dll ib_cml ib_div ib_fll ib_comp vdda 0  bias
Vibsspd  ib_sspd_out  ib_sspd  0
Ricml    ib_cml   0  10k
Ridiv    ib_div   0  10k
Rifll    ib_fll   0  10k
Ricomp   ib_comp  0  10k

* ==============================================================================
* Oscillator, fitted at the corner
* ==============================================================================
Vband0   band0      0  @BAND0@
Vband1   band1      0  @BAND1@
Vband2   band2      0  @BAND2@
Vband3   band3      0  @BAND3@
Vslow    band_slow  0  0
xvco     tankp tankn vctrl band0 band1 band2 band3 band_slow ib_vco vddvco 0  vco

* Each tank pin of the sampler pair is fed through a meter, so the load it puts
* on the tank can be read per reference phase.
Vtankp   tankp  tankp_pin  0
Vtankn   tankn  tankn_pin  0
Cwtankp  tankp  0  4f
Cwtankn  tankn  0  4f

* ==============================================================================
* Reference
* ==============================================================================
Vref     ref_source  0  pulse(0 {vdd} {tref-edge/2} {edge} {edge} {duty*period-edge} {period})
Rref     ref_source  ref_in  50

* ==============================================================================
* SSDLL, reference buffer and loop filter
* ==============================================================================
Vss_en        ss_en         0  {vdd}
Vdll_en       dll_en        0  {vdd}
Vdll_preset   dll_preset    0  0
Vvctrl_preset vctrl_preset  0  0

xfilter  vcp vctrl vctrl_preset vdda 0                          loop_filter
xdelay   ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda 0   dll_delay
xrefbuf  ref_in ref_dly ref refb vdda 0                         ref_buffer

* wire loads, as in the analog top
Cwvctrl  vctrl  0  5f
Cwvcp    vcp    0  5f

* holds for the open runs
Vhold_a  hold_vcp   0  {vcp_level}
Rhold_a  hold_vcp   vcp   {rhold}
Vhold_b  hold_vdll  0  {vdll_level}
Rhold_b  hold_vdll  vdll  {rhold}

* ==============================================================================
* Start at lock
* ==============================================================================
.ic v(vcp)={vcp_level}  v(vctrl)={vcp_level}  v(xfilter.vc1)={vcp_level}  v(vdll)={vdll_level}
@SERVO@

* ==============================================================================
* Analysis
* ==============================================================================
* The loop deck's shunts, gmin, tolerances and KLU, because the hold nodes float
* while their switches are open.
.options method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5 gmin=1e-9 rshunt=1e9
.options klu

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
