module rx_gearbox
  import arcplate_pkg::*;
(
  input  logic                 ck1,
  input  logic [HALF-1:0]      half,
  input  logic                 phase,
  input  logic [SLIP_BITS-1:0] slip,
  output logic [WORD-1:0]      assembled,
  output logic                 bad
);

  // every half word is slipped on its own, so a word is the sixteen bits
  // from `slip` on in the last five half words. A longer slip picks newer bits.
  logic [HALF-1:0] lower, older, oldest, slipped, slipped_lower;
  logic [4*HALF-1:0] window;
  logic error, lower_bad;

  // a shift stage for each slip bit, which synthesises to far fewer cells
  // than an indexed part-select
  logic [4*HALF-1:0] stage [SLIP_BITS+1];

  assign window = {half, lower, older, oldest};
  assign stage[SLIP_BITS] = window;
  for (genvar index = SLIP_BITS - 1; index >= 0; index--) begin : g_stage
    assign stage[index] = slip[index] ? stage[index+1] >> (1 << index) : stage[index+1];
  end
  assign slipped = stage[0][HALF-1:0];

  prbs9_check #(.WIDTH(HALF)) u_check (.bits(window[4*HALF-1:2*HALF-1]), .error(error));

  always_ff @(posedge ck1) begin
    oldest <= older;
    older <= lower;
    lower <= half;
  end

  // phase is a ck1 register that equals wck, so the word is built on the ck1
  // edge where wck falls and holds for a whole ck1 cycle either side of the
  // wck edge that takes it. The clock itself is never used as data.
  always_ff @(posedge ck1)
    if (phase) begin
      assembled <= {slipped, slipped_lower};
      bad <= error || lower_bad;
    end else begin
      slipped_lower <= slipped;
      lower_bad <= error;
    end

endmodule
