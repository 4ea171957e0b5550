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
  // A match fixes the references' offset only modulo the PRBS9 period, so
  // they start from the framing marker that the transmit die sends after
  // each restart, two words of zeros, a run that no sequence up to PRBS15
  // holds. They load on the word after most lanes show a word of zeros,
  // REFERENCE_AHEAD_WORDS words on from the seeds, which puts them 34 to 50
  // bits ahead of the data at the bench's latencies, and the search stops
  // short of a period, so that it can never settle on the match a period away.
  localparam int REFERENCE_AHEAD_WORDS = 2;
  // words that the search waits for a marker before it fails
  localparam int MARKER_WAIT = 120;
  localparam logic [8:0] TRAINING_LOAD = prbs9_advance(PRBS9_SEED, WORD * REFERENCE_AHEAD_WORDS);
  localparam logic [6:0] LINK_LOAD = prbs7_advance(PRBS7_SEED, WORD * REFERENCE_AHEAD_WORDS);

  logic req_sync, sb_req_sync, count_sync, clear_sync, sb_req_last;

  synchronizer #(.WIDTH(4)) u_sync (
    .clk(wck),
    .rst_n(rst_n),
    .d({meas_req, sb_req, count_enable, clear_toggle}),
    .q({req_sync, sb_req_sync, count_sync, clear_sync})
  );

  // Common references, PRBS9 for training and PRBS7 for the link test, which
  // load together. A restart that this die requests arms them at the
  // all-zero state, whose words are zeros, so that the lanes' match count
  // finds the marker. A reset of the transmit die can move the acknowledge
  // but never the request, so only this die's restart re-arms them.
  // A bit step advances the training reference by WORD-1 bits for one word,
  // which delays it a bit. Once most lanes match it, a frame step takes back
  // the steps' part of a word while every lane's slip grows by as much, so
  // that it keeps whole words of delay and the lanes' words are the transmit
  // die's words. The link test's reference takes only those whole words: it
  // holds for a word on every sixteenth bit step.
  logic armed, waiting, loaded, restarted, marker, ref_step, frame_step;
  logic [3:0] wait_count;
  logic [8:0] training_state, training_framed;
  logic [6:0] link_state;
  logic [TRAINING_BITS-1:0] training_reference;
  logic [LINK_BITS-1:0] link_reference;

  prbs_sequence #(.ORDER(9), .TAP(5), .BITS(TRAINING_BITS)) u_training (
    .state(training_state),
    .bits(training_reference)
  );
  prbs_sequence #(.ORDER(7), .TAP(6), .BITS(LINK_BITS)) u_link (.state(link_state), .bits(link_reference));

  assign restarted = sb_req_sync != sb_req_last && sb_cmd == SB_RESTART;

  // the state a word and the steps' part of a word on, by shift stages
  // on the bits they can reach
  logic [WORD+7:0] frame_bits;

  assign frame_bits = training_reference[WORD +: WORD + 8];

  always_comb begin
    logic [WORD+7:0] stage;
    stage = frame_bits;
    for (int index = 3; index >= 0; index--)
      if (offset[index]) stage = stage >> (1 << index);
    training_framed = prbs9_state_at(TRAINING_BITS'(stage), 0);
  end

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      sb_req_last <= 1'b0;
      armed <= 1'b0;
      waiting <= 1'b0;
      loaded <= 1'b0;
      wait_count <= '0;
      training_state <= PRBS9_SEED;
      link_state <= PRBS7_SEED;
    end else begin
      sb_req_last <= sb_req_sync;
      if (restarted) training_state <= '0;
      else if (marker) training_state <= TRAINING_LOAD;
      else if (ref_step) training_state <= prbs9_state_at(training_reference, WORD - 1);
      else if (frame_step) training_state <= training_framed;
      else training_state <= prbs9_state_at(training_reference, WORD);

      if (restarted) link_state <= '0;
      else if (marker) link_state <= LINK_LOAD;
      else if (!(ref_step && offset[3:0] == 4'hf)) link_state <= prbs7_state_at(link_reference, WORD);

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

  // Compare and count. Every lane is compared with the training reference,
  // or with the link test's while its errors are counted. A word is counted
  // a word clock after its compare, so the counters take only words compared
  // with the link test's reference. The counters hold no reset: they clear
  // while their lane is unlocked, and the registers read them only while it
  // is locked.
  logic [PHYS_LANES-1:0] word_bad;
  logic clear_last, count_last;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    logic [WORD-1:0] expected, mismatch;
    logic [$clog2(WORD+1)-1:0] ones;
    logic [WORD:0] sum;

    localparam int TRAINING_FIRST = training_offset(lane);
    localparam int LINK_FIRST = lane_offset(lane);

    assign expected = count_sync ? link_reference[LINK_FIRST +: WORD] : training_reference[TRAINING_FIRST +: WORD];
    assign mismatch = words[lane*WORD +: WORD] ^ expected;
    assign word_bad[lane] = |mismatch;
    assign sum = {1'b0, errors[lane*WORD +: WORD]} + (WORD+1)'(ones);

    // a word's errors are counted into a register first, because the gearbox
    // leaves its word only one ck1 cycle before the wck edge, and the adder
    // then has a whole word clock
    always_ff @(posedge wck) ones <= $bits(ones)'($countones(mismatch));

    always_ff @(posedge wck)
      if ((clear_sync ^ clear_last) || !locked[lane]) errors[lane*WORD +: WORD] <= '0;
      else if (count_last) errors[lane*WORD +: WORD] <= sum[WORD] ? '1 : sum[WORD-1:0];
  end

  // measurement sequencer: a sweep check of every lane, or alignment, which
  // waits for the marker to load the references, delays them a bit at a time
  // until most lanes match at OFFSET_SLIP, then frames the words and locks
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
      count_last <= 1'b0;
    end else begin
      clear_last <= clear_sync;
      count_last <= count_sync;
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
