module slake_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       tap,
  input  logic       slip,
  output logic [4:0] band,
  output logic       hold,
  output logic       holdb,
  output logic       bias_en,
  output logic       vco_en,
  output logic       pump_en,
  output logic       div_rst_n,
  output logic       locked
);

  // reset: asynchronous assert, synchronous release
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  logic        enable, start, manual, retry;
  logic [4:0]  manual_code;
  logic [3:0]  window_log2;
  logic [11:0] tap_count;
  logic [11:0] last_count;
  logic        searching, done, failed, closed;
  logic        count_done, count_in_range;
  logic        loss, slipping;

  slake_registers registers (
    .clk,
    .rst_n (reset_n),
    .reg_addr,
    .reg_wdata,
    .reg_write,
    .reg_rdata,
    .band,
    .searching,
    .done,
    .failed,
    .locked,
    .loss,
    .last_count,
    .enable,
    .start,
    .manual,
    .retry,
    .manual_code,
    .window_log2
  );

  slake_tap_counter tap_counter (
    .tap,
    .tap_rst_n (rst_n),
    .clk,
    .rst_n     (reset_n),
    .tap_count
  );

  slake_sequencer sequencer (
    .clk,
    .rst_n (reset_n),
    .enable,
    .start,
    .manual,
    .retry,
    .manual_code,
    .window_log2,
    .tap_count,
    .loss,
    .slipping,
    .band,
    .hold,
    .holdb,
    .bias_en,
    .vco_en,
    .pump_en,
    .div_rst_n,
    .searching,
    .done,
    .failed,
    .closed,
    .count_done,
    .count_in_range,
    .last_count
  );

  slake_lock_detect lock_detect (
    .clk,
    .rst_n  (reset_n),
    .slip,
    .active (closed),
    .count_done,
    .count_in_range,
    .locked,
    .loss,
    .slipping
  );

endmodule
