module offset_calibration
  import arcplate_pkg::*;
(
  input  logic                              wck,
  input  logic                              rst_n,
  input  logic                              run,
  output logic                              done,
  input  logic [PHYS_LANES*WORD-1:0]        words,
  output logic [PHYS_LANES-1:0]             rx_cal,
  output logic [PHYS_LANES*TRIM_BITS-1:0]   trim,
  output logic [PHYS_LANES-1:0]             at_end
);

  // Every lane sweeps the codes together. At each code, once SETTLE_WORDS
  // words have passed, the lanes are checked one after another for
  // CHECK_WORDS words each, so that one counter pair serves them all; a
  // sampler reads 1 at the code when most of its bits do. A receiver may
  // follow a code change by up to 12 ns, three times its settling with cal
  // high, because the first lane's words pass the deserializer and gearbox
  // before they are counted.
  localparam int SETTLE_WORDS = 8;
  localparam int CHECK_WORDS = 2;
  localparam int CODES = 1 << TRIM_BITS;
  localparam int ONES_BITS = $clog2(CHECK_WORDS * HALF + 1);
  localparam int TOTAL_BITS = $clog2(2 * CODES + 2);
  localparam logic [ONES_BITS-1:0] MAJORITY = ONES_BITS'(CHECK_WORDS * HALF / 2);
  localparam logic [LANE_INDEX_BITS-1:0] LAST_LANE = LANE_INDEX_BITS'(PHYS_LANES - 1);

  typedef enum logic [2:0] {IDLE, SETTLE, CHECK, FINAL, LEAVE, FINISHED} state_t;
  state_t state;
  logic run_sync, holding, abandon, lane_end, code_end;
  logic [TRIM_BITS-1:0] sweep, following;
  logic [LANE_INDEX_BITS-1:0] lane;
  logic [3:0] count;

  synchronizer u_run_sync (.clk(wck), .rst_n(rst_n), .d(run), .q(run_sync));

  assign rx_cal = {PHYS_LANES{holding}};
  assign following = sweep + 1'b1;
  assign lane_end = state == CHECK && count == 4'(CHECK_WORDS - 1);
  assign code_end = lane_end && lane == LAST_LANE;
  // a training that stops or leaves the step drops the request, and a sweep
  // under way ends with every code back at the middle
  assign abandon = !run_sync && state != IDLE && state != FINISHED;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      holding <= 1'b0;
      done <= 1'b0;
      sweep <= '0;
      lane <= '0;
      count <= '0;
    end else if (!run_sync && state != IDLE) begin
      state <= IDLE;
      holding <= 1'b0;
      done <= 1'b0;
    end else begin
      count <= count + 4'd1;
      case (state)
        IDLE:
          if (run_sync) begin
            holding <= 1'b1;
            sweep <= '0;
            count <= '0;
            state <= SETTLE;
          end
        SETTLE:
          if (count == 4'(SETTLE_WORDS - 1)) begin
            count <= '0;
            lane <= '0;
            state <= CHECK;
          end
        CHECK:
          if (lane_end) begin
            count <= '0;
            lane <= lane + 1'b1;
            if (code_end) begin
              sweep <= following;
              if (sweep == TRIM_BITS'(CODES - 1)) state <= FINAL;
              else state <= SETTLE;
            end
          end
        // every lane's code is written, and settles, before cal releases the receivers
        FINAL:
          if (count == 4'(SETTLE_WORDS - 1)) begin
            count <= '0;
            holding <= 1'b0;
            state <= LEAVE;
          end
        LEAVE:
          if (count == 4'(SETTLE_WORDS - 1)) begin
            done <= 1'b1;
            state <= FINISHED;
          end
        default: count <= '0;
      endcase
    end

  // The lane's word is taken a word clock before it is counted, because the
  // gearbox leaves it only one ck1 cycle before the wck edge. The check's
  // control follows it a word clock later.
  logic [WORD-1:0] selected, word;
  logic counting, decide, first_code, last_code;
  logic [LANE_INDEX_BITS-1:0] decided_lane;

  lane_select #(.WIDTH(WORD)) u_select (.values(words), .lane(lane), .value(selected));

  // no reset: counted only behind a check
  always_ff @(posedge wck) word <= selected;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      counting <= 1'b0;
      decide <= 1'b0;
      first_code <= 1'b0;
      last_code <= 1'b0;
      decided_lane <= '0;
    end else begin
      counting <= state == CHECK && !abandon;
      decide <= lane_end && !abandon;
      first_code <= sweep == '0;
      last_code <= sweep == TRIM_BITS'(CODES - 1);
      decided_lane <= lane;
    end

  // the even and the odd bits, one sampler each
  logic [HALF-1:0] even_bits, odd_bits;
  logic [ONES_BITS-1:0] even_ones, odd_ones, even_sum, odd_sum;
  logic even_read, odd_read;

  for (genvar index = 0; index < HALF; index++) begin : g_bit
    assign even_bits[index] = word[2*index];
    assign odd_bits[index] = word[2*index + 1];
  end

  assign even_sum = even_ones + ONES_BITS'($countones(even_bits));
  assign odd_sum = odd_ones + ONES_BITS'($countones(odd_bits));
  assign even_read = even_sum > MAJORITY;
  assign odd_read = odd_sum > MAJORITY;

  always_ff @(posedge wck)
    if (!counting || decide) begin
      even_ones <= '0;
      odd_ones <= '0;
    end else begin
      even_ones <= even_sum;
      odd_ones <= odd_sum;
    end

  // Every lane's codes that read 1 on either sampler add into one total,
  // which starts at 1 for the rounding, so the lane's code is half of it.
  // seen marks a reading of 0 and of 1 on each sampler, and a sampler short
  // of either has no crossing in the range. Both turn once round a ring per
  // code, so the lane being decided is always at its head. No reset: the
  // first code starts them afresh.
  logic [PHYS_LANES*TOTAL_BITS-1:0] totals;
  logic [PHYS_LANES*4-1:0] seens;
  logic [TOTAL_BITS-1:0] total_before, total;
  logic [3:0] seen_before, seen;
  logic [TRIM_BITS-1:0] result;

  assign total_before = first_code ? TOTAL_BITS'(1) : totals[TOTAL_BITS-1:0];
  assign seen_before = first_code ? '0 : seens[3:0];
  assign total = total_before + TOTAL_BITS'(even_read) + TOTAL_BITS'(odd_read);
  assign seen = seen_before | {!even_read, even_read, !odd_read, odd_read};
  assign result = total[TOTAL_BITS-1] ? TRIM_BITS'(CODES - 1) : total[TRIM_BITS:1];

  always_ff @(posedge wck)
    if (decide) begin
      totals <= {total, totals[PHYS_LANES*TOTAL_BITS-1:TOTAL_BITS]};
      seens <= {seen, seens[PHYS_LANES*4-1:4]};
    end

  // codes: the sweep's on every lane, then each lane's result as the last code decides it
  logic begin_sweep, next_code;

  assign begin_sweep = state == IDLE && run_sync;
  assign next_code = code_end && sweep != TRIM_BITS'(CODES - 1);

  for (genvar index = 0; index < PHYS_LANES; index++) begin : g_trim
    always_ff @(posedge wck or negedge rst_n)
      if (!rst_n) begin
        trim[index*TRIM_BITS +: TRIM_BITS] <= TRIM_MIDDLE;
        at_end[index] <= 1'b0;
      end else if (abandon) begin
        trim[index*TRIM_BITS +: TRIM_BITS] <= TRIM_MIDDLE;
      end else if (begin_sweep) begin
        trim[index*TRIM_BITS +: TRIM_BITS] <= '0;
        at_end[index] <= 1'b0;
      end else if (next_code) begin
        trim[index*TRIM_BITS +: TRIM_BITS] <= following;
      end else if (decide && last_code && decided_lane == LANE_INDEX_BITS'(index)) begin
        trim[index*TRIM_BITS +: TRIM_BITS] <= result;
        at_end[index] <= seen != '1;
      end
  end

endmodule
