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
  output logic                          sb_ready
);

  // reset released on tck1
  logic [1:0] release_sync;
  logic rst_sync_n;

  always_ff @(posedge tck1 or negedge trst_n)
    if (!trst_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  assign rst_sync_n = release_sync[1];

  // word clock
  always_ff @(posedge tck1 or negedge rst_sync_n)
    if (!rst_sync_n) twck <= 1'b0;
    else twck <= ~twck;

  // sideband: sb_cmd and sb_data are stable before sb_req toggles. After a
  // reset the request level found on the line is taken as already answered,
  // so no command is replayed, and sb_ready tells the receive die to train again.
  logic [2:0] request_sync;
  logic [1:0] warm;
  logic request_seen;
  logic restart, mission;
  logic [LANE_INDEX_BITS-1:0] repaired;

  always_ff @(posedge twck or negedge rst_sync_n)
    if (!rst_sync_n) request_sync <= '0;
    else request_sync <= {request_sync[1:0], sb_req};
  assign request_seen = sb_ready && (request_sync[2] ^ request_sync[1]);

  always_ff @(posedge twck or negedge rst_sync_n)
    if (!rst_sync_n) begin
      warm <= '0;
      sb_ready <= 1'b0;
    end else if (!sb_ready) begin
      warm <= warm + 2'd1;
      sb_ready <= warm == 2'd3;
    end

  always_ff @(posedge twck or negedge rst_sync_n)
    if (!rst_sync_n) begin
      restart <= 1'b0;
      mission <= 1'b0;
      repaired <= NO_LANE;
      sb_ack <= 1'b0;
    end else begin
      restart <= request_seen && sb_cmd == SB_RESTART;
      if (request_seen) begin
        case (sb_cmd)
          SB_RESTART: mission <= 1'b0;
          SB_MAP: repaired <= sb_data;
          SB_MISSION: mission <= 1'b1;
          SB_PRBS: mission <= 1'b0;
        endcase
      end
      // acknowledged once the command has taken effect
      if (!sb_ready || restart || (request_seen && sb_cmd != SB_RESTART)) sb_ack <= request_sync[1];
    end

  // lane words
  logic [PHYS_LANES*WORD-1:0] prbs_words, words;

  prbs7_gen u_prbs (
    .wck(twck),
    .rst_n(rst_sync_n),
    .restart(restart),
    .lane_words(prbs_words)
  );

  // shift repair: physical lanes above the repaired one carry the logical lane below them
  always_ff @(posedge twck or negedge rst_sync_n)
    if (!rst_sync_n) words <= '0;
    else
      for (int lane = 0; lane < PHYS_LANES; lane++) begin
        if (!mission || LANE_INDEX_BITS'(lane) == repaired || (repaired == NO_LANE && lane == SPARE))
          words[lane*WORD +: WORD] <= prbs_words[lane*WORD +: WORD];
        else if (repaired != NO_LANE && LANE_INDEX_BITS'(lane) > repaired)
          words[lane*WORD +: WORD] <= data_in[(lane-1)*WORD +: WORD];
        else
          words[lane*WORD +: WORD] <= data_in[lane*WORD +: WORD];
      end

  tx_gearbox u_gearbox (
    .ck1(tck1),
    .rst_n(rst_sync_n),
    .wck(twck),
    .words(words),
    .halves(tx_d)
  );

endmodule
