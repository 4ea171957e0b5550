module rx_gearbox
  import arcplate_pkg::*;
(
  input  logic            ck1,
  input  logic            ck1_rst_n,
  input  logic [HALF-1:0] half,
  input  logic            phase,
  input  logic            wck,
  input  logic            wck_rst_n,
  input  logic [5:0]      delay,
  output logic [WORD-1:0] word,
  output logic [6:0]      tail,
  output logic [WORD-1:0] aligned
);

  logic [HALF-1:0] lower;
  logic [WORD-1:0] assembled;

  // phase is a ck1 register that equals wck, so the word is built on the ck1
  // edge where wck falls and stays put for a whole ck1 cycle either side of
  // its rising edge. The clock itself is never used as data.
  always_ff @(posedge ck1 or negedge ck1_rst_n)
    if (!ck1_rst_n) begin
      lower <= '0;
      assembled <= '0;
    end else if (phase) begin
      assembled <= {half, lower};
    end else begin
      lower <= half;
    end

  // five words of history, the newest in the top word
  logic [5*WORD-1:0] history;
  logic [2*WORD-1:0] pair;

  always_ff @(posedge wck or negedge wck_rst_n)
    if (!wck_rst_n) history <= '0;
    else history <= {assembled, history[5*WORD-1:WORD]};

  assign word = history[4*WORD +: WORD];
  assign tail = history[4*WORD-7 +: 7];

  // a longer delay s picks newer data, a word pair by s[5:4] and then s[3:0] bits
  assign pair = history[delay[5:4]*WORD +: 2*WORD];

  always_ff @(posedge wck or negedge wck_rst_n)
    if (!wck_rst_n) aligned <= '0;
    else aligned <= pair[{1'b0, delay[3:0]} +: WORD];

endmodule
