* ------------------------------------------------------------------------------
* behavioural.spice   ideal and XSPICE stand-ins for the analog cells
* ------------------------------------------------------------------------------

* ==============================================================================
* Oscillator
* ==============================================================================
* The phase is integrated in cycles and the tank is its sine, so trap adds no
* frequency error. The tank nodes are driven as ideal sources around vddvco,
* so the coil only carries ac current. The tank crosses zero rising at t = 0.
* Frequency falls by 107 MHz for each band code, and code 8 at 0.6 V gives
* 8.0 GHz. Both follow the plan until the oscillator bench gives the real ones.
.subckt vco tankp tankn vctrl band0 band1 band2 band3 band_slow ib_vco vddvco vss
.param fcentre=8.0e9  vcentre=0.6  kvco=280e6  fcell=-107e6  ccentre=8
.param swing=0.5  tfast=1n  tslow=5.35u

* band code, as the count of cells switched in
* A slow step starts at 20 MHz/us and settles with a 5.35 us time constant.
Bcode    code_set  vss  V={(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)-15*v(vss))/v(vddvco,vss)}
Bslew    vss  code  I={1p*v(code_set,code)/(v(band_slow,vss) > 0.5*v(vddvco,vss) ? tslow : tfast)}
Ccode    code  vss  1p

* phase in cycles, 1 V a cycle
Bphase   vss  phase  I={1u*(fcentre + kvco*(v(vctrl,vss)-vcentre) + fcell*(v(code,vss)-ccentre))}
Cphase   phase  vss  1u
.ic v(phase)=0

* tank drive
Btankp   tankp  vss  V={v(vddvco,vss)+swing*sin(2*pi*v(phase,vss))}
Btankn   tankn  vss  V={v(vddvco,vss)-swing*sin(2*pi*v(phase,vss))}

* bias termination and supply
Rbias    ib_vco  vss     10k
Isupply  vddvco  vss     6m
.ends vco

* ==============================================================================
* Sampler pair and pumps
* ==============================================================================
* Samplers are ideal track-and-hold stages on 0.25 V/rad of the tank. Pulse A
* runs from ref rising + 0.30 ns to the ref_in falling edge, which is the
* planned 1.7 ns window shifted 0.15 ns late so that it stays causal.
* The 1 ps tracking time constant puts lock 0.97 ps before the ref edge.
* gmb is 59 uS, which gives the SSDLL its 1 MHz bandwidth with the 11 pF hold
* capacitor and 375 ps/V of delay.
.subckt sspd tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss
.param scale=0.25  gma=145u  gmb=59u  gon=50m  chold=50f  sharp=20

* attenuated tank
Bdiff    diff  vss  V={scale*v(tankp,tankn)}

* sampler A, tracks while ref is low
Bsa      vss  hold_a  I={gon*v(diff,hold_a)*0.5*(1-tanh(sharp*(v(ref,vss)-0.5*v(vdda,vss))))}
Cha      hold_a  vss  {chold}
Rha      hold_a  vss  1g          $ DC path for the operating point

* sampler B, tracks while ref is high
Bsb      vss  hold_b  I={gon*v(diff,hold_b)*0.5*(1+tanh(sharp*(v(ref,vss)-0.5*v(vdda,vss))))}
Chb      hold_b  vss  {chold}
Rhb      hold_b  vss  1g          $ DC path for the operating point

* ref delays, behind a buffer so that the lines do not load ref
Eref     ref_copy  vss  ref  vss  1
Tref1    ref_copy  vss  ref_d1  vss  z0=50  td=0.15n
Rref1    ref_d1    vss  50
Tref2    ref_copy  vss  ref_d2  vss  z0=50  td=0.30n
Rref2    ref_d2    vss  50
Tref3    ref_copy  vss  ref_d3  vss  z0=50  td=1.15n
Rref3    ref_d3    vss  50

