module arcplate_rx
  import arcplate_pkg::*;
(
  input  logic                             refclk,
  input  logic                             rst_n,
  input  logic                             ck,
  input  logic                             ck1,
  input  logic [PHYS_LANES*HALF-1:0]       rx_q,
  output logic                             div_rstb,
  output logic [PHYS_LANES*CODE_BITS-1:0]  code,
  output logic [PHYS_LANES-1:0]            rx_cal,
  output logic [PHYS_LANES*TRIM_BITS-1:0]  trim,
  output logic [TRIM_BITS-1:0]             clock_trim,
  output logic                             clock_cal,
  input  logic                             clock_level,
  output logic                             wck,
  output logic [LOGIC_LANES*WORD-1:0]      data_out,
  input  logic [7:0]                       reg_addr,
  input  logic                             reg_write,
  input  logic [15:0]                      reg_wdata,
  output logic [15:0]                      reg_rdata,
  output logic                             train_busy,
  output logic                             train_done,
  output logic                             train_pass,
  output logic                             sb_req,
  output logic [1:0]                       sb_cmd,
  output logic [LANE_INDEX_BITS-1:0]       sb_data,
  input  logic                             sb_ack,
  input  logic                             sb_ready
);

  // resets
  logic ref_rst_n, ck1_rst_n, wck_rst_n, div_en, div_arst_n, word_clock;

  reset_sync u_ref_reset (.clk(refclk), .arst_n(rst_n), .rst_n(ref_rst_n));

  // every divider leaves reset on the same ck edge. A restart of the dividers
  // resets the ck1 and wck domains with them, so that a runt ck1 pulse cannot
  // leave the word clock and the gearboxes' phase apart; each domain leaves
  // reset on its own third edge once its clock runs again.
  assign div_arst_n = rst_n && div_en;

  reset_sync u_div_reset (.clk(ck), .arst_n(div_arst_n), .rst_n(div_rstb));
  reset_sync u_ck1_reset (.clk(ck1), .arst_n(div_arst_n), .rst_n(ck1_rst_n));
  reset_sync u_wck_reset (.clk(word_clock), .arst_n(div_arst_n), .rst_n(wck_rst_n));

  // word clock, with a copy of its own for the port, so that no port
  // buffer sits on the tree's net
  logic wck_divided, wck_copy;

  always_ff @(posedge ck1 or negedge ck1_rst_n)
    if (!ck1_rst_n) begin
      wck_divided <= 1'b0;
      wck_copy <= 1'b0;
    end else begin
      wck_divided <= ~wck_divided;
      wck_copy <= ~wck_copy;
    end

  clock_root u_wck_root (.a(wck_divided), .y(word_clock));
  assign wck = wck_copy;

  // the gearboxes' ck1 side follows its own copy of the word clock's phase
  logic word_phase;

  always_ff @(posedge ck1 or negedge ck1_rst_n)
    if (!ck1_rst_n) word_phase <= 1'b0;
    else word_phase <= ~word_phase;

  // registers
  logic start, clear_toggle, mission, code_write;
  logic [3:0] ref_wait;
  logic [LANE_INDEX_BITS-1:0] code_lane, repaired;
  logic [CODE_BITS-1:0] code_wdata;
  logic repair_failed, no_clock, timeout, tx_reset, count_enable;
  logic [2:0] step;
  logic [PHYS_LANES-1:0] failed;
  logic [15:0] train_cycles;
  logic [6:0] clock_count;
  logic [PHYS_LANES*SLIP_BITS-1:0] slip;
  logic [OFFSET_BITS-1:0] offset;
  logic [PHYS_LANES-1:0] locked, found, at_end;
  logic [PHYS_LANES*WORD-1:0] errors;
  logic [PHYS_LANES*CODE_BITS-1:0] window_left, window_right;
  logic snapshot_request, snapshot_ready, snapshot_locked;
  logic clock_trim_write, clock_at_end;
  logic [LANE_INDEX_BITS-1:0] snapshot_lane;
  logic [SLIP_BITS-1:0] snapshot_slip;
  logic [WORD-1:0] snapshot_errors;
  logic [OFFSET_BITS-1:0] snapshot_offset;

  regs u_regs (
    .clk(refclk),
    .rst_n(ref_rst_n),
    .reg_addr(reg_addr),
    .reg_write(reg_write),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .start(start),
    .clear_toggle(clear_toggle),
    .mission(mission),
    .ref_wait(ref_wait),
    .code_write(code_write),
    .code_lane(code_lane),
    .code_wdata(code_wdata),
    .busy(train_busy),
    .done(train_done),
    .pass(train_pass),
    .repair_failed(repair_failed),
    .no_clock(no_clock),
    .timeout(timeout),
    .tx_reset(tx_reset),
    .step(step),
    .failed(failed),
    .repaired(repaired),
    .train_cycles(train_cycles),
    .clock_count(clock_count),
    .code(code),
    .snapshot_request(snapshot_request),
    .snapshot_lane(snapshot_lane),
    .snapshot_ready(snapshot_ready),
    .snapshot_locked(snapshot_locked),
    .snapshot_slip(snapshot_slip),
    .snapshot_errors(snapshot_errors),
    .snapshot_offset(snapshot_offset),
    .found(found),
    .window_left(window_left),
    .window_right(window_right),
    .trim(trim),
    .at_end(at_end),
    .clock_trim_write(clock_trim_write),
    .clock_trim(clock_trim),
    .clock_at_end(clock_at_end)
  );

  // alignment and error counts for the registers
  lane_snapshot u_snapshot (
    .wck(word_clock),
    .wck_rst_n(wck_rst_n),
    .refclk(refclk),
    .ref_rst_n(ref_rst_n),
    .request(snapshot_request),
    .lane(snapshot_lane),
    .locked(locked),
    .slip(slip),
    .errors(errors),
    .offset(offset),
    .ready(snapshot_ready),
    .lane_locked(snapshot_locked),
    .lane_slip(snapshot_slip),
    .lane_errors(snapshot_errors),
    .common_offset(snapshot_offset)
  );

  // clock presence
  logic clock_present, clock_window_end;

  clock_monitor u_monitor (
    .wck(word_clock),
    .wck_rst_n(wck_rst_n),
    .refclk(refclk),
    .ref_rst_n(ref_rst_n),
    .present(clock_present),
    .window_end(clock_window_end),
    .count(clock_count)
  );

  // sideband
  logic sb_start, sb_idle;
  logic [1:0] sb_cmd_next;
  logic [LANE_INDEX_BITS-1:0] sb_data_next;

  sideband_request u_sideband (
    .clk(refclk),
    .rst_n(ref_rst_n),
    .start(sb_start),
    .cmd(sb_cmd_next),
    .data(sb_data_next),
    .idle(sb_idle),
    .sb_req(sb_req),
    .sb_cmd(sb_cmd),
    .sb_data(sb_data),
    .sb_ack(sb_ack)
  );

  // training
  logic meas_req, meas_align, meas_done, beside_left, beside_right, calibrate, calibrated;
  logic clock_calibrate, clock_calibrated;
  logic [PHYS_LANES-1:0] align_mask, meas_result, right_fewer;

  train_seq u_train (
    .clk(refclk),
    .rst_n(ref_rst_n),
    .start(start),
    .mission(mission),
    .code_write(code_write),
    .code_lane(code_lane),
    .code_wdata(code_wdata),
    .clock_present(clock_present),
    .clock_window_end(clock_window_end),
    .div_en(div_en),
    .meas_req(meas_req),
    .meas_align(meas_align),
    .beside_left(beside_left),
    .beside_right(beside_right),
    .align_mask(align_mask),
    .meas_done(meas_done),
    .meas_result(meas_result),
    .right_fewer(right_fewer),
    .tx_ready(sb_ready),
    .sb_start(sb_start),
    .sb_cmd(sb_cmd_next),
    .sb_data(sb_data_next),
    .sb_idle(sb_idle),
    .calibrate(calibrate),
    .calibrated(calibrated),
    .at_end(at_end),
    .clock_calibrate(clock_calibrate),
    .clock_calibrated(clock_calibrated),
    .clock_at_end(clock_at_end),
    .code(code),
    .found(found),
    .window_left(window_left),
    .window_right(window_right),
    .busy(train_busy),
    .done(train_done),
    .pass(train_pass),
    .repair_failed(repair_failed),
    .no_clock(no_clock),
    .timeout(timeout),
    .tx_reset(tx_reset),
    .step(step),
    .failed(failed),
    .repaired(repaired),
    .train_cycles(train_cycles),
    .count_enable(count_enable)
  );

  // lane data
  logic [PHYS_LANES*WORD-1:0] words;
  logic [PHYS_LANES-1:0] sweep_bad;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_lane
    rx_gearbox u_gearbox (
      .ck1(ck1),
      .half(rx_q[lane*HALF +: HALF]),
      .phase(word_phase),
      .slip(slip[lane*SLIP_BITS +: SLIP_BITS]),
      .assembled(words[lane*WORD +: WORD]),
      .bad(sweep_bad[lane])
    );
  end

  // the clock receiver calibrates on refclk while the transmit die holds the
  // forwarded clock, and the data receivers once it runs again
  clock_calibration u_clock_calibration (
    .clk(refclk),
    .rst_n(ref_rst_n),
    .run(clock_calibrate),
    .done(clock_calibrated),
    .clock_level(clock_level),
    .write(clock_trim_write),
    .wdata(reg_wdata[TRIM_BITS-1:0]),
    .clock_cal(clock_cal),
    .clock_trim(clock_trim),
    .at_end(clock_at_end)
  );

  offset_calibration u_calibration (
    .wck(word_clock),
    .rst_n(wck_rst_n),
    .run(calibrate),
    .done(calibrated),
    .words(words),
    .rx_cal(rx_cal),
    .trim(trim),
    .at_end(at_end)
  );

  check_engine u_engine (
    .wck(word_clock),
    .rst_n(wck_rst_n),
    .meas_req(meas_req),
    .meas_align(meas_align),
    .align_mask(align_mask),
    .meas_done(meas_done),
    .result(meas_result),
    .sb_req(sb_req),
    .sb_cmd(sb_cmd),
    .ref_wait(ref_wait),
    .count_enable(count_enable),
    .clear_toggle(clear_toggle),
    .sweep_bad(sweep_bad),
    .words(words),
    .slip(slip),
    .locked(locked),
    .offset(offset),
    .errors(errors)
  );

  // errors beyond the window's edges. On the fine sweep's two count steps
  // every lane counts its failing words, up beyond the left edge and down
  // beyond the right one, so a count left above zero means fewer errors on
  // the right. Both directions stop at their limit, which lies above the 65
  // words that a count step can count.
  localparam int BESIDE_BITS = 7;
  localparam logic [BESIDE_BITS-1:0] BESIDE_LIMIT = '1;
  // words count from the ninth word clock after the request, where the
  // engine's sweep check starts, until the engine answers. This copy of the
  // request may resolve a word clock apart from the engine's, which moves
  // the counted words by one.
  localparam int BESIDE_SETTLE = 9;
  logic beside_req, measuring, beside_clear, beside_count;
  logic [3:0] settle;

  synchronizer u_beside_sync (.clk(word_clock), .rst_n(wck_rst_n), .d(meas_req), .q(beside_req));

  assign measuring = beside_req != meas_done;
  assign beside_clear = measuring && settle == '0 && beside_left;
  assign beside_count = measuring && settle == 4'(BESIDE_SETTLE) && (beside_left || beside_right);

  always_ff @(posedge word_clock or negedge wck_rst_n)
    if (!wck_rst_n) settle <= '0;
    else if (!measuring) settle <= '0;
    else if (settle != 4'(BESIDE_SETTLE)) settle <= settle + 4'd1;

  for (genvar lane = 0; lane < PHYS_LANES; lane++) begin : g_beside
    logic [BESIDE_BITS-1:0] beside;

    // no reset: the left count step clears it first
    always_ff @(posedge word_clock)
      if (beside_clear) beside <= '0;
      else if (beside_count && sweep_bad[lane] && beside != (beside_left ? BESIDE_LIMIT : '0))
        beside <= beside + (beside_left ? BESIDE_BITS'(1) : '1);

    assign right_fewer[lane] = beside != '0;
  end

  lane_repair u_repair (
    .wck(word_clock),
    .rst_n(wck_rst_n),
    .repaired(repaired),
    .physical(words),
    .logical(data_out)
  );

endmodule
