module slake_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic slip,
  input  logic active,
  input  logic count_done,
  input  logic count_in_range,
  output logic locked,
  output logic loss,
  output logic slipping
);

  localparam int CLEAN_TARGET = 512;
  localparam int LOSS_WINDOW = 16;
  localparam int LOSS_SLIPS = 4;

  // slip synchroniser on the falling edge
  logic slip_meta;
  logic slip_sync;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip_meta <= 1'b0;
      slip_sync <= 1'b0;
    end else begin
      slip_meta <= slip;
      slip_sync <= slip_meta;
    end
  end

  assign slipping = slip_sync;

  // lock counting
  logic [9:0]             clean_cycles;
  logic                   count_fresh;
  logic [LOSS_WINDOW-2:0] slip_history;
  logic [3:0]             history_slips;
  logic                   lost;

  // slips of the previous 15 cycles, so that any 16 consecutive cycles are judged
  assign lost = locked && slip_sync && history_slips >= 4'(LOSS_SLIPS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_cycles  <= '0;
      count_fresh   <= 1'b0;
      locked        <= 1'b0;
      loss          <= 1'b0;
      slip_history  <= '0;
      history_slips <= '0;
    end else begin
      loss <= 1'b0;

      if (!active || lost) begin
        clean_cycles  <= '0;
        count_fresh   <= 1'b0;
        locked        <= 1'b0;
        slip_history  <= '0;
        history_slips <= '0;
        loss          <= active && lost;
      end else begin
        slip_history  <= {slip_history[LOSS_WINDOW-3:0], slip_sync};
        history_slips <= history_slips + slip_sync - slip_history[LOSS_WINDOW-2];

        if (slip_sync)
          clean_cycles <= '0;
        else if (clean_cycles != 10'(CLEAN_TARGET))
          clean_cycles <= clean_cycles + 1'b1;

        if (count_done)
          count_fresh <= count_in_range;

        if (!locked && count_fresh && clean_cycles == 10'(CLEAN_TARGET))
          locked <= 1'b1;
      end
    end
  end

endmodule
