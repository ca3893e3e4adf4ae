// -----------------------------------------------------------------------------
// bringup_top.sv   logic and model for the bring-up harness
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module bringup_top (
  input  logic        rst_n,
  input  logic [5:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        clk_ctrl,
  output logic        lock,
  output logic        fail,

  // bench controls, acted on at the rising edge of their strobe
  input  logic        temperature_go,
  input  int          temperature_mc,
  input  int          ramp_cycles,
  input  logic        kick_go,
  input  int          kick_cycles,

  // bench observations
  output int          die_temperature_mc,
  output int          slips
);

  // ===========================================================================
  // Logic and model
  // ===========================================================================
  logic       fb, fll_active, phase_far, comp_hi, comp_lo, dll_eor;
  logic [3:0] band;
  logic       band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset, div_reset;

  munsspll_model model (
    .band, .band_slow, .fll_en, .ss_en, .dll_en, .vctrl_preset, .dll_preset, .div_reset,
    .fb, .fll_active, .phase_far, .comp_hi, .comp_lo, .dll_eor, .clk_ctrl
  );

  munsspll_logic logic_top (
    .clk_ctrl, .rst_n, .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready,
    .fb, .fll_active, .phase_far, .comp_hi, .comp_lo, .dll_eor,
    .band, .band_slow, .fll_en, .ss_en, .dll_en, .vctrl_preset, .dll_preset, .div_reset,
    .lock, .fail
  );

  // ===========================================================================
  // Temperature and forced loss
  // ===========================================================================
  // A ramp of zero cycles sets the die temperature at once.
  always @(posedge temperature_go) begin
    if (ramp_cycles <= 0) begin
      model.ramping     = 0;
      model.temperature = temperature_mc / 1000.0;
    end else
      model.temperature_ramp(temperature_mc / 1000.0, ramp_cycles * model.ref_period);
  end

  // the kick adds whole oscillator cycles at the next reference edge
  always @(posedge kick_go) model.phase_kick(kick_cycles);

  assign die_temperature_mc = $rtoi(model.temperature * 1000.0);
  assign slips              = model.slips;

endmodule
