* bias block testbench
*-------------------------------------------------------------------------------
* bias.sp   block testbench of the bias reference
*-------------------------------------------------------------------------------

*--- corner --------------------------------------------------------------------
* A hand run at another corner replaces this section with that corner's header.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2

.include build/netlist/bias.spice

* supply ramp, 1 us
Vdd vdda 0 pwl 0 0 1u {vdd}

* device under test
Xbias ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda 0 bias

* receiving diodes, one per pin
.subckt receiver pin
Vsense pin drain 0
XMN drain drain 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
Xr1 ib_vco  receiver
Xr2 ib_sspd receiver
Xr3 ib_dll  receiver
Xr4 ib_cml  receiver
Xr5 ib_div  receiver
Xr6 ib_fll  receiver
Xr7 ib_comp receiver

.control
set num_threads=1
option method=trap
tran 2n 3u

* start-up and output currents
meas tran start_time when v(xbias.nbias)=0.3 rise=1
meas tran i_vco   find i(v.xr1.vsense) at=3u
meas tran i_sspd  find i(v.xr2.vsense) at=3u
meas tran i_dll   find i(v.xr3.vsense) at=3u
meas tran i_cml   find i(v.xr4.vsense) at=3u
meas tran i_div   find i(v.xr5.vsense) at=3u
meas tran i_fll   find i(v.xr6.vsense) at=3u
meas tran i_comp  find i(v.xr7.vsense) at=3u
meas tran i_total find i(vdd)          at=3u
meas tran v_pin   find v(ib_dll)       at=3u
meas tran v_start find v(xbias.su)     at=3u
.endc
.end
