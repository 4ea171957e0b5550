module clock_root (
  input  logic a,
  output logic y
);

  // the flow maps this onto one kit buffer, the root of a divided clock's tree
  assign y = a;

endmodule
