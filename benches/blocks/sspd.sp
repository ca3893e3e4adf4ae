munsspll sspd block testbench
* ==============================================================================
* sspd.sp   detector gain and pulse A charge at the loop's drive
* ==============================================================================

* corner: tt; slow is mos_ss res_wcs cap_wcs hbt_wcs 1.14 V 125 C swing 0.357
* vcp 0.651, fast is mos_ff res_bcs cap_bcs hbt_bcs 1.26 V -40 C swing 0.534 vcp 0.778.
* Swing and vcp are the loop bench's fit at each corner (CI run 4).
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param supply    = 1.2
.param swing     = 0.440
.param vcp_level = 0.730
* end of corner

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/sspd.spice
.include build/netlist/ref_buffer.spice
.include build/netlist/dll_delay.spice
.include build/netlist/bias.spice

* At ss, 1.14 V and -40 C the operating point failed without rshunt, as in
* the dll_delay testbench.
.options method=trap rshunt=1e12

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param theta      = 180
.param duty       = 0.5
.param period     = 4n
.param edge       = 50p
.param vdll_level = 0.6
.param vw_start   = 0.55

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

let zero_a    = -1
let span      = 10
let th        = 0
let du        = 0
let vc        = 0
let k         = 0
let next      = 0
let row       = vector(6)
let low_c     = vector(4)
let high_c    = vector(4)
let kpd_c     = vector(3)
let width_c   = vector(3)
let gm_c      = vector(3)
let window_c  = vector(3)
let slope_c   = vector(3)
let vw_level  = 0
let half      = 0
let mid_t     = 0
let rad       = 2*span*pi/180
let points    = 6
let step      = 60
let theta_c   = vector(points)*step
let ia_c      = vector(points)

* ------------------------------------------------------------------------------
* Width servo, settled over 25 reference cycles
* ------------------------------------------------------------------------------
tran 5p 100n 0 5p
meas tran vsup avg v(vdda) from=0 to=1n
let half[0] = vsup/2
meas tran vw_end   avg v(xdut.vw) from=92n to=96n
meas tran ib_bias  avg i(vmeas_b) from=92n to=96n
meas tran w_first  trig v(xdut.pulse_a) val=$&half rise=1 targ v(xdut.pulse_a) val=$&half fall=1
meas tran w_last   trig v(xdut.pulse_a) val=$&half rise=24 targ v(xdut.pulse_a) val=$&half fall=24
let vw_level[0] = vw_end
echo "vw_settled_v     = $&vw_level"
echo "width_first_ns   = $&w_first"
echo "width_last_ns    = $&w_last"
alterparam vw_start = $&vw_level

* ------------------------------------------------------------------------------
* Pump A current against phase, 60 degree steps, 50% duty
* ------------------------------------------------------------------------------
echo "theta_deg  pump_a_ua  pump_b_ua"
let k[0] = 0
while k < points
  let th[0] = theta_c[k]
  alterparam theta = $&th
  reset
  tran 2.5p 9n 0 2.5p
  meas tran ia avg i(vmeas_a) from=5n to=9n
  meas tran ib avg i(vmeas_b) from=5n to=9n
  let ia_c[k] = ia*1e6
  let row[0] = ia*1e6
  let row[1] = ib*1e6
  let ia_k  = row[0]
  let ib_k  = row[1]
  echo "$&th  $&ia_k  $&ib_k"
  let k[0] = k + 1
end

* A positive pump A current raises vctrl and the oscillator frequency, which
* moves the sampled phase to a larger theta, so the stable zero is a fall.
let k[0] = 0
while k < points
  let next[0] = k + 1
  if next = points
    let next[0] = 0
  end
  if ia_c[k] > 0
    if ia_c[next] <= 0
      let zero_a[0] = theta_c[k] + step*ia_c[k]/(ia_c[k] - ia_c[next])
    end
  end
  let k[0] = k + 1
end
if zero_a < 0
  echo "no stable zero for pump A"
  quit 1
end
echo "zero_a_deg       = $&zero_a"

