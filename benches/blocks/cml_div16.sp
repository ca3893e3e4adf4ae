* cml_div16 block testbench
*******************************************************************************
* cml_div16.sp    divide ratio, output, delay and load of cml_div16
*******************************************************************************

*--- corner --------------------------------------------------------------------
* A hand run at another corner replaces this section with that corner's header
* and the tank swing below with the corner's (0.33 V slow and at ss, 1.14 V,
* -40 C, 0.50 V tt, 0.61 V fast, one side peak from the oscillator fit).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.param swing = 0.50

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/bias.spice
.include build/netlist/cml_div16.spice
.include build/netlist/cmos_div2.spice

.param fin    = 8.0e9
.param rtank  = 150

*--- supplies and bias ---------------------------------------------------------
Vddd  vddd  0 {vdd}
Vdda  vdda  0 {vdd}
Vload vload 0 {vdd}
Xbias ib_vco ib_sspd ib_dll ib_cml ib_divsource ib_fll ib_comp vdda 0 bias
Vbiasmeter ib_divsource ib_div 0

* unused outputs end in diodes like their blocks' own
.subckt receiver pin
XMN pin pin 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
Xr1 ib_vco  receiver
Xr2 ib_sspd receiver
Xr3 ib_dll  receiver
Xr4 ib_cml  receiver
Xr5 ib_fll  receiver
Xr6 ib_comp receiver

*--- tank source ---------------------------------------------------------------
* Sine behind the tank's parallel resistance per side (Q 11, 0.55 nH at 8 GHz).
Vinp  tankp 0 sin({vdd} {swing} {fin})
Vinn  tankn 0 sin({vdd} {-swing} {fin})
Rinp  tankp inp {rtank}
Rinn  tankn inn {rtank}

*--- reference and hold ---------------------------------------------------------
* div_reset as the logic drives it, through a kit buffer, into the analog top's
* flip-flops, which hold cmos_div2 from the ref_in falling edge after it is
* seen on a rising edge. With releases at 1 it is high for 8 ns in every 20 ns
* and changes 0.3 ns after a ref_in edge, as after clk_ctrl.
.param releases = 0
vref      ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref      ref_source ref_in 50
vlogic    logic_source 0 pulse(0 {vdd*releases} 5.3n 50p 50p 7.95n 20n)
xlogic    div_reset logic_source vddd 0 sg13g2_buf_1
xalign    div_hold div_hold_b ref_in div_reset vddd vddd 0 sg13g2_dfrbp_1
xrefinv   ref_in_b ref_in vddd 0 sg13g2_inv_1
xrelease  div_run div_run_b ref_in_b div_hold_b vddd vddd 0 sg13g2_dfrbp_1
.ic v(xalign.net5)=0 v(xrelease.net5)={vdd}

*--- block and load ------------------------------------------------------------
* The load is the loop's: cmos_div2 on the hold, then fb into the PFD's
* flip-flop and its wire.
Xdut  inp inn out ib_div vddd 0 cml_div16
Xload out fb div_run vload 0 cmos_div2
xpfdflop pfdq pfdqn fb vddd vddd vddd 0 sg13g2_dfrbp_1
Cfb   fb 0 3f

.control
set num_threads=1
option method=trap
let tstop = 12e-9
let tstart = 6e-9

