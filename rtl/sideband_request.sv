module sideband_request
  import arcplate_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [1:0]                 cmd,
  input  logic [LANE_INDEX_BITS-1:0] data,
  output logic                       idle,
  output logic                       sb_req,
  output logic [1:0]                 sb_cmd,
  output logic [LANE_INDEX_BITS-1:0] sb_data,
  input  logic                       sb_ack
);

  logic ack_sync, launch;

  synchronizer u_ack_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(sb_ack),
    .q(ack_sync)
  );

  assign idle = !launch && ack_sync == sb_req;

  // command first, toggle one cycle later
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      launch <= 1'b0;
      sb_req <= 1'b0;
      sb_cmd <= SB_RESTART;
      sb_data <= NO_LANE;
    end else if (launch) begin
      launch <= 1'b0;
      sb_req <= ~sb_req;
    end else if (start && idle) begin
      launch <= 1'b1;
      sb_cmd <= cmd;
      sb_data <= data;
    end

endmodule
