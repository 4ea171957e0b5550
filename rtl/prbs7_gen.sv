module prbs7_gen
  import arcplate_pkg::*;
(
  input  logic                         wck,
  input  logic                         rst_n,
  input  logic                         restart,
  output logic [PHYS_LANES*WORD-1:0]   lane_words
);

  logic [6:0] state;
  logic [SEQUENCE_BITS-1:0] bits;

  prbs7_sequence u_sequence (.state(state), .bits(bits));

  // a restart sends the framing marker, two words of zeros from the
  // all-zero state, and then the sequence from the seed
  logic [1:0] marker_words;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      state <= PRBS_SEED;
      marker_words <= '0;
    end else if (restart) begin
      state <= '0;
      marker_words <= 2'd2;
    end else begin
      if (marker_words != '0) marker_words <= marker_words - 2'd1;
      state <= marker_words == 2'd1 ? PRBS_SEED : prbs7_state_at(bits, WORD);
    end

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    assign lane_words[lane*WORD +: WORD] = bits[lane_offset(lane) +: WORD];
  end

endmodule
