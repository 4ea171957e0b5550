module deskew_search
  import arcplate_pkg::*;
(
  input  logic                 coarse,
  input  logic [6:0]           point,
  input  logic                 fine_right,
  input  logic                 pass,
  input  logic                 last_pass,
  input  logic                 run_open,
  input  logic [6:0]           run_start,
  input  logic                 found,
  input  logic                 left_open,
  input  logic                 right_open,
  input  logic [CODE_BITS-1:0] left,
  input  logic [CODE_BITS-1:0] right,
  input  logic                 right_fewer,
  output logic                 last_pass_next,
  output logic                 run_open_next,
  output logic [6:0]           run_start_next,
  output logic                 found_next,
  output logic                 left_open_next,
  output logic                 right_open_next,
  output logic [CODE_BITS-1:0] left_next,
  output logic [CODE_BITS-1:0] right_next,
  output logic [CODE_BITS-1:0] fine_code,
  output logic [CODE_BITS-1:0] centre
);

  localparam int SHIFT = CODE_BITS - 6;
  localparam int LAST_POINT = 64;
  // a window narrower than this many coarse points is a lane to repair, not to use
  localparam int MIN_POINTS = 8;

  // points 0 to 63 take every 2^SHIFT-th code and point 64 the last code,
  // so a window that ends just short of the last code is still closed
  function automatic logic [CODE_BITS-1:0] point_code(input logic [6:0] index);
    return index == 7'(LAST_POINT) ? {CODE_BITS{1'b1}} : CODE_BITS'(index[5:0]) << SHIFT;
  endfunction

  function automatic logic [7:0] from_middle(input logic [7:0] doubled);
    return doubled >= 8'd64 ? doubled - 8'd64 : 8'd64 - doubled;
  endfunction

  // of several windows the one nearest the middle code is kept: it leaves the
  // most skew either way and lies where the clock buffer matches the line.
  // Centres are doubled and in points, so point 32 (code 64) is 64. The kept
  // window's edges are coarse points until the fine sweep, so its centre
  // comes from its codes.
  logic [CODE_BITS:0] edge_sum;
  logic [7:0] run_middle, best_middle;
  logic [6:0] run_length;
  logic better;

  assign edge_sum = {1'b0, left} + {1'b0, right};
  assign best_middle = 8'(edge_sum >> SHIFT);
  assign run_middle = {1'b0, run_start} + {1'b0, point} - 8'd1;
  assign run_length = point - run_start;
  assign better = !found || from_middle(run_middle) < from_middle(best_middle);
  assign fine_code = fine_right ? right + 1'b1 : left - 1'b1;

  // with an odd sum the eye centre lies between the two middle codes, on the
  // side of the edge that reaches further past its last passing code. The code
  // beyond that edge fails with fewer errors, so the centre rounds up when the
  // right one did. An even sum is already the code nearest the centre.
  assign centre = edge_sum[CODE_BITS:1] + CODE_BITS'(edge_sum[0] && right_fewer);

  // a run counts only if it starts after a failing point and ends before one;
  // in the fine sweep an edge moves out only while every code beyond it passes
  always_comb begin
    last_pass_next = last_pass;
    run_open_next = run_open;
    run_start_next = run_start;
    found_next = found;
    left_open_next = left_open;
    right_open_next = right_open;
    left_next = left;
    right_next = right;
    if (coarse) begin
      last_pass_next = pass;
      if (pass) begin
        if (!last_pass && point != 7'd0) begin
          run_open_next = 1'b1;
          run_start_next = point;
        end
      end else begin
        run_open_next = 1'b0;
        if (last_pass && run_open && run_length >= 7'(MIN_POINTS) && better) begin
          found_next = 1'b1;
          left_next = point_code(run_start);
          right_next = point_code(point - 7'd1);
        end
      end
    end else if (found) begin
      if (fine_right) begin
        if (pass && right_open) right_next = fine_code;
        else right_open_next = 1'b0;
      end else begin
        if (pass && left_open) left_next = fine_code;
        else left_open_next = 1'b0;
      end
    end
  end

endmodule
