module train_seq
  import arcplate_pkg::*;
(
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic                             start,
  input  logic                             mission,
  input  logic                             code_write,
  input  logic [LANE_INDEX_BITS-1:0]       code_lane,
  input  logic [CODE_BITS-1:0]             code_wdata,
  input  logic                             clock_present,
  input  logic                             clock_window_end,
  output logic                             div_en,
  output logic                             meas_req,
  output logic                             meas_align,
  output logic [PHYS_LANES-1:0]            align_mask,
  input  logic                             meas_done,
  input  logic [PHYS_LANES-1:0]            meas_result,
  input  logic [PHYS_LANES*6-1:0]          delay,
  input  logic                             tx_ready,
  output logic                             sb_start,
  output logic [1:0]                       sb_cmd,
  output logic [LANE_INDEX_BITS-1:0]       sb_data,
  input  logic                             sb_idle,
  output logic [PHYS_LANES*CODE_BITS-1:0]  code,
  output logic [PHYS_LANES*CODE_BITS-1:0]  window_left,
  output logic [PHYS_LANES*CODE_BITS-1:0]  window_right,
  output logic                             busy,
  output logic                             done,
  output logic                             pass,
  output logic                             repair_failed,
  output logic                             no_clock,
  output logic                             timeout,
  output logic                             tx_reset,
  output logic [2:0]                       step,
  output logic [PHYS_LANES-1:0]            failed,
  output logic [LANE_INDEX_BITS-1:0]       repaired,
  output logic [15:0]                      train_cycles,
  output logic                             count_enable
);

  localparam logic [2:0] STEP_IDLE = 3'd0;
  localparam logic [2:0] STEP_CLOCK = 3'd1;
  localparam logic [2:0] STEP_COARSE = 3'd2;
  localparam logic [2:0] STEP_FINE = 3'd3;
  localparam logic [2:0] STEP_ALIGN = 3'd4;
  localparam logic [2:0] STEP_REPAIR = 3'd5;
  localparam logic [2:0] STEP_FINISHED = 3'd6;

  localparam int SHIFT = CODE_BITS - 6;
  localparam int FINE_STEPS = (1 << SHIFT) - 1;
  localparam int DIVIDER_RESET_CYCLES = 8;
  localparam int CLOCK_SETTLE_CYCLES = 256;
  localparam logic [CODE_BITS-1:0] MIDDLE_CODE = CODE_BITS'(1 << (CODE_BITS - 1));
  // a lane's delay s may differ from most others' by whole-bit skew, not by
  // a copy of another lane, whose offset is at least 7 bits away
  localparam int SPREAD_BITS = 4;
  // words still in flight after the transmit die returns to PRBS7
  localparam int FLUSH_CYCLES = 32;

  typedef enum logic [3:0] {
    IDLE,
    DIVIDER_RESET,
    CLOCK_WAIT,
    RESTART_SEND,
    RESTART_ACK,
    CLOCK_SETTLE,
    CONSISTENCY,
    MEASURE_SET,
    MEASURE_REQUEST,
    MEASURE_WAIT,
    REPAIR_SEND,
    REPAIR_ACK
  } state_t;

  state_t state;
  logic [13:0] timer, limit;
  logic [8:0] count;
  logic fine_right, tx_mission, done_sync, counting, ready_sync;
  logic [5:0] flush;
  logic [PHYS_LANES-1:0] locked;

  synchronizer u_ready_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(tx_ready),
    .q(ready_sync)
  );

  synchronizer u_done_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(meas_done),
    .q(done_sync)
  );

  always_comb
    case (step)
      STEP_CLOCK: limit = 14'd1024;
      STEP_COARSE: limit = 14'd8192;
      STEP_FINE: limit = 14'd2048;
      STEP_ALIGN: limit = 14'd2048;
      default: limit = 14'd256;
    endcase

  // window search per lane
  logic clear_search, coarse_valid, fine_valid, measured;
  logic [PHYS_LANES-1:0] found;
  logic [PHYS_LANES*CODE_BITS-1:0] fine_code;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_search
    deskew_search u_search (
      .clk(clk),
      .rst_n(rst_n),
      .clear(clear_search),
      .coarse_valid(coarse_valid),
      .point(count[6:0]),
      .fine_valid(fine_valid),
      .fine_right(fine_right),
      .pass(meas_result[lane]),
      .found(found[lane]),
      .left(window_left[lane*CODE_BITS +: CODE_BITS]),
      .right(window_right[lane*CODE_BITS +: CODE_BITS]),
      .fine_code(fine_code[lane*CODE_BITS +: CODE_BITS])
    );
  end

  // failed lanes
  logic [4:0] failed_count;
  logic [LANE_INDEX_BITS-1:0] failed_lane;

  always_comb begin
    failed_count = '0;
    failed_lane = NO_LANE;
    for (int lane = PHYS_LANES - 1; lane >= 0; lane--)
      if (failed[lane]) begin
        failed_count = failed_count + 5'd1;
        failed_lane = LANE_INDEX_BITS'(lane);
      end
  end

  assign busy = step != STEP_IDLE && step != STEP_FINISHED;
  assign measured = state == MEASURE_WAIT && done_sync == meas_req;
  assign coarse_valid = measured && step == STEP_COARSE;
  assign fine_valid = measured && step == STEP_FINE;
  assign count_enable = pass && counting;

  // lanes whose delay lies within SPREAD_BITS of the lane under test, taken
  // a cycle ahead of the decision on that lane to keep the count off the compare
  logic [4:0] agree, locked_count, lane_index, judged_index;
  logic [5:0] own_delay;
  logic [PHYS_LANES-1:0] near, near_judged;

  assign lane_index = count[4:0];
  assign judged_index = lane_index - 5'd1;

  always_comb begin
    own_delay = lane_index < 5'(PHYS_LANES) ? delay[lane_index*6 +: 6] : '0;
    for (int lane = 0; lane < PHYS_LANES; lane++)
      near[lane] = locked[lane] && (delay[lane*6 +: 6] >= own_delay ? delay[lane*6 +: 6] - own_delay
                                                                     : own_delay - delay[lane*6 +: 6]) <= 6'(SPREAD_BITS);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) near_judged <= '0;
    else near_judged <= near;

  always_comb begin
    agree = '0;
    locked_count = '0;
    for (int lane = 0; lane < PHYS_LANES; lane++) begin
      agree = agree + 5'(near_judged[lane]);
      locked_count = locked_count + 5'(locked[lane]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      step <= STEP_IDLE;
      timer <= '0;
      count <= '0;
      fine_right <= 1'b0;
      div_en <= 1'b0;
      meas_req <= 1'b0;
      meas_align <= 1'b0;
      align_mask <= '0;
      sb_start <= 1'b0;
      sb_cmd <= SB_RESTART;
      sb_data <= NO_LANE;
      tx_mission <= 1'b0;
      counting <= 1'b0;
      flush <= '0;
      locked <= '0;
      tx_reset <= 1'b0;
      code <= {PHYS_LANES{MIDDLE_CODE}};
      done <= 1'b0;
      pass <= 1'b0;
      repair_failed <= 1'b0;
      no_clock <= 1'b0;
      timeout <= 1'b0;
      failed <= '0;
      repaired <= NO_LANE;
      train_cycles <= '0;
      clear_search <= 1'b0;
    end else begin
      sb_start <= 1'b0;
      clear_search <= 1'b0;
      timer <= timer + 14'd1;
      if (busy && train_cycles != '1) train_cycles <= train_cycles + 16'd1;

      case (state)
        IDLE: begin
          if (start) begin
            step <= STEP_CLOCK;
            timer <= 14'd1;
            count <= '0;
            div_en <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            repair_failed <= 1'b0;
            no_clock <= 1'b0;
            timeout <= 1'b0;
            tx_reset <= 1'b0;
            counting <= 1'b0;
            failed <= '0;
            repaired <= NO_LANE;
            train_cycles <= 16'd1;
            clear_search <= 1'b1;
            state <= DIVIDER_RESET;
          end else if (code_write) begin
            code[code_lane*CODE_BITS +: CODE_BITS] <= code_wdata;
          end else if (sb_idle && (mission && pass) != tx_mission && !sb_start) begin
            // mission only after a passing training; counting stops until PRBS7 is back
            sb_start <= 1'b1;
            sb_cmd <= mission && pass ? SB_MISSION : SB_PRBS;
            tx_mission <= mission && pass;
            counting <= 1'b0;
            flush <= '0;
          end else if (pass && !tx_mission && !counting && sb_idle && !sb_start) begin
            flush <= flush + 6'd1;
            if (flush == 6'(FLUSH_CYCLES - 1)) counting <= 1'b1;
          end
        end

        // clock step
        DIVIDER_RESET: begin
          count <= count + 9'd1;
          if (count == 9'(DIVIDER_RESET_CYCLES - 1)) begin
            div_en <= 1'b1;
            count <= '0;
            state <= CLOCK_WAIT;
          end
        end
        CLOCK_WAIT:
          // the first window after the release may be partial, so judge the second
          if (clock_window_end) begin
            if (count[0] && clock_present) state <= RESTART_SEND;
            count[0] <= 1'b1;
          end
        RESTART_SEND:
          if (sb_idle && !sb_start && ready_sync) begin
            sb_start <= 1'b1;
            sb_cmd <= SB_RESTART;
            tx_mission <= 1'b0;
            state <= RESTART_ACK;
          end
        RESTART_ACK:
          if (sb_idle && !sb_start) begin
            count <= '0;
            state <= CLOCK_SETTLE;
          end
        CLOCK_SETTLE: begin
          count <= count + 9'd1;
          if (count == 9'(CLOCK_SETTLE_CYCLES - 1)) begin
            count <= '0;
            step <= STEP_COARSE;
            timer <= 14'd1;
            state <= MEASURE_SET;
          end
        end

        // codes settle a cycle before the request toggles
        MEASURE_SET: begin
          meas_align <= step == STEP_ALIGN;
          align_mask <= found;
          for (int lane = 0; lane < PHYS_LANES; lane++)
            case (step)
              STEP_COARSE:
                code[lane*CODE_BITS +: CODE_BITS] <= count[6] ? {CODE_BITS{1'b1}} : CODE_BITS'(count[5:0]) << SHIFT;
              STEP_FINE:
                if (found[lane]) code[lane*CODE_BITS +: CODE_BITS] <= fine_code[lane*CODE_BITS +: CODE_BITS];
              default:
                if (found[lane])
                  code[lane*CODE_BITS +: CODE_BITS] <= CODE_BITS'(({1'b0, window_left[lane*CODE_BITS +: CODE_BITS]}
                    + {1'b0, window_right[lane*CODE_BITS +: CODE_BITS]}) >> 1);
                else
                  code[lane*CODE_BITS +: CODE_BITS] <= MIDDLE_CODE;
            endcase
          state <= MEASURE_REQUEST;
        end
        MEASURE_REQUEST:
          if (done_sync == meas_req) begin
            meas_req <= ~meas_req;
            state <= MEASURE_WAIT;
          end
        MEASURE_WAIT:
          if (done_sync == meas_req) begin
            state <= MEASURE_SET;
            count <= count + 9'd1;
            case (step)
              STEP_COARSE:
                if (count == 9'd64) begin
                  count <= 9'd1;
                  fine_right <= 1'b0;
                  step <= STEP_FINE;
                  timer <= 14'd1;
                end
              STEP_FINE:
                if (count == 9'(FINE_STEPS)) begin
                  count <= 9'd1;
                  fine_right <= 1'b1;
                  if (fine_right) begin
                    step <= STEP_ALIGN;
                    timer <= 14'd1;
                  end
                end
              default: begin
                failed <= ~(found & meas_result);
                locked <= found & meas_result;
                count <= '0;
                step <= STEP_REPAIR;
                timer <= 14'd1;
                state <= CONSISTENCY;
              end
            endcase
          end

        // repair step: a locked lane whose delay agrees with no more than half
        // of the locked lanes carries some other lane's data, and fails
        CONSISTENCY: begin
          if (count != '0 && locked[judged_index] && {agree, 1'b0} <= {1'b0, locked_count})
            failed[judged_index] <= 1'b1;
          count <= count + 9'd1;
          if (count == 9'(PHYS_LANES)) state <= REPAIR_SEND;
        end
        REPAIR_SEND:
          if (failed_count > 5'd1) begin
            repair_failed <= 1'b1;
            step <= STEP_FINISHED;
            done <= 1'b1;
            state <= IDLE;
          end else if (sb_idle && !sb_start) begin
            sb_start <= 1'b1;
            sb_cmd <= SB_MAP;
            sb_data <= failed_lane;
            repaired <= failed_lane;
            state <= REPAIR_ACK;
          end
        REPAIR_ACK:
          if (sb_idle && !sb_start) begin
            pass <= 1'b1;
            counting <= 1'b1;
            step <= STEP_FINISHED;
            done <= 1'b1;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase

      // the transmit die lost its map and mode in a reset of its own
      if (pass && !ready_sync) begin
        pass <= 1'b0;
        tx_reset <= 1'b1;
        tx_mission <= 1'b0;
        counting <= 1'b0;
      end

      if (busy && timer == limit) begin
        timeout <= 1'b1;
        no_clock <= !clock_present;
        pass <= 1'b0;
        done <= 1'b1;
        step <= STEP_FINISHED;
        state <= IDLE;
      end
    end

endmodule
