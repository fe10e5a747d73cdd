module slake_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic slip,
  input  logic active,
  input  logic count_done,
  input  logic count_in_range,
  output logic locked,
  output logic loss
);

  localparam int CLEAN_TARGET = 512;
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

  // lock counting
  logic [9:0] clean_cycles;
  logic       count_fresh;
  logic [3:0] block_cycle;
  logic [2:0] block_slips;
  logic       block_lost;

  assign block_lost = locked && slip_sync && block_slips == 3'(LOSS_SLIPS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_cycles <= '0;
      count_fresh  <= 1'b0;
      locked       <= 1'b0;
      loss         <= 1'b0;
      block_cycle  <= '0;
      block_slips  <= '0;
    end else begin
      loss <= 1'b0;

      if (!active || block_lost) begin
        clean_cycles <= '0;
        count_fresh  <= 1'b0;
        locked       <= 1'b0;
        block_cycle  <= '0;
        block_slips  <= '0;
        loss         <= active && block_lost;
      end else begin
        if (slip_sync)
          clean_cycles <= '0;
        else if (clean_cycles != 10'(CLEAN_TARGET))
          clean_cycles <= clean_cycles + 1'b1;

        if (count_done)
          count_fresh <= count_in_range;

        if (!locked && count_fresh && clean_cycles == 10'(CLEAN_TARGET)) begin
          locked      <= 1'b1;
          block_cycle <= '0;
          block_slips <= '0;
        end

        // loss counting in blocks of 16
        if (locked) begin
          block_cycle <= block_cycle + 1'b1;
          if (block_cycle == 4'd15)
            block_slips <= '0;
          else if (slip_sync)
            block_slips <= block_slips + 1'b1;
        end
      end
    end
  end

endmodule
