munsspll oscillator, loaded tank at one band code and control voltage
* ------------------------------------------------------------------------------
* vco.sp   oscillator bench template, band and vctrl runs
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@
.options method=trap

* ==============================================================================
* Sampler pair
* ==============================================================================
* The kit draws mismatch in instance order, so sspd comes first here as in every
* deck of a sample, and takes the same devices in each.
* sampler A tracks and B holds, pumps and SSDLL off
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss  sspd
vref     ref     0  0
vrefb    refb    0  {vdd}
vrefin   ref_in  0  0
vssen    ss_en   0  0
vdllen   dll_en  0  0
vvcp     vcp     0  0.6
vvdll    vdll    0  0.6

* ==============================================================================
* Supplies and bias
* ==============================================================================
vvddvco  vddvco  0  {vdd}
vvdda    vdda    0  {vdd}
vvddd    vddd    0  {vdd}
vvss     vss     0  0

xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss  bias

* the SSDLL, FLL pump and comparators are not here, so their mirrors end in a drain
* at about the nmos diode voltage those blocks hold
rdll     ib_dll   0  10k
rfll     ib_fll   0  10k
rcomp    ib_comp  0  10k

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

* The kick sets the coil's current and so the first swing. The bias nodes start at
* the means of a settled run nearby, because from their operating point the
* envelope overshoots and takes about 20 ns to come back.
.param kick=0.025 s_vbias=0 s_ib=0 s_tail=0 s_basep=0 s_basen=0 s_vctrl=0
.ic v(tankp)={vdd+kick} v(tankn)={vdd-kick}
@START@

* ==============================================================================
* Loads
* ==============================================================================
* the analog top's estimated tank wire loads, so the fit matches the loop deck
cwtankp  tankp  vss  4f
cwtankn  tankn  vss  4f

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
save v(tankp) v(tankn) v(xvco.basep) v(xvco.basen) v(xvco.vbias) v(ib_vco) v(xvco.tail) v(vctrl) i(vvddvco)
@RUNS@
.endc
.end
