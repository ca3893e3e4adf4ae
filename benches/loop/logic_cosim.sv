// -----------------------------------------------------------------------------
// logic_cosim.sv   loop bench wrapper of the logic for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_cosim #(
  parameter logic [3:0] BAND   = 4'd8,
  parameter logic [2:0] START  = 3'd3
) (
  input  logic [6:0]  from_analog,
  output logic [12:0] to_analog
);

  localparam logic [2:0] HANDOVER = 3'd3;
  localparam logic [2:0] LOCKED   = 3'd4;

  logic        clk_ctrl, fb, fll_active, phase_far, comp_hi, comp_lo, dll_eor;
  logic        rst_n;
  logic [15:0] prdata;
  logic        pready;
  logic [3:0]  band;
  logic        band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset, div_reset, lock, fail;

  // d_cosim hands vectors over most significant bit first
  assign {clk_ctrl, fb, fll_active, phase_far, comp_hi, comp_lo, dll_eor} = from_analog;
  assign to_analog = {band, band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset, div_reset,
                      lock, fail};

  munsspll_logic dut (
    .clk_ctrl(clk_ctrl), .rst_n(rst_n),
    .paddr(6'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .pwdata(16'd0),
    .prdata(prdata), .pready(pready),
    .fb(fb), .fll_active(fll_active), .phase_far(phase_far),
    .comp_hi(comp_hi), .comp_lo(comp_lo), .dll_eor(dll_eor),
    .band(band), .band_slow(band_slow), .fll_en(fll_en), .ss_en(ss_en), .dll_en(dll_en),
    .vctrl_preset(vctrl_preset), .dll_preset(dll_preset), .div_reset(div_reset),
    .lock(lock), .fail(fail)
  );

  // ===========================================================================
  // Start state
  // ===========================================================================
  // The reset clears every register at time 0, and 1 ps later the state, the
  // band, the reset synchroniser and the analog controls are set to what the
  // start state drives. A zero delay is not enough, because the reset's
  // nonblocking assignments would land after it. The bench holds the same
  // levels at the buffers for the first 40 ps. state_last keeps its reset
  // value, so the first clk_ctrl edge counts as the entry into the state.
  //
  // LOCKED starts with lock already reported, as after its two good windows,
  // so the SSDLL runs from the first edge. Its harmonic window ends 32 clk_ctrl
  // cycles after entry, beyond any run that starts here. The fb shift monitor
  // takes its anchor while the edge counter is still in reset, but it cannot
  // flag within 32 cycles of entry either.
  initial begin
    rst_n = 1'b0;
    #0.001;
    rst_n = 1'b1;
    dut.reset_sync.meta    = 1'b1;
    dut.reset_sync.reset_n = 1'b1;
    dut.band               = BAND;
    dut.vctrl_preset       = 1'b0;
    dut.ss_en              = 1'b1;
    if (START == LOCKED) begin
      dut.state        = LOCKED;
      dut.lock         = 1'b1;
      dut.lock_seen    = 1'b1;
      dut.fll_en       = 1'b0;
      dut.band_slow    = 1'b1;
      dut.dll_en       = 1'b1;
      dut.dll_preset   = 1'b0;
    end else begin
      dut.state        = HANDOVER;
      dut.fll_en       = 1'b1;
    end
  end

endmodule
