// -----------------------------------------------------------------------------
// munsspll_edge_counter.sv   fb edge count, Gray-coded into clk_ctrl
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module munsspll_edge_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb,
  input  logic             rst_n,
  input  logic             clk,
  input  logic             reset_n,
  output logic [WIDTH-1:0] edge_total,
  output logic [WIDTH-1:0] fall_total
);

  // ===========================================================================
  // fb domain
  // ===========================================================================
  // Each edge of fb has its own counter and its own reset release, because fb
  // is not running while the oscillator starts and no clk_ctrl path may reach
  // these flip-flops except the asynchronous reset.
  logic             rise_meta, rise_reset_n;
  logic             fall_meta, fall_reset_n;
  logic [WIDTH-1:0] rise_count, rise_gray;
  logic [WIDTH-1:0] fall_count, fall_gray;
  logic [WIDTH-1:0] rise_next, fall_next;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      rise_meta    <= 1'b0;
      rise_reset_n <= 1'b0;
    end else begin
      rise_meta    <= 1'b1;
      rise_reset_n <= rise_meta;
    end
  end

  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fall_meta    <= 1'b0;
      fall_reset_n <= 1'b0;
    end else begin
      fall_meta    <= 1'b1;
      fall_reset_n <= fall_meta;
    end
  end

  assign rise_next = rise_count + 1'b1;
  assign fall_next = fall_count + 1'b1;

  always_ff @(posedge fb or negedge rise_reset_n) begin
    if (!rise_reset_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end
  end

  always_ff @(negedge fb or negedge fall_reset_n) begin
    if (!fall_reset_n) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end
  end

  // ===========================================================================
  // clk_ctrl domain
  // ===========================================================================
  logic [WIDTH-1:0] rise_sync, fall_sync;
  logic [WIDTH-1:0] rise_binary, fall_binary;

  munsspll_sync #(.WIDTH(WIDTH)) rise_sync_stage (
    .clk(clk), .reset_n(reset_n), .in(rise_gray), .out(rise_sync)
  );

  munsspll_sync #(.WIDTH(WIDTH)) fall_sync_stage (
    .clk(clk), .reset_n(reset_n), .in(fall_gray), .out(fall_sync)
  );

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : decode
    assign rise_binary[i] = ^rise_sync[WIDTH-1:i];
    assign fall_binary[i] = ^fall_sync[WIDTH-1:i];
  end

  // Both counters wrap at the same modulus, so their sum wraps consistently
  // and a window count is the difference of two totals modulo 2**WIDTH.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      edge_total <= '0;
      fall_total <= '0;
    end else begin
      edge_total <= rise_binary + fall_binary;
      fall_total <= fall_binary;
    end
  end

endmodule