foreach freq 7.2e9 8.0e9 8.8e9
  alterparam fin = $freq
  reset
  let tstep = 1/(50*$freq)
  tran $&tstep $&tstop
  echo "fin = $freq"

  * output period, duty and levels
  meas tran rise1 when v(out)=0.6 rise=1 td=$&tstart
  meas tran rise2 when v(out)=0.6 rise=2 td=$&tstart
  meas tran fall1 when v(out)=0.6 fall=1 td=rise1
  let ratio = (rise2-rise1)*$freq
  let duty = (fall1-rise1)/(rise2-rise1)
  print ratio duty
  meas tran outhigh max v(out) from=$&tstart to=$&tstop
  meas tran outlow min v(out) from=$&tstart to=$&tstop

  * slave swings, peak to peak differential, and delay back from the out
  * rising edge along the clocking edges
  * Each stage toggles when its clock (the previous slave output) falls. Each
  * search opens half a period of that clock before the later edge.
  let d4 = v(xdut.s4p) - v(xdut.s4n)
  let d3 = v(xdut.s3p) - v(xdut.s3n)
  let d2 = v(xdut.s2p) - v(xdut.s2n)
  let d1 = v(xdut.s1p) - v(xdut.s1n)
  let din = v(inp) - v(inn)
  meas tran swing1 pp d1 from=$&tstart to=$&tstop
  meas tran swing2 pp d2 from=$&tstart to=$&tstop
  meas tran swing3 pp d3 from=$&tstart to=$&tstop
  meas tran swing4 pp d4 from=$&tstart to=$&tstop
  print swing1 swing2 swing3 swing4
  let w4 = rise1 - 8/$freq
  meas tran t4 when d4=0 rise=1 td=$&w4
  let w3 = t4 - 4/$freq
  meas tran t3 when d3=0 fall=1 td=$&w3
  let w2 = t3 - 2/$freq
  meas tran t2 when d2=0 fall=1 td=$&w2
  let w1 = t2 - 1/$freq
  meas tran t1 when d1=0 fall=1 td=$&w1
  let w0 = t1 - 0.5/$freq
  meas tran t0 when din=0 fall=1 td=$&w0
  let delay = rise1 - t0
  let delay_stage1 = t1 - t0
  let delay_cmos = rise1 - t4
  print delay delay_stage1 delay_cmos

  * supply current and bias pin voltage
  meas tran iddd avg i(Vddd) from=$&tstart to=$&tstop
  meas tran vbias avg v(ib_div) from=$&tstart to=$&tstop
  meas tran ibias avg i(Vbiasmeter) from=$&tstart to=$&tstop
  let iddd_ma = -iddd*1e3
  let ibias_ua = ibias*1e6
  print iddd_ma ibias_ua vbias

  * input capacitance per side from the fundamental of pin current and voltage
  let tend = tstart + 16/$freq
  let wt = 2*pi*$freq*time
  let ipin = -i(Vinp)
  let vcos = v(inp)*cos(wt)
  let vsin = v(inp)*sin(wt)
  let icos = ipin*cos(wt)
  let isin = ipin*sin(wt)
  meas tran va integ vcos from=$&tstart to=$&tend
  meas tran vb integ vsin from=$&tstart to=$&tend
  meas tran ia integ icos from=$&tstart to=$&tend
  meas tran ib integ isin from=$&tstart to=$&tend
  let cin = (ia*vb - ib*va)/((va*va + vb*vb)*2*pi*$freq)
  print cin
end

* division at both ends of the tuning range over every corner
foreach freq 6.8e9 9.2e9
  alterparam fin = $freq
  reset
  let tstep = 1/(50*$freq)
  tran $&tstep $&tstop
  echo "fin = $freq"
  meas tran rise1 when v(out)=0.6 rise=1 td=$&tstart
  meas tran rise2 when v(out)=0.6 rise=2 td=$&tstart
  meas tran fall1 when v(out)=0.6 fall=1 td=rise1
  let range_ratio = (rise2-rise1)*$freq
  let range_duty = (fall1-rise1)/(rise2-rise1)
  print range_ratio range_duty
end

* Release to fb. The tank runs 2/160 above 8.0 GHz, so each of the eight
* releases 20 ns apart finds the tank two periods later against ref_in, and the
* releases cover one period of the CML output. delta is fb's first rising edge
* after release less the releasing ref_in rising edge and 32 tank periods.
let frelease = 8.0e9*162/160
alterparam fin = $&frelease
alterparam releases = 1
reset
tran 2.5p 172n
let frelease = 8.0e9*162/160
let dmin = 1
let dmax = -1
let k = 1
repeat 8
  meas tran held when v(div_hold)=0.6 fall=$&k
  meas tran fb_first when v(fb)=0.6 rise=1 td=$&held
  meas tran fb_second when v(fb)=0.6 rise=2 td=$&held
  let edge = 1.025e-9 + 4e-9*floor((held - 1.025e-9)/4e-9)
  let delta = fb_first - edge - 32/frelease
  let count = (fb_second - fb_first)*frelease
  echo "release $&k at $&edge s: delta $&delta s, next fb period $&count tank periods"
  let dmin = (delta lt dmin)*delta + (delta ge dmin)*dmin
  let dmax = (delta gt dmax)*delta + (delta le dmax)*dmax
  let k = k + 1
end
let release_delay_min = dmin
let release_delay_max = dmax
print release_delay_min release_delay_max
.endc
.end
