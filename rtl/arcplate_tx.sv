module arcplate_tx
  import arcplate_pkg::*;
(
  input  logic                          tck1,
  input  logic                          trst_n,
  output logic                          twck,
  input  logic [LOGIC_LANES*WORD-1:0]   data_in,
  output logic [PHYS_LANES*HALF-1:0]    tx_d,
  input  logic                          sb_req,
  input  logic [1:0]                    sb_cmd,
  input  logic [LANE_INDEX_BITS-1:0]    sb_data,
  output logic                          sb_ack,
  output logic                          sb_ready,
  output logic                          clock_hold
);

  // reset released on tck1. The gearbox's output leaves reset an edge
  // later, when its word has been loaded once, so that no half word without
  // a reset reaches tx_d.
  logic [2:0] release_sync;
  logic rst_sync_n, gearbox_rst_n;

  always_ff @(posedge tck1 or negedge trst_n)
    if (!trst_n) release_sync <= '0;
    else release_sync <= {release_sync[1:0], 1'b1};
  assign rst_sync_n = release_sync[1];
  assign gearbox_rst_n = release_sync[2];

  // word clock, with a copy of its own for the port, so that no port
  // buffer sits on the tree's net
  logic twck_divided, twck_copy, word_clock;

  always_ff @(posedge tck1 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      twck_divided <= 1'b0;
      twck_copy <= 1'b0;
    end else begin
      twck_divided <= ~twck_divided;
      twck_copy <= ~twck_copy;
    end

  clock_root u_wck_root (.a(twck_divided), .y(word_clock));
  assign twck = twck_copy;

  // the word clock's own domain leaves reset on its third edge
  logic wck_rst_n;

  reset_sync u_wck_reset (.clk(word_clock), .arst_n(trst_n), .rst_n(wck_rst_n));

  // the gearbox's tck1 side follows its own copy of the word clock's phase
  logic word_phase;

  always_ff @(posedge tck1 or negedge rst_sync_n)
    if (!rst_sync_n) word_phase <= 1'b0;
    else word_phase <= ~word_phase;

  // sideband: sb_cmd and sb_data are stable before sb_req toggles. After a
  // reset the request level found on the line is taken as already answered,
  // so no command is replayed, and sb_ready tells the receive die to train again.
  logic [2:0] request_sync;
  logic [1:0] warm;
  logic request_seen;
  logic restart, mission, link, quiet;
  logic [LANE_INDEX_BITS-1:0] repaired;

  always_ff @(posedge word_clock or negedge wck_rst_n)
    if (!wck_rst_n) request_sync <= '0;
    else request_sync <= {request_sync[1:0], sb_req};
  assign request_seen = sb_ready && (request_sync[2] ^ request_sync[1]);

  always_ff @(posedge word_clock or negedge wck_rst_n)
    if (!wck_rst_n) begin
      warm <= '0;
      sb_ready <= 1'b0;
    end else if (!sb_ready) begin
      warm <= warm + 2'd1;
      sb_ready <= warm == 2'd3;
    end

  always_ff @(posedge word_clock or negedge wck_rst_n)
    if (!wck_rst_n) begin
      restart <= 1'b0;
      mission <= 1'b0;
      link <= 1'b0;
      quiet <= 1'b0;
      clock_hold <= 1'b0;
      repaired <= NO_LANE;
      sb_ack <= 1'b0;
    end else begin
      restart <= request_seen && sb_cmd == SB_RESTART;
      if (request_seen) begin
        case (sb_cmd)
          SB_RESTART: begin
            mission <= 1'b0;
            link <= 1'b0;
            quiet <= 1'b0;
            clock_hold <= 1'b0;
          end
          SB_MAP: repaired <= sb_data;
          SB_MISSION: begin
            mission <= 1'b1;
            clock_hold <= 1'b0;
          end
          SB_PRBS: begin
            mission <= 1'b0;
            link <= sb_data == SEQUENCE_LINK;
            quiet <= sb_data == SEQUENCE_QUIET || sb_data == SEQUENCE_CLOCK_HOLD;
            clock_hold <= sb_data == SEQUENCE_CLOCK_HOLD;
          end
        endcase
      end
      // acknowledged once the command has taken effect
      if (!sb_ready || restart || (request_seen && sb_cmd != SB_RESTART)) sb_ack <= request_sync[1];
    end

  // lane words: the training sequence from reset, the link test's after
  // SB_PRBS names it, and zeros on every lane while quiet or the clock is held
  logic [TRAINING_BITS-1:0] training_bits;
  logic [LINK_BITS-1:0] link_bits;
  logic [PHYS_LANES*WORD-1:0] words;

  prbs_gen u_prbs (
    .wck(word_clock),
    .rst_n(wck_rst_n),
    .restart(restart),
    .training_bits(training_bits),
    .link_bits(link_bits)
  );

  // shift repair: physical lanes above the repaired one carry the logical lane below them
  always_ff @(posedge word_clock)
    for (int lane = 0; lane < PHYS_LANES; lane++) begin
      if (quiet)
        words[lane*WORD +: WORD] <= '0;
      else if (!mission || LANE_INDEX_BITS'(lane) == repaired || (repaired == NO_LANE && lane == SPARE))
        words[lane*WORD +: WORD] <= link ? link_bits[lane_offset(lane) +: WORD]
                                         : training_bits[training_offset(lane) +: WORD];
      else if (repaired != NO_LANE && LANE_INDEX_BITS'(lane) > repaired)
        words[lane*WORD +: WORD] <= data_in[(lane-1)*WORD +: WORD];
      else
        words[lane*WORD +: WORD] <= data_in[lane*WORD +: WORD];
    end

  tx_gearbox u_gearbox (
    .ck1(tck1),
    .rst_n(gearbox_rst_n),
    .phase(word_phase),
    .words(words),
    .halves(tx_d)
  );

endmodule
