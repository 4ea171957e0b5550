module reset_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic [1:0] release_sync;

  // asserted at once, released on the third clock edge
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      release_sync <= '0;
      rst_n <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      rst_n <= release_sync[1];
    end

endmodule
