munsspll oscillator, loaded tank at one band code and control voltage
* ------------------------------------------------------------------------------
* vco.sp   oscillator bench template, band and vctrl runs
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies and bias
* ==============================================================================
vvddvco  vddvco  0  {vdd}
vvdda    vdda    0  {vdd}
vvddd    vddd    0  {vdd}
vvss     vss     0  0

* each bias output is a 50 uA pmos mirror from vdda
iibvco   vdda  ib_vco   50u
iibsspd  vdda  ib_sspd  50u
iibcml   vdda  ib_cml   50u
iibdiv   vdda  ib_div   50u

* ==============================================================================
* Controls
* ==============================================================================
* vctrl sees the loop filter's C2 behind the pump's output resistance
vvctrl   vctrl_in   0       0.6
rvctrl   vctrl_in   vctrl   1k
cvctrl   vctrl      0       1.2p

vband0   band0_in   0   0
vband1   band1_in   0   0
vband2   band2_in   0   0
vband3   band3_in   0   0
vslow    slow_in    0   0
rband0   band0_in   band0      200
rband1   band1_in   band1      200
rband2   band2_in   band2      200
rband3   band3_in   band3      200
rslow    slow_in    band_slow  200

* ==============================================================================
* Oscillator
* ==============================================================================
xcoil    tankp tankn vddvco  coil
xvco     tankp tankn vctrl band0 band1 band2 band3 band_slow ib_vco vddvco vss  vco
@HOLD@

* start near full swing, the coil's current sets the kick
.ic v(tankp)={vdd+0.025} v(tankn)={vdd-0.025}

* ==============================================================================
* Loads
* ==============================================================================
* sampler A tracks and B holds, pumps and SSDLL off
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss  sspd
vref     ref     0  0
vrefb    refb    0  {vdd}
vrefin   ref_in  0  0
vssen    ss_en   0  0
vdllen   dll_en  0  0
vvcp     vcp     0  0.6
vvdll    vdll    0  0.6

xoutbuf  tankp tankn clk_out_p clk_out_n ib_cml vdda vss  cml_buffer
cloadp   clk_out_p  0  150f
cloadn   clk_out_n  0  150f

xdiv16   tankp tankn div16 ib_div vddd vss  cml_div16
cdiv16   div16  0  5f

* ==============================================================================
* Runs
* ==============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) i(vvddvco)
@RUNS@
.endc
.end
