munsspll closed loop from HANDOVER
* ------------------------------------------------------------------------------
* loop.sp   closed-loop testbench template of munsspll
* ------------------------------------------------------------------------------

@HEADER@

* ==============================================================================
* Cells
* ==============================================================================
* The list must also carry the kit standard cells. Transistor netlists must
* come ahead of behavioural.spice, because ngspice keeps the first definition
* of a subcircuit and ignores a later one with a warning.
@CELLS@

* ==============================================================================
* Supplies
* ==============================================================================
Vvdda    vdda    0  {vdd}
Vvddvco  vddvco  0  {vdd}
Vvddd    vddd    0  {vdd}

* control buffers and reference driver are the bench's, off the IP's supplies
Vbench   vbench  0  {vdd}

* ==============================================================================
* Reference
* ==============================================================================
* The pulse is timed at its midpoints, so ref_in first rises through vdd/2 at
* tref.
.param tref=@TREF@  duty=@DUTY@  tperiod=4n  tedge=50p
Vref     ref_source  0  pulse(0 {vdd} {tref-tedge/2} {tedge} {tedge} {duty*tperiod-tedge} {tperiod})
Rref     ref_source  ref_in  50

* ==============================================================================
* Control pins
* ==============================================================================
Vband0         band0_level         0  {@BAND0@*vdd}
Vband1         band1_level         0  {@BAND1@*vdd}
Vband2         band2_level         0  {@BAND2@*vdd}
Vband3         band3_level         0  {@BAND3@*vdd}
Vband_slow     band_slow_level     0  {@BAND_SLOW@*vdd}
Vfll_en        fll_en_level        0  {vdd}
Vss_en         ss_en_level         0  {vdd}
Vdll_en        dll_en_level        0  {vdd}
Vvctrl_preset  vctrl_preset_level  0  0
Vdll_preset    dll_preset_level    0  0

xband0         band0         band0_level         vbench  0  sg13g2_buf_1
xband1         band1         band1_level         vbench  0  sg13g2_buf_1
xband2         band2         band2_level         vbench  0  sg13g2_buf_1
xband3         band3         band3_level         vbench  0  sg13g2_buf_1
xband_slow     band_slow     band_slow_level     vbench  0  sg13g2_buf_1
xfll_en        fll_en        fll_en_level        vbench  0  sg13g2_buf_1
xss_en         ss_en         ss_en_level         vbench  0  sg13g2_buf_1
xdll_en        dll_en        dll_en_level        vbench  0  sg13g2_buf_1
xvctrl_preset  vctrl_preset  vctrl_preset_level  vbench  0  sg13g2_buf_1
xdll_preset    dll_preset    dll_preset_level    vbench  0  sg13g2_buf_1

* ==============================================================================
* PLL and loads
* ==============================================================================
x1  vdda vddvco vddd 0 ref_in clk_out_p clk_out_n clk_ctrl
+   band0 band1 band2 band3 band_slow fll_en ss_en dll_en vctrl_preset dll_preset
+   fb fll_active phase_far comp_hi comp_lo dll_eor  munsspll_analog

Cclk_out_p  clk_out_p  0  150f
Cclk_out_n  clk_out_n  0  150f
Cclk_ctrl   clk_ctrl   0  5f
Cfb         fb         0  5f
Cup         up         0  5f
Cdn         dn         0  5f
Ccomp_hi    comp_hi    0  5f
Ccomp_lo    comp_lo    0  5f
Cdll_eor    dll_eor    0  5f

* ==============================================================================
* Start in HANDOVER
* ==============================================================================
* The tank is held at a zero crossing at t = 0. The behavioural oscillator
* starts there at full swing, rising, and the behavioural dividers are preset
* so that fb first rises on the tank crossing at 2.0 ns. ref_in must therefore
* first rise within the FLL dead zone of 2.0 ns.
.ic v(x1.vcp)=@VCTRL0@  v(x1.vctrl)=@VCTRL0@  v(x1.vdll)=@VDLL0@
.ic v(x1.tankp)={vdd+0.025}  v(x1.tankn)={vdd-0.025}
@PRESET@

* ==============================================================================
* Analysis
* ==============================================================================
* The sampler hold nodes float while their switches are open, so every node
* gets a 1 GOhm shunt and gmin is raised for the operating point to converge.
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-9 rshunt=1e9
.save v(x1.tankp) v(x1.tankn) v(ref_in) v(x1.ref) v(x1.refb) v(x1.vcp) v(x1.vctrl)
+     v(x1.vdll) v(fb) v(fll_active) v(phase_far) v(x1.xsspd.pulse_a) v(x1.xsspd.pulse_b)
+     i(vvdda) i(vvddvco) i(vvddd) v(clk_out_p) v(clk_out_n)

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let tank = v(x1.tankp)-v(x1.tankn)
let clk_out = v(clk_out_p)-v(clk_out_n)

* Twelve digits keep the time column strictly rising. With the default of
* eight, two steps less than 1 fs apart were written with the same time.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata @OUT@ tank v(ref_in) v(x1.ref) v(x1.refb) v(x1.vcp) v(x1.vctrl) v(x1.vdll) v(fb) v(fll_active) v(phase_far) v(x1.xsspd.pulse_a) v(x1.xsspd.pulse_b) i(vvdda) i(vvddvco) i(vvddd) clk_out
.endc

.end
