module clock_calibration
  import arcplate_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  output logic                 done,
  input  logic                 clock_level,
  input  logic                 write,
  input  logic [TRIM_BITS-1:0] wdata,
  output logic                 clock_cal,
  output logic [TRIM_BITS-1:0] clock_trim,
  output logic                 at_end
);

  // The receiver's output may follow a code change by up to 14 ns, against
  // about 4 ns of settling with cal high: the first of the majority's samples
  // enters the synchroniser SETTLE_CYCLES - 1 reference clocks after the change.
  localparam int SETTLE_CYCLES = 8;
  localparam int SAMPLES = 3;
  localparam int CODES = 1 << TRIM_BITS;
  localparam int ONES_BITS = $clog2(CODES + 1);

  typedef enum logic [2:0] {IDLE, SETTLE, SAMPLE, FINAL, FINISHED} state_t;
  state_t state;
  logic level_sync, reading, last_code;
  logic [3:0] count;
  logic [1:0] highs;
  logic [ONES_BITS-1:0] ones, total;

  synchronizer u_level_sync (.clk(clk), .rst_n(rst_n), .d(clock_level), .q(level_sync));

  assign reading = 2'(highs + level_sync) > 2'(SAMPLES / 2);
  assign total = ones + ONES_BITS'(reading);
  assign last_code = clock_trim == TRIM_BITS'(CODES - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      done <= 1'b0;
      clock_cal <= 1'b0;
      clock_trim <= TRIM_MIDDLE;
      at_end <= 1'b0;
      count <= '0;
      highs <= '0;
      ones <= '0;
    end else if (!run && state != IDLE) begin
      // a training that stops or leaves the step drops run, and a sweep
      // under way ends with the code back at the middle
      if (state != FINISHED) clock_trim <= TRIM_MIDDLE;
      state <= IDLE;
      done <= 1'b0;
      clock_cal <= 1'b0;
    end else begin
      count <= count + 4'd1;
      case (state)
        IDLE:
          if (run) begin
            clock_cal <= 1'b1;
            clock_trim <= '0;
            at_end <= 1'b0;
            ones <= '0;
            count <= '0;
            state <= SETTLE;
          end else if (write) begin
            clock_trim <= wdata;
            at_end <= 1'b0;
          end
        SETTLE:
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            highs <= '0;
            state <= SAMPLE;
          end
        SAMPLE: begin
          highs <= highs + 2'(level_sync);
          if (count == 4'(SAMPLES - 1)) begin
            count <= '0;
            ones <= total;
            if (last_code) begin
              // one reading a code, so the code is the count of codes that read 1
              clock_trim <= total[ONES_BITS-1] ? TRIM_BITS'(CODES - 1) : total[TRIM_BITS-1:0];
              at_end <= total == '0 || total[ONES_BITS-1];
              state <= FINAL;
            end else begin
              clock_trim <= clock_trim + 1'b1;
              state <= SETTLE;
            end
          end
        end
        // the receiver settles on its own code before cal releases it
        FINAL:
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            clock_cal <= 1'b0;
            done <= 1'b1;
            state <= FINISHED;
          end
        default: count <= '0;
      endcase
    end

endmodule
