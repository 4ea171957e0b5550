module prbs7_gen
  import arcplate_pkg::*;
(
  input  logic                         wck,
  input  logic                         rst_n,
  input  logic                         restart,
  output logic [PHYS_LANES*WORD-1:0]   lane_words
);

  logic [6:0] state;

  // restart loads the seed, so the word after it is the sequence's first
  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) state <= PRBS_SEED;
    else if (restart) state <= PRBS_SEED;
    else state <= prbs7_advance(state, WORD);

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    localparam logic [WORD*7-1:0] ROWS = prbs7_word_rows(lane_offset(lane));
    assign lane_words[lane*WORD +: WORD] = prbs7_word_from(ROWS, state);
  end

endmodule
