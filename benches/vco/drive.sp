munsspll oscillator, slow band step of the switch drive
* ------------------------------------------------------------------------------
* drive.sp   slow-step drive template, oscillator off
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Supplies, no tail current
* ==============================================================================
vvddvco  vddvco  0  {vdd}
vvss     vss     0  0
iibvco   vddvco  ib_vco  0

* ==============================================================================
* Controls
* ==============================================================================
vvctrl   vctrl  0  @VCTRL@
vband0   band0  0  @BAND0@
vband1   band1  0  @BAND1@
vband2   band2  0  @BAND2@
vband3   band3  0  @BAND3@
vslow    band_slow  0  {vdd}

* ==============================================================================
* Oscillator
* ==============================================================================
xcoil    tankp tankn vddvco  coil
xvco     tankp tankn vctrl band0 band1 band2 band3 band_slow ib_vco vddvco vss  vco

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.gate@CELL@) v(xvco.gateb@CELL@)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @OUT@ v(xvco.gate@CELL@) v(xvco.gateb@CELL@)
.endc
.end
