munsspll closed loop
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

* digital supply of the logic's buffers and the reference driver, off the IP's supplies
Vbench   vbench  0  {vdd}

* ==============================================================================
* Reference
* ==============================================================================
* ref_in rises through vdd/2 at each listed edge time, with 50 ps edges.
* The bench lists the edges, so it can step the reference phase.
Vref     ref_source  0  pwl(@REFERENCE@)
Rref     ref_source  ref_in  50

* ==============================================================================
* Logic
* ==============================================================================
* The logic runs in Icarus through d_cosim, starting in HANDOVER or LOCKED with
* the fitted band. Inputs come back through bridges at vdd/2 and outputs reach
* the IP through kit buffers on the digital supply. d_cosim gives its outputs
* only after the operating point, so each buffer input holds the start state's
* level through the operating point and the first 40 ps, by when the logic's
* own level has risen to it.
.model logic_top      d_cosim simulation="ivlng" sim_args=["@LOGIC@"] delay=10p
.model logic_in       adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out      dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.param tstart=40p
.param fll_en0=@FLL_EN0@  dll_en0=@DLL_EN0@  dll_preset0=@DLL_PRESET0@  band_slow0=@BAND_SLOW0@

Alogic_in   [clk_ctrl fb fll_active phase_far comp_hi comp_lo dll_eor]
+           [clk_ctrl_d fb_d fll_active_d phase_far_d comp_hi_d comp_lo_d dll_eor_d]  logic_in
Alogic      [clk_ctrl_d fb_d fll_active_d phase_far_d comp_hi_d comp_lo_d dll_eor_d]
+           [band3_d band2_d band1_d band0_d band_slow_d fll_en_d ss_en_d dll_en_d
+            vctrl_preset_d dll_preset_d div_reset_d lock_d fail_d]  logic_top
Alogic_out  [band3_d band2_d band1_d band0_d band_slow_d fll_en_d ss_en_d dll_en_d
+            vctrl_preset_d dll_preset_d div_reset_d lock_d fail_d]
+           [band3_logic band2_logic band1_logic band0_logic band_slow_logic fll_en_logic
+            ss_en_logic dll_en_logic vctrl_preset_logic dll_preset_logic div_reset_logic lock fail]  logic_out

Bband0         band0_level         0  V={time < tstart ? @BAND0@*vdd : v(band0_logic)}
Bband1         band1_level         0  V={time < tstart ? @BAND1@*vdd : v(band1_logic)}
Bband2         band2_level         0  V={time < tstart ? @BAND2@*vdd : v(band2_logic)}
Bband3         band3_level         0  V={time < tstart ? @BAND3@*vdd : v(band3_logic)}
Bband_slow     band_slow_level     0  V={time < tstart ? band_slow0*vdd : v(band_slow_logic)}
Bfll_en        fll_en_level        0  V={time < tstart ? fll_en0*vdd : v(fll_en_logic)}
Bss_en         ss_en_level         0  V={time < tstart ? vdd : v(ss_en_logic)}
Bdll_en        dll_en_level        0  V={time < tstart ? dll_en0*vdd : v(dll_en_logic)}
Bvctrl_preset  vctrl_preset_level  0  V={time < tstart ? 0 : v(vctrl_preset_logic)}
Bdll_preset    dll_preset_level    0  V={time < tstart ? dll_preset0*vdd : v(dll_preset_logic)}
Bdiv_reset     div_reset_level     0  V={time < tstart ? 0 : v(div_reset_logic)}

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
xdiv_reset     div_reset     div_reset_level     vbench  0  sg13g2_buf_1

* ==============================================================================
* PLL and loads
* ==============================================================================
x1  vdda vddvco vddd 0 ref_in clk_out_p clk_out_n clk_ctrl
+   band0 band1 band2 band3 band_slow fll_en ss_en dll_en vctrl_preset dll_preset div_reset
+   fb fll_active phase_far comp_hi comp_lo dll_eor  munsspll_analog

Cclk_out_p  clk_out_p  0  150f
Cclk_out_n  clk_out_n  0  150f
Cclk_ctrl   clk_ctrl   0  5f
Cfb         fb         0  5f
Cfll_active fll_active 0  5f
Cphase_far  phase_far  0  5f
Ccomp_hi    comp_hi    0  5f
Ccomp_lo    comp_lo    0  5f
Cdll_eor    dll_eor    0  5f

* ==============================================================================
* Start
* ==============================================================================
* The tank is held near a zero crossing at t = 0. The behavioural oscillator
* starts there at full swing, rising, and the behavioural dividers are preset
* so that fb first rises on the tank crossing at 2.0 ns. ref_in must therefore
* first rise within the FLL dead zone of 2.0 ns. The transistor oscillator
* starts from the coil current that the tank offset drives through the coil's
* series resistance, sized for the fitted swing, with its bias nodes at the
* fitted run's settled means where the oscillator bench gives them. Pulse A's
* width servo starts at the level its own block run settles to at this swing.
* vdll starts at its preset in HANDOVER and at the SSDLL's lock in LOCKED. The
* divider hold's flip-flops start released, as the logic leaves them after ACQUIRE.
.ic v(x1.xalign.net5)=0  v(x1.xrelease.net5)={vdd}
.ic v(x1.vcp)=@VCTRL0@  v(x1.vctrl)=@VCTRL0@  v(x1.vdll)=@VDLL0@
.ic v(x1.tankp)={vdd+@KICK@}  v(x1.tankn)={vdd-@KICK@}
@START@
@SERVO@
@PRESET@

* ==============================================================================
* Analysis
* ==============================================================================
* The sampler hold nodes float while their switches are open, so every node
* gets a 1 GOhm shunt and gmin is raised for the operating point to converge.
* The .ic clamps put 1e10 S on the diagonal beside these 1 nS shunts. Sparse
* 1.3 turned that operating point into NaN at one corner or another, so the
* deck is solved with KLU. Against reltol=1e-4, abstol=1e-12 and vntol=1e-6 the
* tolerances below moved vcp by under 10 uV and the sampled phase by 2 fs over two
* cycles of the tt settling deck, and cut its run time by about a third.
.options method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5 gmin=1e-9 rshunt=1e9
.options klu
.save v(x1.tankp) v(x1.tankn) v(ref_in) v(x1.ref) v(x1.refb) v(x1.vcp) v(x1.vctrl)
+     v(x1.vdll) v(fb) v(fll_active) v(phase_far) v(x1.xsspd.pulse_a) v(x1.xsspd.pulse_b)
+     i(vvdda) i(vvddvco) i(vvddd) v(clk_out_p) v(clk_out_n) v(lock) v(fail) v(fll_en) v(ss_en) v(dll_en)

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let tank = v(x1.tankp)-v(x1.tankn)
let clk_out = v(clk_out_p)-v(clk_out_n)

* Twelve digits keep the time column strictly rising. With the default of
* eight, two steps less than 1 fs apart were written with the same time.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata @OUT@ tank v(ref_in) v(x1.ref) v(x1.refb) v(x1.vcp) v(x1.vctrl) v(x1.vdll) v(fb) v(fll_active) v(phase_far) v(x1.xsspd.pulse_a) v(x1.xsspd.pulse_b) i(vvdda) i(vvddvco) i(vvddd) clk_out v(lock) v(fail) v(fll_en) v(ss_en) v(dll_en)
.endc

.end
