module deskew_search
  import arcplate_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 clear,
  input  logic                 coarse_valid,
  input  logic [6:0]           point,
  input  logic                 fine_valid,
  input  logic                 fine_right,
  input  logic                 pass,
  output logic                 found,
  output logic [CODE_BITS-1:0] left,
  output logic [CODE_BITS-1:0] right,
  output logic [CODE_BITS-1:0] fine_code
);

  localparam int SHIFT = CODE_BITS - 6;
  localparam int LAST_POINT = 64;
  // a window narrower than this many coarse points is a lane to repair, not to use
  localparam int MIN_POINTS = 8;

  logic last_pass, run_open, left_open, right_open;
  logic [6:0] run_start, run_length;
  logic [7:0] run_middle, run_offset, best_offset;

  // points 0 to 63 take every 2^SHIFT-th code and point 64 the last code,
  // so a window that ends just short of the last code is still closed
  function automatic logic [CODE_BITS-1:0] point_code(input logic [6:0] index);
    return index == 7'(LAST_POINT) ? {CODE_BITS{1'b1}} : CODE_BITS'(index[5:0]) << SHIFT;
  endfunction

  // of several windows the one nearest the middle code is kept: it leaves the
  // most skew either way and lies where the clock buffer matches the line.
  // run_middle is twice the run's centre in points, and point 32 is code 64.
  assign run_length = point - run_start;
  assign run_middle = {1'b0, run_start} + {1'b0, point} - 8'd1;
  assign run_offset = run_middle >= 8'd64 ? run_middle - 8'd64 : 8'd64 - run_middle;
  assign fine_code = fine_right ? right + 1'b1 : left - 1'b1;

  // a run counts only if it starts after a failing point and ends before one
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_pass <= 1'b0;
      run_open <= 1'b0;
      run_start <= '0;
      best_offset <= '1;
      found <= 1'b0;
      left <= '0;
      right <= '0;
      left_open <= 1'b0;
      right_open <= 1'b0;
    end else if (clear) begin
      last_pass <= 1'b0;
      run_open <= 1'b0;
      run_start <= '0;
      best_offset <= '1;
      found <= 1'b0;
      left <= '0;
      right <= '0;
      left_open <= 1'b1;
      right_open <= 1'b1;
    end else if (coarse_valid) begin
      last_pass <= pass;
      if (pass) begin
        if (!last_pass && point != 7'd0) begin
          run_open <= 1'b1;
          run_start <= point;
        end
      end else begin
        run_open <= 1'b0;
        if (last_pass && run_open && run_length >= 7'(MIN_POINTS) && run_offset < best_offset) begin
          best_offset <= run_offset;
          found <= 1'b1;
          left <= point_code(run_start);
          right <= point_code(point - 7'd1);
        end
      end
    end else if (fine_valid && found) begin
      // an edge moves out only while every code tested beyond it passes
      if (fine_right) begin
        if (pass && right_open) right <= fine_code;
        else right_open <= 1'b0;
      end else begin
        if (pass && left_open) left <= fine_code;
        else left_open <= 1'b0;
      end
    end

endmodule
