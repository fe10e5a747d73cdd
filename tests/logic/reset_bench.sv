`timescale 1ns / 1ps

module reset_bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic       tap = 1'bx;
  logic       slip = 1'bx;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic       hold, holdb, bias_en, vco_en, pump_en, div_rst_n, locked;

  slake_ctrl dut (.*);

  always #5 clk = ~clk;

  task automatic show(input string when);
    $display("sample %s reg_rdata=%b band=%b hold=%b holdb=%b bias_en=%b vco_en=%b pump_en=%b div_rst_n=%b locked=%b",
             when, reg_rdata, band, hold, holdb, bias_en, vco_en, pump_en, div_rst_n, locked);
  endtask

  // tap and slip stay unknown until the analog blocks are up
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 show("at_assert");
    repeat (4) @(posedge clk);
    #1 show("in_reset");
    rst_n = 1'b1;
    tap = 1'b0;
    slip = 1'b0;
    repeat (4) @(posedge clk);
    #1 show("after_release");
    $finish;
  end

endmodule
