// -----------------------------------------------------------------------------
// munsspll_sync.sv   two-flip-flop synchroniser
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module munsspll_sync #(
  parameter int WIDTH   = 1,
  parameter bit FALLING = 1'b0    // 1 samples on the falling clk edge
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] meta;

  // Each edge has its own flip-flops rather than an inverted clock, to keep
  // the clock tree free of logic.
  if (FALLING) begin : falling_edge
    always_ff @(negedge clk or negedge reset_n) begin
      if (!reset_n) begin
        meta <= '0;
        out  <= '0;
      end else begin
        meta <= in;
        out  <= meta;
      end
    end
  end else begin : rising_edge
    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n) begin
        meta <= '0;
        out  <= '0;
      end else begin
        meta <= in;
        out  <= meta;
      end
    end
  end

endmodule
