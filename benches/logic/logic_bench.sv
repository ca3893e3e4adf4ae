// -----------------------------------------------------------------------------
// logic_bench.sv   self-checking cases of the logic around the model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

  // ===========================================================================
  // Logic and model
  // ===========================================================================
  logic        rst_n;
  logic [5:0]  paddr;
  logic        psel, penable, pwrite;
  logic [15:0] pwdata;
  wire  [15:0] prdata;
  wire         pready;
  wire         fb, fll_active, phase_far, comp_hi, comp_lo, dll_eor, clk_ctrl;
  wire  [3:0]  band;
  wire         band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset, div_reset, lock, fail;

  munsspll_model model (.*);
  munsspll_logic dut (.*);

  // ===========================================================================
  // Register map and states
  // ===========================================================================
  localparam logic [5:0] IDENT     = 6'h00;
  localparam logic [5:0] CONTROL   = 6'h04;
  localparam logic [5:0] STATUS    = 6'h08;
  localparam logic [5:0] LOSSES    = 6'h0C;
  localparam logic [5:0] BLANKING  = 6'h10;
  localparam logic [5:0] SEARCHED  = 6'h14;
  localparam logic [5:0] HARMONIC  = 6'h18;
  localparam logic [5:0] EVENTS    = 6'h1C;
  localparam logic [5:0] LOCK_TIME = 6'h20;
  localparam logic [5:0] ACQUIRED  = 6'h28;

  localparam int BIAS = 0, SEARCH = 1, ACQUIRE = 2, HANDOVER = 3, LOCKED = 4, FAIL = 5;

  // bounds in clk_ctrl cycles
  localparam int LOCK_BOUND    = 625;   // 5 us, the specification's lock time
  localparam int RELOCK_BOUND  = 375;   // 3 us, ACQUIRE time-out, handover and check
  localparam int ACQUIRE_TIMEOUT = 255; // 2.04 us
  localparam int LOSS_BOUND    = 12;    // eight reference cycles and the synchroniser
  localparam int BLANK_DEFAULT = 31250; // 250 us
  localparam int TRACK_HOLD    = 125;   // 1 us
  localparam int SHIFT_HOLD    = 32;    // 256 ns, the fb shift monitor's rule
  localparam int WINDOW_SHORT  = 32;    // 256 ns harmonic window
  localparam int FAR_CYCLES    = 8;     // reference cycles of phase_far for a loss

  // specified temperature range, crossed in no less than 1 ms
  localparam real TEMP_LOW     = -40.0;
  localparam real TEMP_HIGH    = 125.0;
  localparam real RAMP_RATE    = 165.0e3;  // C/s

  // ===========================================================================
  // Clock count and state history
  // ===========================================================================
  int  cycle;
  int  released;
  int  entered [0:7];
  int  entries [0:7];
  bit  running;

  always @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else        cycle <= cycle + 1;
  end

  // the logic leaves reset when its own synchroniser releases
  always @(posedge dut.reset_n) released = cycle;

  // last clk_ctrl edge, either polarity, that broke a quiet run (fll_active
  // high) or a held run (fll_active low or phase_far high) in ACQUIRE
  int active_last = -1;
  int held_last = -1;

  // The flags of the first comparison after the divider's release reach the
  // sequencer three clk_ctrl cycles after div_reset falls, so no run starts
  // before then.
  int compare_first = -1;

  always @(negedge div_reset) compare_first = cycle + 3;

  always @(clk_ctrl) begin
    if (dut.state == ACQUIRE && fll_active === 1'b1) active_last = cycle;
    if (dut.state == ACQUIRE && (fll_active !== 1'b1 || phase_far === 1'b1)) held_last = cycle;
  end

  always @(dut.state) begin
    if (rst_n === 1'b1) begin
      entered[dut.state] = cycle;
      entries[dut.state]++;
    end
  end

  // ===========================================================================
  // Checks
  // ===========================================================================
  string case_name;
  int    failed;
  int    limit_us;

  initial begin : watchdog
    #1;
    #(limit_us * 1000.0);
    check("watchdog", 0, $sformatf("case still running after %0d us", limit_us));
    $display("case %s end %0d", case_name, failed);
    $finish;
  end

  task automatic check(string name, bit ok, string detail);
    $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
    if (!ok) failed++;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk_ctrl);
  endtask

  // cycles until cond, or -1 after limit
  task automatic wait_lock(int limit, output int waited);
    waited = -1;
    for (int i = 0; i <= limit; i++) begin
      if (lock === 1'b1) begin waited = i; return; end
      @(posedge clk_ctrl);
    end
  endtask

  task automatic wait_state(int target, int limit, output int waited);
    waited = -1;
    for (int i = 0; i <= limit; i++) begin
      if (dut.state === target) begin waited = i; return; end
      @(posedge clk_ctrl);
    end
  endtask

  // ===========================================================================
  // APB3
  // ===========================================================================
  task automatic apb_write(logic [5:0] address, logic [15:0] data);
    @(posedge clk_ctrl) #1;
    paddr = address; pwdata = data; pwrite = 1; psel = 1; penable = 0;
    @(posedge clk_ctrl) #1;
    penable = 1;
    @(posedge clk_ctrl) #1;
    psel = 0; penable = 0; pwrite = 0;
  endtask

  task automatic apb_read(logic [5:0] address, output logic [15:0] data);
    @(posedge clk_ctrl) #1;
    paddr = address; pwrite = 0; psel = 1; penable = 0;
    @(posedge clk_ctrl) #1;
    penable = 1;
    @(posedge clk_ctrl);
    data = prdata;
    if (pready !== 1'b1) check("pready", 0, $sformatf("pready %b at 0x%02h", pready, address));
    #1 psel = 0; penable = 0;
  endtask

  // ===========================================================================
  // Model helpers
  // ===========================================================================
  // oscillator frequency of a band at the preset, before osc_offset
  function automatic real preset_frequency(int code);
    return model.osc_frequency(code, model.vdd / 2, model.temperature);
  endfunction

  task automatic release_reset();
    #101 rst_n = 1;
  endtask

  // lock from reset release, checked against the bound
  task automatic cold_lock(output int waited);
    wait_lock(LOCK_BOUND, waited);
    check("lock_time", waited >= 0,
          $sformatf("lock after %0d cycles, bound %0d", waited, LOCK_BOUND));
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================
  task automatic case_cold_start();
    int waited, slips, quiet_span, run_start;
    bit held_run;
    logic [15:0] value;
    release_reset();
    cold_lock(waited);

    check("bias_cycles", entered[SEARCH] - released == 38,
          $sformatf("BIAS took %0d cycles, expected 38", entered[SEARCH] - released));
    check("search_cycles", entered[ACQUIRE] - entered[SEARCH] == 216,
          $sformatf("search took %0d cycles, expected 216", entered[ACQUIRE] - entered[SEARCH]));
    held_run   = active_last > held_last;
    run_start  = held_run ? held_last : active_last;
    if (run_start < entered[ACQUIRE]) run_start = entered[ACQUIRE];
    if (run_start < compare_first)    run_start = compare_first;
    quiet_span = entered[HANDOVER] - run_start;
    check("acquire_cycles", quiet_span >= 90 && quiet_span <= 93,
          $sformatf("ACQUIRE ended %0d cycles into a %0s run, expected 90 to 93",
                    quiet_span, held_run ? "held" : "quiet"));
    check("handover_cycles", entered[LOCKED] - entered[HANDOVER] == 31,
          $sformatf("handover took %0d cycles, expected 31", entered[LOCKED] - entered[HANDOVER]));
    check("band", band == $rtoi(model.osc_band_8g),
          $sformatf("band %0d, expected %0d", band, $rtoi(model.osc_band_8g)));

    slips = model.slips;
    wait_cycles(250);
    check("lock_held", lock === 1'b1 && entries[ACQUIRE] == 1,
          $sformatf("lock %b, ACQUIRE entered %0d times", lock, entries[ACQUIRE]));
    check("no_slip", model.slips == slips,
          $sformatf("%0d slips in 250 cycles after lock", model.slips - slips));
    check("controls", ss_en === 1 && fll_en === 0 && dll_en === 1 && dll_preset === 0 &&
                      band_slow === 1 && vctrl_preset === 0 && fail === 0,
          $sformatf("ss_en %b fll_en %b dll_en %b dll_preset %b band_slow %b vctrl_preset %b fail %b",
                    ss_en, fll_en, dll_en, dll_preset, band_slow, vctrl_preset, fail));

    apb_read(IDENT, value);
    check("ident", value == 16'h5301, $sformatf("0x%04h", value));
    apb_read(STATUS, value);
    check("status", value[2:0] == LOCKED && value[3] && !value[4] && value[11:8] == band,
          $sformatf("0x%04h", value));
    apb_read(HARMONIC, value);
    check("harmonic", value >= 127 && value <= 129, $sformatf("%0d counts in 256 ns", value));
    apb_read(LOCK_TIME, value);
    check("lock_time_register", value >= waited - 3 && value <= waited,
          $sformatf("register %0d, bench %0d cycles", value, waited));
    apb_read(LOSSES, value);
    check("losses", value == 0, $sformatf("%0d", value));
  endtask

  // fb starts half a reference period away from the reference
  task automatic case_cold_start_phase();
    int waited;
    logic [15:0] value;
    model.phase_kick(16.0);
    release_reset();
    cold_lock(waited);
    apb_read(SEARCHED, value);
    check("search_band", value[3:0] == $rtoi(model.osc_band_8g),
          $sformatf("search ended in band %0d, expected %0d", value[3:0], $rtoi(model.osc_band_8g)));
    check("one_acquisition", entries[ACQUIRE] == 1 && entries[SEARCH] == 1,
          $sformatf("ACQUIRE entered %0d times, SEARCH %0d times", entries[ACQUIRE], entries[SEARCH]));
  endtask

  // 8.0 GHz one count (31.25 MHz at 512 ns) either side of the midpoint of two
  // bands' preset frequencies, so one band is nearer by about one count
  task automatic case_band_boundary(bit nearer_low);
    int waited, expect_band, low;
    real middle, offset;
    logic [15:0] value;
    low    = $rtoi(model.osc_band_8g) - 1;
    middle = (preset_frequency(low) + preset_frequency(low + 1)) / 2;
    offset = nearer_low ? 8.0e9 + 31.25e6 - middle : 8.0e9 - 31.25e6 - middle;
    expect_band = nearer_low ? low : low + 1;
    model.osc_offset = offset;
    release_reset();
    cold_lock(waited);

    apb_read(SEARCHED, value);
    check("search_band", value[3:0] == expect_band,
          $sformatf("search ended in band %0d, nearest is %0d (offset %.1f MHz)",
                    value[3:0], expect_band, offset / 1e6));
    check("no_fail", fail === 1'b0 && entries[FAIL] == 0, $sformatf("fail %b", fail));
  endtask

  // the search leaves 60 MHz at the widest dead zone (parameter file with
  // fll_dead_zone 450 ps); every handover must start within 10 MHz
  real handover_error;
  int  handovers, handovers_far;

  always @(dut.state) begin
    if (dut.state == HANDOVER) begin
      #1;
      handover_error = model.frequency - 8.0e9;
      handovers++;
      if (handover_error > 10e6 || handover_error < -10e6) handovers_far++;
    end
  end

  task automatic case_dead_zone_60mhz();
    int waited, slips;
    release_reset();
    wait (dut.state == ACQUIRE);
    @(posedge clk_ctrl);
    model.osc_offset = 8.06e9 - (model.frequency - model.osc_offset);
    wait_lock(LOCK_BOUND - cycle, waited);
    check("lock_time", lock === 1'b1, $sformatf("lock %b at cycle %0d, bound %0d", lock, cycle, LOCK_BOUND));
    slips = model.slips;
    wait_cycles(250);
    check("handover_error", handovers > 0 && handovers_far == 0,
          $sformatf("%0d handovers, %0d beyond 10 MHz, last %.2f MHz",
                    handovers, handovers_far, handover_error / 1e6));
    check("no_slip", lock === 1'b1 && model.slips == slips,
          $sformatf("lock %b, %0d slips in 250 cycles", lock, model.slips - slips));
  endtask

  // fb edge minus the reference edge nearest to it, in seconds
  task automatic fb_position(output real position);
    realtime ref_time, fb_time;
    @(posedge model.ref_in) ref_time = $realtime;
    @(posedge fb) fb_time = $realtime;
    position = (fb_time - ref_time) * 1e-9;
    if (position > model.ref_period / 2) position -= model.ref_period;
  endtask

  // The oscillator is moved while the dividers are held, so that the CMOS
  // divider's release comes just after a rising edge of the CML output and fb
  // comes at its latest, first falling fb_release_delay and 32 oscillator
  // cycles after the releasing edge. A late fb is the slower start of the two
  // ends of the release window in the model's sweep of the release delay. The
  // fall is checked, because the FLL moves the oscillator before the rise, and
  // with 10 ps of room, because a fall after the PFD's first edge moves too.
  task automatic case_acquire_worst_phase();
    int waited;
    real fall, rise, expected;
    realtime released;
    logic [15:0] value;
    release_reset();
    wait (dut.state == ACQUIRE);
    // the model's phase after the edge before the release is its phase at the release
    do begin
      @(posedge model.ref_in);
      #1;
    end while (!(model.held && !model.hold_seen));
    model.phase_kick(16.0 - (model.phase - 16.0 * $floor(model.phase / 16.0)) + 0.01);
    @(posedge model.ref_in);
    released = $realtime;
    #1;
    expected = model.fb_release_delay + (model.ratio / 2 + 15.99) / model.frequency;
    @(negedge fb);
    fall = ($realtime - released) * 1e-9;
    @(posedge fb);
    rise = ($realtime - released) * 1e-9 - model.ref_period;
    check("first_fb", fall > expected - 10e-12 && fall < expected + 10e-12,
          $sformatf("fb falls %.1f ps after the release, expected %.1f ps, and rises %.1f ps after the next edge",
                    fall * 1e12, expected * 1e12, rise * 1e12));
    wait_lock(LOCK_BOUND - cycle, waited);
    check("lock_time", lock === 1'b1, $sformatf("lock %b at cycle %0d, bound %0d", lock, cycle, LOCK_BOUND));
    check("one_acquisition", entries[ACQUIRE] == 1 && dut.corrections == 0,
          $sformatf("ACQUIRE entered %0d times, %0d corrections", entries[ACQUIRE], dut.corrections));
    check("handover_error", handovers == 1 && handovers_far == 0,
          $sformatf("%0d handovers, last %.2f MHz from 8.0 GHz", handovers, handover_error / 1e6));
    apb_read(LOSSES, value);
    check("losses", value == 0, $sformatf("%0d", value));
  endtask

  // fb resting 30 ps beyond the fll_active threshold and 600 ps late, then
  // 600 ps early, in LOCKED (parameter files with the dead zone and the flag
  // at 200 ps and at 450 ps)
  task automatic case_dead_zone_edge();
    int waited, active;
    real offsets [0:2];
    real rest;
    logic [15:0] value;
    offsets[0] = model.fll_flag_late + 30e-12; offsets[1] = 600e-12; offsets[2] = -600e-12;
    release_reset();
    cold_lock(waited);

    // The FLL hands over with fb anywhere inside its dead zone, so each
    // offset is taken from where fb rests after lock.
    fb_position(rest);
    for (int k = 0; k < 3; k++) begin
      model.fb_offset = offsets[k] - rest;
      active = 0;
      for (int i = 0; i < 400; i++) begin
        @(posedge clk_ctrl);
        if (fll_active === 1'b1) active++;
      end
      check($sformatf("active_%0dps", $rtoi(offsets[k] * 1e12)), active >= 360,
            $sformatf("fll_active high in %0d of 400 cycles", active));
      check($sformatf("held_%0dps", $rtoi(offsets[k] * 1e12)),
            lock === 1'b1 && dut.state == LOCKED && entries[ACQUIRE] == 1,
            $sformatf("lock %b, state %0d, ACQUIRE entered %0d times", lock, dut.state, entries[ACQUIRE]));
    end
    apb_read(LOSSES, value);
    check("losses", value == 0, $sformatf("%0d", value));
  endtask

  // a kick of 10 oscillator cycles puts fb 1.25 ns off, beyond phase_far
  task automatic kick_and_relock(int expect_state, int expect_losses);
    int start, waited, lost;
    logic [15:0] value;
    start = cycle;
    model.phase_kick(10.0);
    wait_state(expect_state, LOSS_BOUND, lost);
    check($sformatf("loss_%0d", expect_losses), lost >= 0 && lock === 1'b0,
          $sformatf("state %0d after %0d cycles, expected %0d within %0d", dut.state, cycle - start,
                    expect_state, LOSS_BOUND));
    wait_lock(expect_state == SEARCH ? LOCK_BOUND : RELOCK_BOUND, waited);
    check($sformatf("relock_%0d", expect_losses), waited >= 0,
          $sformatf("lock %0d cycles after the kick", cycle - start));
    apb_read(LOSSES, value);
    check($sformatf("losses_%0d", expect_losses), value == expect_losses,
          $sformatf("%0d, expected %0d", value, expect_losses));
  endtask

  task automatic case_forced_loss();
    int waited;
    release_reset();
    cold_lock(waited);
    wait_cycles(100);
    kick_and_relock(ACQUIRE, 1);
    wait_cycles(100);
    kick_and_relock(SEARCH, 2);
    wait_cycles(1300);
    kick_and_relock(ACQUIRE, 3);
  endtask

  // fb delayed by two of its periods drops four edges from one window, while
  // the phase error returns to where it was after one long PFD pulse
  task automatic case_harmonic_loss();
    int waited, start, far;
    logic [15:0] value;
    release_reset();
    cold_lock(waited);
    wait_cycles(40);
    start = cycle;
    far = 0;
    model.fb_offset = 8e-9;
    for (int i = 0; i < 80 && lock === 1'b1; i++) begin
      @(posedge clk_ctrl);
      if (phase_far === 1'b1) far++;
    end
    check("loss", lock === 1'b0 && cycle - start <= 70 && far <= 2,
          $sformatf("lock %b after %0d cycles, phase_far high at %0d clk_ctrl edges", lock,
                    cycle - start, far));
    apb_read(HARMONIC, value);
    check("count", value == 124, $sformatf("last window %0d counts, expected 124", value));
    apb_read(LOSSES, value);
    check("losses", value == 1, $sformatf("%0d", value));
    wait_lock(RELOCK_BOUND, waited);
    check("relock", waited >= 0, $sformatf("lock %0d cycles after the delay", cycle - start));
  endtask

  // Longest run of reference edges with phase_far high, and the counts of the
  // harmonic windows that end in LOCKED, both kept while watch is set.
  bit watch;
  int far_run, far_longest;
  int windows [$];

  always @(posedge model.ref_in) begin
    #0.1;
    if (watch && phase_far === 1'b1) far_run++;
    else far_run = 0;
    if (far_run > far_longest) far_longest = far_run;
  end

  // read between edges, so the count is the one the next edge takes
  always @(negedge clk_ctrl) begin
    if (watch && dut.state == LOCKED && dut.age == WINDOW_SHORT) windows.push_back(dut.window_count);
  end

  // A one-period shift in equal kicks at SHIFT_EDGES reference edges in a
  // row puts fb beyond phase_far for fewer than 8 reference cycles. Started
  // SHIFT_LEAD cycles before a window ends, it adds or drops one edge in each
  // of two windows.
  localparam int SHIFT_EDGES = 4;
  localparam int SHIFT_LEAD  = 3;

  task automatic window_end_wait();
    wait (dut.state == LOCKED && dut.age_count == WINDOW_SHORT - SHIFT_LEAD);
  endtask

  task automatic shift_fb(real osc_cycles);
    for (int i = 0; i < SHIFT_EDGES; i++) begin
      model.phase_kick(osc_cycles / SHIFT_EDGES);
      @(posedge model.ref_in);
    end
  endtask

  task automatic start_watch();
    watch       = 1;
    far_run     = 0;
    far_longest = 0;
    windows.delete();
  endtask

  function automatic bit windows_good();
    foreach (windows[i]) if (windows[i] < 127 || windows[i] > 129) return 0;
    return windows.size() > 0;
  endfunction

  function automatic string window_list();
    string text = "";
    foreach (windows[i]) text = {text, $sformatf(" %0d", windows[i])};
    return text;
  endfunction

  // one lasting shift, flagged as a loss and relocked
  task automatic shift_and_relock(string name, real osc_cycles, int expect_state, int expect_losses);
    int start, fell, waited;
    logic [15:0] value;
    start_watch();
    window_end_wait();
    start = cycle;
    shift_fb(osc_cycles);
    fell = -1;
    for (int i = 0; i < 2 * SHIFT_HOLD && fell < 0; i++) begin
      @(posedge clk_ctrl);
      #0.1;
      if (lock !== 1'b1) fell = cycle - start;
    end
    watch = 0;
    check($sformatf("%0s_missed", name), far_longest < FAR_CYCLES && windows_good(),
          $sformatf("phase_far high for %0d reference cycles, windows%0s", far_longest, window_list()));
    check($sformatf("%0s_flagged", name), fell >= SHIFT_HOLD && fell <= SHIFT_HOLD + 10,
          $sformatf("lock fell %0d cycles after the shift began, expected %0d to %0d",
                    fell, SHIFT_HOLD, SHIFT_HOLD + 10));
    wait_state(expect_state, 4, waited);
    apb_read(LOSSES, value);
    check($sformatf("%0s_loss", name), waited >= 0 && value[7:0] == expect_losses && value[8],
          $sformatf("state %0d, losses %0d, shift bit %b", dut.state, value[7:0], value[8]));
    wait_lock(expect_state == SEARCH ? LOCK_BOUND : RELOCK_BOUND, waited);
    check($sformatf("%0s_relock", name), waited >= 0,
          $sformatf("lock %0d cycles after the shift began", cycle - start));
  endtask

  // one period early, relock, one period late within 10 us, relock, clear
  task automatic case_fb_shift();
    int waited, slips;
    logic [15:0] value;
    release_reset();
    cold_lock(waited);
    wait_cycles(40);
    slips = model.slips;
    shift_and_relock("early", 32.0, ACQUIRE, 1);
    check("slips_seen", model.slips > slips, $sformatf("%0d slipped reference cycles", model.slips - slips));
    wait_cycles(250);
    check("relock_held", lock === 1'b1 && entries[ACQUIRE] == 2,
          $sformatf("lock %b, ACQUIRE entered %0d times", lock, entries[ACQUIRE]));
    shift_and_relock("late", -32.0, SEARCH, 2);
    apb_write(LOSSES, 16'd0);
    apb_read(LOSSES, value);
    check("cleared", value == 0, $sformatf("0x%04h", value));
  endtask

  // a one-period shift that returns 8 cycles inside the rule, then a lasting
  // one of 6 cycles toward the reference edge
  task automatic case_fb_shift_short();
    int waited, start, slips;
    real rest;
    logic [15:0] value;
    release_reset();
    cold_lock(waited);
    fb_position(rest);
    start_watch();
    slips = model.slips;
    window_end_wait();
    start = cycle;
    shift_fb(32.0);
    wait_cycles(SHIFT_HOLD - 8);
    shift_fb(-32.0);
    $display("fb_shift_short returned %0d cycles after the shift began", cycle - start);
    wait_cycles(2 * SHIFT_HOLD);
    watch = 0;
    check("returned", lock === 1'b1 && far_longest < FAR_CYCLES && windows_good(),
          $sformatf("lock %b, phase_far high for %0d reference cycles, windows%0s",
                    lock, far_longest, window_list()));
    model.phase_kick(rest > 0 ? 6.0 : -6.0);
    wait_cycles(400);
    fb_position(rest);
    check("small_shift", lock === 1'b1 && dut.state == LOCKED && entries[ACQUIRE] == 1,
          $sformatf("fb at %.0f ps, lock %b, state %0d, ACQUIRE entered %0d times",
                    rest * 1e12, lock, dut.state, entries[ACQUIRE]));
    apb_read(LOSSES, value);
    check("no_loss", value == 0, $sformatf("0x%04h, %0d slipped reference cycles", value, model.slips - slips));
  endtask

  // temperature at which a band needs vctrl at v for 8.0 GHz, by bisection
  // over the specified range; found is 0 where the band never gets there
  task automatic drift_temperature(int code, real v, output real temperature, output bit found);
    real low, high, target;
    low    = TEMP_LOW;
    high   = TEMP_HIGH;
    target = model.ratio / model.ref_period;
    found  = (model.osc_frequency(code, v, low) - target) * (model.osc_frequency(code, v, high) - target) <= 0;
    for (int i = 0; i < 40; i++) begin
      temperature = (low + high) / 2;
      if ((model.osc_frequency(code, v, temperature) - target) * (model.osc_frequency(code, v, low) - target) > 0)
        low = temperature;
      else
        high = temperature;
    end
  endtask

  task automatic ramp_at_limit(real target);
    real span;
    span = target > model.temperature ? target - model.temperature : model.temperature - target;
    model.temperature_ramp(target, span / RAMP_RATE);
  endtask

  // From temp_c the die heats towards 125 C at the fastest rate of the
  // specification until comp_hi steps the band up in slow mode, then cools
  // towards -40 C at the same rate. The step down on comp_lo must wait for
  // the blanking time.
  task automatic case_drift();
    int waited, step_cycle, slips, comp_since, band_before, hold, limit;
    real temp_high, temp_low;
    bit  high_found, low_found;
    logic [15:0] value;
    release_reset();
    cold_lock(waited);
    slips = model.slips;
    band_before = band;

    drift_temperature(band, model.comp_hi_limit, temp_high, high_found);
    drift_temperature(band + 1, model.comp_lo_limit, temp_low, low_found);
    if (high_found && low_found)
      $display("drift band %0d reaches comp_hi at %.1f C and band %0d comp_lo at %.1f C, %.0f us apart at %.0f C/ms",
               band, temp_high, band + 1, temp_low, (temp_high - temp_low) / RAMP_RATE * 1e6, RAMP_RATE / 1e3);
    else
      $display("drift band %0d comp_hi or band %0d comp_lo lies outside -40 to 125 C", band, band + 1);

    limit = $rtoi((TEMP_HIGH - model.temperature) / RAMP_RATE / (2 * model.ref_period)) + 2 * TRACK_HOLD;
    ramp_at_limit(TEMP_HIGH);
    comp_since = -1;
    step_cycle = -1;
    for (int i = 0; i < limit && step_cycle < 0; i++) begin
      @(posedge clk_ctrl);
      if (comp_hi === 1'b1 && comp_since < 0) comp_since = cycle;
      if (comp_hi !== 1'b1) comp_since = -1;
      if (band != band_before) step_cycle = cycle;
    end
    hold = comp_since < 0 ? -1 : step_cycle - comp_since;
    check("step_up", step_cycle > 0 && band == band_before + 1 && band_slow === 1'b1,
          $sformatf("band %0d to %0d at cycle %0d and %.1f C, band_slow %b", band_before, band, step_cycle,
                    model.temperature, band_slow));
    check("step_hold", hold >= TRACK_HOLD && hold <= TRACK_HOLD + 6,
          $sformatf("comp_hi high %0d cycles before the step, rule %0d", hold, TRACK_HOLD));

    limit = $rtoi((model.temperature - TEMP_LOW) / RAMP_RATE / (2 * model.ref_period)) + BLANK_DEFAULT + 2 * TRACK_HOLD;
    ramp_at_limit(TEMP_LOW);
    band_before = band;
    comp_since = -1;
    waited = -1;
    for (int i = 0; i < limit && waited < 0; i++) begin
      @(posedge clk_ctrl);
      if (comp_lo === 1'b1 && comp_since < 0) begin
        comp_since = cycle;
        $display("drift comp_lo high at %.1f C, vctrl %.3f V", model.temperature, model.vctrl);
      end
      if (band != band_before) waited = cycle - step_cycle;
    end
    check("blanked", comp_since > 0 && comp_since - step_cycle < BLANK_DEFAULT - TRACK_HOLD,
          $sformatf("comp_lo high from %0d cycles after the first step, %.1f C at the end",
                    comp_since < 0 ? -1 : comp_since - step_cycle, model.temperature));
    check("step_down", waited >= BLANK_DEFAULT + TRACK_HOLD && waited <= BLANK_DEFAULT + TRACK_HOLD + 6
                       && band == band_before - 1,
          $sformatf("second step %0d cycles after the first, to band %0d, expected %0d to %0d",
                    waited, band, BLANK_DEFAULT + TRACK_HOLD, BLANK_DEFAULT + TRACK_HOLD + 6));
    wait_cycles(1000);
    check("lock_held", lock === 1'b1 && entries[ACQUIRE] == 1 && model.slips == slips,
          $sformatf("lock %b, ACQUIRE entered %0d times, %0d slips", lock, entries[ACQUIRE],
                    model.slips - slips));
    apb_read(EVENTS, value);
    check("drift_steps", value[7:0] == 2, $sformatf("%0d steps counted", value[7:0]));
  endtask

  // vdll driven to either end of its range while the SSDLL runs
  task automatic case_ssdll_end();
    int waited, trips, slow, preset_low;
    logic [15:0] value;
    bit eor_last;
    release_reset();
    cold_lock(waited);
    wait_cycles(20);

    model.dll_drift = 2e5;
    trips = 0;
    slow = 0;
    preset_low = 0;
    eor_last = 0;
    for (int i = 0; i < 1000; i++) begin
      @(posedge clk_ctrl);
      if (dll_eor === 1'b1 && !eor_last && dll_en === 1'b1) begin
        int response = 0;
        trips++;
        while (dll_en === 1'b1 && response < 20) begin @(posedge clk_ctrl); response++; i++; end
        if (response > 5) slow++;
        response = 0;
        while (dll_en === 1'b0 && response < 40) begin
          @(posedge clk_ctrl); response++; i++;
          if (dll_en === 1'b0 && dll_preset !== 1'b1) preset_low++;
        end
        if (response < 16 || response > 20) slow++;
      end
      eor_last = dll_eor;
      if (i == 500) model.dll_drift = -2e5;
    end
    check("trips", trips >= 3, $sformatf("%0d end-of-range trips in 1000 cycles", trips));
    check("represet", slow == 0 && preset_low == 0,
          $sformatf("%0d slow responses, %0d cycles with dll_en low and no preset", slow, preset_low));
    apb_read(EVENTS, value);
    check("represets_register", value[15:8] == trips, $sformatf("%0d, bench saw %0d", value[15:8], trips));
    check("lock_held", lock === 1'b1 && entries[ACQUIRE] == 1,
          $sformatf("lock %b, ACQUIRE entered %0d times", lock, entries[ACQUIRE]));
  endtask

  // 8.0 GHz lies above band 15, then below band 0
  task automatic case_no_band();
    int waited;
    logic [15:0] value;
    model.osc_offset = -1.0e9;
    release_reset();
    wait_state(FAIL, LOCK_BOUND, waited);
    wait_cycles(2);
    check("fail_high", waited >= 0 && fail === 1'b1 && band == 15,
          $sformatf("state %0d at cycle %0d, band %0d, fail %b", dut.state, cycle, band, fail));
    wait_cycles(1000);
    apb_read(STATUS, value);
    check("held_high", dut.state == FAIL && fll_en === 0 && ss_en === 0 && dll_en === 0 &&
                       lock === 0 && fail === 1 && value[13:12] == 1,
          $sformatf("state %0d fll_en %b ss_en %b dll_en %b lock %b status 0x%04h",
                    dut.state, fll_en, ss_en, dll_en, lock, value));

    model.osc_offset = 1.0e9;
    apb_write(CONTROL, 16'h0089);
    wait_cycles(2);
    check("restart", dut.state != FAIL && fail === 1'b0, $sformatf("state %0d fail %b", dut.state, fail));
    wait_state(FAIL, LOCK_BOUND, waited);
    wait_cycles(2);
    check("fail_low", waited >= 0 && fail === 1'b1 && band == 0,
          $sformatf("state %0d, %0d cycles after restart, band %0d", dut.state, waited, band));
  endtask

  // register access, manual band, two time-outs, restart and forced relock
  task automatic case_registers();
    int waited, start;
    logic [15:0] value, failures;
    release_reset();
    wait_cycles(4);
    apb_read(BLANKING, value);
    check("blanking_default", value == BLANK_DEFAULT, $sformatf("%0d", value));
    apb_write(BLANKING, 16'd4321);
    apb_read(BLANKING, value);
    check("blanking_write", value == 4321, $sformatf("%0d", value));
    apb_write(BLANKING, BLANK_DEFAULT);
    apb_read(6'h3C, value);
    check("unmapped", value == 0, $sformatf("0x%04h", value));

    // band 2 lies far below 8.0 GHz and may not be corrected
    apb_write(CONTROL, 16'h002C);
    wait_cycles(2);
    check("override", band == 2, $sformatf("band %0d", band));
    wait_state(FAIL, 2000, waited);
    apb_read(STATUS, value);
    apb_read(ACQUIRED, failures);
    check("two_timeouts", waited >= 0 && value[13:12] == 2 && failures[3:2] == 2 && band == 2 &&
                          cycle - entered[ACQUIRE] >= 2 * ACQUIRE_TIMEOUT &&
                          cycle - entered[ACQUIRE] <= 2 * ACQUIRE_TIMEOUT + 12,
          $sformatf("state %0d, cause %0d, %0d failed acquisitions, FAIL %0d cycles after ACQUIRE, band %0d",
                    dut.state, value[13:12], failures[3:2], cycle - entered[ACQUIRE], band));

    apb_write(CONTROL, 16'h0089);
    start = cycle;
    wait_lock(LOCK_BOUND, waited);
    check("restart_lock", waited >= 0, $sformatf("lock %0d cycles after restart", cycle - start));
    wait_cycles(50);

    apb_write(CONTROL, 16'h008A);
    wait_cycles(2);
    check("relock_bit", lock === 1'b0 && dut.state == ACQUIRE, $sformatf("state %0d lock %b", dut.state, lock));
    start = cycle;
    wait_lock(RELOCK_BOUND, waited);
    check("relock", waited >= 0, $sformatf("lock %0d cycles after the relock bit", cycle - start));
    apb_read(LOSSES, value);
    check("relock_not_loss", value == 0, $sformatf("%0d losses", value));
    apb_read(CONTROL, value);
    check("control_read", value == 16'h0088, $sformatf("0x%04h", value));
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================
  initial begin
    rst_n = 0; paddr = 0; psel = 0; penable = 0; pwrite = 0; pwdata = 0;
    failed = 0;
    for (int i = 0; i < 8; i++) begin entered[i] = -1; entries[i] = 0; end
    handovers = 0;
    handovers_far = 0;
    watch = 0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME given");
    if (!$value$plusargs("limit_us=%d", limit_us)) $fatal(1, "no +limit_us=N given");
    #1;
    if      (case_name == "cold_start")      case_cold_start();
    else if (case_name == "cold_start_phase") case_cold_start_phase();
    else if (case_name == "acquire_worst_phase") case_acquire_worst_phase();
    else if (case_name == "boundary_low")    case_band_boundary(1);
    else if (case_name == "boundary_high")   case_band_boundary(0);
    else if (case_name == "dead_zone_60mhz") case_dead_zone_60mhz();
    else if (case_name == "dead_zone_edge")  case_dead_zone_edge();
    else if (case_name == "dead_zone_edge_slow") case_dead_zone_edge();
    else if (case_name == "forced_loss")     case_forced_loss();
    else if (case_name == "harmonic_loss")   case_harmonic_loss();
    else if (case_name == "fb_shift")        case_fb_shift();
    else if (case_name == "fb_shift_short")  case_fb_shift_short();
    else if (case_name == "drift")           case_drift();
    else if (case_name == "ssdll_end")       case_ssdll_end();
    else if (case_name == "no_band")         case_no_band();
    else if (case_name == "registers")       case_registers();
    else $fatal(1, "unknown case %s", case_name);
    $display("case %s end %0d", case_name, failed);
    $finish;
  end

endmodule
