munsspll sampler pair, tank pin load through the reference cycle
* ------------------------------------------------------------------------------
* load.sp   tank pin currents of the sspd at the fitted swing
* ------------------------------------------------------------------------------
@HEADER@
@CELLS@

* ==============================================================================
* Sampler pair in lock, SSDLL at a fixed control
* ==============================================================================
* The kit draws mismatch instance by instance in deck order, so sspd comes first.
* An oscillator deck that places it first too gives a sample the same sspd.
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss  sspd
xdelay   ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss              dll_delay
xrefbuf  ref_in ref_dly ref refb vdda vss                                   ref_buffer
vssen    ss_en       0  {vdd}
vdllen   dll_en      0  {vdd}
vpreset  dll_preset  0  0
vvcp     vcp         0  @VCP@
vvdll    vdll        0  @VDLL@
cwvcp    vcp   0  5f
cdlleor  dll_eor  0  5f

* ==============================================================================
* Supplies, bias and reference
* ==============================================================================
vvdda    vdda        0  {vdd}
vvss     vss         0  0

* ref_in as the loop deck gives it, 50 ps edges behind 50 Ohm, one duty a cycle
vref     ref_source  0  pwl(@REFERENCE@)
rref     ref_source  ref_in  50

* the blocks fed here hold their own mirrors, the rest end in resistors
xbias    ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss  bias
rivco    ib_vco   0  10k
ricml    ib_cml   0  10k
ridiv    ib_div   0  10k
rifll    ib_fll   0  10k
ricomp   ib_comp  0  10k

* ==============================================================================
* Tank at the fitted swing, rising through zero at @TZERO@
* ==============================================================================
* The drive is ideal, so the zero-volt sources carry exactly the current into the
* block's tank pins.
btankp   drivep  0  V={vdd+@SWING@*sin(2*pi*@FREQUENCY@*(time-@TZERO@))}
btankn   driven  0  V={vdd-@SWING@*sin(2*pi*@FREQUENCY@*(time-@TZERO@))}
vitankp  drivep  tankp  0
vitankn  driven  tankn  0

* The hold and dump nodes float while their switches are open, so the deck takes
* the loop deck's shunts and KLU. The 1 nS shunt on a tank pin is under 1e-6 of its
* admittance at 8 GHz.
.options method=trap reltol=1e-4 gmin=1e-9 rshunt=1e9
.options klu

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(tankp) v(tankn) i(vitankp) i(vitankn) v(ref) v(refb) v(ref_in)
.endc
.end
