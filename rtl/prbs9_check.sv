module prbs9_check #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH+8:0] bits,
  output logic             error
);

  // bits holds WIDTH new bits above the nine before them. Every new bit is
  // the xor of the bits 9 and 5 before it, and the newest nine bits are not
  // all zero, a run that PRBS9 never holds.
  assign error = |(bits[WIDTH+8:9] ^ bits[WIDTH-1:0] ^ bits[WIDTH+3:4]) || !(|bits[WIDTH+8:WIDTH]);

endmodule
