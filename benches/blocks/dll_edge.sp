munsspll SSDLL edge testbench
* ==============================================================================
* dll_edge.sp   ref falling edge at pump B's stable zero
* ==============================================================================

* corner: tt; the runner swaps this block for slow and fast
* swing a side and vctrl are the loop bench's 8.0 GHz fit of CI run 3
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param supply = 1.2
.param swing  = 0.440
.param vctrl  = 0.730
* end of corner

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/sspd.spice
.include build/netlist/ref_buffer.spice
.include build/netlist/dll_delay.spice
.include build/netlist/bias.spice

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param vdll_level = 0.6
.param cross      = 3.5n
.param duty       = 0.5
.param period     = 4n
.param edge       = 50p
.param first      = 1n
.param frequency  = 8g
.param vw_start   = 0.55

vdda  vdda 0 {supply}
vss   vss  0 0

* bias from the bias cell, unused outputs into resistors
xbias ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss bias
rivco  ib_vco  0 10k
ricml  ib_cml  0 10k
ridiv  ib_div  0 10k
rifll  ib_fll  0 10k
ricomp ib_comp 0 10k

* ref_in rises through its 50% point at `first`, behind the loop deck's 50 Ohm
vrefin ref_src 0 pulse(0 {supply} {first - edge/2} {edge} {edge} {duty*period - edge} {period})
rrefin ref_src ref_in 50
vdllpre dll_preset 0 0
xdelay ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss dll_delay
xrefbuf ref_in ref_dly ref refb vdda vss ref_buffer

* tankp - tankn falls through zero at `cross` and every 125 ps from it
btankp tankp 0 V={supply + swing*sin(2*pi*frequency*(cross - time))}
btankn tankn 0 V={supply - swing*sin(2*pi*frequency*(cross - time))}

vss_en  ss_en  0 {supply}
vdll_en dll_en 0 {supply}

* ------------------------------------------------------------------------------
* Device under test, outputs held at their lock levels
* ------------------------------------------------------------------------------
* The meter sits in the sspd's own vdll pin, so the delay's gate kickback is
* not counted as pump B charge.
xdut tankp tankn ref refb ref_in ss_en dll_en vcp vdll_pin ib_sspd vdda vss sspd
vcp_hold vcp 0 {vctrl}
vmeas_b  vdll_pin vdll 0
vhold_b  vdll 0 {vdll_level}
.ic v(xdut.vw)={vw_start}

* wire loads, as estimated for the analog top
cwtankp tankp 0 4f
cwtankn tankn 0 4f
cwref   ref   0 3f
cwrefb  refb  0 3f

* The hold and dump nodes float while their switches are open, so the deck
* takes the shunts of the loop deck.
.options method=trap reltol=1e-4 gmin=1e-9 rshunt=1e9

.control
set num_threads=1

let vdll_base   = 0.6
let tank_period = 125p
let points      = 8
let refines     = 3
let tolerance   = 0.01
let lead        = 0.2n
let edge_c      = vector(points)
let charge_c    = vector(points)
let half        = 0
let t_fall      = 0
let t_stop      = 0
let t_from      = 0
let cross_t     = 0
let level       = 0
let k           = 0
let next        = 0
let direction   = 0
let zero        = 0
let found       = 0
let e1          = 0
let q1          = 0
let e2          = 0
let q2          = 0
let e_new       = 0
let wrap        = 0
let q_new       = 0
let cycle       = 4n
let delay       = 0
let dll_slope   = 0
let e_k         = 0
let q_k         = 0
let gain        = 0
let shift       = 0
let edge_ps     = 0