* pulses
Bpulsea  pulse_a  vss  V={v(vdda,vss)*0.25*(1+tanh(sharp*(v(ref_d2,vss)-0.5*v(vdda,vss))))
+                                      *(1+tanh(sharp*(v(ref_in,vss)-0.5*v(vdda,vss))))}
Bpulseb  pulse_b  vss  V={v(vdda,vss)*0.25*(1-tanh(sharp*(v(ref_d1,vss)-0.5*v(vdda,vss))))
+                                      *(1+tanh(sharp*(v(ref_d3,vss)-0.5*v(vdda,vss))))}

* pumps, A inverting so that lock is on a rising crossing
Bpumpa   vss  vcp   I={-gma*v(hold_a,vss)*v(pulse_a,vss)/v(vdda,vss)*0.5*(1+tanh(sharp*(v(ss_en,vss)-0.5*v(vdda,vss))))}
Bpumpb   vss  vdll  I={ gmb*v(hold_b,vss)*v(pulse_b,vss)/v(vdda,vss)*0.5*(1+tanh(sharp*(v(dll_en,vss)-0.5*v(vdda,vss))))}

* bias termination and supply
Rbias    ib_sspd  vss  10k
Isupply  vdda     vss  0.5m
.ends sspd

* ==============================================================================
* Loop filter
* ==============================================================================
.subckt loop_filter vcp vctrl vctrl_preset vdda vss
R1       vcp    zero   2k
C1       zero   vss    45p
C2       vcp    vss    1.2p
R3       vcp    vctrl  1k
C3       vctrl  vss    0.5p

* preset to mid-range
Bpreset  vss  vcp  I={1m*(0.5*v(vdda,vss)-v(vcp,vss))*0.5*(1+tanh(20*(v(vctrl_preset,vss)-0.5*v(vdda,vss))))}
.ends loop_filter

* ==============================================================================
* Reference buffer
* ==============================================================================
.subckt ref_buffer ref_in ref_dly ref refb vdda vss
.param sharp=20
Bref     ref   vss  V={v(vdda,vss)*0.5*(1+tanh(sharp*(max(v(ref_in,vss),v(ref_dly,vss))-0.5*v(vdda,vss))))}
Brefb    refb  vss  V={v(vdda,vss)*0.5*(1-tanh(sharp*(max(v(ref_in,vss),v(ref_dly,vss))-0.5*v(vdda,vss))))}
Isupply  vdda  vss  1m
.ends ref_buffer

* ==============================================================================
* SSDLL delay
* ==============================================================================
* A 1 V/ns ramp starts at the ref_in falling edge, and ref_dly falls when it
* crosses a threshold of tfloor + trange * (vhigh - vdll) / (vhigh - vlow) in
* volts, so the delay falls as vdll rises.
.subckt dll_delay ref_in vdll dll_preset ref_dly dll_eor ib_dll vdda vss
.param tfloor=0.1  trange=0.3  vlow=0.2  vhigh=1.0  chold=11p  sharp=20

* ramp, reset while ref_in is high
* The ramp is clamped near 1.1 V by a 100 ohm path above 1 V. Without it the
* operating point, taken while ref_in is low, leaves the ramp at about 1e8 V.
Cramp    ramp  vss  1p
Bramp    vss  ramp  I={1m*0.5*(1-tanh(sharp*(v(ref_in,vss)-0.5*v(vdda,vss))))
+                      - 0.1*v(ramp,vss)*0.5*(1+tanh(sharp*(v(ref_in,vss)-0.5*v(vdda,vss))))
+                      - 10m*(v(ramp,vss)-1)*0.5*(1+tanh(50*(v(ramp,vss)-1)))}

* threshold and output
Bthreshold  threshold  vss  V={tfloor + trange*(vhigh-min(max(v(vdll,vss),vlow),vhigh))/(vhigh-vlow)}
Bdelayed    ref_dly    vss  V={v(vdda,vss)*0.5*(1+tanh(200*v(threshold,ramp)))}

