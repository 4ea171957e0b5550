module lane_snapshot
  import arcplate_pkg::*;
(
  input  logic                             wck,
  input  logic                             wck_rst_n,
  input  logic                             refclk,
  input  logic                             ref_rst_n,
  input  logic                             request,
  input  logic [LANE_INDEX_BITS-1:0]       lane,
  input  logic [PHYS_LANES-1:0]            locked,
  input  logic [PHYS_LANES*SLIP_BITS-1:0]  slip,
  input  logic [PHYS_LANES*WORD-1:0]       errors,
  input  logic [OFFSET_BITS-1:0]           offset,
  output logic                             ready,
  output logic                             lane_locked,
  output logic [SLIP_BITS-1:0]             lane_slip,
  output logic [WORD-1:0]                  lane_errors,
  output logic [OFFSET_BITS-1:0]           common_offset
);

  // A toggle of request takes one lane's alignment and error count, and the
  // common offset, on one word clock, so that the reference clock reads them
  // whole. lane is written a reference clock before the toggle and holds
  // until ready.
  localparam int FIELDS = 1 + SLIP_BITS + WORD;
  logic [PHYS_LANES*FIELDS-1:0] records;
  logic [FIELDS-1:0] record;
  logic request_sync, taken, taken_sync;

  for (genvar index = 0; index < PHYS_LANES; index++) begin : g_record
    assign records[index*FIELDS +: FIELDS] = {locked[index], slip[index*SLIP_BITS +: SLIP_BITS],
                                              errors[index*WORD +: WORD]};
  end

  lane_select #(.WIDTH(FIELDS)) u_lane (.values(records), .lane(lane), .value(record));

  synchronizer u_request_sync (.clk(wck), .rst_n(wck_rst_n), .d(request), .q(request_sync));

  // the taken fields hold no reset: the registers read them only once ready
  always_ff @(posedge wck or negedge wck_rst_n)
    if (!wck_rst_n) taken <= 1'b0;
    else taken <= request_sync;

  always_ff @(posedge wck)
    if (request_sync != taken) begin
      {lane_locked, lane_slip, lane_errors} <= record;
      common_offset <= offset;
    end

  synchronizer u_taken_sync (.clk(refclk), .rst_n(ref_rst_n), .d(taken), .q(taken_sync));

  assign ready = taken_sync == request;

endmodule
