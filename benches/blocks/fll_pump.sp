fll_pump block testbench, charge and flags against phase error
* ------------------------------------------------------------------------------
* fll_pump.sp   FLL pump dead zone, flags and enable
* ------------------------------------------------------------------------------

* ==============================================================================
* Corner
* ==============================================================================
* A hand run at another corner replaces this section with that corner's header.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/bias.spice
.include build/netlist/pfd.spice
.include build/netlist/fll_pump.spice

.param skew=0 enable=1 vcpstart=0.6 hold=1e12

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdda   vdda   0  {vdd}
vddd   vddd   0  {vdd}
xbias  ib_vco ib_sspd ib_dll ib_cml ib_div ib_fllsource ib_comp vdda 0  bias
vbiasmeter  ib_fllsource  ib_fll  0

* unused outputs end in diodes like their blocks' own
.subckt receiver pin
XMN pin pin 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
xr1  ib_vco   receiver
xr2  ib_sspd  receiver
xr3  ib_dll   receiver
xr4  ib_cml   receiver
xr5  ib_div   receiver
xr6  ib_comp  receiver

* ==============================================================================
* Reference and feedback, 250 MHz
* ==============================================================================
* ref_in comes from a 50 Ohm source with 50 ps edges and rises through vdd/2 at
* 4 ns, then every 4 ns. fb comes from the divider's x4 driver and rises skew
* later, so a positive skew is fb lagging and gives up pulses.
vrefsource refsource  0  pulse(0 {vdd} {4n-25p} 50p 50p {2n-50p} 4n)
rref       refsource  ref_in  50
vfbsource  fbsource   0  pulse(0 {vdd} {4n+skew-25p} 50p 50p {2n-50p} 4n)
xfbdrive   fb  fbsource  vddd 0  sg13g2_buf_4
cwirefb    fb  0  20f
venable    fll_en  0  {enable*vdd}

* ==============================================================================
* PFD and pump into the loop filter
* ==============================================================================
xpfd   ref_in fb 0 up dn vddd 0  pfd
xpump  up dn ref_in fll_en pumpout fll_active phase_far ib_fll vddd vdda 0  fll_pump
vammeter  pumpout  vcp  0
r1  vcp     c1node  2k
c1  c1node  0       45p
c2  vcp     0       1.2p
* vcp is held only while the pump current is read
rhold  vcp  holdnode  {hold}
vhold  holdnode  0  {vcpstart}
cwireactive  fll_active  0  5f
cwirefar     phase_far   0  5f
.ic v(vcp)={vcpstart} v(c1node)={vcpstart}

.options method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Driver delay
* ------------------------------------------------------------------------------
* The fb driver delays fb, so every error below is taken at the PFD pins and
* the source is moved by the driver's delay. Vectors live in one run's plot, so
* values kept across runs are variables.
alterparam skew = 0
reset
tran 20p 9n
let half = v(vdda)[0]/2
set half = $&half
meas tran refedge when v(ref_in)=$half rise=2
meas tran fbedge when v(fb)=$half rise=2
let driver = fbedge - refedge
set driver = $&driver
let driverps = driver*1e12
echo "fb driver delay: $&driverps ps"

* ------------------------------------------------------------------------------
* Charge and flags against phase error
* ------------------------------------------------------------------------------
* Flags move at the ref_in falling edge after each pulse. The cycle read runs
* from 10 to 14 ns and reports the pulses around the ref_in edge at 8 ns. The
* swings are taken from 0.5 ns after its start, when the flags have moved.
echo "enable  error_ps  at_pins_ps  charge_fc  fll_active  phase_far  active_swing  far_swing"
set en = 1
alterparam enable = 1
foreach lag -2000 -1200 -800 -500 -300 -200 0 200 300 500 800 1200 2000
    let trial = $lag*1e-12 - $driver
    alterparam skew = $&trial
    reset
    tran 20p 14.2n
    meas tran refedge when v(ref_in)=$half rise=2
    meas tran fbedge when v(fb)=$half rise=2
    meas tran charge integ i(vammeter) from=7.5n to=11.5n
    meas tran activelevel find v(fll_active) at=12n
    meas tran farlevel find v(phase_far) at=12n
    meas tran activemax max v(fll_active) from=10.5n to=14n
    meas tran activemin min v(fll_active) from=10.5n to=14n
    meas tran farmax max v(phase_far) from=10.5n to=14n
    meas tran farmin min v(phase_far) from=10.5n to=14n
    let pinsps = (fbedge - refedge)*1e12
    let chargefc = charge*1e15
    let activeswing = activemax - activemin
    let farswing = farmax - farmin
    echo "$en  $lag  $&pinsps  $&chargefc  $&activelevel  $&farlevel  $&activeswing  $&farswing"
