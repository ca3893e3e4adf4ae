munsspll sspd block testbench
* ==============================================================================
* sspd.sp   sampler pair and pump gain, pulse timing
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/sspd.spice
.include build/netlist/loop_filter.spice

.options method=trap noinit

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param supply     = 1.2
.param theta      = 180
.param duty       = 0.5
.param rise_delay = 0.2n
.param fall_delay = 0.4n
.param amplitude  = 0.8
.param period     = 4n
.param edge       = 50p

* supply, and the bias mirror on its own supply so i(vdda) is the block alone
vdda  vdda   0 {supply}
vss   vss    0 0
vbias vbias  0 {supply}
iib   vbias  ib_sspd 50u

* Tank as an 8 GHz sine behind 25 Ohm a side. theta is the phase of
* tankp - tankn at the 50% point of the ref rising edge, so 180 degrees puts a
* falling zero crossing exactly on that edge.
vtp tank_sp 0 sin({supply} {amplitude} 8g 0 0 {theta - 360*8g*(1n + rise_delay + edge/2)})
vtn tank_sn 0 sin({supply} {-amplitude} 8g 0 0 {theta - 360*8g*(1n + rise_delay + edge/2)})
rtp tank_sp tankp 25
rtn tank_sn tankn 25

* reference clocks, ref and refb with exactly complementary edges
vrefin ref_in_s 0 pulse(0 {supply} 1n {edge} {edge} {duty*period - edge} {period})
vref   ref_s    0 pulse(0 {supply} {1n + rise_delay} {edge} {edge} {duty*period + fall_delay - rise_delay - edge} {period})
vrefb  refb_s   0 pulse({supply} 0 {1n + rise_delay} {edge} {edge} {duty*period + fall_delay - rise_delay - edge} {period})
rrefin ref_in_s ref_in 100
rref   ref_s    ref    100
rrefb  refb_s   refb   100

* enables and preset from logic buffers
vss_en  ss_en  0 {supply}
vdll_en dll_en 0 {supply}
vpreset preset_s 0 pulse({supply} 0 0.5n {edge} {edge} 1 2)
rpreset preset_s vctrl_preset 100

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
xdut tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss sspd

* pump A into the loop filter, pump B into the SSDLL hold capacitor
vfilter vfilter 0 {supply}
vmeas_a vcp filter_in 0
xfilter filter_in vctrl vctrl_preset vfilter vss loop_filter
vmeas_b vdll hold_in 0
chold hold_in 0 11p
.ic v(hold_in)=0.6

* wire loads, as estimated for the analog top
cwtankp tankp 0 4f
cwtankn tankn 0 4f
cwref   ref   0 3f
cwrefb  refb  0 3f
cwvcp   vcp   0 5f
cwvctrl vctrl 0 5f

.control
set num_threads=1

* Results live in the const plot, because every tran opens a new plot. They
* are written by index so that they stay there.
let zero_a    = -1
let zero_b    = -1
let kpd_a     = 0
let kpd_b     = 0
let supply_ua = 0
let span      = 10
let th        = 0
let ia_low_c  = 0
let ia_high_c = 0
let ib_low_c  = 0
let ib_high_c = 0
let row_a     = 0
let row_b     = 0
let row_sup   = 0
let k         = 0
let next      = 0

* ------------------------------------------------------------------------------
* Pump current against phase, 60 degree steps
* ------------------------------------------------------------------------------
let points  = 6
let step    = 60
let theta_c = vector(points)*step
let ia_c    = vector(points)
let ib_c    = vector(points)
let isup_c  = vector(points)
echo "theta_deg  pump_a_ua  pump_b_ua  supply_ua"
let k[0] = 0
while k < points
  let th[0] = theta_c[k]
  alterparam theta = $&th
  reset
  tran 2.5p 17n 0 2.5p
  meas tran ia avg i(vmeas_a) from=5n to=17n
  meas tran ib avg i(vmeas_b) from=5n to=17n
  meas tran isup avg i(vdda) from=5n to=17n
  let ia_c[k] = ia*1e6
  let ib_c[k] = ib*1e6
  let isup_c[k] = -isup*1e6
  let row_a[0] = ia_c[k]
  let row_b[0] = ib_c[k]
  let row_sup[0] = isup_c[k]
  echo "$&th  $&row_a  $&row_b  $&row_sup"
  let k[0] = k + 1