* ------------------------------------------------------------------------------
* Detector gain, held slope and pump gm at each duty
* ------------------------------------------------------------------------------
* The secant spans +-10 degrees about the zero. Its charge is taken over the
* second and third cycles, because in the first the hold nodes start from the
* operating point and not from a sample. The held difference and the
* pump's plateau current are read in the middle of the second pulse. The
* window is the cycle's charge over the plateau current, the pulse A width
* that the charge sees.
echo "duty  kpd_ua_per_rad  width_ns  window_ns  held_v_per_rad  gm_us  start_guard_ns  end_guard_ns  b_guard_ns"
let k[0] = 0
foreach duty_case 0.45 0.5 0.55
  alterparam duty = $duty_case
  let th[0] = zero_a - span
  alterparam theta = $&th
  reset
  tran 2.5p 13n 0 2.5p
  meas tran ia_low avg i(vmeas_a) from=5n to=13n
  meas tran a_rise when v(xdut.pulse_a)=$&half rise=2
  meas tran a_fall when v(xdut.pulse_a)=$&half fall=2
  let mid_t[0] = (a_rise + a_fall)/2
  let held = v(xdut.hold_ap) - v(xdut.hold_an)
  meas tran held_low find held at=$&mid_t
  meas tran plateau_low find i(vmeas_a) at=$&mid_t
  let low_c[0] = ia_low
  let low_c[1] = held_low
  let low_c[2] = plateau_low
  let th[0] = zero_a + span
  alterparam theta = $&th
  reset
  tran 2.5p 13n 0 2.5p
  meas tran ia_high avg i(vmeas_a) from=5n to=13n
  let held = v(xdut.hold_ap) - v(xdut.hold_an)
  meas tran held_high find held at=$&mid_t
  meas tran plateau_high find i(vmeas_a) at=$&mid_t
  meas tran ref_rise when v(ref)=$&half rise=2
  meas tran ref_fall when v(ref)=$&half fall=2
  meas tran ref_next when v(ref)=$&half rise=3
  meas tran a_rise2  when v(xdut.pulse_a)=$&half rise=2
  meas tran a_fall2  when v(xdut.pulse_a)=$&half fall=2
  meas tran b_fall   when v(xdut.pulse_b)=$&half fall=2
  let kpd_c[k]   = -(ia_high - low_c[0])*1e6/rad
  let width_c[k] = (a_fall2 - a_rise2)*1e9
  let slope_c[k] = (held_high - low_c[1])/rad
  let window_c[k] = (ia_high - low_c[0])*4/(plateau_high - low_c[2])
  let gm_c[k]    = -(plateau_high - low_c[2])/(held_high - low_c[1])*1e6
  let row[0] = (a_rise2 - ref_rise)*1e9
  let row[1] = (ref_fall - a_fall2)*1e9
  let row[2] = (ref_next - b_fall)*1e9
  let kpd_k   = kpd_c[k]
  let width_k = width_c[k]
  let window_k = window_c[k]
  let slope_k = slope_c[k]
  let gm_k    = gm_c[k]
  let start_k = row[0]
  let end_k   = row[1]
  let b_k     = row[2]
  echo "$duty_case  $&kpd_k  $&width_k  $&window_k  $&slope_k  $&gm_k  $&start_k  $&end_k  $&b_k"
  let k[0] = k + 1
end
let width_spread = 100*(vecmax(width_c) - vecmin(width_c))/mean(width_c)
let window_spread = 100*(vecmax(window_c) - vecmin(window_c))/mean(window_c)
let kpd_spread   = 100*(vecmax(kpd_c) - vecmin(kpd_c))/mean(kpd_c)
echo "width_spread_pct = $&width_spread"
echo "window_spread_pct = $&window_spread"
echo "kpd_spread_pct   = $&kpd_spread"

* ------------------------------------------------------------------------------
* Detector gain at the ends of the vctrl window, 50% duty
* ------------------------------------------------------------------------------
alterparam duty = 0.5
foreach level 0.3 0.9
  alterparam vcp_level = $level
  let th[0] = zero_a - span
  alterparam theta = $&th
  reset
  tran 2.5p 13n 0 2.5p
  meas tran ia_low avg i(vmeas_a) from=5n to=13n
  let low_c[2] = ia_low
  let th[0] = zero_a + span
  alterparam theta = $&th
  reset
  tran 2.5p 13n 0 2.5p
  meas tran ia_high avg i(vmeas_a) from=5n to=13n
  let kpd_window = -(ia_high - low_c[2])*1e6/rad
  echo "kpd_at_vcp_$level = $&kpd_window"
end
.endc
.end
