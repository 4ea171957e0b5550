// the kit's view of rtl/clock_root.sv: the tree builder takes a generated
// clock at this buffer's output, not at the divider's own register
module clock_root (
  input  a,
  output y
);

  BUFx4_ASAP7_75t_L u_buffer (.A(a), .Y(y));

endmodule
