module regs
  import arcplate_pkg::*;
(
  input  logic                             clk,
  input  logic                             rst_n,
  input  logic [7:0]                       reg_addr,
  input  logic                             reg_write,
  input  logic [15:0]                      reg_wdata,
  output logic [15:0]                      reg_rdata,
  output logic                             start,
  output logic                             clear_toggle,
  output logic                             mission,
  output logic [3:0]                       ref_wait,
  output logic                             code_write,
  output logic [LANE_INDEX_BITS-1:0]       code_lane,
  output logic [CODE_BITS-1:0]             code_wdata,
  output logic                             clock_trim_write,
  input  logic                             busy,
  input  logic                             done,
  input  logic                             pass,
  input  logic                             repair_failed,
  input  logic                             no_clock,
  input  logic                             timeout,
  input  logic                             tx_reset,
  input  logic [2:0]                       step,
  input  logic [PHYS_LANES-1:0]            failed,
  input  logic [LANE_INDEX_BITS-1:0]       repaired,
  input  logic [15:0]                      train_cycles,
  input  logic [6:0]                       clock_count,
  input  logic [PHYS_LANES*CODE_BITS-1:0]  code,
  output logic                             snapshot_request,
  output logic [LANE_INDEX_BITS-1:0]       snapshot_lane,
  input  logic                             snapshot_ready,
  input  logic                             snapshot_locked,
  input  logic [SLIP_BITS-1:0]             snapshot_slip,
  input  logic [WORD-1:0]                  snapshot_errors,
  input  logic [OFFSET_BITS-1:0]           snapshot_offset,
  input  logic [PHYS_LANES-1:0]            found,
  input  logic [PHYS_LANES*CODE_BITS-1:0]  window_left,
  input  logic [PHYS_LANES*CODE_BITS-1:0]  window_right,
  input  logic [PHYS_LANES*TRIM_BITS-1:0]  trim,
  input  logic [PHYS_LANES-1:0]            at_end,
  input  logic [TRIM_BITS-1:0]             clock_trim,
  input  logic                             clock_at_end
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] FAILED_LOW = 8'h02;
  localparam logic [7:0] FAILED_HIGH = 8'h03;
  localparam logic [7:0] REPAIR = 8'h04;
  localparam logic [7:0] TRAIN_CYCLES = 8'h05;
  localparam logic [7:0] CLOCK_COUNT = 8'h06;
  localparam logic [7:0] SCRATCH = 8'h07;
  localparam logic [7:0] REF_WAIT = 8'h08;
  localparam logic [7:0] SNAPSHOT = 8'h09;
  localparam logic [7:0] SNAPSHOT_ALIGN = 8'h0a;
  localparam logic [7:0] SNAPSHOT_ERRORS = 8'h0b;
  localparam logic [7:0] CLOCK_TRIM = 8'h0c;
  localparam logic [7:0] LANE_BASE = 8'h10;

  logic [15:0] scratch, failed_low, failed_high;
  logic snapshot_valid, snapshot_pending, snapshot_write, snapshot_taken, snapshot_counted;

  assign snapshot_write = reg_write && reg_addr == SNAPSHOT && (!snapshot_valid || snapshot_taken);

  assign failed_low = failed[15:0];
  assign failed_high = 16'(failed[PHYS_LANES-1:16]);

  // lane registers from 0x10 in groups of 0x20: code, trim, and window in the fourth
  logic [7:0] lane_address;
  logic [1:0] group;
  logic [4:0] lane;
  logic lane_space;

  assign lane_address = reg_addr - LANE_BASE;
  assign group = lane_address[6:5];
  assign lane = lane_address[4:0];
  assign lane_space = !lane_address[7] && lane < 5'(PHYS_LANES);

  assign code_write = reg_write && lane_space && group == 2'd0 && !busy;
  assign code_lane = lane;
  assign code_wdata = reg_wdata[CODE_BITS-1:0];

  // CLOCK_TRIM takes a write only while training is idle, and the next training calibrates it afresh
  assign clock_trim_write = reg_write && reg_addr == CLOCK_TRIM && !busy;

  // any receiver that calibration left at an end of its trim range
  logic trim_end;

  assign trim_end = |at_end || clock_at_end;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b0;
      clear_toggle <= 1'b0;
      mission <= 1'b0;
      ref_wait <= 4'd2;
      scratch <= '0;
      snapshot_request <= 1'b0;
      snapshot_lane <= '0;
      snapshot_valid <= 1'b0;
      snapshot_pending <= 1'b0;
    end else begin
      start <= reg_write && reg_addr == CONTROL && reg_wdata[0];
      if (reg_write && reg_addr == CONTROL) begin
        if (reg_wdata[1]) clear_toggle <= ~clear_toggle;
        mission <= reg_wdata[2];
      end
      if (reg_write && reg_addr == SCRATCH) scratch <= reg_wdata;
      if (reg_write && reg_addr == REF_WAIT) ref_wait <= reg_wdata[3:0];

      // the lane first, the request a cycle later. A write while a snapshot
      // is under way is ignored, because two toggles inside the crossing
      // could cancel and leave ready set over another lane's fields.
      snapshot_pending <= snapshot_write;
      if (snapshot_pending) snapshot_request <= ~snapshot_request;
      if (snapshot_write) begin
        snapshot_lane <= reg_wdata[LANE_INDEX_BITS-1:0];
        snapshot_valid <= 1'b1;
      end
    end

  // one lane's fields first, then the field. A window reads only once its
  // lane is found, because it has no reset of its own.
  localparam int LANE_FIELDS = 2 + 3 * CODE_BITS + TRIM_BITS;
  logic [PHYS_LANES*LANE_FIELDS-1:0] lane_records;
  logic [LANE_FIELDS-1:0] lane_record;
  logic lane_found, lane_at_end;
  logic [CODE_BITS-1:0] lane_code, lane_left, lane_right;
  logic [TRIM_BITS-1:0] lane_trim;

  for (genvar index = 0; index < PHYS_LANES; index++) begin : g_record
    assign lane_records[index*LANE_FIELDS +: LANE_FIELDS] = {
      found[index], code[index*CODE_BITS +: CODE_BITS],
      window_left[index*CODE_BITS +: CODE_BITS], window_right[index*CODE_BITS +: CODE_BITS],
      at_end[index], trim[index*TRIM_BITS +: TRIM_BITS]};
  end

  lane_select #(.WIDTH(LANE_FIELDS)) u_lane (.values(lane_records), .lane(lane), .value(lane_record));

  assign {lane_found, lane_code, lane_left, lane_right, lane_at_end, lane_trim} = lane_record;

  // a snapshot's fields read once it is taken, and a slip and a count only
  // if the lane was locked
  assign snapshot_taken = snapshot_valid && snapshot_ready && !snapshot_pending;
  assign snapshot_counted = snapshot_taken && snapshot_locked;

  always_comb begin
    reg_rdata = '0;
    if (lane_space)
      case (group)
        2'd0: reg_rdata[CODE_BITS-1:0] = lane_code;
        2'd1: begin
          reg_rdata[TRIM_BITS-1:0] = lane_trim;
          reg_rdata[8] = lane_at_end;
        end
        2'd3:
          if (lane_found) begin
            reg_rdata[CODE_BITS-1:0] = lane_left;
            reg_rdata[8 +: CODE_BITS] = lane_right;
          end
        default: reg_rdata = '0;
      endcase
    else
      case (reg_addr)
        CONTROL: reg_rdata[2] = mission;
        STATUS: reg_rdata = {4'd0, clock_at_end, step, trim_end, tx_reset, timeout, no_clock, repair_failed, pass, done,
                             busy};
        FAILED_LOW: reg_rdata = failed_low;
        FAILED_HIGH: reg_rdata = failed_high;
        REPAIR: reg_rdata[LANE_INDEX_BITS-1:0] = repaired;
        TRAIN_CYCLES: reg_rdata = train_cycles;
        CLOCK_COUNT: reg_rdata[6:0] = clock_count;
        SCRATCH: reg_rdata = scratch;
        REF_WAIT: reg_rdata[3:0] = ref_wait;
        CLOCK_TRIM: begin
          reg_rdata[TRIM_BITS-1:0] = clock_trim;
          reg_rdata[8] = clock_at_end;
        end
        SNAPSHOT: begin
          reg_rdata[LANE_INDEX_BITS-1:0] = snapshot_lane;
          reg_rdata[15] = snapshot_taken;
        end
        SNAPSHOT_ALIGN: begin
          if (snapshot_counted) reg_rdata[SLIP_BITS-1:0] = snapshot_slip;
          if (snapshot_taken) begin
            reg_rdata[7] = snapshot_locked;
            reg_rdata[8 +: OFFSET_BITS] = snapshot_offset;
          end
        end
        SNAPSHOT_ERRORS: if (snapshot_counted) reg_rdata = snapshot_errors;
        default: reg_rdata = '0;
      endcase
  end

endmodule