end

* Stable zeros, where the current falls through zero as theta rises. A
* positive pump A current raises vctrl and the oscillator frequency, and a
* positive pump B current raises vdll and the delay of the ref falling edge,
* so both move the sampled phase to a larger theta.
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
  if ib_c[k] > 0
    if ib_c[next] <= 0
      let zero_b[0] = theta_c[k] + step*ib_c[k]/(ib_c[k] - ib_c[next])
    end
  end
  let k[0] = k + 1
end
if zero_a < 0
  echo "no stable zero for pump A"
  quit 1
end
if zero_b < 0
  echo "no stable zero for pump B"
  quit 1
end

* ------------------------------------------------------------------------------
* Detector gain, secant over +-10 degrees around each zero
* ------------------------------------------------------------------------------
let th[0] = zero_a - span
alterparam theta = $&th
reset
tran 2.5p 17n 0 2.5p
meas tran ia_low avg i(vmeas_a) from=5n to=17n
let ia_low_c[0] = ia_low
let th[0] = zero_a + span
alterparam theta = $&th
reset
tran 2.5p 17n 0 2.5p
meas tran ia_high avg i(vmeas_a) from=5n to=17n
let ia_high_c[0] = ia_high
let th[0] = zero_b - span
alterparam theta = $&th
reset
tran 2.5p 17n 0 2.5p
meas tran ib_low avg i(vmeas_b) from=5n to=17n
let ib_low_c[0] = ib_low
let th[0] = zero_b + span
alterparam theta = $&th
reset
tran 2.5p 17n 0 2.5p
meas tran ib_high avg i(vmeas_b) from=5n to=17n
let ib_high_c[0] = ib_high
let kpd_a[0] = -(ia_high_c - ia_low_c)*1e6/(2*span*pi/180)
let kpd_b[0] = -(ib_high_c - ib_low_c)*1e6/(2*span*pi/180)
let supply_ua[0] = mean(isup_c)
echo "zero_a_deg       = $&zero_a"
echo "zero_b_deg       = $&zero_b"
echo "kpd_a_ua_per_rad = $&kpd_a"
echo "kpd_b_ua_per_rad = $&kpd_b"
echo "supply_ua        = $&supply_ua"

* ------------------------------------------------------------------------------
* Pulse timing at the input duty and DLL delay extremes, locked phase
* ------------------------------------------------------------------------------
let th[0] = zero_a
alterparam theta = $&th
echo "duty  fall_delay_ns  a_start  a_end_guard  a_width  b_start  b_width  b_end_guard (ns)"
foreach duty_case 0.45 0.5 0.55
  foreach delay_case 0.2n 0.6n
    alterparam duty = $duty_case
    alterparam fall_delay = $delay_case
    reset
    tran 2.5p 10n 0 2.5p
    meas tran ref_rise  when v(ref)=0.6 rise=2
    meas tran ref_fall  when v(ref)=0.6 fall=2
    meas tran ref_next  when v(ref)=0.6 rise=3
    meas tran a_rise    when v(xdut.pulse_a)=0.6 rise=2
    meas tran a_fall    when v(xdut.pulse_a)=0.6 fall=2
    meas tran b_rise    when v(xdut.pulse_b)=0.6 rise=2
    meas tran b_fall    when v(xdut.pulse_b)=0.6 fall=2
    let a_start = (a_rise - ref_rise)*1e9
    let a_guard = (ref_fall - a_fall)*1e9
    let a_width = (a_fall - a_rise)*1e9
    let b_start = (b_rise - ref_fall)*1e9
    let b_width = (b_fall - b_rise)*1e9
    let b_guard = (ref_next - b_fall)*1e9
    echo "$duty_case  $delay_case  $&a_start  $&a_guard  $&a_width  $&b_start  $&b_width  $&b_guard"
  end
end
.endc
.end
