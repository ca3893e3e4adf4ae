* dll_delay block testbench
*-------------------------------------------------------------------------------
* dll_delay.sp   block testbench of the SSDLL delay
*-------------------------------------------------------------------------------

* corner (tt; slow is mos_ss hbt_wcs res_wcs cap_wcs 1.14 V 125 C,
* fast is mos_ff hbt_bcs res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.param supply = 1.2
.temp 27
.param duty = 0.50

.include build/netlist/dll_delay.spice
.include build/netlist/ref_buffer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and bias
Vdd vdda 0 {supply}
Vdly vdly 0 {supply}
Iib1 vdda ib1 50u
Iib2 vdda ib2 50u

* reference, 250 MHz with 50 ps edges through a kit buffer
Vsrc source 0 pulse(0 {supply} 1n 50p 50p {4n*duty-50p} 4n)
Xdrv ref_in source vdda 0 sg13g2_buf_4
Cpfd ref_in 0 10f

* delay under test, vdll held by an ideal source in place of pump B
Vctl vdll 0 0.6
Xdut ref_in vdll 0 ref_dly dll_eor ib1 vdly 0 dll_delay
Xnext ref_in ref_dly ref refb vdda 0 ref_buffer
Cref  ref  0 30f
Crefb refb 0 30f

* second copy with a floating hold cap, for the preset
Vpre dll_preset 0 pulse(0 {supply} 20n 100p 100p 1u 2u)
Rleak vfloat 0 1g
.ic v(vfloat)=0
Xpre ref_in vfloat dll_preset dly2 eor2 ib2 vdda 0 dll_delay

.control
set num_threads=1
option method=trap rshunt=1e12

* The shunt capacitor node floats while its switch is off, and at cold the
* operating point fails without rshunt.

* end-of-range thresholds
dc Vctl 0 1.2 2m
meas dc eor_low  when v(dll_eor)=0.6 fall=1
meas dc eor_high when v(dll_eor)=0.6 rise=1

* delay of both edges versus vdll
echo "vdll_V  fall_ps  rise_ps  supply_uA"
set point = 0
foreach level 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 1.0
  alter Vctl dc = $level
  tran 2p 10n
  meas tran fall trig v(ref_in) val=0.6 fall=2 targ v(ref_dly) val=0.6 fall=2
  meas tran rise trig v(ref_in) val=0.6 rise=2 targ v(ref_dly) val=0.6 rise=2
  let fall_ps = fall*1e12
  let rise_ps = rise*1e12
  meas tran supply avg i(Vdly) from=2n to=10n
  let supply_ua = -supply*1e6
  echo "$level $&fall_ps $&rise_ps $&supply_ua"
  if $point = 0
    set floor = "$&fall_ps"
  end
  set point = 1
  set longest = "$&fall_ps"
end
let range_ps = $longest - $floor
echo "floor_ps = $floor"
echo "range_ps = $&range_ps"

* preset of a floating vdll from 0 V
tran 50p 220n
meas tran preset_ns trig v(dll_preset) val=0.6 rise=1 targ v(vfloat) val=0.5 rise=1
meas tran preset_v  find v(vfloat) at=220n
.endc
.end
