// ----------------------------------------------------------------------------
// munsspll_bench.sv   model scenarios for the runner and its tests
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// The scenario is chosen by +scenario=lock, ramp, step, flags, fll or slow. Each prints its
// figures as "name = value" lines and ends with "done = 1". Every wait is a
// count of reference cycles.

module munsspll_bench;

  // ==========================================================================
  // Model and logic
  // ==========================================================================
  logic [3:0] band, band_logic, band_direct;
  logic       band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset;
  logic       band_slow_logic, fll_en_logic, ss_en_logic, dll_en_logic;
  logic       vctrl_preset_logic, dll_preset_logic, div_reset_logic, div_reset;
  logic       ss_en_direct, fll_en_direct, band_slow_direct;
  logic       fb, fll_active, phase_far, comp_hi, comp_lo, dll_eor, clk_ctrl;
  logic       rst_n, lock, fail;
  logic [15:0] prdata;
  logic       pready;
  bit         direct;

  // the step scenario drives the model's pins itself
  assign band         = direct ? band_direct  : band_logic;
  assign band_slow    = direct ? band_slow_direct : band_slow_logic;
  assign fll_en       = direct ? fll_en_direct : fll_en_logic;
  assign ss_en        = direct ? ss_en_direct : ss_en_logic;
  assign dll_en       = direct ? 1'b0         : dll_en_logic;
  assign vctrl_preset = direct ? 1'b0         : vctrl_preset_logic;
  assign dll_preset   = direct ? 1'b1         : dll_preset_logic;
  assign div_reset    = direct ? 1'b0         : div_reset_logic;

  munsspll_model model (
    .band, .band_slow, .fll_en, .ss_en, .dll_en, .vctrl_preset, .dll_preset, .div_reset,
    .fb, .fll_active, .phase_far, .comp_hi, .comp_lo, .dll_eor, .clk_ctrl
  );

`ifdef MODEL_ONLY
  assign band_logic = 4'd0;
  assign {band_slow_logic, fll_en_logic, ss_en_logic, dll_en_logic} = 4'b0;
  assign {vctrl_preset_logic, dll_preset_logic} = 2'b11;
  assign div_reset_logic = 1'b0;
  assign {lock, fail} = 2'b00;
`else
  munsspll_logic logic_top (
    .clk_ctrl, .rst_n,
    .paddr(6'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .pwdata(16'd0),
    .prdata, .pready,
    .fb, .fll_active, .phase_far, .comp_hi, .comp_lo, .dll_eor,
    .band(band_logic), .band_slow(band_slow_logic), .fll_en(fll_en_logic),
    .ss_en(ss_en_logic), .dll_en(dll_en_logic), .vctrl_preset(vctrl_preset_logic),
    .dll_preset(dll_preset_logic), .div_reset(div_reset_logic), .lock, .fail
  );
`endif

  // ==========================================================================
  // Helpers
  // ==========================================================================
  // Lock must come within this many reference cycles of reset release (40 us).
  localparam integer LOCK_LIMIT = 10000;
  // Frequency check over the last reference cycles before lock
  localparam integer HISTORY = 16;

  real    phase_history[0:HISTORY];
  real    time_history [0:HISTORY];

  task automatic next_cycle();
    @(posedge model.ref_in);
    #1;
    for (int i = HISTORY; i > 0; i--) begin
      phase_history[i] = phase_history[i-1];
      time_history[i]  = time_history[i-1];
    end
    phase_history[0] = model.phase;
    time_history[0]  = $realtime * 1e-12;
  endtask

  task automatic cycles(int count);
    repeat (count) next_cycle();
  endtask

  function automatic real mean_frequency();
    return (phase_history[0] - phase_history[HISTORY]) / (time_history[0] - time_history[HISTORY]);
  endfunction

  task automatic need_logic();
`ifdef MODEL_ONLY
    $fatal(1, "scenario needs the logic, built without it");
