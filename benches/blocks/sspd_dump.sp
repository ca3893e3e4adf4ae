munsspll sspd dump return testbench
* ==============================================================================
* sspd_dump.sp   charge into vcp and vdll outside the pulses
* ==============================================================================

* corner: tt; slow is mos_ss res_wcs cap_wcs hbt_wcs 1.14 V 125 C swing 0.356,
* fast is mos_ff res_bcs cap_bcs hbt_bcs 1.26 V -40 C swing 0.535. Each swing is
* the tank swing a side that the loop bench fitted at that corner in CI run 3.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param supply = 1.2
.param swing  = 0.440
* end of corner

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/sspd.spice
.include build/netlist/ref_buffer.spice
.include build/netlist/dll_delay.spice
.include build/netlist/bias.spice

.options method=trap

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param theta      = 150
.param duty       = 0.5
.param period     = 4n
.param edge       = 50p
.param vcp_level  = 0.6
.param vdll_level = 0.6
.param vw_start   = 0.535

vdda  vdda 0 {supply}
vss   vss  0 0

* bias from the bias cell, unused outputs into diodes
xbias ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss bias
.subckt receiver pin
xmn pin pin 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
xr1 ib_vco  receiver
xr2 ib_cml  receiver
xr3 ib_div  receiver
xr4 ib_fll  receiver
xr5 ib_comp receiver

* ref_in through 50 Ohm into the delay, the buffer and the pulsers
vrefin ref_src 0 pulse(0 {supply} 1n {edge} {edge} {duty*period - edge} {period})
rrefin ref_src ref_in 50
vdllpre dll_preset 0 0
xdelay ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss dll_delay
xrefbuf ref_in ref_dly ref refb vdda vss ref_buffer

* Tank as an 8 GHz sine behind 25 Ohm a side. theta is the phase of
* tankp - tankn at the 50% point of the ref_in rising edge.
vtp tank_sp 0 sin({supply} {swing}  8g 0 0 {theta - 360*8g*(1n + edge/2)})
vtn tank_sn 0 sin({supply} {-swing} 8g 0 0 {theta - 360*8g*(1n + edge/2)})
rtp tank_sp tankp 25
rtn tank_sn tankn 25

vss_en  ss_en  0 {supply}
vdll_en dll_en 0 {supply}

* ------------------------------------------------------------------------------
* Device under test, outputs held at their lock levels
* ------------------------------------------------------------------------------
xdut tankp tankn ref refb ref_in ss_en dll_en vcp vdll_pin ib_sspd vdda vss sspd
vmeas_a vcp  0 {vcp_level}
vmeas_b vdll_pin vdll 0
vhold_b vdll 0 {vdll_level}

* The width servo is started at its settled level, found by the first run.
.ic v(xdut.vw)={vw_start}

* wire loads, as estimated for the analog top
cwtankp tankp 0 4f
cwtankn tankn 0 4f
cwref   ref   0 3f
cwrefb  refb  0 3f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Charge in and outside the pulses, five reference cycles
* ------------------------------------------------------------------------------
* A pulse counts from the first 5% of its gate swing on either switch gate, so
* the switch edges belong to it and only the charge between pulses is left.
tran 2.5p 25n 0 2.5p
meas tran vsup avg v(vdda) from=0 to=1n
let edge_low  = 0.05*vsup
let edge_high = 0.95*vsup
let in_a = (v(xdut.pulse_a) gt edge_low) | (v(xdut.pulse_a_n) lt edge_high)
let in_b = (v(xdut.pulse_b) gt edge_low) | (v(xdut.pulse_b_n) lt edge_high)
let offset_a_v = v(xdut.dump_a) - v(vcp)
let offset_b_v = v(xdut.dump_b) - v(vdll)
let ia = i(vmeas_a)
let ib = i(vmeas_b)
let ia_in  = ia*in_a
let ia_out = ia*(1 - in_a)
let ib_in  = ib*in_b
let ib_out = ib*(1 - in_b)
meas tran qa_in  integ ia_in  from=5n to=25n
meas tran qa_out integ ia_out from=5n to=25n
meas tran qb_in  integ ib_in  from=5n to=25n
meas tran qb_out integ ib_out from=5n to=25n
meas tran dump_a_offset avg offset_a_v from=5n to=25n
meas tran dump_b_offset avg offset_b_v from=5n to=25n
let qa_in_fc   = qa_in*1e15/5
let qa_out_fc  = qa_out*1e15/5
let qb_in_fc   = qb_in*1e15/5
let qb_out_fc  = qb_out*1e15/5
let ratio_a    = 100*abs(qa_out/qa_in)
let ratio_b    = 100*abs(qb_out/qb_in)
let offset_a   = dump_a_offset*1e3
let offset_b   = dump_b_offset*1e3
echo "charge_a_in_pulse_fc   = $&qa_in_fc"
echo "charge_a_outside_fc    = $&qa_out_fc"
echo "outside_over_in_a_pct  = $&ratio_a"
echo "charge_b_in_pulse_fc   = $&qb_in_fc"
echo "charge_b_outside_fc    = $&qb_out_fc"
echo "outside_over_in_b_pct  = $&ratio_b"
echo "dump_a_minus_vcp_mv    = $&offset_a"
echo "dump_b_minus_vdll_mv   = $&offset_b"
.endc
.end
