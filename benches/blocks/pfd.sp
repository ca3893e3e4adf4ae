pfd block testbench, pulse widths against skew
* ------------------------------------------------------------------------------
* pfd.sp   PFD pulse widths, reset timing and current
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

.param skew=0

* ==============================================================================
* Supplies and bias
* ==============================================================================
vddd   vddd   0  {vdd}
vdda   vdda   0  {vdd}
xbias  ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda 0  bias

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
* Clocks, 250 MHz, fb delayed by skew
* ==============================================================================
* ref comes from a kit buffer like the input pad's, fb from the divider's x4
* output driver. Positive skew means ref leads.
vrefsource refsource 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
vfbsource  fbsource  0 pulse(0 {vdd} {2n+skew} 50p 50p 1.95n 4n)
xrefdrive  ref  refsource  vddd 0 sg13g2_buf_2
xfbdrive   fb   fbsource   vddd 0 sg13g2_buf_4

* ==============================================================================
* PFD loaded by the FLL pump, pump output held at mid-range
* ==============================================================================
xpfd  ref fb 0 up dn vddd 0 pfd
xpump up dn ref vddd pumpout fll_active phase_far ib_fll vddd vdda 0 fll_pump
vheld pumpout 0 0.6

.control
set num_threads=1
option method=trap
echo "skew  width_up  width_dn  pump_charge   (s, s, s, C)"
foreach skewvalue -1e-9 -8e-10 -6e-10 -4e-10 -3.5e-10 -3e-10 -2.5e-10 -2e-10 -1e-10 0 1e-10 2e-10 2.5e-10 3e-10 3.5e-10 4e-10 6e-10 8e-10 1e-9
  alterparam skew = $skewvalue
  reset
  tran 5p 9n
  meas tran widthup trig v(up) val=0.6 rise=1 from=4.8n targ v(up) val=0.6 fall=1 from=4.8n
  meas tran widthdn trig v(dn) val=0.6 rise=1 from=4.8n targ v(dn) val=0.6 fall=1 from=4.8n
  meas tran charge integ i(vheld) from=4.8n to=8.8n
  echo "$skewvalue $&widthup $&widthdn $&charge"
end

* reset timing and current at zero skew
alterparam skew = 0
reset
tran 5p 9n
meas tran widthup trig v(up) val=0.6 rise=1 from=4.8n targ v(up) val=0.6 fall=1 from=4.8n
meas tran widthdn trig v(dn) val=0.6 rise=1 from=4.8n targ v(dn) val=0.6 fall=1 from=4.8n
meas tran resetdelay trig v(xpfd.dnq) val=0.6 rise=1 from=4.8n targ v(xpfd.reset_b) val=0.6 fall=1 from=4.8n
meas tran resetwidth trig v(xpfd.reset_b) val=0.6 fall=1 from=4.8n targ v(xpfd.reset_b) val=0.6 rise=1 from=4.8n
meas tran currentavg avg i(vddd) from=4.8n to=8.8n
let current = -currentavg
echo "zero skew: minimum widths up $&widthup dn $&widthdn"
echo "zero skew: later output to reset $&resetdelay, reset pulse $&resetwidth, vddd current $&current"
.endc
.end
