`timescale 1ns / 1fs

module slake_harness;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic       tap = 1'b0;
  logic       slip = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic       hold, holdb, bias_en, vco_en, pump_en, div_rst_n, locked;

  slake_ctrl dut (.*);

  always #5 clk = ~clk;

  // tap toggles of one reference cycle, every one of them before the next tap_go
  int   tap_first_fs = 0;
  int   tap_spacing_fs = 0;
  int   tap_toggles = 0;
  logic tap_go = 1'b0;

  always @(tap_go)
    if (tap_toggles > 0) begin
      #(tap_first_fs * 1.0e-6) tap = ~tap;
      for (int i = 1; i < tap_toggles; i++)
        #(tap_spacing_fs * 1.0e-6) tap = ~tap;
    end

endmodule
