* cml_buffer block testbench
*******************************************************************************
* cml_buffer.sp    swing, current and input load of cml_buffer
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

.include build/netlist/bias.spice
.include build/netlist/cml_buffer.spice

.param fin    = 8.0e9
.param rtank  = 150
.param cload  = 150f

*--- supplies and bias ---------------------------------------------------------
Vdda  vdda 0 {vdd}
Xbias ib_vco ib_sspd ib_dll ib_cmlsource ib_div ib_fll ib_comp vdda 0 bias
Vbiasmeter ib_cmlsource ib_cml 0

* unused outputs end in diodes like their blocks' own
.subckt receiver pin
XMN pin pin 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
Xr1 ib_vco  receiver
Xr2 ib_sspd receiver
Xr3 ib_dll  receiver
Xr4 ib_div  receiver
Xr5 ib_fll  receiver
Xr6 ib_comp receiver

*--- tank source ---------------------------------------------------------------
* Sine behind the tank's parallel resistance per side (Q 11, 0.55 nH at 8 GHz).
Vinp  tankp 0 sin({vdd} {swing} {fin})
Vinn  tankn 0 sin({vdd} {-swing} {fin})
Rinp  tankp inp {rtank}
Rinn  tankn inn {rtank}

*--- block and load ------------------------------------------------------------
Xdut  inp inn outp outn ib_cml vdda 0 cml_buffer
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
set num_threads=1
option method=trap
let tstart = 1e-9
let tstop = 2e-9

foreach freq 7.2e9 8.0e9 8.8e9
  alterparam fin = $freq
  reset
  let tstep = 1/(50*$freq)
  tran $&tstep $&tstop
  echo "fin = $freq"

  * output swing
  let outdiff = v(outp) - v(outn)
  meas tran swing_diff pp outdiff from=$&tstart to=$&tstop
  meas tran swing_outp pp v(outp) from=$&tstart to=$&tstop
  meas tran cm_outp avg v(outp) from=$&tstart to=$&tstop

  * supply current and bias pin voltage
  meas tran idda avg i(Vdda) from=$&tstart to=$&tstop
  meas tran vbias avg v(ib_cml) from=$&tstart to=$&tstop
  meas tran ibias avg i(Vbiasmeter) from=$&tstart to=$&tstop

  * input capacitance per side from the fundamental of pin current and voltage
  let tend = tstart + 8/$freq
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
.endc
.end
