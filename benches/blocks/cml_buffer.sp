* cml_buffer block testbench
*******************************************************************************
* cml_buffer.sp    swing, current and input load of cml_buffer
*******************************************************************************

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/cml_buffer.spice

.param supply = 1.2
.param fin    = 8.0e9
.param amp    = 0.6
.param rtank  = 150
.param cload  = 150f
.temp 27

*--- supplies and bias ---------------------------------------------------------
Vdda  vdda 0 {supply}
Ibias vdda ib_cml 50u

*--- tank source ---------------------------------------------------------------
* Sine behind the tank's parallel resistance per side (Q 11, 0.55 nH at 8 GHz).
Vinp  tankp 0 sin(1.2 {amp} {fin})
Vinn  tankn 0 sin(1.2 {-amp} {fin})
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
