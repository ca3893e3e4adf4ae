// -----------------------------------------------------------------------------
// reset_test.sv   unknown outputs of the logic around reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_test;

  logic        clk_ctrl, rst_n, fb;
  logic [5:0]  paddr;
  logic        psel, penable, pwrite;
  logic [15:0] pwdata;
  wire  [15:0] prdata;
  wire         pready;
  logic        fll_active, phase_far, comp_hi, comp_lo, dll_eor;
  wire  [3:0]  band;
  wire         band_slow, fll_en, ss_en, dll_en, vctrl_preset, dll_preset, div_reset, lock, fail;

  munsspll_logic dut (.*);

  // ===========================================================================
  // Clocks
  // ===========================================================================
  initial begin
    clk_ctrl = 0;
    forever #4 clk_ctrl = ~clk_ctrl;
  end

  initial begin
    fb = 0;
    forever #2 fb = ~fb;
  end

  // ===========================================================================
  // Unknown output bits, collected over every sample
  // ===========================================================================
  localparam int BITS = 30;

  logic [BITS-1:0] outputs, unknown;
  string           names [0:BITS-1];
  int              samples;

  assign outputs = {prdata, pready, band, band_slow, fll_en, ss_en, dll_en,
                    vctrl_preset, dll_preset, div_reset, lock, fail};

  function automatic void name_bits();
    for (int i = 0; i < 16; i++) names[14 + i] = $sformatf("prdata[%0d]", i);
    names[13] = "pready";
    for (int i = 0; i < 4; i++) names[9 + i] = $sformatf("band[%0d]", i);
    names[8] = "band_slow";
    names[7] = "fll_en";
    names[6] = "ss_en";
    names[5] = "dll_en";
    names[4] = "vctrl_preset";
    names[3] = "dll_preset";
    names[2] = "div_reset";
    names[1] = "lock";
    names[0] = "fail";
  endfunction

  task automatic sample(string when);
    for (int i = 0; i < BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown %s %s", names[i], when);
      end
    end
    samples++;
  endtask

  task automatic apb_read(logic [5:0] address);
    @(posedge clk_ctrl) #1;
    paddr = address; pwrite = 0; psel = 1; penable = 0;
    @(posedge clk_ctrl) #1;
    penable = 1;
    @(posedge clk_ctrl) #1;
    psel = 0; penable = 0;
    sample($sformatf("after a read of 0x%02h", address));
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================
  initial begin
    name_bits();
    unknown = '0;
    samples = 0;
    paddr = 0; psel = 0; penable = 0; pwrite = 0; pwdata = 0;
    fll_active = 0; phase_far = 0; comp_hi = 0; comp_lo = 0; dll_eor = 0;

    // asserted after time 0, so every flip-flop sees the falling edge
    #0.5 rst_n = 0;
    #1.5 sample("in reset before the first clock edge");
    repeat (4) @(posedge clk_ctrl);
    #1 sample("in reset after four clock edges");

    #2 rst_n = 1;
    for (int i = 0; i < 400; i++) begin
      @(posedge clk_ctrl) #1;
      sample($sformatf("%0d cycles after release", i));
    end
    for (int a = 0; a < 64; a += 4) apb_read(a[5:0]);

    // asserted again between clock edges
    @(posedge clk_ctrl) #3 rst_n = 0;
    #0.5 sample("just after a second reset between edges");
    repeat (3) @(posedge clk_ctrl);
    #1 sample("in the second reset");
    rst_n = 1;
    repeat (50) begin
      @(posedge clk_ctrl) #1;
      sample("after the second release");
    end

    $display("samples %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
