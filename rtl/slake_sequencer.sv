module slake_sequencer
  import slake_registers_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic        manual,
  input  logic        retry,
  input  logic [4:0]  manual_code,
  input  logic [3:0]  window_log2,
  input  logic [11:0] tap_count,
  input  logic        loss,
  input  logic        slipping,
  output logic [4:0]  band,
  output logic        hold,
  output logic        holdb,
  output logic        bias_en,
  output logic        vco_en,
  output logic        pump_en,
  output logic        div_rst_n,
  output logic        searching,
  output logic        done,
  output logic        failed,
  output logic        closed,
  output logic        count_done,
  output logic        count_in_range,
  output logic [11:0] last_count
);

  localparam int BIAS_CYCLES = 50;
  localparam int VCO_CYCLES = 210;
  localparam int SETTLE_CYCLES = 16;
  localparam int DIVIDER_RESET_CYCLES = 2;
  localparam int TAP_LATENCY_CYCLES = 2;
  localparam int REACH_CYCLES = 1024;
  localparam logic [3:0] COARSE_LOG2 = 4'd6;
  localparam logic [2:0] FINE_TOP_BIT = 3'd1;
  localparam logic [4:0] BAND_RESET = BAND_CODE_RESET;

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    VCO_START,
    DECIDE,
    SETTLE,
    COUNT,
    DIVIDER_RESET,
    RELEASE,
    CLOSED,
    FAILED
  } state_t;

  typedef enum logic [1:0] {
    SLOT_CENTER,
    SLOT_LOW,
    SLOT_HIGH
  } slot_t;

  state_t      state;
  logic [10:0] wait_cycles;
  logic [3:0]  count_log2;
  logic [11:0] snapshot;
  logic [11:0] result;
  logic [11:0] target;
  logic [11:0] fine_target;

  // binary part
  logic [4:0]  code;
  logic [2:0]  bit_index;
  logic [4:0]  trial;
  logic [3:0]  fine_log2;

  // fine counts of bits 1 and 0, reused by the walk
  logic [4:0]  cache_code    [2];
  logic [11:0] cache_count   [2];
  logic        cache_valid   [2];

  // closing walk
  logic        walking;
  slot_t       walk_slot;
  logic [4:0]  center;
  logic [11:0] center_count, low_count, high_count;
  logic        center_valid, low_valid, high_valid;
  logic        missing;
  logic [4:0]  wanted_code;
  slot_t       wanted_slot;
  logic        wanted_cached;
  logic [11:0] wanted_count;

  // the walk's decision, registered in two stages so that no count reaches a state register within one
  // reference cycle; a decision is taken only once both stages follow the counts (evaluating back to zero)
  logic [1:0]  evaluating;
  logic [11:0] center_distance, low_distance, high_distance;
  logic [11:0] low_step, high_step;
  logic        dead, wrong_side;
  logic        move_low, move_high, beyond_reach, too_far;

  // closed loop
  logic        first_window;
  logic        reach_check;
  logic [10:0] slip_cycles;

  assign result = tap_count - snapshot;
  assign target = 12'd2 << count_log2;
  assign fine_target = 12'd2 << fine_log2;
  assign trial = code | (5'd1 << bit_index);

  function automatic logic [11:0] distance(input logic [11:0] count, input logic [11:0] goal);
    return count > goal ? count - goal : goal - count;
  endfunction

  assign missing = !center_valid || (center != 5'd0 && !low_valid) || (center != 5'd31 && !high_valid);

  always_comb begin
    if (!center_valid) begin
      wanted_code = center;
      wanted_slot = SLOT_CENTER;
    end else if (center != 5'd0 && !low_valid) begin
      wanted_code = center - 1'b1;
      wanted_slot = SLOT_LOW;
    end else begin
      wanted_code = center + 1'b1;
      wanted_slot = SLOT_HIGH;
    end
    wanted_cached = (cache_valid[0] && cache_code[0] == wanted_code) || (cache_valid[1] && cache_code[1] == wanted_code);
    wanted_count = cache_valid[0] && cache_code[0] == wanted_code ? cache_count[0] : cache_count[1];
  end

  // first stage: each count's distance from the target, the band step's two sides, and the end-band rules
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      center_distance <= '0;
      low_distance    <= '0;
      high_distance   <= '0;
      low_step        <= '0;
      high_step       <= '0;
      dead            <= 1'b0;
      wrong_side      <= 1'b0;
    end else begin
      center_distance <= distance(center_count, fine_target);
      low_distance    <= distance(low_count, fine_target);
      high_distance   <= distance(high_count, fine_target);
      low_step        <= center != 5'd0 ? distance(low_count, center_count) : '0;
      high_step       <= center != 5'd31 ? distance(high_count, center_count) : '0;
      dead            <= center_count == '0 || (center != 5'd0 && low_count == '0) ||
                         (center != 5'd31 && high_count == '0);
      wrong_side      <= (center == 5'd0 && center_count < fine_target) ||
                         (center == 5'd31 && center_count > fine_target);
    end
  end

  // second stage: the move and the failure rules at the end of the walk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      move_low     <= 1'b0;
      move_high    <= 1'b0;
      beyond_reach <= 1'b0;
      too_far      <= 1'b0;
    end else begin
      move_low  <= center != 5'd0 && low_distance < center_distance &&
                   (center == 5'd31 || low_distance <= high_distance);
      move_high <= !(center != 5'd0 && low_distance < center_distance &&
                     (center == 5'd31 || low_distance <= high_distance)) &&
                   center != 5'd31 && high_distance < center_distance;
      // an end band more than a sixteenth of the target (200 MHz) on the wrong side is beyond any vctrl,
      // so it fails at once and the pump is never enabled
      beyond_reach <= wrong_side && center_distance > fine_target >> 4;
      // the band step is the larger count difference to the neighbours
      too_far      <= !wrong_side && center_distance > (low_step > high_step ? low_step : high_step) + 12'd1;
    end
  end

  assign closed = state == CLOSED;
  assign count_done = closed && wait_cycles == '0 && !first_window;
  // within one count of the target, as one sum: result - target + 1 is 0, 1 or 2 (target lies in 2 to 2048)
  assign count_in_range = 12'(tap_count - snapshot - target + 12'd1) <= 12'd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      wait_cycles  <= '0;
      count_log2   <= COARSE_LOG2;
      snapshot     <= '0;
      code         <= '0;
      bit_index    <= '0;
      fine_log2    <= WINDOW_LOG2_RESET;
      cache_code[0]  <= '0;
      cache_code[1]  <= '0;
      cache_count[0] <= '0;
      cache_count[1] <= '0;
      cache_valid[0] <= 1'b0;
      cache_valid[1] <= 1'b0;
      walking      <= 1'b0;
      evaluating   <= 2'd2;
      walk_slot    <= SLOT_CENTER;
      center       <= BAND_RESET;
      center_count <= '0;
      low_count    <= '0;
      high_count   <= '0;
      center_valid <= 1'b0;
      low_valid    <= 1'b0;
      high_valid   <= 1'b0;
      band         <= BAND_RESET;
      hold         <= 1'b1;
      holdb        <= 1'b0;
      bias_en      <= 1'b0;
      vco_en       <= 1'b0;
      pump_en      <= 1'b0;
      div_rst_n    <= 1'b0;
      searching    <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
      last_count   <= '0;
      first_window <= 1'b0;
      reach_check  <= 1'b0;
      slip_cycles  <= '0;
    end else if (!enable || start || (closed && loss && retry)) begin
      state       <= IDLE;
      if (enable)
        state <= BIAS;
      wait_cycles <= 11'(BIAS_CYCLES - 1);
      band        <= BAND_RESET;
      hold        <= 1'b1;
      holdb       <= 1'b0;
      bias_en     <= enable;
      vco_en      <= 1'b0;
      pump_en     <= 1'b0;
      div_rst_n   <= 1'b0;
      searching   <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
    end else begin
      if (wait_cycles != '0)
        wait_cycles <= wait_cycles - 1'b1;

      case (state)
        IDLE: begin
          state       <= BIAS;
          wait_cycles <= 11'(BIAS_CYCLES - 1);
          bias_en     <= 1'b1;
        end

        BIAS:
          if (wait_cycles == '0) begin
            state       <= VCO_START;
            wait_cycles <= 11'(VCO_CYCLES - 1);
            vco_en      <= 1'b1;
          end

        VCO_START:
          if (wait_cycles == '0) begin
            if (manual) begin
              state       <= DIVIDER_RESET;
              wait_cycles <= 11'(DIVIDER_RESET_CYCLES - 1);
              band        <= manual_code;
              done        <= 1'b1;
              reach_check <= 1'b0;
            end else begin
              state       <= DECIDE;
              div_rst_n   <= 1'b1;
              searching   <= 1'b1;
              code        <= '0;
              bit_index   <= 3'd4;
              fine_log2   <= window_log2;
              cache_valid[0] <= 1'b0;
              cache_valid[1] <= 1'b0;
              walking     <= 1'b0;
            end
          end

        DECIDE:
          if (!walking) begin
            state       <= SETTLE;
            wait_cycles <= 11'(SETTLE_CYCLES - 1);
            band        <= trial;
            count_log2  <= bit_index > FINE_TOP_BIT ? COARSE_LOG2 : fine_log2;
          end else if (missing && wanted_cached) begin
            evaluating <= 2'd2;
            case (wanted_slot)
              SLOT_CENTER: begin center_count <= wanted_count; center_valid <= 1'b1; end
              SLOT_LOW:    begin low_count <= wanted_count; low_valid <= 1'b1; end
              default:     begin high_count <= wanted_count; high_valid <= 1'b1; end
            endcase
          end else if (missing) begin
            state       <= SETTLE;
            wait_cycles <= 11'(SETTLE_CYCLES - 1);
            count_log2  <= fine_log2;
            band        <= wanted_code;
            walk_slot   <= wanted_slot;
          end else if (evaluating != 2'd0) begin
            evaluating <= evaluating - 1'b1;
          end else if (move_low) begin
            evaluating   <= 2'd2;
            center       <= center - 1'b1;
            center_count <= low_count;
            high_count   <= center_count;
            high_valid   <= 1'b1;
            low_valid    <= 1'b0;
          end else if (move_high) begin
            evaluating   <= 2'd2;
            center       <= center + 1'b1;
            center_count <= high_count;
            low_count    <= center_count;
            low_valid    <= 1'b1;
            high_valid   <= 1'b0;
          end else begin
            band      <= center;
            searching <= 1'b0;
            done      <= 1'b1;
            if (dead || beyond_reach || too_far) begin
              state  <= FAILED;
              failed <= 1'b1;
            end else begin
              state       <= DIVIDER_RESET;
              wait_cycles <= 11'(DIVIDER_RESET_CYCLES - 1);
              div_rst_n   <= 1'b0;
              reach_check <= wrong_side;
            end
          end

        SETTLE:
          if (wait_cycles == '0) begin
            state       <= COUNT;
            wait_cycles <= (11'd1 << count_log2) - 1'b1;
            snapshot    <= tap_count;
          end

        COUNT:
          if (wait_cycles == '0) begin
            state      <= DECIDE;
            evaluating <= 2'd2;
            last_count <= result;
            if (!walking) begin
              if (bit_index <= FINE_TOP_BIT) begin
                cache_code[bit_index[0]]  <= trial;
                cache_count[bit_index[0]] <= result;
                cache_valid[bit_index[0]] <= 1'b1;
              end
              if (bit_index == 3'd0) begin
                walking      <= 1'b1;
                center       <= result > target ? trial : code;
                center_valid <= 1'b0;
                low_valid    <= 1'b0;
                high_valid   <= 1'b0;
              end
              if (result > target)
                code <= trial;
              bit_index <= bit_index - 1'b1;
            end else begin
              case (walk_slot)
                SLOT_CENTER: begin center_count <= result; center_valid <= 1'b1; end
                SLOT_LOW:    begin low_count <= result; low_valid <= 1'b1; end
                default:     begin high_count <= result; high_valid <= 1'b1; end
              endcase
            end
          end

        DIVIDER_RESET:
          if (wait_cycles == '0) begin
            state     <= RELEASE;
            div_rst_n <= 1'b1;
          end

        // the first window starts once the count of the dividers' first cycles has crossed the synchroniser
        RELEASE: begin
          state        <= CLOSED;
          hold         <= 1'b0;
          holdb        <= 1'b1;
          pump_en      <= 1'b1;
          count_log2   <= window_log2;
          wait_cycles  <= 11'(TAP_LATENCY_CYCLES - 1);
          first_window <= 1'b1;
          slip_cycles  <= '0;
        end

        CLOSED: begin
          if (wait_cycles == '0) begin
            if (!first_window)
              last_count <= result;
            first_window <= 1'b0;
            snapshot     <= tap_count;
            count_log2   <= window_log2;
            wait_cycles  <= (11'd1 << window_log2) - 1'b1;

            // a VCO that stops after the search, even in its last count, leaves a window without a tap edge
            if (!first_window && result == '0) begin
              state   <= FAILED;
              failed  <= 1'b1;
              hold    <= 1'b1;
              holdb   <= 1'b0;
              pump_en <= 1'b0;
            end
          end

          // only a vctrl held outside lock_detect's window slips this long
          slip_cycles <= slipping ? slip_cycles + 1'b1 : '0;
          if (reach_check && slipping && slip_cycles == 11'(REACH_CYCLES - 1)) begin
            state   <= FAILED;
            failed  <= 1'b1;
            hold    <= 1'b1;
            holdb   <= 1'b0;
            pump_en <= 1'b0;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
