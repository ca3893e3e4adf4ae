* ref_buffer block testbench
*-------------------------------------------------------------------------------
* ref_buffer.sp   block testbench of the reference buffer
*-------------------------------------------------------------------------------

* corner (tt; slow is mos_ss hbt_wcs res_wcs cap_wcs 1.14 V 125 C,
* fast is mos_ff hbt_bcs res_bcs cap_bcs 1.26 V -40 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.param supply = 1.2
.temp 27

.include build/netlist/ref_buffer.spice
.include build/netlist/dll_delay.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the buffers under test on their own source
Vdd    vdda   0 {supply}
Vbuf50 vbuf50 0 {supply}
Vbuf55 vbuf55 0 {supply}

* 250 MHz reference at 50% and 55% duty, 50 ps edges through a kit buffer
Vs50 source50 0 pulse(0 {supply} 1n 50p 50p 1.95n 4n)
Vs55 source55 0 pulse(0 {supply} 1n 50p 50p 2.15n 4n)
Xd50 in50 source50 vdda 0 sg13g2_buf_4
Xd55 in55 source55 vdda 0 sg13g2_buf_4
Cp50 in50 0 10f
Cp55 in55 0 10f

* delay at mid-range vdll
Vctl vdll 0 0.6
Iib50 vdda ib50 50u
Iib55 vdda ib55 50u
Xdly50 in50 vdll 0 dly50 eor50 ib50 vdda 0 dll_delay
Xdly55 in55 vdll 0 dly55 eor55 ib55 vdda 0 dll_delay

* buffers under test, 30 fF of sampler gates on each output
Xbuf50 in50 dly50 ref50 refb50 vbuf50 0 ref_buffer
Xbuf55 in55 dly55 ref55 refb55 vbuf55 0 ref_buffer
Cr50  ref50  0 30f
Cb50  refb50 0 30f
Cr55  ref55  0 30f
Cb55  refb55 0 30f

.control
set num_threads=1
option method=trap rshunt=1e12

* rshunt keeps the floating shunt node of dll_delay defined at cold
tran 1p 13n

* sampling edge (ref rising, refb falling) and the delayed edge
foreach duty 50 55
  meas tran skew_rise_$duty   trig v(refb$duty) val=0.6 fall=3 targ v(ref$duty) val=0.6 rise=3
  meas tran skew_fall_$duty   trig v(refb$duty) val=0.6 rise=3 targ v(ref$duty) val=0.6 fall=3
  meas tran ref_rise_$duty    trig v(ref$duty)  val=0.24 rise=3 targ v(ref$duty)  val=0.96 rise=3
  meas tran ref_fall_$duty    trig v(ref$duty)  val=0.96 fall=3 targ v(ref$duty)  val=0.24 fall=3
  meas tran refb_rise_$duty   trig v(refb$duty) val=0.24 rise=3 targ v(refb$duty) val=0.96 rise=3
  meas tran refb_fall_$duty   trig v(refb$duty) val=0.96 fall=3 targ v(refb$duty) val=0.24 fall=3
  meas tran in_to_ref_$duty   trig v(in$duty)   val=0.6 rise=3  targ v(ref$duty)  val=0.6 rise=3
  meas tran high_$duty        trig v(ref$duty)  val=0.6 rise=3  targ v(ref$duty)  val=0.6 fall=3
  meas tran current_$duty     avg i(vbuf$duty) from=5n to=13n
end
.endc
.end