* hold capacitor and preset
Chold    vdll  vss  {chold}
Bpreset  vss  vdll  I={1m*(0.5*v(vdda,vss)-v(vdll,vss))*0.5*(1+tanh(sharp*(v(dll_preset,vss)-0.5*v(vdda,vss))))}

* end of range
Beor     dll_eor  vss  V={v(vdda,vss)*(0.5*(1+tanh(200*(vlow+0.05-v(vdll,vss)))) + 0.5*(1+tanh(200*(v(vdll,vss)-vhigh+0.05))))}

* bias termination and supply
Rbias    ib_dll  vss  10k
Isupply  vdda    vss  0.5m
.ends dll_delay

* ==============================================================================
* Bias
* ==============================================================================
.subckt bias ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdda vss
Ivco     vdda  ib_vco   50u
Isspd    vdda  ib_sspd  50u
Idll     vdda  ib_dll   50u
Icml     vdda  ib_cml   50u
Idiv     vdda  ib_div   50u
Ifll     vdda  ib_fll   50u
Icomp    vdda  ib_comp  50u
Icore    vdda  vss      150u
.ends bias

* ==============================================================================
* Output buffer
* ==============================================================================
.subckt cml_buffer inp inn outp outn ib_cml vdda vss
.param swing=0.3  gain=5  rout=50
Boutp    outp_drive  vss  V={v(vdda,vss)-swing+swing*tanh(gain*v(inp,inn))}
Boutn    outn_drive  vss  V={v(vdda,vss)-swing-swing*tanh(gain*v(inp,inn))}
Routp    outp_drive  outp  {rout}
Routn    outn_drive  outn  {rout}
Rbias    ib_cml  vss  10k
Isupply  vdda    vss  8m
.ends cml_buffer

* ==============================================================================
* Dividers and PFD
* ==============================================================================
* count0 presets the divider. With the tank crossing zero rising at t = 0,
* div16 rises at 0, 2.0 ns and every 2 ns after, and the cmos_div2 preset of 1
* lets fb first rise on the second of these edges, at 2.0 ns. Each count more
* in cml_div16 moves fb one tank period earlier.
.subckt cml_div16 inp inn out ib_div vddd vss
.param count0=0
Bsense   sense  vss  V={v(inp,inn)}
Aslice   [sense]  [tick]  tank_slicer
Adivide  tick  half  divide16
Adrive   [half]  [out]  logic_driver
.model tank_slicer   adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model divide16      d_fdiv(div_factor=16 high_cycles=8 i_count={count0} rise_delay=10p fall_delay=10p)
.model logic_driver  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Rbias    ib_div  vss  10k
Isupply  vddd    vss  6m
.ends cml_div16

* reset_b and the PFD's hold are left unmodelled, because the loop deck starts
* after ACQUIRE, where the logic keeps them released.
.subckt cmos_div2 in out reset_b vddd vss
.param count0=1
Aslice   [in]  [tick]  logic_slicer
Adivide  tick  half  divide2
Adrive   [half]  [out]  logic_driver
.model logic_slicer  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divide2       d_fdiv(div_factor=2 high_cycles=1 i_count={count0} rise_delay=10p fall_delay=10p)
.model logic_driver  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Isupply  vddd  vss  0.1m
.ends cmos_div2

* Reset of the three-state detector is delayed 0.2 ns so that neither output
* loses a short pulse.
.subckt pfd ref fb hold up dn vddd vss
Aslice   [ref fb]  [ref_edge fb_edge]  logic_slicer
Ahigh    one  logic_high
Aup      one  ref_edge  zero  reset  up_state  up_bar  flop
Adn      one  fb_edge   zero  reset  dn_state  dn_bar  flop
Aboth    [up_state dn_state]  both  gate_and
Adelay   both  reset  reset_delay
Alow     zero  logic_low
Adrive   [up_state dn_state]  [up dn]  logic_driver
.model logic_slicer  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_high    d_pullup
.model logic_low     d_pulldown
.model flop          d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model gate_and      d_and(rise_delay=10p fall_delay=10p)
.model reset_delay   d_buffer(rise_delay=0.2n fall_delay=20p)
.model logic_driver  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Isupply  vddd  vss  0.1m
.ends pfd