end
set en = 0
alterparam enable = 0
foreach lag -1200 -300 300 1200
    let trial = $lag*1e-12 - $driver
    alterparam skew = $&trial
    reset
    tran 20p 14.2n
    meas tran refedge when v(ref_in)=$half rise=2
    meas tran fbedge when v(fb)=$half rise=2
    meas tran charge integ i(vammeter) from=7.5n to=11.5n
    meas tran activelevel find v(fll_active) at=12n
    meas tran farlevel find v(phase_far) at=12n
    meas tran activemax max v(fll_active) from=10.5n to=14n
    meas tran activemin min v(fll_active) from=10.5n to=14n
    meas tran farmax max v(phase_far) from=10.5n to=14n
    meas tran farmin min v(phase_far) from=10.5n to=14n
    let pinsps = (fbedge - refedge)*1e12
    let chargefc = charge*1e15
    let activeswing = activemax - activemin
    let farswing = farmax - farmin
    echo "$en  $lag  $&pinsps  $&chargefc  $&activelevel  $&farlevel  $&activeswing  $&farswing"
end

* ------------------------------------------------------------------------------
* Thresholds by bisection
* ------------------------------------------------------------------------------
* The dead zone is the error at which the cycle's charge passes 10 fC. The dead
* zone and fll_active are bracketed from 0.1 to 0.7 ns with the pump on,
* phase_far from 0.5 to 1.8 ns with it off as in lock, and each bracket is
* halved seven times.
echo "threshold (1 dead zone, 2 fll_active, 3 phase_far)  side (1 fb lagging)  error_ps  resolution_ps"
foreach side 1 -1
  foreach kind 1 2 3
    set low = 0.1e-9
    set high = 0.7e-9
    alterparam enable = 1
    if $kind eq 3
      set low = 0.5e-9
      set high = 1.8e-9
      alterparam enable = 0
    end
    repeat 7
      let middle = ($low + $high)/2
      set middle = $&middle
      let trial = $side*$middle - $driver
      alterparam skew = $&trial
      reset
      tran 20p 14.2n
      meas tran charge integ i(vammeter) from=7.5n to=11.5n
      meas tran activelevel find v(fll_active) at=12n
      meas tran farlevel find v(phase_far) at=12n
      let chargebeyond = abs(charge) gt 10e-15
      let activebeyond = activelevel gt $half
      let farbeyond = farlevel gt $half
      let beyond = ($kind eq 1)*chargebeyond + ($kind eq 2)*activebeyond + ($kind eq 3)*farbeyond
      let low = beyond*$low + (1 - beyond)*$middle
      let high = beyond*$middle + (1 - beyond)*$high
      set low = $&low
      set high = $&high
    end
    let thresholdps = ($low + $high)/2*1e12
    let resolutionps = ($high - $low)/2*1e12
    echo "$kind  $side  $&thresholdps  $&resolutionps"
  end
end

* ------------------------------------------------------------------------------
* Pump current and leakage
* ------------------------------------------------------------------------------
* A 1.9 ns error holds one switch on. Its current is read 1.0 ns and 1.7 ns into
* the first pulse with vcp held, because 1 mA through R1 alone would move vcp by
* 2 V. The early reading carries the kick that the switch's drain step gives
* the mirror gate.
alterparam hold = 1e-3
echo "enable  vcp  source_early_ua  source_ua  sink_early_ua  sink_ua"
foreach en 1 0
  alterparam enable = $en
  foreach level 0.3 0.6 0.9
    alterparam vcpstart = $level
    let trial = 1.9e-9 - $driver
    alterparam skew = $&trial
    reset
    tran 20p 6n
    meas tran early find i(vammeter) at=5.0n
    meas tran late find i(vammeter) at=5.7n
    let earlyua = early*1e6
    let lateua = late*1e6
    set sourceearly = $&earlyua
    set source = $&lateua
    let trial = -1.9e-9 - $driver
    alterparam skew = $&trial
    reset
    tran 20p 6n
    meas tran early find i(vammeter) at=3.1n
    meas tran late find i(vammeter) at=3.8n
    let earlyua = -early*1e6
    let lateua = -late*1e6
    echo "$en  $level  $sourceearly  $source  $&earlyua  $&lateua"
  end
end

* ------------------------------------------------------------------------------
* Bias and idle current
* ------------------------------------------------------------------------------
alterparam vcpstart = 0.6
alterparam hold = 1e12
alterparam enable = 1
alterparam skew = 0
reset
op
let bias_ua = i(vbiasmeter)*1e6
let vdda_ma = -i(vdda)*1e3
let vddd_ua = -i(vddd)*1e6
print bias_ua vdda_ma vddd_ua
.endc
.end
