package arcplate_pkg;

  localparam int PHYS_LANES = 17;
  localparam int LOGIC_LANES = 16;
  localparam int SPARE = 16;
  localparam int WORD = 16;
  localparam int HALF = 8;
  localparam int CODE_BITS = 7;
  localparam int LANE_INDEX_BITS = 5;
  localparam logic [LANE_INDEX_BITS-1:0] NO_LANE = 5'd31;
  // receiver offset trim, code 16 the untrimmed receiver
  localparam int TRIM_BITS = 5;
  localparam logic [TRIM_BITS-1:0] TRIM_MIDDLE = 5'd16;

  // Lanes train on PRBS9, x^9 + x^5 + 1, and the link test runs PRBS7,
  // x^7 + x^6 + 1. Each state holds the next bits of its sequence, earliest
  // in the top bit, so the restart seeds 9'h1ff and 7'h7f begin the
  // sequences 111111111 00000 1 and 1111111 0000001.
  localparam logic [8:0] PRBS9_SEED = 9'h1ff;
  localparam logic [6:0] PRBS7_SEED = 7'h7f;

  // sideband commands, receive die to transmit die
  localparam logic [1:0] SB_RESTART = 2'd0;
  localparam logic [1:0] SB_MAP = 2'd1;
  localparam logic [1:0] SB_MISSION = 2'd2;
  localparam logic [1:0] SB_PRBS = 2'd3;

  // Sequences that SB_PRBS names in its data field. Quiet sends all-zero
  // words on every physical lane until the next SB_PRBS or SB_RESTART, while
  // the receivers calibrate. Clock hold is quiet with the forwarded clock
  // also held at a constant level, while the clock receiver calibrates; any
  // other command lets the clock run again. Any other value selects the
  // training sequence.
  localparam logic [LANE_INDEX_BITS-1:0] SEQUENCE_TRAINING = 5'd0;
  localparam logic [LANE_INDEX_BITS-1:0] SEQUENCE_LINK = 5'd1;
  localparam logic [LANE_INDEX_BITS-1:0] SEQUENCE_QUIET = 5'd2;
  localparam logic [LANE_INDEX_BITS-1:0] SEQUENCE_CLOCK_HOLD = 5'd3;

  // In training each physical lane carries the common PRBS9 sequence advanced
  // by 8 bits a lane. At that spacing a lane's last four bits and each
  // neighbour's last two are independent functions of the state, so every
  // joint pattern of them occurs within a coarse point's 1,024 bits on both
  // samplers. A neighbour's bits lie 8 bits away and the next lane's a word
  // away, both outside the alignment spread.
  function automatic int training_offset(input int lane);
    return 8 * lane;
  endfunction

  // In the link test each physical lane carries the common PRBS7 sequence
  // advanced by its own offset: multiples of 7, at least 7 bits apart for
  // any two lanes and 35 for neighbours.
  function automatic int lane_offset(input int lane);
    return 7 * ((5 * lane) % 17);
  endfunction

  // sequence bits from one state that cover every lane's word
  localparam int TRAINING_BITS = 8 * 16 + WORD;
  localparam int LINK_BITS = 7 * 16 + WORD;

  function automatic logic [8:0] prbs9_advance(input logic [8:0] state, input int bits);
    logic [8:0] next;
    next = state;
    for (int n = 0; n < bits; n++) next = {next[7:0], next[8] ^ next[4]};
    return next;
  endfunction

  function automatic logic [6:0] prbs7_advance(input logic [6:0] state, input int bits);
    logic [6:0] next;
    next = state;
    for (int n = 0; n < bits; n++) next = {next[5:0], next[6] ^ next[5]};
    return next;
  endfunction

  function automatic logic [8:0] prbs9_state_at(input logic [TRAINING_BITS-1:0] bits, input int first);
    logic [8:0] state;
    for (int n = 0; n < 9; n++) state[8-n] = bits[first + n];
    return state;
  endfunction

  function automatic logic [6:0] prbs7_state_at(input logic [LINK_BITS-1:0] bits, input int first);
    logic [6:0] state;
    for (int n = 0; n < 7; n++) state[6-n] = bits[first + n];
    return state;
  endfunction

  // A lane may sit SPREAD_BITS either side of the slip at which most lanes
  // align; further out it carries another lane's bits, at least 8 bits away.
  // That slip frames the words as the transmit die sends them and may fall
  // anywhere in a word, so a lane's slip spans a word and SPREAD_BITS either
  // side. The common offset is searched with every lane at OFFSET_SLIP.
  localparam int SPREAD_BITS = 4;
  localparam int SLIPS = WORD + 2 * SPREAD_BITS;
  localparam int SLIP_BITS = $clog2(SLIPS);
  localparam logic [SLIP_BITS-1:0] OFFSET_SLIP = SLIP_BITS'(SPREAD_BITS);
  // The common reference's delay in bit steps. The search stops short of a
  // PRBS9 period, so it never reaches the image of a match 511 bits away.
  localparam int OFFSET_STEPS = 96;
  localparam int OFFSET_BITS = $clog2(OFFSET_STEPS);

endpackage
