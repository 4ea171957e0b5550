package arcplate_pkg;

  localparam int PHYS_LANES = 17;
  localparam int LOGIC_LANES = 16;
  localparam int SPARE = 16;
  localparam int WORD = 16;
  localparam int HALF = 8;
  localparam int CODE_BITS = 7;
  localparam int LANE_INDEX_BITS = 5;
  localparam logic [LANE_INDEX_BITS-1:0] NO_LANE = 5'd31;

  // PRBS7, x^7 + x^6 + 1: the state holds the next seven bits, earliest in
  // bit 6, so the restart seed 7'h7f begins the sequence 1111111 0000001
  localparam logic [6:0] PRBS_SEED = 7'h7f;

  // sideband commands, receive die to transmit die
  localparam logic [1:0] SB_RESTART = 2'd0;
  localparam logic [1:0] SB_MAP = 2'd1;
  localparam logic [1:0] SB_MISSION = 2'd2;
  localparam logic [1:0] SB_PRBS = 2'd3;

  function automatic logic [6:0] prbs7_step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  function automatic logic [6:0] prbs7_advance(input logic [6:0] state, input int bits);
    logic [6:0] next;
    next = state;
    for (int n = 0; n < bits; n++) next = prbs7_step(next);
    return next;
  endfunction

  // sixteen bits from a state, the earliest in bit 0
  function automatic logic [WORD-1:0] prbs7_word(input logic [6:0] state);
    logic [6:0] next;
    logic [WORD-1:0] word;
    next = state;
    for (int n = 0; n < WORD; n++) begin
      word[n] = next[6];
      next = prbs7_step(next);
    end
    return word;
  endfunction

  // prbs7_word(prbs7_advance(state, bits)) as a constant matrix, since the
  // sequence is linear in the state: word bit n is the parity of state and row n
  function automatic logic [WORD*7-1:0] prbs7_word_rows(input int bits);
    logic [WORD*7-1:0] rows;
    logic [WORD-1:0] word;
    for (int column = 0; column < 7; column++) begin
      word = prbs7_word(prbs7_advance(7'(1) << column, bits));
      for (int n = 0; n < WORD; n++) rows[n*7 + column] = word[n];
    end
    return rows;
  endfunction

  function automatic logic [WORD-1:0] prbs7_word_from(input logic [WORD*7-1:0] rows, input logic [6:0] state);
    logic [WORD-1:0] word;
    for (int n = 0; n < WORD; n++) word[n] = ^(rows[n*7 +: 7] & state);
    return word;
  endfunction

  // each physical lane carries the common sequence advanced by its own
  // offset: multiples of 7, at least 7 bits apart for any two lanes and 35
  // for neighbours, so a copy of another lane lands outside the alignment spread
  function automatic int lane_offset(input int lane);
    return 7 * ((5 * lane) % 17);
  endfunction

endpackage
