module check_engine
  import arcplate_pkg::*;
(
  input  logic                              wck,
  input  logic                              rst_n,
  input  logic                              meas_req,
  input  logic                              meas_align,
  input  logic [PHYS_LANES-1:0]             align_mask,
  output logic                              meas_done,
  output logic [PHYS_LANES-1:0]             result,
  input  logic                              sb_req,
  input  logic [1:0]                        sb_cmd,
  input  logic [3:0]                        ref_wait,
  input  logic                              count_enable,
  input  logic                              clear_toggle,
  input  logic [PHYS_LANES-1:0]             sweep_bad,
  input  logic [PHYS_LANES*WORD-1:0]        words,
  output logic [PHYS_LANES*SLIP_BITS-1:0]   slip,
  output logic [PHYS_LANES-1:0]             locked,
  output logic [OFFSET_BITS-1:0]            offset,
  output logic [PHYS_LANES*WORD-1:0]        errors
);

  localparam int SWEEP_SETTLE = 8;
  localparam int SWEEP_CHECK = 64;
  localparam int OFFSET_SETTLE = 2;
  localparam int OFFSET_CHECK = 6;
  localparam int SLIP_SETTLE = 3;
  localparam int SLIP_CHECK = 13;
  localparam int MAJORITY = PHYS_LANES / 2 + 1;
  // A match fixes the reference's offset only modulo the 127-bit period, so
  // the reference starts from the framing marker that the transmit die sends
  // after each restart, two words of zeros, a run that no sequence up to
  // PRBS15 holds. It loads on the word after most lanes show a word of zeros,
  // REFERENCE_AHEAD_WORDS words on from the seed, which puts it 34 to 50 bits
  // ahead of the data at the bench's latencies, and the search stops short
  // of a period, so that it can never settle on the match a period away.
  localparam int REFERENCE_AHEAD_WORDS = 2;
  localparam int OFFSET_STEPS = 96;
  // words that the search waits for a marker before it fails
  localparam int MARKER_WAIT = 120;
  localparam logic [6:0] MARKER_LOAD = prbs7_advance(PRBS_SEED, WORD * REFERENCE_AHEAD_WORDS);

  logic req_sync, sb_req_sync, count_sync, clear_sync, sb_req_last;

  synchronizer #(.WIDTH(4)) u_sync (
    .clk(wck),
    .rst_n(rst_n),
    .d({meas_req, sb_req, count_enable, clear_toggle}),
    .q({req_sync, sb_req_sync, count_sync, clear_sync})
  );

  // common reference. A restart that this die requests arms it at the all-zero
  // state, whose words are zeros, so that the lanes' match count finds the
  // marker. A reset of the transmit die can move the acknowledge but never
  // the request, so only this die's restart re-arms it.
  // A bit step advances it by WORD-1 bits for one word, which delays it a bit.
  // Once most lanes match it, a frame step takes back the steps' part of a
  // word while every lane's slip grows by as much, so that the reference keeps
  // whole words of delay and the lanes' words are the transmit die's words.
  logic armed, waiting, loaded, restarted, marker, ref_step, frame_step;
  logic [3:0] wait_count;
  logic [6:0] ref_state, framed_state;
  logic [SEQUENCE_BITS-1:0] reference;

  prbs7_sequence u_sequence (.state(ref_state), .bits(reference));

  assign restarted = sb_req_sync != sb_req_last && sb_cmd == SB_RESTART;

  // the state a word and the steps' part of a word on, by shift stages
  always_comb begin
    logic [SEQUENCE_BITS-1:0] stage;
    stage = reference >> WORD;
    for (int index = 3; index >= 0; index--)
      if (offset[index]) stage = stage >> (1 << index);
    framed_state = prbs7_state_at(stage, 0);
  end

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      sb_req_last <= 1'b0;
      armed <= 1'b0;
      waiting <= 1'b0;
      loaded <= 1'b0;
      wait_count <= '0;
      ref_state <= PRBS_SEED;
    end else begin
      sb_req_last <= sb_req_sync;
      if (restarted) ref_state <= '0;
      else if (marker) ref_state <= MARKER_LOAD;
      else if (ref_step) ref_state <= prbs7_state_at(reference, WORD - 1);
      else if (frame_step) ref_state <= framed_state;
      else ref_state <= prbs7_state_at(reference, WORD);

      if (restarted) begin
        armed <= 1'b1;
        waiting <= 1'b0;
        loaded <= 1'b0;
      end else if (marker) begin
        armed <= 1'b0;
        waiting <= 1'b1;
        wait_count <= '0;
      end else if (waiting) begin
        if (wait_count == ref_wait) begin
          waiting <= 1'b0;
          loaded <= 1'b1;
        end
        wait_count <= wait_count + 4'd1;
      end
    end

  // compare and count. The counters hold no reset: they clear while their
  // lane is unlocked, and the registers read them only while it is locked.
  logic [PHYS_LANES-1:0] word_bad;
  logic clear_last;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    logic [WORD-1:0] mismatch;
    logic [$clog2(WORD+1)-1:0] ones;
    logic [WORD:0] sum;

    assign mismatch = words[lane*WORD +: WORD] ^ reference[lane_offset(lane) +: WORD];
    assign word_bad[lane] = |mismatch;
    assign sum = {1'b0, errors[lane*WORD +: WORD]} + (WORD+1)'(ones);

    // a word's errors are counted into a register first, because the gearbox
    // leaves its word only one ck1 cycle before the wck edge, and the adder
    // then has a whole word clock
    always_ff @(posedge wck) ones <= $bits(ones)'($countones(mismatch));

    always_ff @(posedge wck)
      if ((clear_sync ^ clear_last) || !locked[lane]) errors[lane*WORD +: WORD] <= '0;
      else if (count_sync) errors[lane*WORD +: WORD] <= sum[WORD] ? '1 : sum[WORD-1:0];
  end

  // measurement sequencer: a sweep check of every lane, or alignment, which
  // waits for the marker to load the reference, delays it a bit at a time
  // until most lanes match it at OFFSET_SLIP, then frames the words and locks
  // each lane at the first slip within SPREAD_BITS of the frame that matches
  typedef enum logic [2:0] {IDLE, SWEEP, AWAIT, OFFSET, SLIP, FINISH} state_t;
  state_t state;
  logic [6:0] count;
  logic [SLIP_BITS-1:0] search, frame;
  logic [PHYS_LANES-1:0] failing, failing_next, good;
  logic [$clog2(PHYS_LANES+1)-1:0] good_count;
  logic check_end;

  assign failing_next = failing | (state == SWEEP ? sweep_bad : word_bad);
  assign good = align_mask & ~failing_next;
  assign good_count = $countones(good);
  assign check_end = state == OFFSET ? count == 7'(OFFSET_SETTLE + OFFSET_CHECK - 1)
                                     : count == 7'(SLIP_SETTLE + SLIP_CHECK - 1);
  assign ref_step = state == OFFSET && check_end && good_count < MAJORITY;
  assign frame_step = state == OFFSET && check_end && good_count >= MAJORITY;
  // while the marker is awaited, the match count counts the lanes whose word is all zeros
  assign marker = armed && state != SWEEP && good_count >= MAJORITY;

  // a lane's slip follows the search a word later until the lane locks, and
  // so is known from the first word clock on, reset or not
  always_ff @(posedge wck)
    for (int lane = 0; lane < PHYS_LANES; lane++)
      if (!locked[lane]) slip[lane*SLIP_BITS +: SLIP_BITS] <= search;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      search <= OFFSET_SLIP;
      frame <= OFFSET_SLIP;
      offset <= '0;
      failing <= '0;
      locked <= '0;
      result <= '0;
      meas_done <= 1'b0;
      clear_last <= 1'b0;
    end else begin
      clear_last <= clear_sync;
      case (state)
        IDLE:
          if (req_sync != meas_done) begin
            count <= '0;
            failing <= '0;
            if (meas_align) begin
              locked <= '0;
              search <= OFFSET_SLIP;
              offset <= '0;
              state <= AWAIT;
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
        AWAIT: begin
          count <= count + 7'd1;
          if (loaded) begin
            count <= '0;
            state <= OFFSET;
          end else if (count == 7'(MARKER_WAIT)) begin
            result <= '0;
            state <= FINISH;
          end
        end
        OFFSET: begin
          count <= count + 7'd1;
          if (count >= 7'(OFFSET_SETTLE)) failing <= failing_next;
          if (check_end) begin
            count <= '0;
            failing <= '0;
            if (frame_step) begin
              frame <= OFFSET_SLIP + SLIP_BITS'(offset[3:0]);
              search <= SLIP_BITS'(offset[3:0]);
              state <= SLIP;
            end else if (offset == OFFSET_BITS'(OFFSET_STEPS - 1)) begin
              // no offset within the search suits most lanes
              result <= '0;
              state <= FINISH;
            end else begin
              offset <= offset + 1'b1;
            end
          end
        end
        SLIP: begin
          count <= count + 7'd1;
          if (count >= 7'(SLIP_SETTLE)) failing <= failing_next;
          if (check_end) begin
            locked <= locked | good;
            count <= '0;
            failing <= '0;
            search <= search + 1'b1;
            if (search == frame + SLIP_BITS'(SPREAD_BITS) || ((locked | good) & align_mask) == align_mask) begin
              result <= locked | good;
              search <= OFFSET_SLIP;
              state <= FINISH;
            end
          end
        end
        FINISH: begin
          // no lane fails while the marker is awaited
          failing <= '0;
          meas_done <= ~meas_done;
          state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end

endmodule
