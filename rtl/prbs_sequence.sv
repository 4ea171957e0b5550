module prbs_sequence #(
  parameter int ORDER = 9,
  parameter int TAP = 5,
  parameter int BITS = 144
) (
  input  logic [ORDER-1:0] state,
  output logic [BITS-1:0]  bits
);

  // Every bit of the sequence x^ORDER + x^TAP + 1 is the parity of some of
  // the state's bits. Each is built from its own constant mask, because a
  // chain in which each bit is the xor of two earlier ones is some 20 gates
  // deep at its end.
  function automatic logic [BITS*ORDER-1:0] sequence_masks();
    logic [BITS*ORDER-1:0] masks;
    for (int n = 0; n < ORDER; n++) masks[n*ORDER +: ORDER] = ORDER'(1) << (ORDER - 1 - n);
    for (int n = ORDER; n < BITS; n++)
      masks[n*ORDER +: ORDER] = masks[(n-ORDER)*ORDER +: ORDER] ^ masks[(n-TAP)*ORDER +: ORDER];
    return masks;
  endfunction

  localparam logic [BITS*ORDER-1:0] MASKS = sequence_masks();

  for (genvar n = 0; n < BITS; n++) begin : g_bit
    assign bits[n] = ^(MASKS[n*ORDER +: ORDER] & state);
  end

endmodule
