munsspll behavioural block figures
* ------------------------------------------------------------------------------
* blocks.sp   gain, delay and threshold checks of the loop cells
* ------------------------------------------------------------------------------

@HEADER@
@CELLS@

* ==============================================================================
* Supplies and reference
* ==============================================================================
.param offset=0  vdll_level=0.6  fb_lag=0
Vvdda    vdda        0  {vdd}
Vvddd    vddd        0  {vdd}
Vref     ref_source  0  pulse(0 {vdd} {1n-25p} 50p 50p {2n-50p} 4n)
Rref     ref_source  ref_in  50

* ==============================================================================
* Sampler pair, delay and reference buffer
* ==============================================================================
* The tank is an ideal 8.0 GHz sine that crosses zero rising offset after
* every ref_in rising edge.
Btankp   tankp  0  V={vdd+0.5*sin(2*pi*8e9*(time-1n-offset))}
Btankn   tankn  0  V={vdd-0.5*sin(2*pi*8e9*(time-1n-offset))}
Vss_en   ss_en       0  {vdd}
Vdll_en  dll_en      0  0
Vpreset  dll_preset  0  0
Vvcp     vcp         0  0.6
Vvdll    vdll        0  {vdll_level}
Rib_sspd ib_sspd  0  10k
Rib_dll  ib_dll   0  10k
xsspd    tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda 0  sspd
xdelay   ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda 0             dll_delay
xrefbuf  ref_in ref_dly ref refb vdda 0                                  ref_buffer

* ==============================================================================
* PFD and FLL pump
* ==============================================================================
Vfb      fb_source  0  pulse(0 {vdd} {1n-25p+fb_lag} 50p 50p {2n-50p} 4n)
Rfb      fb_source  fb  50
Vfll_en  fll_en     0   {vdd}
Vvcp_fll vcp_fll    0   0.6
Rib_fll  ib_fll     0   10k
xpfd     ref_in fb 0 up dn vddd 0                pfd
xfll     up dn ref_in fll_en vcp_fll fll_active phase_far ib_fll vddd vdda 0  fll_pump

* ==============================================================================
* Window comparators
* ==============================================================================
Vvctrl   vctrl    0  pwl(0 0 200n 1.2)
Rib_comp ib_comp  0  10k
xwindow  vctrl comp_hi comp_lo ib_comp vdda 0   window_comp

.options method=trap reltol=1e-4

.control
set num_threads=1

* K_PD from the pump charge at opposite offsets, which cancels the lock offset
foreach lag 2p 5p 10p
  alterparam offset=$lag
  reset
  tran 1p 9n 0 1p
  meas tran late integ i(vvcp) from=5n to=9n
  set late_charge = $&late
  alterparam offset=-$lag
  reset
  tran 1p 9n 0 1p
  meas tran early integ i(vvcp) from=5n to=9n
  let kpd_ua_rad = ($late_charge - early)/2/4n/(2*pi*8e9*$lag)*1e6
  let lock_offset_ps = -($late_charge + early)/($late_charge - early)*$lag*1e12
  print kpd_ua_rad lock_offset_ps
end

* SSDLL delay and pump pulses over the control range
alterparam offset=0
foreach level 0.2 0.6 1.0
  alterparam vdll_level=$level
  reset
  tran 1p 9n 0 1p
  meas tran fall_in when v(ref_in)=0.6 fall=2
  meas tran fall_ref when v(ref)=0.6 fall=2
  meas tran width_a trig v(xsspd.pulse_a) val=0.6 rise=2 targ v(xsspd.pulse_a) val=0.6 fall=2
  meas tran width_b trig v(xsspd.pulse_b) val=0.6 rise=2 targ v(xsspd.pulse_b) val=0.6 fall=2
  let delay_ps = (fall_ref-fall_in)*1e12
  print delay_ps width_a width_b
end

* FLL charge per cycle beyond the dead zone, as ps of 1 mA
foreach lag -400p -300p -200p 200p 300p 400p
  alterparam fb_lag=$lag
  reset
  tran 1p 13n 0 2p
  meas tran charge integ i(vvcp_fll) from=5n to=13n
  let raise_ps = -charge/2/1m*1e12
  print raise_ps
end

* window thresholds on a 6 mV/ns ramp, 60 mV behind through the 10 ns RC
tran 10p 200n 0 10p
meas tran time_hi when v(comp_hi)=0.6 rise=1
meas tran time_lo when v(comp_lo)=0.6 fall=1
let high_v = time_hi/200n*1.2
let low_v = time_lo/200n*1.2
print high_v low_v
.endc

.end
