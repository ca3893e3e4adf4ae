munsspll sspd pump A tail testbench
* ==============================================================================
* sspd_tail.sp   pump A's tail current during pulse A
* ==============================================================================

* corner: tt only. The swing and vcp are those of the loop fit at tt in CI
* run 6, and vdll is that of its check run in LOCKED.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param supply = 1.2
.param swing  = 0.428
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
* theta 84 holds pump A's charge per cycle near zero at this drive, so the pair
* sits at its lock. vw starts at the servo's settled tt level.
.param theta      = 84
.param duty       = 0.5
.param period     = 4n
.param edge       = 50p
.param vcp_level  = 0.584
.param vdll_level = 0.563
.param vw_start   = 0.531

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

* ref_in through 50 Ohm with 50 ps edges, as in the loop deck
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
xdut tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss sspd
vmeas_a vcp  0 {vcp_level}
vhold_b vdll 0 {vdll_level}

.ic v(xdut.vw)={vw_start}

* wire loads, as estimated for the analog top
cwtankp tankp 0 4f
cwtankn tankn 0 4f
cwref   ref   0 3f
cwrefb  refb  0 3f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Tail and bias currents while pulse A is high, three reference cycles
* ------------------------------------------------------------------------------
save v(vdda) v(xdut.pulse_a) i(vmeas_a) @n.xdut.xmpta.nsg13_lv_pmos[ids]
+ @n.xdut.xmpb.nsg13_lv_pmos[ids] @n.xdut.xmnb.nsg13_lv_nmos[ids]
+ @n.xdut.xmpta.nsg13_lv_pmos[vds] @n.xdut.xmpta.nsg13_lv_pmos[vdss]
tran 2.5p 17n 0 2.5p
meas tran vsup avg v(vdda) from=0 to=1n
let in_a   = v(xdut.pulse_a) gt 0.5*vsup
let tail_a = @n.xdut.xmpta.nsg13_lv_pmos[ids]*in_a
let bias_p = @n.xdut.xmpb.nsg13_lv_pmos[ids]*in_a
let bias_n = @n.xdut.xmnb.nsg13_lv_nmos[ids]*in_a
meas tran pulse_a_time integ in_a   from=5n to=17n
meas tran tail_a_q     integ tail_a from=5n to=17n
meas tran bias_p_q     integ bias_p from=5n to=17n
meas tran bias_n_q     integ bias_n from=5n to=17n
meas tran qa           integ i(vmeas_a) from=5n to=17n
let vds_a  = abs(@n.xdut.xmpta.nsg13_lv_pmos[vds])*in_a
let vdss_a = abs(@n.xdut.xmpta.nsg13_lv_pmos[vdss])*in_a
meas tran vds_q        integ vds_a  from=5n to=17n
meas tran vdss_q       integ vdss_a from=5n to=17n
let pulse_a_ns = pulse_a_time*1e9/3
let tail_ua    = tail_a_q*1e6/pulse_a_time
let mpb_ua     = bias_p_q*1e6/pulse_a_time
let ib_ua      = bias_n_q*1e6/pulse_a_time
let charge_fc  = qa*1e15/3
let vds_v      = vds_q/pulse_a_time
let vdsat_v    = vdss_q/pulse_a_time
echo "pulse_a_ns          = $&pulse_a_ns"
echo "tail_a_ua           = $&tail_ua"
echo "mpb_ua              = $&mpb_ua"
echo "ib_sspd_ua          = $&ib_ua"
echo "charge_a_fc         = $&charge_fc"
echo "tail_vds_v          = $&vds_v"
echo "tail_vdsat_v        = $&vdsat_v"
.endc
.end
