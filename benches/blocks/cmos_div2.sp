cmos_div2 block testbench, division at 500 MHz
* ------------------------------------------------------------------------------
* cmos_div2.sp   divide-by-2 function, delay, current, preset and reset
* ------------------------------------------------------------------------------

* ==============================================================================
* Corner
* ==============================================================================
* A hand run at another corner replaces this section with that corner's header.
* The divider takes no bias current.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/cmos_div2.spice

.param preset=1
.param held=0

* ==============================================================================
* Supply and 500 MHz input
* ==============================================================================
* The input comes from a kit buffer, standing in for the CMOS output of the
* CML divider.
vddd    vddd  0  {vdd}
vdiv    vdiv  0  {vdd}
vsource source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdrive  in  source  vddd 0 sg13g2_buf_2

* reset_b comes from a kit flip-flop in the analog top, here a kit buffer. With
* held at 1 it is low until 6 ns, between two input edges.
vhold   hold_source 0 pwl(0 {vdd*(1-held)} 6n {vdd*(1-held)} 6.05n {vdd})
xhold   reset_b hold_source vddd 0 sg13g2_buf_1

* ==============================================================================
* Divider loaded by the PFD's fb flip-flop
* ==============================================================================
xdiv  in out reset_b vdiv 0 cmos_div2
xload loadq loadqn out vddd vddd vddd 0 sg13g2_dfrbp_1
.ic v(xdiv.xflop.net5)={preset*vdd}

.control
set num_threads=1
option method=trap
foreach level 1 0
  alterparam preset = $level
  reset
  tran 5p 21n
  meas tran outstart find v(out) at=0.9n
  echo "preset net5 $level: out before the first clock edge $&outstart"
end
meas tran periodout trig v(out) val=0.6 rise=3 targ v(out) val=0.6 rise=4
meas tran periodin trig v(in) val=0.6 rise=5 targ v(in) val=0.6 rise=6
meas tran delayrise trig v(in) val=0.6 rise=6 targ v(out) val=0.6 rise=3
meas tran delayfall trig v(in) val=0.6 rise=5 targ v(out) val=0.6 fall=3
meas tran currentavg avg i(vdiv) from=5n to=21n
let ratio = periodout/periodin
let current = -currentavg
echo "division ratio $&ratio, output period $&periodout"
echo "input rising to output rising $&delayrise, to output falling $&delayfall"
echo "divider vddd current $&current"

* reset: out high while held, then low on the first input edge after the
* release and high again on the second
alterparam preset = 0
alterparam held = 1
reset
tran 5p 12n
meas tran outheld find v(out) at=5.5n
meas tran firstfall trig v(in) val=0.6 rise=4 targ v(out) val=0.6 fall=1
meas tran firstrise trig v(in) val=0.6 rise=5 targ v(out) val=0.6 rise=1 td=6n
echo "held: out $&outheld before the release"
echo "release: input rising to out falling $&firstfall, next input rising to out rising $&firstrise"
.endc
.end
