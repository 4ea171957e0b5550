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
  output logic                             beside_left,
  output logic                             beside_right,
  output logic [PHYS_LANES-1:0]            align_mask,
  input  logic                             meas_done,
  input  logic [PHYS_LANES-1:0]            meas_result,
  input  logic [PHYS_LANES-1:0]            right_fewer,
  input  logic                             tx_ready,
  output logic                             sb_start,
  output logic [1:0]                       sb_cmd,
  output logic [LANE_INDEX_BITS-1:0]       sb_data,
  input  logic                             sb_idle,
  output logic                             calibrate,
  input  logic                             calibrated,
  input  logic [PHYS_LANES-1:0]            at_end,
  output logic                             clock_calibrate,
  input  logic                             clock_calibrated,
  input  logic                             clock_at_end,
  output logic [PHYS_LANES*CODE_BITS-1:0]  code,
  output logic [PHYS_LANES-1:0]            found,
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
  localparam logic [2:0] STEP_CALIBRATE = 3'd7;

  localparam int SHIFT = CODE_BITS - 6;
  localparam int FINE_STEPS = (1 << SHIFT) - 1;
  // each side of the fine sweep ends with a count step at the code beyond its edge
  localparam int BESIDE_STEP = FINE_STEPS + 1;
  localparam int DIVIDER_RESET_CYCLES = 8;
  // the forwarded clock's last edges drain before the clock receiver is held
  localparam int HOLD_SETTLE_CYCLES = 16;
  localparam int CLOCK_SETTLE_CYCLES = 256;
  localparam logic [CODE_BITS-1:0] MIDDLE_CODE = CODE_BITS'(1 << (CODE_BITS - 1));
  // words still in flight after the transmit die changes its sequence
  localparam int FLUSH_CYCLES = 32;

  typedef enum logic [4:0] {
    IDLE,
    HOLD_SEND,
    HOLD_ACK,
    HOLD_SETTLE,
    CLOCK_CALIBRATE_WAIT,
    RELEASE_SEND,
    RELEASE_ACK,
    DIVIDER_RESET,
    CLOCK_WAIT,
    QUIET_SEND,
    QUIET_ACK,
    QUIET_FLUSH,
    CALIBRATE_WAIT,
    RESTART_SEND,
    RESTART_ACK,
    CLOCK_SETTLE,
    MEASURE_SET,
    MEASURE_CODES,
    MEASURE_REQUEST,
    MEASURE_WAIT,
    REPAIR_SEND,
    REPAIR_ACK
  } state_t;

  state_t state;
  logic [13:0] timer, limit;
  logic [8:0] count;
  logic fine_right, tx_mission, tx_link, done_sync, counting, ready_sync, beside, handshake, calibrated_sync;
  logic [5:0] flush;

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

  synchronizer u_calibrated_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(calibrated),
    .q(calibrated_sync)
  );

  always_comb
    case (step)
      STEP_CLOCK: limit = 14'd1024;
      STEP_CALIBRATE: limit = 14'd4096;
      STEP_COARSE: limit = 14'd8192;
      STEP_FINE: limit = 14'd2048;
      STEP_ALIGN: limit = 14'd2048;
      default: limit = 14'd256;
    endcase

  // lane walk: the window search and the code of one lane a cycle. The
  // lanes' search state turns once round a ring, so a walk meets the lanes in
  // order at the ring's head and leaves them where they were. A result walk
  // runs beside the next coarse measurement; a code walk ends before the
  // measurement that uses the codes starts. A walk always runs its whole turn.
  typedef enum logic [2:0] {WALK_NONE, WALK_COARSE, WALK_FINE, WALK_CODES, WALK_TURN} walk_t;
  walk_t walk;
  logic [LANE_INDEX_BITS-1:0] walk_lane;
  logic [6:0] walk_point;
  logic walk_right, walking, searching, restart;
  logic [PHYS_LANES-1:0] walk_result;

  assign walking = walk != WALK_NONE;
  assign beside = step == STEP_FINE && count == 9'(BESIDE_STEP);
  assign searching = walk == WALK_COARSE || walk == WALK_FINE;
  assign restart = state == IDLE && start;

  // window search state of every lane, flags with a reset and values without:
  // a value counts only while its flag is set
  logic [PHYS_LANES-1:0] last_pass, run_open, left_open, right_open;
  logic [PHYS_LANES*7-1:0] run_start;
  logic last_pass_next, run_open_next, found_next, left_open_next, right_open_next;
  logic [6:0] run_start_next;
  logic [CODE_BITS-1:0] left_next, right_next, fine_code, centre;

  deskew_search u_search (
    .coarse(walk == WALK_COARSE),
    .point(walk_point),
    .fine_right(walk == WALK_CODES ? fine_right : walk_right),
    .pass(walk_result[0]),
    .last_pass(last_pass[0]),
    .run_open(run_open[0]),
    .run_start(run_start[6:0]),
    .found(found[0]),
    .left_open(left_open[0]),
    .right_open(right_open[0]),
    .left(window_left[CODE_BITS-1:0]),
    .right(window_right[CODE_BITS-1:0]),
    .right_fewer(walk_result[0]),
    .last_pass_next(last_pass_next),
    .run_open_next(run_open_next),
    .run_start_next(run_start_next),
    .found_next(found_next),
    .left_open_next(left_open_next),
    .right_open_next(right_open_next),
    .left_next(left_next),
    .right_next(right_next),
    .fine_code(fine_code),
    .centre(centre)
  );

  always_ff @(posedge clk)
    if (walking) begin
      run_start <= {searching ? run_start_next : run_start[6:0], run_start[PHYS_LANES*7-1:7]};
      window_left <= {searching ? left_next : window_left[CODE_BITS-1:0], window_left[PHYS_LANES*CODE_BITS-1:CODE_BITS]};
      window_right <= {searching ? right_next : window_right[CODE_BITS-1:0],
                       window_right[PHYS_LANES*CODE_BITS-1:CODE_BITS]};
      walk_result <= {walk_result[0], walk_result[PHYS_LANES-1:1]};
    end else if (state == MEASURE_WAIT) begin
      // the right count step leaves the rounding of every lane's centre
      // here for the code walk, as it starts no result walk
      walk_result <= beside && fine_right ? right_fewer : meas_result;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_pass <= '0;
      run_open <= '0;
      found <= '0;
      left_open <= '0;
      right_open <= '0;
    end else if (restart) begin
      last_pass <= '0;
      run_open <= '0;
      found <= '0;
      left_open <= '1;
      right_open <= '1;
    end else if (walking) begin
      last_pass <= {searching ? last_pass_next : last_pass[0], last_pass[PHYS_LANES-1:1]};
      run_open <= {searching ? run_open_next : run_open[0], run_open[PHYS_LANES-1:1]};
      found <= {searching ? found_next : found[0], found[PHYS_LANES-1:1]};
      left_open <= {searching ? left_open_next : left_open[0], left_open[PHYS_LANES-1:1]};
      right_open <= {searching ? right_open_next : right_open[0], right_open[PHYS_LANES-1:1]};
    end

  // codes: every lane one coarse code, a code walk the lane at the ring's
  // head, or a register write, each a shared value loaded where it belongs
  logic coarse_set, walk_set;
  logic [CODE_BITS-1:0] code_data;
  logic [PHYS_LANES-1:0] code_load;

  assign coarse_set = state == MEASURE_SET && step == STEP_COARSE;
  assign walk_set = walk == WALK_CODES && (step != STEP_FINE || found[0]);

  always_comb
    if (state == IDLE) code_data = code_wdata;
    else if (walk == WALK_CODES) code_data = step == STEP_FINE ? fine_code : found[0] ? centre : MIDDLE_CODE;
    else code_data = count[6] ? {CODE_BITS{1'b1}} : CODE_BITS'(count[5:0]) << SHIFT;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_code
    assign code_load[lane] = coarse_set || (walk_set && walk_lane == LANE_INDEX_BITS'(lane))
                             || (state == IDLE && !start && code_write && code_lane == LANE_INDEX_BITS'(lane));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= {PHYS_LANES{MIDDLE_CODE}};
    else
      for (int lane = 0; lane < PHYS_LANES; lane++)
        if (code_load[lane]) code[lane*CODE_BITS +: CODE_BITS] <= code_data;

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

  // A lane whose calibration saw no crossing takes the spare when no lane
  // failed the sweep. Its flag is static by the repair step.
  logic [4:0] flagged_count;
  logic [LANE_INDEX_BITS-1:0] flagged_lane, repair_lane;

  always_comb begin
    flagged_count = '0;
    flagged_lane = NO_LANE;
    for (int lane = PHYS_LANES - 1; lane >= 0; lane--)
      if (at_end[lane]) begin
        flagged_count = flagged_count + 5'd1;
        flagged_lane = LANE_INDEX_BITS'(lane);
      end
  end

  assign repair_lane = failed_count == '0 && flagged_count == 5'd1 ? flagged_lane : failed_lane;

  // the found lanes hold still from the last fine walk to the end of alignment
  assign align_mask = found;

  logic measured, tx_change;

  assign tx_change = (mission && pass) != tx_mission || pass && !mission && !tx_link;
  assign busy = step != STEP_IDLE && step != STEP_FINISHED;
  assign measured = state == MEASURE_WAIT && done_sync == meas_req && !walking;
  assign count_enable = pass && counting;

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
      beside_left <= 1'b0;
      beside_right <= 1'b0;
      sb_start <= 1'b0;
      sb_cmd <= SB_RESTART;
      sb_data <= NO_LANE;
      calibrate <= 1'b0;
      clock_calibrate <= 1'b0;
      tx_mission <= 1'b0;
      tx_link <= 1'b0;
      counting <= 1'b0;
      flush <= '0;
      tx_reset <= 1'b0;
      handshake <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      repair_failed <= 1'b0;
      no_clock <= 1'b0;
      timeout <= 1'b0;
      failed <= '0;
      repaired <= NO_LANE;
      train_cycles <= '0;
      walk <= WALK_NONE;
      walk_lane <= '0;
      walk_point <= '0;
      walk_right <= 1'b0;
    end else begin
      sb_start <= 1'b0;
      timer <= timer + 14'd1;
      if (busy && train_cycles != '1) train_cycles <= train_cycles + 16'd1;

      // lane walk
      if (walking) begin
        walk_lane <= walk_lane + 1'b1;
        if (walk_lane == LANE_INDEX_BITS'(PHYS_LANES - 1)) walk <= WALK_NONE;
      end

      case (state)
        IDLE: begin
          if (start) begin
            step <= STEP_CLOCK;
            timer <= 14'd1;
            count <= '0;
            div_en <= 1'b0;
            meas_req <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            repair_failed <= 1'b0;
            no_clock <= 1'b0;
            timeout <= 1'b0;
            tx_reset <= 1'b0;
            handshake <= 1'b0;
            counting <= 1'b0;
            failed <= '0;
            repaired <= NO_LANE;
            train_cycles <= 16'd1;
            // a walk still under way finishes its turn without updates
            if (walking && walk_lane != LANE_INDEX_BITS'(PHYS_LANES - 1)) walk <= WALK_TURN;
            state <= HOLD_SEND;
          end else if (sb_idle && !sb_start && tx_change) begin
            // after a passing training mission data or the link test's PRBS7,
            // and counting only once PRBS7 is back
            sb_start <= 1'b1;
            sb_cmd <= mission && pass ? SB_MISSION : SB_PRBS;
            sb_data <= pass ? SEQUENCE_LINK : SEQUENCE_TRAINING;
            tx_mission <= mission && pass;
            tx_link <= pass && !mission;
            counting <= 1'b0;
            flush <= '0;
          end else if (pass && tx_link && !counting && sb_idle && !sb_start) begin
            flush <= flush + 6'd1;
            if (flush == 6'(FLUSH_CYCLES - 1)) counting <= 1'b1;
          end
        end

        // clock step: the transmit die holds the forwarded clock while the
        // clock receiver calibrates on refclk, and the dividers stay in reset
        HOLD_SEND:
          if (sb_idle && !sb_start && ready_sync) begin
            sb_start <= 1'b1;
            sb_cmd <= SB_PRBS;
            sb_data <= SEQUENCE_CLOCK_HOLD;
            tx_mission <= 1'b0;
            tx_link <= 1'b0;
            handshake <= 1'b1;
            state <= HOLD_ACK;
          end
        HOLD_ACK:
          if (sb_idle && !sb_start) begin
            count <= '0;
            state <= HOLD_SETTLE;
          end
        HOLD_SETTLE: begin
          count <= count + 9'd1;
          if (count == 9'(HOLD_SETTLE_CYCLES - 1)) begin
            clock_calibrate <= 1'b1;
            state <= CLOCK_CALIBRATE_WAIT;
          end
        end
        CLOCK_CALIBRATE_WAIT:
          if (clock_calibrated) begin
            clock_calibrate <= 1'b0;
            state <= RELEASE_SEND;
          end
        // the lanes stay quiet for the data receivers' calibration
        RELEASE_SEND:
          if (sb_idle && !sb_start && ready_sync) begin
            sb_start <= 1'b1;
            sb_cmd <= SB_PRBS;
            sb_data <= SEQUENCE_QUIET;
            state <= RELEASE_ACK;
          end
        RELEASE_ACK:
          if (sb_idle && !sb_start) begin
            count <= '0;
            state <= DIVIDER_RESET;
          end

        // the dividers, and with them the ck1 and wck domains, restart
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
            if (count[0] && clock_present) begin
              step <= STEP_CALIBRATE;
              timer <= 14'd1;
              state <= QUIET_SEND;
            end
            count[0] <= 1'b1;
          end

        // offset calibration: every lane quiet, then the receivers' own sweep
        QUIET_SEND:
          if (sb_idle && !sb_start && ready_sync) begin
            sb_start <= 1'b1;
            sb_cmd <= SB_PRBS;
            sb_data <= SEQUENCE_QUIET;
            tx_mission <= 1'b0;
            tx_link <= 1'b0;
            handshake <= 1'b1;
            state <= QUIET_ACK;
          end
        QUIET_ACK:
          if (sb_idle && !sb_start) begin
            count <= '0;
            state <= QUIET_FLUSH;
          end
        QUIET_FLUSH: begin
          count <= count + 9'd1;
          if (count == 9'(FLUSH_CYCLES - 1)) begin
            calibrate <= 1'b1;
            state <= CALIBRATE_WAIT;
          end
        end
        CALIBRATE_WAIT:
          if (calibrated_sync) begin
            calibrate <= 1'b0;
            state <= RESTART_SEND;
          end

        // calibration returns the transmit die to the training sequence, and
        // alignment restarts it behind the framing marker once every lane has its code
        RESTART_SEND:
          if (sb_idle && !sb_start && ready_sync) begin
            sb_start <= 1'b1;
            sb_cmd <= step == STEP_ALIGN ? SB_RESTART : SB_PRBS;
            sb_data <= SEQUENCE_TRAINING;
            tx_mission <= 1'b0;
            tx_link <= 1'b0;
            handshake <= 1'b1;
            state <= RESTART_ACK;
          end
        RESTART_ACK:
          if (sb_idle && !sb_start) begin
            count <= '0;
            if (step == STEP_ALIGN) state <= MEASURE_REQUEST;
            else state <= CLOCK_SETTLE;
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

        // codes settle a cycle before the request toggles. Every coarse point
        // takes one code; the fine and centre codes wait for the last result walk.
        MEASURE_SET: begin
          meas_align <= step == STEP_ALIGN;
          beside_left <= beside && !fine_right;
          beside_right <= beside && fine_right;
          if (step == STEP_COARSE) begin
            state <= MEASURE_REQUEST;
          end else if (!walking) begin
            walk <= WALK_CODES;
            walk_lane <= '0;
            state <= MEASURE_CODES;
          end
        end
        MEASURE_CODES:
          if (walking) state <= MEASURE_CODES;
          else if (step == STEP_ALIGN) state <= RESTART_SEND;
          else state <= MEASURE_REQUEST;
        MEASURE_REQUEST:
          if (done_sync == meas_req) begin
            meas_req <= ~meas_req;
            state <= MEASURE_WAIT;
          end
        MEASURE_WAIT:
          if (measured) begin
            state <= MEASURE_SET;
            count <= count + 9'd1;
            walk_point <= count[6:0];
            walk_right <= fine_right;
            walk_lane <= '0;
            case (step)
              STEP_COARSE: begin
                walk <= WALK_COARSE;
                if (count == 9'd64) begin
                  count <= 9'd1;
                  fine_right <= 1'b0;
                  step <= STEP_FINE;
                  timer <= 14'd1;
                end
              end
              STEP_FINE:
                // a count step moves no edge, so no result walk follows it
                if (!beside) begin
                  walk <= WALK_FINE;
                end else begin
                  count <= 9'd1;
                  fine_right <= 1'b1;
                  if (fine_right) begin
                    step <= STEP_ALIGN;
                    timer <= 14'd1;
                  end
                end
              default: begin
                // a lane that locked did so within SPREAD_BITS of the slip where
                // most lanes match, so it agrees with more than half of them
                failed <= ~(found & meas_result);
                count <= '0;
                step <= STEP_REPAIR;
                timer <= 14'd1;
                state <= REPAIR_SEND;
              end
            endcase
          end

        // repair step
        REPAIR_SEND:
          if (failed_count > 5'd1) begin
            repair_failed <= 1'b1;
            step <= STEP_FINISHED;
            done <= 1'b1;
            state <= IDLE;
          end else if (sb_idle && !sb_start) begin
            sb_start <= 1'b1;
            sb_cmd <= SB_MAP;
            sb_data <= repair_lane;
            repaired <= repair_lane;
            state <= REPAIR_ACK;
          end
        // a clock receiver that could not be centred has no spare, so training fails
        REPAIR_ACK:
          if (sb_idle && !sb_start) begin
            pass <= !clock_at_end;
            step <= STEP_FINISHED;
            done <= 1'b1;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase

      // the transmit die lost its sequence, map and mode in a reset of its
      // own, after which neither a training under way nor a pass holds
      if ((pass || busy && handshake) && !ready_sync) begin
        pass <= 1'b0;
        calibrate <= 1'b0;
        clock_calibrate <= 1'b0;
        tx_reset <= 1'b1;
        tx_mission <= 1'b0;
        tx_link <= 1'b0;
        counting <= 1'b0;
        if (busy) begin
          done <= 1'b1;
          if (walking && walk_lane != LANE_INDEX_BITS'(PHYS_LANES - 1)) walk <= WALK_TURN;
          step <= STEP_FINISHED;
          state <= IDLE;
        end
      end

      if (busy && timer == limit) begin
        timeout <= 1'b1;
        no_clock <= !clock_present;
        pass <= 1'b0;
        calibrate <= 1'b0;
        clock_calibrate <= 1'b0;
        done <= 1'b1;
        if (walking && walk_lane != LANE_INDEX_BITS'(PHYS_LANES - 1)) walk <= WALK_TURN;
        step <= STEP_FINISHED;
        state <= IDLE;
      end
    end

endmodule
