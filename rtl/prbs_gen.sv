module prbs_gen
  import arcplate_pkg::*;
(
  input  logic                         wck,
  input  logic                         rst_n,
  input  logic                         restart,
  output logic [TRAINING_BITS-1:0]     training_bits,
  output logic [LINK_BITS-1:0]         link_bits
);

  logic [8:0] training_state;
  logic [6:0] link_state;

  prbs_sequence #(.ORDER(9), .TAP(5), .BITS(TRAINING_BITS)) u_training (.state(training_state), .bits(training_bits));
  prbs_sequence #(.ORDER(7), .TAP(6), .BITS(LINK_BITS)) u_link (.state(link_state), .bits(link_bits));

  // a restart sends the framing marker, two words of zeros from the
  // all-zero states, and then both sequences from their seeds
  logic [1:0] marker_words;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      training_state <= PRBS9_SEED;
      link_state <= PRBS7_SEED;
      marker_words <= '0;
    end else if (restart) begin
      training_state <= '0;
      link_state <= '0;
      marker_words <= 2'd2;
    end else begin
      if (marker_words != '0) marker_words <= marker_words - 2'd1;
      training_state <= marker_words == 2'd1 ? PRBS9_SEED : prbs9_state_at(training_bits, WORD);
      link_state <= marker_words == 2'd1 ? PRBS7_SEED : prbs7_state_at(link_bits, WORD);
    end

endmodule
