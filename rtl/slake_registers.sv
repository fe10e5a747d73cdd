module slake_registers
  import slake_registers_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,
  input  logic [4:0]  band,
  input  logic        searching,
  input  logic        done,
  input  logic        failed,
  input  logic        locked,
  input  logic        loss,
  input  logic [11:0] last_count,
  output logic        enable,
  output logic        start,
  output logic        manual,
  output logic        retry,
  output logic [4:0]  manual_code,
  output logic [3:0]  window_log2
);

  logic lost;
  logic [3:0] window_written;
  logic [7:0] count_low;
  logic [3:0] count_high;

  assign count_low = last_count[7:0];

  assign window_written = reg_wdata[WINDOW_LOG2_LSB +: WINDOW_LOG2_WIDTH];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= CTRL_ENABLE_RESET;
      start       <= CTRL_START_RESET;
      manual      <= CTRL_MANUAL_RESET;
      retry       <= CTRL_RETRY_RESET;
      manual_code <= BAND_CODE_RESET;
      window_log2 <= WINDOW_LOG2_RESET;
      lost        <= STATUS_LOST_RESET;
      count_high  <= COUNT_HI_COUNT_RESET;
    end else begin
      start <= 1'b0;

      if (reg_write && reg_addr == CTRL_ADDRESS) begin
        enable <= reg_wdata[CTRL_ENABLE_LSB];
        start  <= reg_wdata[CTRL_START_LSB];
        manual <= reg_wdata[CTRL_MANUAL_LSB];
        retry  <= reg_wdata[CTRL_RETRY_LSB];
      end

      if (reg_write && reg_addr == BAND_ADDRESS)
        manual_code <= reg_wdata[BAND_CODE_LSB +: BAND_CODE_WIDTH];

      if (reg_write && reg_addr == WINDOW_ADDRESS && window_written >= WINDOW_LOG2_MIN &&
          window_written <= WINDOW_LOG2_MAX)
        window_log2 <= window_written;

      // reads have no strobe, so the high part is taken at every edge that ends a cycle addressing COUNT_LO
      if (reg_addr == COUNT_LO_ADDRESS)
        count_high <= last_count[11:8];

      if (loss)
        lost <= 1'b1;
      else if (reg_write && reg_addr == STATUS_ADDRESS && reg_wdata[STATUS_LOST_LSB])
        lost <= 1'b0;
    end
  end

  // read back
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      CTRL_ADDRESS: begin
        reg_rdata[CTRL_ENABLE_LSB] = enable;
        reg_rdata[CTRL_MANUAL_LSB] = manual;
        reg_rdata[CTRL_RETRY_LSB]  = retry;
      end
      BAND_ADDRESS:
        reg_rdata[BAND_CODE_LSB +: BAND_CODE_WIDTH] = band;
      STATUS_ADDRESS: begin
        reg_rdata[STATUS_SEARCHING_LSB] = searching;
        reg_rdata[STATUS_DONE_LSB]      = done;
        reg_rdata[STATUS_FAILED_LSB]    = failed;
        reg_rdata[STATUS_LOCKED_LSB]    = locked;
        reg_rdata[STATUS_LOST_LSB]      = lost;
      end
      WINDOW_ADDRESS:
        reg_rdata[WINDOW_LOG2_LSB +: WINDOW_LOG2_WIDTH] = window_log2;
      COUNT_LO_ADDRESS:
        reg_rdata[COUNT_LO_COUNT_LSB +: COUNT_LO_COUNT_WIDTH] = count_low;
      COUNT_HI_ADDRESS:
        reg_rdata[COUNT_HI_COUNT_LSB +: COUNT_HI_COUNT_WIDTH] = count_high;
      default: ;
    endcase
  end

endmodule
