module check_engine
  import arcplate_pkg::*;
(
  input  logic                         wck,
  input  logic                         rst_n,
  input  logic                         meas_req,
  input  logic                         meas_align,
  input  logic [PHYS_LANES-1:0]        align_mask,
  output logic                         meas_done,
  output logic [PHYS_LANES-1:0]        result,
  input  logic                         sb_req,
  input  logic                         sb_ack,
  input  logic [1:0]                   sb_cmd,
  input  logic [3:0]                   ref_wait,
  input  logic                         count_enable,
  input  logic                         clear_toggle,
  input  logic [PHYS_LANES-1:0]        sweep_bad,
  input  logic [PHYS_LANES*WORD-1:0]   aligned,
  output logic [PHYS_LANES*6-1:0]      delay,
  output logic [PHYS_LANES*WORD-1:0]   errors
);

  localparam int SWEEP_SETTLE = 8;
  localparam int SWEEP_CHECK = 64;
  localparam int ALIGN_SETTLE = 2;
  localparam int ALIGN_CHECK = 14;
  // every stage lowers each lane's s by 16 bits, and two leave room either side for a short channel
  localparam int REF_DEPTH = 2;

  logic req_sync, sb_req_sync, sb_ack_sync, count_sync, clear_sync;

  synchronizer #(.WIDTH(5)) u_sync (
    .clk(wck),
    .rst_n(rst_n),
    .d({meas_req, sb_req, sb_ack, count_enable, clear_toggle}),
    .q({req_sync, sb_req_sync, sb_ack_sync, count_sync, clear_sync})
  );

  // common reference, loaded ref_wait words after the restart is acknowledged
  logic armed, waiting;
  logic [3:0] wait_count;
  logic [6:0] ref_state;
  logic [REF_DEPTH*7-1:0] ref_history;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      armed <= 1'b0;
      waiting <= 1'b0;
      wait_count <= '0;
      ref_state <= PRBS_SEED;
      ref_history <= '0;
    end else begin
      ref_history <= (REF_DEPTH*7)'({ref_history, ref_state});
      if (waiting && wait_count == ref_wait) ref_state <= PRBS_SEED;
      else ref_state <= prbs7_advance(ref_state, WORD);

      if (sb_req_sync != sb_ack_sync && sb_cmd == SB_RESTART) armed <= 1'b1;
      else if (armed && sb_req_sync == sb_ack_sync) armed <= 1'b0;

      if (armed && sb_req_sync == sb_ack_sync) begin
        waiting <= 1'b1;
        wait_count <= '0;
      end else if (waiting) begin
        if (wait_count == ref_wait) waiting <= 1'b0;
        wait_count <= wait_count + 4'd1;
      end
    end

  // compare and count
  logic [PHYS_LANES-1:0] word_bad, locked;
  logic [PHYS_LANES*5-1:0] mismatches;
  logic clear_last;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    logic [WORD-1:0] expected, mismatch;
    logic [4:0] ones;
    logic [WORD:0] sum;

    localparam logic [WORD*7-1:0] ROWS = prbs7_word_rows(lane_offset(lane));
    assign expected = prbs7_word_from(ROWS, ref_history[REF_DEPTH*7-1 -: 7]);
    assign mismatch = aligned[lane*WORD +: WORD] ^ expected;
    assign sum = {1'b0, errors[lane*WORD +: WORD]} + {{(WORD-4){1'b0}}, mismatches[lane*5 +: 5]};

    assign ones = 5'($countones(mismatch));

    always_ff @(posedge wck or negedge rst_n)
      if (!rst_n) begin
        word_bad[lane] <= 1'b0;
        mismatches[lane*5 +: 5] <= '0;
        errors[lane*WORD +: WORD] <= '0;
      end else begin
        word_bad[lane] <= |mismatch;
        mismatches[lane*5 +: 5] <= ones;
        if ((clear_sync ^ clear_last) || !locked[lane]) errors[lane*WORD +: WORD] <= '0;
        else if (count_sync) errors[lane*WORD +: WORD] <= sum[WORD] ? '1 : sum[WORD-1:0];
      end
  end

  // measurement sequencer
  typedef enum logic [1:0] {IDLE, SWEEP, ALIGN, FINISH} state_t;
  state_t state;
  logic [6:0] count;
  logic [5:0] search;
  logic [PHYS_LANES-1:0] failing, failing_next, lock_next;
  logic [PHYS_LANES*6-1:0] lane_delay;

  assign failing_next = failing | (state == SWEEP ? sweep_bad : word_bad);
  assign lock_next = locked | (align_mask & ~failing_next);

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_delay
    assign delay[lane*6 +: 6] = locked[lane] ? lane_delay[lane*6 +: 6] : search;
  end

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      search <= '0;
      failing <= '0;
      locked <= '0;
      lane_delay <= '0;
      result <= '0;
      meas_done <= 1'b0;
      clear_last <= 1'b0;
    end else begin
      clear_last <= clear_sync;
      case (state)
        IDLE:
          if (req_sync != meas_done) begin
            count <= '0;
            search <= '0;
            failing <= '0;
            if (meas_align) begin
              locked <= '0;
              state <= ALIGN;
            end else begin
              state <= SWEEP;
            end
          end
        SWEEP: begin
          count <= count + 7'd1;
          if (count >= 7'(SWEEP_SETTLE)) failing <= failing_next;
          if (count == 7'(SWEEP_SETTLE + SWEEP_CHECK - 1)) begin
            result <= ~failing_next;
            state <= FINISH;
          end
        end
        ALIGN: begin
          count <= count + 7'd1;
          if (count >= 7'(ALIGN_SETTLE)) failing <= failing_next;
          if (count == 7'(ALIGN_SETTLE + ALIGN_CHECK - 1)) begin
            for (int lane = 0; lane < PHYS_LANES; lane++)
              if (!locked[lane]) lane_delay[lane*6 +: 6] <= search;
            locked <= lock_next;
            count <= '0;
            failing <= '0;
            search <= search + 6'd1;
            if (search == 6'd63 || (lock_next & align_mask) == align_mask) begin
              result <= lock_next;
              state <= FINISH;
            end
          end
        end
        FINISH: begin
          meas_done <= ~meas_done;
          state <= IDLE;
        end
      endcase
    end

endmodule