* ------------------------------------------------------------------------------
* ref falling edge at the sampler gate, and its move with vdll
* ------------------------------------------------------------------------------
* A positive pump B charge raises vdll. The delay's sign against vdll decides
* which zero of the charge is stable, so it is measured here.
alterparam vdll_level = $&vdll_base
reset
tran 2.5p 4.5n 0 2.5p
meas tran vsup avg v(vdda) from=0 to=0.5n
let half[0] = vsup/2
meas tran fall_low when v(ref)=$&half fall=1 td=2n
meas tran refin_fall when v(ref_in)=$&half fall=1 td=2n
let t_fall[0] = fall_low
let delay[0] = (fall_low - refin_fall)*1e12
echo "ref_delay_ps     = $&delay"
let level[0] = vdll_base + 0.05
alterparam vdll_level = $&level
reset
tran 2.5p 4.5n 0 2.5p
meas tran fall_high when v(ref)=$&half fall=1 td=2n
let dll_slope[0] = (fall_high - t_fall)/0.05*1e12
let direction[0] = dll_slope/abs(dll_slope)
echo "dll_slope_ps_per_v = $&dll_slope"
alterparam vdll_level = $&vdll_base
let t_from[0] = t_fall - lead
let t_stop[0] = t_fall - lead + cycle

* ------------------------------------------------------------------------------
* Pump B charge per reference cycle over one tank period
* ------------------------------------------------------------------------------
* edge is the ref 50% point less the tank's falling crossing
echo "edge_ps  charge_fc"
let k[0] = 0
while k < points
  let edge_c[k] = (k - points/2)*tank_period/points
  let cross_t[0] = t_fall - edge_c[k]
  alterparam cross = $&cross_t
  reset
  tran 2.5p $&t_stop 0 2.5p
  meas tran charge integ i(vmeas_b) from=$&t_from to=$&t_stop
  let charge_c[k] = charge*1e15
  let e_k[0] = edge_c[k]*1e12
  let q_k[0] = charge_c[k]
  echo "$&e_k  $&q_k"
  let k[0] = k + 1
end

* At the stable zero the charge falls as the edge grows, when the delay rises
* with vdll. The last step wraps round to the first point a tank period later.
let k[0] = 0
while k < points
  let next[0] = k + 1
  let wrap[0] = 0
  if next = points
    let next[0] = 0
    let wrap[0] = tank_period
  end
  if direction*charge_c[k] > 0
    if direction*charge_c[next] <= 0
      let found[0] = 1
      let e1[0] = edge_c[k]
      let q1[0] = charge_c[k]
      let e2[0] = edge_c[next] + wrap
      let q2[0] = charge_c[next]
      let zero[0] = e1 + (e2 - e1)*q1/(q1 - q2)
    end
  end
  let k[0] = k + 1
end
if found = 0
  echo "no stable zero of pump B inside the sweep"
  quit 1
end

* ------------------------------------------------------------------------------
* Secant on the stable zero
* ------------------------------------------------------------------------------
* The bracket's slope is the pump's gain. The secant stops once the charge is
* below the tolerance, so it never divides by two equal charges.
let gain[0] = (q2 - q1)/(e2 - e1)*1e-12
let e_new[0] = zero
let k[0] = 0
while k < refines
  let cross_t[0] = t_fall - e_new
  alterparam cross = $&cross_t
  reset
  tran 2.5p $&t_stop 0 2.5p
  meas tran charge integ i(vmeas_b) from=$&t_from to=$&t_stop
  meas tran fall_here when v(ref)=$&half fall=1 td=2n
  let q_new[0] = charge*1e15
  let e_k[0] = e_new*1e12
  echo "$&e_k  $&q_new"
  let shift[0] = (fall_here - t_fall)*1e12
  let zero[0] = e_new
  if abs(q_new) < tolerance
    let k[0] = refines
  else
    if abs(q1) > abs(q2)
      let e1[0] = e_new
      let q1[0] = q_new
    else
      let e2[0] = e_new
      let q2[0] = q_new
    end
    let e_new[0] = e1 - q1*(e2 - e1)/(q2 - q1)
    let zero[0] = e_new
    let k[0] = k + 1
  end
end
let edge_ps[0] = zero*1e12 + shift
if edge_ps > 0.5e12*tank_period
  let edge_ps[0] = edge_ps - 1e12*tank_period
end
echo "pump_b_gain_fc_per_ps = $&gain"
echo "ref_fall_shift_ps = $&shift"
echo "dll_edge_ps      = $&edge_ps"
.endc
.end
