// -----------------------------------------------------------------------------
// munsspll_logic.sv   sequencer, band search, lock monitor and registers
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module munsspll_logic (
  input  logic        clk_ctrl,
  input  logic        rst_n,
  input  logic [5:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  input  logic        fb,
  input  logic        fll_active,
  input  logic        phase_far,
  input  logic        comp_hi, comp_lo, dll_eor,
  output logic [3:0]  band,
  output logic        band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset,
  output logic        div_reset,
  output logic        lock, fail
);

  // ===========================================================================
  // States and counts, in clk_ctrl cycles of 8 ns unless named otherwise
  // ===========================================================================
  localparam logic [2:0]  BIAS               = 3'd0;
  localparam logic [2:0]  SEARCH             = 3'd1;
  localparam logic [2:0]  ACQUIRE            = 3'd2;
  localparam logic [2:0]  HANDOVER           = 3'd3;
  localparam logic [2:0]  LOCKED             = 3'd4;
  localparam logic [2:0]  FAIL               = 3'd5;
  localparam logic [2:0]  NONE               = 3'd7;    // forces a fresh entry

  localparam logic [7:0]  BIAS_CYCLES        = 8'd38;   // 304 ns
  localparam logic [7:0]  SETTLE_CYCLES      = 8'd5;
  localparam logic [7:0]  WINDOW_SHORT       = 8'd32;   // 256 ns
  localparam logic [7:0]  WINDOW_LONG        = 8'd64;   // 512 ns

  // A bit is kept up to half a band step above 8.0 GHz (8.03 to 8.06 GHz at
  // the preset), so the search ends in the band nearest 8.0 GHz.
  localparam logic [9:0]  SEARCH_LIMIT_SHORT = 10'd128;
  localparam logic [9:0]  SEARCH_LIMIT_LONG  = 10'd257;

  localparam logic [7:0]  QUIET_REF_CYCLES   = 8'd180;  // 720 ns
  localparam logic [7:0]  ACQUIRE_TIMEOUT    = 8'd255;  // 2.04 us, age saturates here
  localparam logic [2:0]  ALIGN_CYCLES       = 3'd4;    // div_reset, release and first flags
  localparam logic [6:0]  ACQUIRE_HOLD       = 7'd13;   // 104 ns
  localparam logic [1:0]  CORRECTIONS_MAX    = 2'd2;
  localparam logic [15:0] CORRECTION_WAIT    = 16'd63;  // 504 ns
  localparam logic [7:0]  HANDOVER_BOTH      = 8'd16;   // 128 ns with both pumps
  localparam logic [7:0]  HANDOVER_CYCLES    = 8'd31;   // 248 ns
  localparam logic [9:0]  HARMONIC_LOW       = 10'd127;
  localparam logic [9:0]  HARMONIC_HIGH      = 10'd129;
  localparam logic [3:0]  FAR_REF_CYCLES     = 4'd8;
  localparam logic [10:0] LOSS_WINDOW        = 11'd1250; // 10 us
  localparam logic [6:0]  TRACK_HOLD         = 7'd125;  // 1 us
  localparam logic [4:0]  DLL_PRESET_CYCLES  = 5'd16;   // 128 ns
  localparam logic [5:0]  SHIFT_CYCLES       = 6'd32;   // 256 ns

  localparam logic [1:0]  CAUSE_PINNED       = 2'd1;
  localparam logic [1:0]  CAUSE_TIMEOUT      = 2'd2;

  // ===========================================================================
  // Reset and input synchronisers
  // ===========================================================================
  logic reset_n;
  logic comp_hi_sync, comp_lo_sync, dll_eor_sync;
  logic active_early, far_early, active_late, far_late;

  munsspll_reset_sync reset_sync (.clk(clk_ctrl), .rst_n(rst_n), .reset_n(reset_n));

  munsspll_sync #(.WIDTH(3)) level_sync (
    .clk(clk_ctrl), .reset_n(reset_n),
    .in({comp_hi, comp_lo, dll_eor}),
    .out({comp_hi_sync, comp_lo_sync, dll_eor_sync})
  );

  // fll_active and phase_far change once a reference cycle, twice a clk_ctrl
  // cycle, so they are sampled on both clk_ctrl edges to see every reference
  // cycle. The falling-edge sample is the later of the two when read.
  munsspll_sync #(.WIDTH(2)) flag_sync (
    .clk(clk_ctrl), .reset_n(reset_n),
    .in({fll_active, phase_far}),
    .out({active_early, far_early})
  );

  munsspll_sync #(.WIDTH(2), .FALLING(1'b1)) flag_fall_sync (
    .clk(clk_ctrl), .reset_n(reset_n),
    .in({fll_active, phase_far}),
    .out({active_late, far_late})
  );

  // ===========================================================================
  // fb edge count
  // ===========================================================================
  logic [9:0] edge_total, edge_mark, window_count;
  logic [9:0] fall_total, fall_expected, fall_offset;
  logic [5:0] shift_run, shift_next;
  logic       shift_lost;
  logic [2:0] state, state_last;

  munsspll_edge_counter #(.WIDTH(10)) edge_counter (
    .fb(fb), .rst_n(rst_n), .clk(clk_ctrl), .reset_n(reset_n),
    .edge_total(edge_total), .fall_total(fall_total)
  );

  assign window_count = edge_total - edge_mark;

  // ===========================================================================
  // Registers
  // ===========================================================================
  logic        restart, relock, band_override, track_enable, loss_clear, event_clear;
  logic        fb_shift;
  logic [3:0]  band_manual;
  logic [15:0] blanking;
  logic        track_limit;
  logic [1:0]  fail_cause, corrections, acquire_failures;
  logic [7:0]  loss_count, drift_steps, dll_represets;
  logic [3:0]  search_band;
  logic [9:0]  search_count, harmonic_count;
  logic [15:0] lock_time;

  munsspll_registers registers (
    .clk(clk_ctrl), .reset_n(reset_n),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite),
    .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .restart(restart), .relock(relock), .band_override(band_override),
    .band_manual(band_manual), .track_enable(track_enable), .blanking(blanking),
    .loss_clear(loss_clear), .event_clear(event_clear),
    .state(state), .lock(lock), .fail(fail), .track_limit(track_limit),
    .band_slow(band_slow), .dll_enable(dll_en), .band(band), .fail_cause(fail_cause),
    .loss_count(loss_count), .fb_shift(fb_shift),
    .search_band(search_band), .search_count(search_count),
    .harmonic_count(harmonic_count), .drift_steps(drift_steps),
    .dll_represets(dll_represets), .lock_time(lock_time),
    .inputs({dll_eor_sync, comp_lo_sync, comp_hi_sync, far_late, active_late}),
    .corrections(corrections), .acquire_failures(acquire_failures)
  );

  // ===========================================================================
  // Sequencer
  // ===========================================================================
  // state and band are plain registers, so a testbench can start the loop in
  // any state by hierarchical assignment. A state that differs from
  // state_last counts as entered, whoever wrote it.
  logic        entry;
  logic [7:0]  age_count, age;
  logic [1:0]  search_bit;
  logic [7:0]  quiet, held;
  logic [3:0]  far_run;
  logic [6:0]  hold_high, hold_low;
  logic [2:0]  align_count;
  logic        window_good;
  logic [1:0]  good_windows;
  logic [10:0] loss_recent;
  logic [15:0] blank_count;
  logic        lock_seen;

  logic [7:0]  window_length;
  logic [9:0]  search_limit;
  logic        search_keep;
  logic [3:0]  search_result, search_trial;
  logic [7:0]  quiet_next, held_next;
  logic [3:0]  far_next;
  logic [6:0]  hold_high_next, hold_low_next;
  logic        far_lost;

  assign entry = (state != state_last);
  assign age   = entry ? 8'd0 : age_count;

  // search step
  assign window_length = (search_bit >= 2'd2) ? WINDOW_SHORT : WINDOW_LONG;
  assign search_limit  = (search_bit >= 2'd2) ? SEARCH_LIMIT_SHORT : SEARCH_LIMIT_LONG;
  assign search_keep   = (window_count <= search_limit);

  always_comb begin
    search_result = band;
    if (!search_keep) search_result[search_bit] = 1'b0;
    search_trial = search_result;
    if (search_bit != 2'd0) search_trial[search_bit - 2'd1] = 1'b1;
  end

  // reference cycles in a row of fll_active low, of fll_active high with
  // phase_far low, and of phase_far high
  //
  // The flags of the divider's hold and of the reference edge that releases
  // it are low without a comparison, so neither run counts until the first
  // comparison after the release has come through the synchronisers.
  always_comb begin
    if (align_count != 3'd0) quiet_next = 8'd0;
    else if (active_late)  quiet_next = 8'd0;
    else if (active_early) quiet_next = 8'd1;
    else if (quiet >= 8'd254) quiet_next = 8'd255;
    else                   quiet_next = quiet + 8'd2;

    if (align_count != 3'd0)             held_next = 8'd0;
    else if (!active_late || far_late)   held_next = 8'd0;
    else if (!active_early || far_early) held_next = 8'd1;
    else if (held >= 8'd254)             held_next = 8'd255;
    else                                 held_next = held + 8'd2;

    if (!far_late)         far_next = 4'd0;
    else if (!far_early)   far_next = 4'd1;
    else if (far_run >= 4'd14) far_next = 4'd15;
    else                   far_next = far_run + 4'd2;
  end

  assign far_lost = (far_next >= FAR_REF_CYCLES);

  // comparator hold times
  assign hold_high_next = !comp_hi_sync ? 7'd0 : (hold_high == 7'd127) ? hold_high : hold_high + 7'd1;
  assign hold_low_next  = !comp_lo_sync ? 7'd0 : (hold_low  == 7'd127) ? hold_low  : hold_low  + 7'd1;

  assign window_good = (window_count >= HARMONIC_LOW) && (window_count <= HARMONIC_HIGH);

  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      state            <= BIAS;
      state_last       <= BIAS;
      age_count        <= 8'd0;
      band             <= 4'd8;
      search_bit       <= 2'd3;
      edge_mark        <= 10'd0;
      quiet            <= 8'd0;
      held             <= 8'd0;
      far_run          <= 4'd0;
      hold_high        <= 7'd0;
      hold_low         <= 7'd0;
      align_count      <= 3'd0;
      good_windows     <= 2'd0;
      corrections      <= 2'd0;
      acquire_failures <= 2'd0;
      lock             <= 1'b0;
      fail             <= 1'b0;
      fail_cause       <= 2'd0;
      track_limit      <= 1'b0;
      loss_recent      <= 11'd0;
      loss_count       <= 8'd0;
      fb_shift         <= 1'b0;
      drift_steps      <= 8'd0;
      blank_count      <= 16'd0;
      search_band      <= 4'd0;
      search_count     <= 10'd0;
      harmonic_count   <= 10'd0;
      lock_time        <= 16'd0;
      lock_seen        <= 1'b0;
    end else begin
      state_last <= state;
      age_count  <= (age == 8'd255) ? age : age + 8'd1;
      quiet      <= quiet_next;
      held       <= held_next;
      far_run    <= far_next;
      hold_high  <= hold_high_next;
      hold_low   <= hold_low_next;
      if (align_count != 3'd0) align_count <= align_count - 3'd1;

      if (loss_recent != 11'd0) loss_recent <= loss_recent - 11'd1;
      if (blank_count != 16'd0) blank_count <= blank_count - 16'd1;
      if (!lock_seen && lock_time != 16'hFFFF) lock_time <= lock_time + 16'd1;

      // entry into any state
      if (entry) begin
        edge_mark    <= edge_total;
        quiet        <= 8'd0;
        held         <= 8'd0;
        far_run      <= 4'd0;
        hold_high    <= 7'd0;
        hold_low     <= 7'd0;
        good_windows <= 2'd0;
        align_count  <= (state == ACQUIRE) ? ALIGN_CYCLES : 3'd0;
        if (state == BIAS) band <= 4'd8;
        if (state == SEARCH) begin
          band       <= 4'b1000;
          search_bit <= 2'd3;
        end
        blank_count  <= (state == ACQUIRE) ? CORRECTION_WAIT : 16'd0;
        if (state == LOCKED)  track_limit <= 1'b0;

      end else begin
        case (state)

          // -------------------------------------------------------------------
          BIAS: begin
            if (age == BIAS_CYCLES - 8'd1) state <= SEARCH;
          end

          // -------------------------------------------------------------------
          // one bit a step from the MSB, vctrl held at its preset
          SEARCH: begin
            if (band_override) begin
              corrections <= 2'd0;
              state       <= ACQUIRE;
            end else if (age == SETTLE_CYCLES) begin
              edge_mark <= edge_total;
            end else if (age == SETTLE_CYCLES + window_length) begin
              search_count <= window_count;
              age_count    <= 8'd0;
              if (search_bit == 2'd0) begin
                band        <= search_result;
                search_band <= search_result;
                corrections <= 2'd0;
                state       <= ACQUIRE;
              end else begin
                band       <= search_trial;
                search_bit <= search_bit - 2'd1;
              end
            end
          end

          // -------------------------------------------------------------------
          // A well damped FLL comes to rest just outside its dead zone, where
          // fll_active stays high, so fb held between the dead zone and
          // phase_far for the same count also ends ACQUIRE. A loop still
          // 10 MHz off cannot stay there that long while phase_far exceeds
          // the dead zone by no more than 900 ps.
          ACQUIRE: begin
            if (quiet_next >= QUIET_REF_CYCLES || held_next >= QUIET_REF_CYCLES) begin
              state <= HANDOVER;

            // A first time-out restarts the time-out and the corrections from
            // where the FLL has taken vctrl, because a band the FLL cannot
            // reach pins a comparator and is corrected below, so a search
            // again would only lose time. A run of quiet or held cycles
            // carries on across it.
            end else if (age >= ACQUIRE_TIMEOUT) begin
              if (acquire_failures != 2'd0) begin
                acquire_failures <= 2'd2;
                fail_cause       <= CAUSE_TIMEOUT;
                state            <= FAIL;
              end else begin
                acquire_failures <= 2'd1;
                corrections      <= 2'd0;
                age_count        <= 8'd0;
                blank_count      <= CORRECTION_WAIT;
                hold_high        <= 7'd0;
                hold_low         <= 7'd0;
              end

            // The comparators lag vctrl through their RC, and the FLL's first
            // cycles from an arbitrary fb phase can swing vctrl to a rail, so
            // they are ignored for a while after every entry to avoid a step
            // the wrong way or a second step on the same excursion.
            end else if (band_override || blank_count != 16'd0) begin
              hold_high <= 7'd0;
              hold_low  <= 7'd0;

            end else if (hold_high_next >= ACQUIRE_HOLD) begin
              if (band == 4'd15) begin
                fail_cause <= CAUSE_PINNED;
                state      <= FAIL;
              end else if (corrections != CORRECTIONS_MAX) begin
                band        <= band + 4'd1;
                corrections <= corrections + 2'd1;
                blank_count <= CORRECTION_WAIT;
                state_last  <= NONE;
              end

            end else if (hold_low_next >= ACQUIRE_HOLD) begin
              if (band == 4'd0) begin
                fail_cause <= CAUSE_PINNED;
                state      <= FAIL;
              end else if (corrections != CORRECTIONS_MAX) begin
                band        <= band - 4'd1;
                corrections <= corrections + 2'd1;
                blank_count <= CORRECTION_WAIT;
                state_last  <= NONE;
              end
            end
          end

          // -------------------------------------------------------------------
          HANDOVER: begin
            if (age == HANDOVER_CYCLES - 8'd1) state <= LOCKED;
          end

          // -------------------------------------------------------------------
          // harmonic check, then lock monitor, drift tracking and SSDLL
          LOCKED: begin
            if (age == WINDOW_SHORT) begin
              edge_mark      <= edge_total;
              age_count      <= 8'd1;
              harmonic_count <= window_count;
            end

            if (!lock) begin
              if (far_lost || (age == WINDOW_SHORT && !window_good)) begin
                if (acquire_failures != 2'd0) begin
                  acquire_failures <= 2'd2;
                  fail_cause       <= CAUSE_TIMEOUT;
                  state            <= FAIL;
                end else begin
                  acquire_failures <= 2'd1;
                  state            <= SEARCH;
                end
              end else if (age == WINDOW_SHORT) begin
                good_windows <= good_windows + 2'd1;
                if (good_windows == 2'd1) begin
                  lock             <= 1'b1;
                  lock_seen        <= 1'b1;
                  acquire_failures <= 2'd0;
                end
              end

            // A lasting shift of fb is a loss too, because the output has then
            // gained or lost whole reference periods against the reference.
            end else if (far_lost || shift_lost || (age == WINDOW_SHORT && !window_good)) begin
              lock        <= 1'b0;
              corrections <= 2'd0;
              blank_count <= 16'd0;
              loss_recent <= LOSS_WINDOW;
              if (loss_count != 8'hFF) loss_count <= loss_count + 8'd1;
              if (shift_lost) fb_shift <= 1'b1;
              state <= (loss_recent != 11'd0) ? SEARCH : ACQUIRE;

            end else if (track_enable && !band_override) begin
              if (blank_count != 16'd0) begin
                hold_high <= 7'd0;
                hold_low  <= 7'd0;
              end else if (hold_high_next >= TRACK_HOLD) begin
                hold_high <= 7'd0;
                if (band == 4'd15) begin
                  track_limit <= 1'b1;
                end else begin
                  band        <= band + 4'd1;
                  blank_count <= blanking;
                  if (drift_steps != 8'hFF) drift_steps <= drift_steps + 8'd1;
                end
              end else if (hold_low_next >= TRACK_HOLD) begin
                hold_low <= 7'd0;
                if (band == 4'd0) begin
                  track_limit <= 1'b1;
                end else begin
                  band        <= band - 4'd1;
                  blank_count <= blanking;
                  if (drift_steps != 8'hFF) drift_steps <= drift_steps + 8'd1;
                end
              end
            end
          end

          // -------------------------------------------------------------------
          FAIL: ;

          default: state <= BIAS;
        endcase
      end

      // failure flag
      if (state == FAIL) fail <= 1'b1;

      // forced relock, restart and manual band
      if (relock && (state == ACQUIRE || state == HANDOVER || state == LOCKED)) begin
        lock        <= 1'b0;
        corrections <= 2'd0;
        blank_count <= 16'd0;
        state       <= ACQUIRE;
        state_last  <= NONE;
      end

      if (restart) begin
        state            <= BIAS;
        state_last       <= NONE;
        lock             <= 1'b0;
        fail             <= 1'b0;
        fail_cause       <= 2'd0;
        corrections      <= 2'd0;
        acquire_failures <= 2'd0;
        loss_recent      <= 11'd0;
        lock_time        <= 16'd0;
        lock_seen        <= 1'b0;
      end

      // A restart leaves LOCKED with band_slow still high, so the band waits for
      // the BIAS entry, a cycle after band_slow has fallen, to avoid a slow step.
      if (band_override && !restart) band <= band_manual;

      if (loss_clear) begin
        loss_count <= 8'd0;
        fb_shift   <= 1'b0;
      end
      if (event_clear) drift_steps <= 8'd0;
    end
  end

  // ===========================================================================
  // fb shift monitor
  // ===========================================================================
  // In lock the rising edges of fb sit at the clk_ctrl edge, so their count
  // may be sampled one off, while the falling edges sit half an fb period
  // away. The falling-edge count alone is therefore compared with two a cycle
  // from its value at LOCKED entry, and a difference that holds for
  // SHIFT_CYCLES in a row is a shift of fb by about half a period or more.
  assign fall_offset = fall_total - fall_expected;
  assign shift_next  = (state != LOCKED || entry || fall_offset == 10'd0) ? 6'd0
                     : (shift_run == SHIFT_CYCLES) ? shift_run : shift_run + 6'd1;
  assign shift_lost  = (shift_next == SHIFT_CYCLES);

  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      fall_expected <= 10'd0;
      shift_run     <= 6'd0;
    end else begin
      fall_expected <= (entry ? fall_total : fall_expected) + 10'd2;
      shift_run     <= shift_next;
    end
  end

  // ===========================================================================
  // SSDLL
  // ===========================================================================
  logic [4:0] dll_timer;

  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      dll_en        <= 1'b0;
      dll_preset    <= 1'b1;
      dll_timer     <= 5'd0;
      dll_represets <= 8'd0;
    end else begin
      if (state != LOCKED || !lock) begin
        dll_en     <= 1'b0;
        dll_preset <= 1'b1;
        dll_timer  <= 5'd0;
      end else if (dll_timer != 5'd0) begin
        dll_timer <= dll_timer - 5'd1;
      end else if (dll_en && dll_eor_sync) begin
        dll_en     <= 1'b0;
        dll_preset <= 1'b1;
        dll_timer  <= DLL_PRESET_CYCLES - 5'd1;
        if (dll_represets != 8'hFF) dll_represets <= dll_represets + 8'd1;
      end else begin
        dll_en     <= 1'b1;
        dll_preset <= 1'b0;
      end

      if (event_clear) dll_represets <= 8'd0;
    end
  end

  // ===========================================================================
  // Analog controls
  // ===========================================================================
  // div_reset is high for the first clk_ctrl cycle of every entry into
  // ACQUIRE. A flip-flop on ref_in in the analog top holds the dividers and
  // the PFD from the reference edge after it rises, and releases them on the
  // reference edge after it falls, so fb first rises one reference period
  // and the dividers' own delay after that edge.
  always_ff @(posedge clk_ctrl or negedge reset_n) begin
    if (!reset_n) begin
      vctrl_preset <= 1'b1;
      fll_en       <= 1'b0;
      ss_en        <= 1'b0;
      band_slow    <= 1'b0;
      div_reset    <= 1'b0;
    end else begin
      vctrl_preset <= (state == BIAS) || (state == SEARCH);
      fll_en       <= (state == ACQUIRE) || (state == HANDOVER && age < HANDOVER_BOTH);
      ss_en        <= (state == HANDOVER) || (state == LOCKED);
      band_slow    <= (state == LOCKED) && !restart && !relock;
      div_reset    <= (state == ACQUIRE) && entry;
    end
  end

endmodule
