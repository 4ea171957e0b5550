module prbs7_check
  import arcplate_pkg::*;
(
  input  logic            wck,
  input  logic            rst_n,
  input  logic [WORD-1:0] word,
  input  logic [6:0]      history,
  output logic            bad
);

  logic [WORD+6:0] bits;
  logic error;

  assign bits = {word, history};

  // each bit is the xor of the bits 7 and 6 before it, and no run of seven zeros
  logic [WORD-1:0] ones_near;

  assign ones_near = bits[WORD:1] | bits[WORD+1:2] | bits[WORD+2:3] | bits[WORD+3:4]
                     | bits[WORD+4:5] | bits[WORD+5:6] | bits[WORD+6:7];
  assign error = |(bits[WORD+6:7] ^ bits[WORD-1:0] ^ bits[WORD:1]) || !(&ones_near);

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) bad <= 1'b0;
    else bad <= error;

endmodule
