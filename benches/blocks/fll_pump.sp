fll_pump block testbench, charge against pulse width
* ------------------------------------------------------------------------------
* fll_pump.sp   FLL pump charge, dead zone and enable
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/fll_pump.spice

.param width=0.5n enable=1.2 overlap=0
.temp 27

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdda   vdda   0  1.2
vddd   vddd   0  1.2
ibias  vdda   ib_fll  50u
venable fll_en 0  {enable}

* ==============================================================================
* Pulses through the PFD's own output drivers
* ==============================================================================
* Cycle 1 carries an up pulse of the swept width, cycle 2 a dn pulse. With
* overlap=1 both carry a 0.6 ns pulse at once, as the PFD reset gives in lock.
vupsource upsource 0 pulse(0 1.2 2n 50p 50p {width+overlap*(0.6n-width)} 100n)
vdnsource dnsource 0 pulse(0 1.2 {6n-overlap*4n} 50p 50p {width+overlap*(0.6n-width)} 100n)
xupdrive  up  upsource  vddd 0 sg13g2_buf_2
xdndrive  dn  dnsource  vddd 0 sg13g2_buf_2
cwireup   up  0  20f
cwiredn   dn  0  20f

* ==============================================================================
* Pump into the loop filter
* ==============================================================================
xpump up dn fll_en pumpout ib_fll vdda 0 fll_pump
vammeter pumpout vcp 0
r1  vcp     c1node  2k
c1  c1node  0       45p
c2  vcp     0       1.2p
.ic v(vcp)=0.6 v(c1node)=0.6

* ==============================================================================
* Disabled copy for leakage, output held at the swept vcp
* ==============================================================================
iheldbias vdda   ibheld  50u
xheld     up dn 0 heldout ibheld vdda 0 fll_pump
vheld     heldout 0 0.6

.control
set num_threads=1
option method=trap
echo "width_set  width_up   charge_up  charge_dn   (s, s, C, C)"
let deadzone = 0
foreach pulsewidth 1e-12 5e-11 1e-10 1.5e-10 2e-10 2.25e-10 2.5e-10 2.75e-10 3e-10 4e-10 5e-10 6e-10 7e-10 8e-10 9e-10 1e-9
  alterparam width = $pulsewidth
  reset
  tran 5p 10n
  let widthup = 0
  meas tran widthup trig v(up) val=0.6 rise=1 targ v(up) val=0.6 fall=1
  meas tran chargeup integ i(vammeter) from=1.5n to=5.5n
  meas tran chargedn integ i(vammeter) from=5.5n to=9.5n
  echo "$pulsewidth $&widthup $&chargeup $&chargedn"
  if abs(chargeup) < 10e-15
    let deadzone = widthup
  end
end

echo "dead zone, widest up pulse under 10 fC: $&deadzone"

* disabled, widest pulse
alterparam width = 1n
alterparam enable = 0
reset
tran 5p 10n
meas tran offup integ i(vammeter) from=1.5n to=5.5n
meas tran offdn integ i(vammeter) from=5.5n to=9.5n
echo "disabled: charge_up $&offup charge_dn $&offdn"
op
let idleoff = -i(vdda) - 100e-6
echo "disabled current from vdda beyond the two bias inputs: $&idleoff"
dc vheld 0.2 1.0 0.1
print -i(vheld)

* both pulses at once
alterparam enable = 1.2
alterparam overlap = 1
reset
tran 5p 10n
meas tran bothcharge integ i(vammeter) from=1.5n to=9.5n
echo "overlapping 0.6 ns up and dn: charge $&bothcharge"

* supply current
op
let idle = -i(vdda) - 100e-6
echo "enabled idle current from vdda beyond the two bias inputs: $&idle"
.endc
.end
