munsspll oscillator, device noise into the held tank at instants of one cycle
* ------------------------------------------------------------------------------
* oscillator_noise.sp   frozen-cycle noise deck of the loaded oscillator
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Sampler pair
* ==============================================================================
* first, as in every oscillator deck, with sampler A tracking as in vco.sp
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

* drains of the mirrors whose blocks are not here, noiseless as they stand in for them
rdll     ib_dll   0  10k  noisy=0
rfll     ib_fll   0  10k  noisy=0
rcomp    ib_comp  0  10k  noisy=0

* ==============================================================================
* Controls
* ==============================================================================
* vctrl straight from a source, because its noise belongs to the loop filter
vvctrl   vctrl      0  @VCTRL@
vband0   band0      0  @BAND0@
vband1   band1      0  @BAND1@
vband2   band2      0  @BAND2@
vband3   band3      0  @BAND3@
vslow    band_slow  0  0

* ==============================================================================
* Oscillator
* ==============================================================================
xcoil    tankp tankn vddvco  coil
xvco     tankp tankn vctrl band0 band1 band2 band3 band_slow ib_vco vddvco vss  vco

* ==============================================================================
* Held cycle
* ==============================================================================
* The tank nodes are held hard, and out carries half the difference of their
* currents, which is the differential current of a source from tankn to tankp.
vholdp   tankp  0  dc 0 ac 1
vholdn   tankn  0  dc 0
hhalf    half   0     vholdp   0.5
hout     out    half  vholdn  -0.5

* The bases, tail, bias node and the pair's thermal nodes are held at DC alone,
* through 1 kH, so each is free at the noise frequencies.
@HOLDS@

* ==============================================================================
* Loads
* ==============================================================================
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
set filetype=ascii
@RUNS@
.endc
.end
