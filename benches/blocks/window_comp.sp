window_comp block testbench, thresholds by a slow vctrl ramp
* ------------------------------------------------------------------------------
* window_comp.sp   comparator thresholds, hysteresis, current and kickback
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
.include build/netlist/window_comp.spice

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdda   vdda   0  {vdd}
xbias  ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_compsource vdda 0  bias
vbiasmeter  ib_compsource  ib_comp  0

* unused outputs end in diodes like their blocks' own
.subckt receiver pin
XMN pin pin 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
xr1  ib_vco   receiver
xr2  ib_sspd  receiver
xr3  ib_dll   receiver
xr4  ib_cml   receiver
xr5  ib_div   receiver
xr6  ib_fll   receiver

* ==============================================================================
* vctrl ramp through the loop filter's R3 and C3
* ==============================================================================
* 0.1 V to 1.1 V and back, 25 mV/us, so the 200 ns input filter lags by 5 mV.
vramp  ramp  0  pwl(0 0.1 2u 0.1 42u 1.1 44u 1.1 84u 0.1)
r3     ramp  vctrl  1k
c3     vctrl 0  0.5p

* ==============================================================================
* Comparators loaded by logic inputs
* ==============================================================================
xwindow vctrl comp_hi comp_lo ib_comp vdda 0 window_comp
xloadhi loadhi comp_hi vdda 0 sg13g2_inv_1
xloadlo loadlo comp_lo vdda 0 sg13g2_inv_1

.control
set num_threads=1
option method=trap rshunt=1e12

* At ss, 1.14 V and -40 C the falling ramp stopped on too small a timestep at
* the bias cell's nbias without rshunt.
op
let current = -i(vdda)
let bias = i(vbiasmeter)
echo "bias current into ib_comp: $&bias"
echo "vdda current at vctrl 0.1 V, whole bias cell included: $&current"
tran 10n 86u
meas tran hiset find v(vctrl) when v(comp_hi)=0.6 rise=1
meas tran hiclear find v(vctrl) when v(comp_hi)=0.6 fall=1
meas tran loclear find v(vctrl) when v(comp_lo)=0.6 fall=1
meas tran loset find v(vctrl) when v(comp_lo)=0.6 rise=1
echo "at vctrl: comp_hi sets at $&hiset rising, clears at $&hiclear falling"
echo "at vctrl: comp_lo clears at $&loclear rising, sets at $&loset falling"

* The filter lags the ramp by 5 mV, so the thresholds and hysteresis are
* also taken at the filtered node.
meas tran filterhiset find v(xwindow.vfilter) when v(comp_hi)=0.6 rise=1
meas tran filterhiclear find v(xwindow.vfilter) when v(comp_hi)=0.6 fall=1
meas tran filterloclear find v(xwindow.vfilter) when v(comp_lo)=0.6 fall=1
meas tran filterloset find v(xwindow.vfilter) when v(comp_lo)=0.6 rise=1
let thresholdhi = (filterhiset + filterhiclear)/2
let thresholdlo = (filterloset + filterloclear)/2
let hysteresishi = filterhiset - filterhiclear
let hysteresislo = filterloclear - filterloset
echo "at the filtered node: comp_hi threshold $&thresholdhi, hysteresis $&hysteresishi"
echo "at the filtered node: comp_lo threshold $&thresholdlo, hysteresis $&hysteresislo"
let kick = v(vctrl) - v(ramp)
meas tran kickmax max kick from=2u to=84u
meas tran kickmin min kick from=2u to=84u
echo "vctrl departure from the ramp, R3 drop included: $&kickmin to $&kickmax"
meas tran supplymax max i(vdda) from=2u to=84u
meas tran supplymin min i(vdda) from=2u to=84u
let drawnleast = -supplymax
let drawnmost = -supplymin
echo "vdda current over the ramp, whole bias cell included: $&drawnleast to $&drawnmost"
.endc
.end