* ==============================================================================
* Frequency-locked helper pump
* ==============================================================================
* Only the part of a pulse outside the other pulse counts, so the dead zone is
* 250 ps of phase and the overlap left by the PFD reset delay gives no charge.
* At each ref_in falling edge fll_active shows whether the pump drove since the
* edge before, and phase_far whether a one-sided pulse outlasted 1 ns.
.subckt fll_pump up dn ref_in fll_en vcp fll_active phase_far ib_fll vddd vdda vss
.param current=1m  sharp=20
Aslice   [up dn ref_in]  [up_edge dn_edge ref_edge]  logic_slicer
Aup      [up_edge ~dn_edge]  up_only  gate_and
Adn      [dn_edge ~up_edge]  dn_only  gate_and
Aupdly   up_only  up_late  dead_zone
Adndly   dn_only  dn_late  dead_zone
Aupon    [up_only up_late]  up_on  gate_and
Adnon    [dn_only dn_late]  dn_on  gate_and
Adrive   [up_on dn_on]  [up_gate dn_gate]  logic_driver
.model logic_slicer  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model gate_and      d_and(rise_delay=1p fall_delay=1p)
.model dead_zone     d_buffer(rise_delay=250p fall_delay=250p)
.model logic_driver  dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Bpump    vss  vcp  I={current*v(up_gate,dn_gate)*0.5*(1+tanh(sharp*(v(fll_en,vss)-0.5*v(vdda,vss))))}
Rbias    ib_fll  vss  10k
Bsupply  vdda    vss  I={current*0.5*(1+tanh(sharp*(v(fll_en,vss)-0.5*v(vdda,vss))))}

* flags, each caught between two ref_in falling edges
Aactive  [up_on dn_on]  active  gate_or
Aeither  [up_only dn_only]  either  gate_or
Afardly  either  either_late  far_delay
Afar     [either either_late]  far  gate_and
Asample  ref_edge  sample  gate_inv
Ahigh    one  logic_high
Alow     zero  logic_low
Aquiet   one  sample  zero  active  active_quiet  active_busy  flop
Aflag    active_busy  sample  zero  zero  active_flag  active_flag_bar  flop
Anear    one  sample  zero  far  far_quiet  far_seen  flop
Afarflag far_seen  sample  zero  zero  far_flag  far_flag_bar  flop
Aflags   [active_flag far_flag]  [fll_active phase_far]  flag_driver
.model gate_or       d_or(rise_delay=1p fall_delay=1p)
.model gate_inv      d_inverter(rise_delay=10p fall_delay=10p)
.model far_delay     d_buffer(rise_delay=1n fall_delay=1p)
.model logic_high    d_pullup
.model logic_low     d_pulldown
.model flop          d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)
.model flag_driver   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.ends fll_pump

* ==============================================================================
* Window comparators
* ==============================================================================
.subckt window_comp vctrl comp_hi comp_lo ib_comp vdda vss
.param tfilter=10n
Bsense   sense_in  vss  V={v(vctrl,vss)}
Rfilter  sense_in  sense  10k
Cfilter  sense     vss    {tfilter/10k}
Bhigh    comp_hi   vss    V={v(vdda,vss)*0.5*(1+tanh(200*(v(sense,vss)-0.75*v(vdda,vss))))}
Blow     comp_lo   vss    V={v(vdda,vss)*0.5*(1+tanh(200*(0.25*v(vdda,vss)-v(sense,vss))))}
Rbias    ib_comp   vss    10k
Isupply  vdda      vss    0.2m
.ends window_comp
