// -----------------------------------------------------------------------------
// munsspll_registers.sv   APB3 register block
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module munsspll_registers (
  input  logic        clk,
  input  logic        reset_n,

  input  logic [5:0]  paddr,
  input  logic        psel, penable, pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  output logic        restart,
  output logic        relock,
  output logic        band_override,
  output logic [3:0]  band_manual,
  output logic        track_enable,
  output logic [15:0] blanking,
  output logic        loss_clear,
  output logic        event_clear,

  input  logic [2:0]  state,
  input  logic        lock,
  input  logic        fail,
  input  logic        track_limit,
  input  logic        band_slow,
  input  logic        dll_enable,
  input  logic [3:0]  band,
  input  logic [1:0]  fail_cause,
  input  logic [7:0]  loss_count,
  input  logic        fb_shift,
  input  logic [3:0]  search_band,
  input  logic [9:0]  search_count,
  input  logic [9:0]  harmonic_count,
  input  logic [7:0]  drift_steps,
  input  logic [7:0]  dll_represets,
  input  logic [15:0] lock_time,
  input  logic [4:0]  inputs,
  input  logic [1:0]  corrections,
  input  logic [1:0]  acquire_failures
);

  // ===========================================================================
  // Map
  // ===========================================================================
  localparam logic [3:0] ADDR_IDENT     = 4'h0;   // 0x00
  localparam logic [3:0] ADDR_CONTROL   = 4'h1;   // 0x04
  localparam logic [3:0] ADDR_STATUS    = 4'h2;   // 0x08
  localparam logic [3:0] ADDR_LOSSES    = 4'h3;   // 0x0C
  localparam logic [3:0] ADDR_BLANKING  = 4'h4;   // 0x10
  localparam logic [3:0] ADDR_SEARCH    = 4'h5;   // 0x14
  localparam logic [3:0] ADDR_HARMONIC  = 4'h6;   // 0x18
  localparam logic [3:0] ADDR_EVENTS    = 4'h7;   // 0x1C
  localparam logic [3:0] ADDR_LOCK_TIME = 4'h8;   // 0x20
  localparam logic [3:0] ADDR_INPUTS    = 4'h9;   // 0x24
  localparam logic [3:0] ADDR_ACQUIRE   = 4'hA;   // 0x28

  localparam logic [15:0] IDENT            = 16'h5301;
  localparam logic [15:0] BLANKING_DEFAULT = 16'd31250;   // 250 us

  logic [3:0]  index;
  logic        write_access, read_setup;
  logic [15:0] read_value;

  assign index        = paddr[5:2];
  assign write_access = psel && penable && pwrite;
  assign read_setup   = psel && !penable && !pwrite;
  assign pready       = 1'b1;

  // ===========================================================================
  // Writes
  // ===========================================================================
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      restart       <= 1'b0;
      relock        <= 1'b0;
      band_override <= 1'b0;
      band_manual   <= 4'd8;
      track_enable  <= 1'b1;
      blanking      <= BLANKING_DEFAULT;
      loss_clear    <= 1'b0;
      event_clear   <= 1'b0;
    end else begin
      restart     <= 1'b0;
      relock      <= 1'b0;
      loss_clear  <= 1'b0;
      event_clear <= 1'b0;

      if (write_access) begin
        case (index)
          ADDR_CONTROL: begin
            restart       <= pwdata[0];
            relock        <= pwdata[1];
            band_override <= pwdata[2];
            track_enable  <= pwdata[3];
            band_manual   <= pwdata[7:4];
          end
          ADDR_LOSSES:   loss_clear  <= 1'b1;
          ADDR_BLANKING: blanking    <= pwdata;
          ADDR_EVENTS:   event_clear <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  // ===========================================================================
  // Reads
  // ===========================================================================
  always_comb begin
    case (index)
      ADDR_IDENT:     read_value = IDENT;
      ADDR_CONTROL:   read_value = {8'd0, band_manual, track_enable, band_override, 2'b00};
      ADDR_STATUS:    read_value = {2'b00, fail_cause, band, dll_enable, band_slow,
                                    track_limit, fail, lock, state};
      ADDR_LOSSES:    read_value = {7'd0, fb_shift, loss_count};
      ADDR_BLANKING:  read_value = blanking;
      ADDR_SEARCH:    read_value = {2'b00, search_count, search_band};
      ADDR_HARMONIC:  read_value = {6'd0, harmonic_count};
      ADDR_EVENTS:    read_value = {dll_represets, drift_steps};
      ADDR_LOCK_TIME: read_value = lock_time;
      ADDR_INPUTS:    read_value = {11'd0, inputs};
      ADDR_ACQUIRE:   read_value = {12'd0, acquire_failures, corrections};
      default:        read_value = 16'd0;
    endcase
  end

  // prdata is taken in the setup phase, so it is a register in the access phase
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)        prdata <= 16'd0;
    else if (read_setup) prdata <= read_value;
  end

endmodule
