cmos_div2 block testbench, division at 500 MHz
* ------------------------------------------------------------------------------
* cmos_div2.sp   divide-by-2 function, delay, current and preset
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

* ==============================================================================
* Supply and 500 MHz input
* ==============================================================================
* The input comes from a kit buffer, standing in for the CMOS output of the
* CML divider.
vddd    vddd  0  {vdd}
vdiv    vdiv  0  {vdd}
vsource source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdrive  in  source  vddd 0 sg13g2_buf_2

* ==============================================================================
* Divider loaded by the PFD's fb flip-flop
* ==============================================================================
xdiv  in out vdiv 0 cmos_div2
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
meas tran delayrise trig v(in) val=0.6 rise=5 targ v(out) val=0.6 rise=3
meas tran delayfall trig v(in) val=0.6 rise=6 targ v(out) val=0.6 fall=3
meas tran currentavg avg i(vdiv) from=5n to=21n
let ratio = periodout/periodin
let current = -currentavg
echo "division ratio $&ratio, output period $&periodout"
echo "input rising to output rising $&delayrise, to output falling $&delayfall"
echo "divider vddd current $&current"
.endc
.end