`endif
  endtask

  // reset release, returns the cycles to lock or -1
  task automatic reset_and_lock(output int lock_cycles, output real release_time);
    rst_n = 0;
    cycles(8);
    @(negedge model.ref_in);
    rst_n = 1;
    release_time = $realtime * 1e-12;
    lock_cycles = -1;
    for (int k = 0; k < LOCK_LIMIT && lock_cycles < 0; k++) begin
      next_cycle();
      if (lock === 1'b1) lock_cycles = k;
    end
  endtask

  // ==========================================================================
  // Lock time
  // ==========================================================================
  // +start_cycles moves fb by that many oscillator cycles against the
  // reference before reset release
  task automatic lock_scenario();
    int lock_cycles, start_cycles;
    real release_time;
    need_logic();
    if (!$value$plusargs("start_cycles=%d", start_cycles)) start_cycles = 0;
    if (start_cycles < 0) $fatal(1, "start_cycles %0d is negative", start_cycles);
    model.phase_kick(start_cycles);
    reset_and_lock(lock_cycles, release_time);
    if (lock_cycles < 0)
      $fatal(1, "no lock within %0d reference cycles, fail flag %b", LOCK_LIMIT, fail);
    $display("lock_time_us = %.4f", ($realtime * 1e-12 - release_time) * 1e6);
    $display("lock_frequency_hz = %.1f", mean_frequency());
    $display("lock_band = %0d", band);
    $display("lock_vctrl = %.4f", model.vctrl);
  endtask

  // ==========================================================================
  // Temperature ramp
  // ==========================================================================
  // Cold start at -40 C, lock, then -40 to 125 C in 1 ms and a further
  // 10 us at 125 C. Each fall of lock and each slip of the model's phase is
  // counted, and every band change after the first lock.
  localparam integer RAMP_CYCLES  = 250000;
  localparam integer AFTER_CYCLES = 2500;

  task automatic ramp_scenario();
    int lock_cycles, lock_falls, band_steps, slips_at_lock;
    real release_time;
    logic lock_before;
    logic [3:0] band_before;
    need_logic();
    model.temperature = -40.0;
    reset_and_lock(lock_cycles, release_time);
    if (lock_cycles < 0)
      $fatal(1, "no lock within %0d reference cycles, fail flag %b", LOCK_LIMIT, fail);
    $display("ramp_lock_time_us = %.4f", ($realtime * 1e-12 - release_time) * 1e6);

    slips_at_lock = model.slips;
    lock_falls  = 0;
    band_steps  = 0;
    lock_before = lock;
    band_before = band;
    model.temperature_ramp(125.0, RAMP_CYCLES * model.ref_period);
    for (int k = 0; k < RAMP_CYCLES + AFTER_CYCLES; k++) begin
      next_cycle();
      if (lock_before === 1'b1 && lock !== 1'b1) lock_falls++;
      if (band !== band_before) band_steps++;
      lock_before = lock;
      band_before = band;
    end
    $display("ramp_lock_falls = %0d", lock_falls);
    $display("ramp_slips = %0d", model.slips - slips_at_lock);
    $display("ramp_band_steps = %0d", band_steps);
    $display("ramp_end_temperature = %.2f", model.temperature);
    $display("ramp_end_lock = %0d", lock === 1'b1);
  endtask

  // ==========================================================================
  // Phase step
  // ==========================================================================
  // The model's pins are driven directly, ss_en high and the FLL off, from
  // lock on osc_band_8g at temp_c. The reference is delayed by the step after
  // cycles_before edges, and the phase error of each later edge is printed
  // relative to the error of the last edge before it.
  task automatic step_scenario();
    int count_before, count_after, step_fs;
    real step, reference;
    if (!$value$plusargs("cycles_before=%d", count_before)) $fatal(1, "no +cycles_before");
    if (!$value$plusargs("cycles_after=%d", count_after))   $fatal(1, "no +cycles_after");
    if (!$value$plusargs("step_fs=%d", step_fs))      $fatal(1, "no +step_fs");
    step = step_fs * 1e-15;

    direct       = 1;
    rst_n        = 0;
    band_direct  = $rtoi(model.osc_band_8g);
    ss_en_direct = 1;
    model.place_in_lock();
    cycles(count_before - 1);

    // the step is asked for at the edge itself, before the model sets the
    // period that ends at the next edge
    @(posedge model.ref_in);
    model.ref_phase_step(step);
    #1;
    reference = model.phase_error;
    for (int k = 1; k <= count_after; k++) begin
      next_cycle();
      $display("step_error_%0d = %.6e", k, model.phase_error - reference);
    end
    $display("step_slips = %0d", model.slips);
  endtask

  // ==========================================================================
  // PFD flags
  // ==========================================================================
  // From lock as in the phase step, fb is moved by +fb_offset_fs and the two
  // flags are counted over the following cycles, the first four left out.
  task automatic flags_scenario();
    int count, offset_fs, active, far;
    if (!$value$plusargs("cycles=%d", count))         $fatal(1, "no +cycles");
    if (!$value$plusargs("fb_offset_fs=%d", offset_fs)) $fatal(1, "no +fb_offset_fs");

    direct       = 1;
    rst_n        = 0;
    band_direct  = $rtoi(model.osc_band_8g);
    ss_en_direct = 1;
    model.place_in_lock();
    cycles(8);
    model.fb_offset = offset_fs * 1e-15;
    cycles(4);
    active = 0;
    far    = 0;
    repeat (count) begin
      @(negedge model.ref_in);
      #500;
      active += fll_active;
      far    += phase_far;
    end
    $display("flags_fll_active = %0d", active);
    $display("flags_phase_far = %0d", far);
    $display("flags_slips = %0d", model.slips);
  endtask

  // ==========================================================================
  // FLL pump
  // ==========================================================================
  // From lock, fb is moved by +fb_offset_fs and the FLL pump alone is enabled
  // for the given cycles. The charge it leaves on the filter is printed.
  task automatic fll_scenario();
    int count, offset_fs;
    real start_charge;
    if (!$value$plusargs("cycles=%d", count))           $fatal(1, "no +cycles");
    if (!$value$plusargs("fb_offset_fs=%d", offset_fs)) $fatal(1, "no +fb_offset_fs");

    direct       = 1;
    rst_n        = 0;
    band_direct  = $rtoi(model.osc_band_8g);
    ss_en_direct = 1;
    model.place_in_lock();
    cycles(8);
    model.fb_offset = offset_fs * 1e-15;
    ss_en_direct    = 0;
    cycles(4);
    start_charge = filter_charge();
    fll_en_direct = 1;
    cycles(count);
    fll_en_direct = 0;
    cycles(4);
    $display("fll_charge = %.6e", filter_charge() - start_charge);
  endtask

  function automatic real filter_charge();
    return model.lf_c1 * model.v_c1 + model.lf_c2 * model.vcp + model.lf_c3 * model.vctrl;
  endfunction

  // ==========================================================================
  // Slow band step
  // ==========================================================================
  // From lock, the band steps one code up with band_slow high. The band
  // position and the slips are printed every interval cycles, with the time
  // from the edge at which the model took the new code.
  task automatic slow_scenario();
    int count, interval;
    real start;
    if (!$value$plusargs("cycles=%d", count))      $fatal(1, "no +cycles");
    if (!$value$plusargs("interval=%d", interval)) $fatal(1, "no +interval");

    direct       = 1;
    rst_n        = 0;
    band_direct  = $rtoi(model.osc_band_8g);
    ss_en_direct = 1;
    model.place_in_lock();
    cycles(8);
    band_slow_direct = 1;
    band_direct      = band_direct + 1;
    @(posedge model.ref_in);
    start = $realtime * 1e-12;
    for (int k = 1; k * interval <= count; k++) begin
      repeat (interval) @(posedge model.ref_in);
      #1;
      $display("slow_time_%0d = %.6e", k, $realtime * 1e-12 - 1e-12 - start);
      $display("slow_position_%0d = %.6f", k, model.band_position);
    end
    $display("slow_slips = %0d", model.slips);
  endtask

  // ==========================================================================
  // Scenario
  // ==========================================================================
  initial begin
    string scenario;
    direct       = 0;
    rst_n        = 0;
    band_direct  = 4'd0;
    ss_en_direct = 0;
    fll_en_direct = 0;
    band_slow_direct = 0;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario given");
    // the model reads its file at time 0
    #1;
    if      (scenario == "lock") lock_scenario();
    else if (scenario == "ramp") ramp_scenario();
    else if (scenario == "step") step_scenario();
    else if (scenario == "flags") flags_scenario();
    else if (scenario == "fll")   fll_scenario();
    else if (scenario == "slow")  slow_scenario();
    else $fatal(1, "unknown scenario %s", scenario);
    $display("done = 1");
    $finish;
  end

endmodule
