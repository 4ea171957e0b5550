`timescale 1ps / 1ps

// Both dies' logic with the clocks of the bench. The analog lanes between
// them are the link model's decision tables (arcplate.bus), loaded from
// tables_ID_latency.hex, tables_ID_clean.hex, tables_ID_masks.hex,
// tables_ID_violated.hex, tables_ID_calibration.hex and tables_ID_clock.hex
// in the folder that +tables= names; the deserializer divider is modelled as
// a divide-by-four of ck held in reset by div_rstb, which leaves reset on the
// next ck edge whose place among the eight ck edges of a word is div_hold.
module logic_harness
  import arcplate_pkg::*;
#(
  parameter int BASE = 12
) (
  input  logic                         rst_n,
  input  logic                         tx_rst_n,
  input  logic                         tx_late,
  input  logic [31:0]                  ack_delay,
  input  logic [31:0]                  trim_delay,
  input  logic [31:0]                  clock_trim_delay,
  input  logic [2:0]                   div_hold,
  input  logic [1:0]                   ck_mode,
  input  logic                         link_forced,
  input  logic                         copy_on,
  input  logic [4:0]                   copy_from,
  input  logic [4:0]                   copy_to,
  input  logic [7:0]                   table_id,
  input  logic                         load_tables,
  input  logic [PHYS_LANES-1:0]        stuck,
  input  logic [PHYS_LANES-1:0]        stuck_level,
  input  logic [PHYS_LANES*8-1:0]      extra_bits,
  input  logic [4:0]                   flip_lane,
  input  logic [31:0]                  flip_at,
  input  logic                         flip_arm,
  input  logic                         trace_on,
  input  logic                         monitor_on,
  input  logic [7:0]                   reg_addr,
  input  logic                         reg_write,
  input  logic [15:0]                  reg_wdata,
  output logic [15:0]                  reg_rdata,
  input  logic [LOGIC_LANES*WORD-1:0]  data_in,
  output logic [LOGIC_LANES*WORD-1:0]  data_out,
  output logic [PHYS_LANES*CODE_BITS-1:0] code,
  output logic [PHYS_LANES-1:0]        rx_cal,
  output logic [PHYS_LANES*TRIM_BITS-1:0] trim,
  output logic [TRIM_BITS-1:0]         clock_trim,
  output logic                         clock_cal,
  output logic                         clock_hold,
  output logic                         refclk,
  output logic                         tck1,
  output logic                         twck,
  output logic                         ck,
  output logic                         ck1,
  output logic                         wck,
  output logic                         div_rstb,
  output logic                         train_busy,
  output logic                         train_done,
  output logic                         train_pass,
  output logic [31:0]                  busy_words,
  output logic [31:0]                  busy_refclks,
  output logic [31:0]                  received_low,
  output logic [31:0]                  unknown_samples,
  output logic [19:0]                  unknown_ports
);

  // clocks: tck1 and the forwarded ck share one source; refclk is a separate
  // oscillator 0.1% slow, so its phase to the word clock drifts
  logic ck_source;
  logic [1:0] divider;
  logic [PHYS_LANES*HALF-1:0] rx_q, tx_d;
  logic sb_req, sb_ack, sb_ack_sent, sb_ready;
  logic [1:0] sb_cmd;
  logic [LANE_INDEX_BITS-1:0] sb_data;

  initial begin
    refclk = 1'b0;
    forever #1001 refclk = ~refclk;
  end

  initial begin
    tck1 = 1'b0;
    #500;
    forever #500 tck1 = ~tck1;
  end

  // ck rises at k CK_PERIOD, and every fourth time with tck1
  localparam longint CK_PERIOD = 250;

  initial begin
    ck_source = 1'b0;
    #(CK_PERIOD / 2);
    forever #(CK_PERIOD / 2) ck_source = ~ck_source;
  end

  // While the transmit die holds the forwarded clock, ck is the clock
  // receiver's static output: its calibration reading with cal high, and
  // low otherwise, as the line is. That reading follows a new trim code
  // clock_trim_delay ps later. ck_mode holds a broken clock path either way.
  logic [31:0] clock_mask [1];
  logic [31:0] clock_readings;
  logic [TRIM_BITS-1:0] clock_trim_seen;
  logic clock_level;

  initial clock_trim_seen = TRIM_MIDDLE;
  always @(clock_trim) clock_trim_seen <= #(clock_trim_delay) clock_trim;

  always_comb
    case (ck_mode)
      2'd1: ck = 1'b0;
      2'd2: ck = 1'b1;
      default: ck = !clock_hold ? ck_source : clock_cal && clock_readings[clock_trim_seen];
    endcase

  assign clock_level = ck;

  logic running;

  always @(posedge ck or negedge div_rstb)
    if (!div_rstb) begin
      divider <= 2'd0;
      running <= 1'b0;
    end else if (running || 3'($time / CK_PERIOD) == div_hold) begin
      running <= 1'b1;
      divider <= divider + 2'd1;
    end
  assign ck1 = divider[1];

  // the transmit die's reset can leave one tck1 cycle late, which moves its
  // word clock by half a word
  logic tx_release;

  always @(posedge tck1 or negedge rst_n)
    if (!rst_n) tx_release <= 1'b0;
    else tx_release <= 1'b1;

  // channel: received bit j of a lane is sent bit j - BASE - extra - latency(code),
  // inverted where the lane's table marks the sampler and the nine sent bits
  // ending at it. A decision inside the sampler's setup or hold time goes
  // either way, so of those on one sampler the first at a lane's code is
  // inverted and then every other one, as arcplate.bus does: inverted every
  // time, a lane whose clock sits on every data edge would read as the bit
  // before, which the PRBS check passes. right_next marks the samplers whose
  // next such decision is right. While rx_cal holds a lane's receiver, each
  // sampler takes the sign of the offset at the lane's trim code from the
  // calibration masks (bit k for code k, even and odd sampler by the bit's
  // parity as in the decision masks), whatever was sent, and that reading
  // follows a new code trim_delay ps later. history holds the sent bits in time order, the
  // newest at the top, and the mask files index the nine bits oldest first.
  // stream holds the received bits the same way.
  localparam int CODES = 1 << CODE_BITS;
  localparam int DEPTH = 128;
  localparam int STREAM = 64;
  localparam int PIECES = 16;
  logic signed [7:0] latency [PHYS_LANES*CODES];
  logic clean [PHYS_LANES*CODES];
  logic [31:0] masks [PHYS_LANES*CODES*2*PIECES];
  logic [31:0] violated [PHYS_LANES*CODES*2*PIECES];
  logic [2*PHYS_LANES-1:0] right_next;
  logic [CODE_BITS-1:0] last_code [PHYS_LANES];
  logic [31:0] calibration [PHYS_LANES*2];
  logic [DEPTH-1:0] history [PHYS_LANES];
  logic [STREAM-1:0] stream [PHYS_LANES];
  logic [PHYS_LANES*HALF-1:0] tx_held;
  logic [PHYS_LANES*TRIM_BITS-1:0] trim_seen;
  logic [31:0] received_count;
  string folder, name;

  initial
    if (!$value$plusargs("tables=%s", folder)) folder = ".";

  always @(posedge load_tables) begin
    name = $sformatf("%s/tables_%0d_latency.hex", folder, table_id);
    $readmemh(name, latency);
    name = $sformatf("%s/tables_%0d_clean.hex", folder, table_id);
    $readmemh(name, clean);
    name = $sformatf("%s/tables_%0d_masks.hex", folder, table_id);
    $readmemh(name, masks);
    name = $sformatf("%s/tables_%0d_violated.hex", folder, table_id);
    $readmemh(name, violated);
    name = $sformatf("%s/tables_%0d_calibration.hex", folder, table_id);
    $readmemh(name, calibration);
    name = $sformatf("%s/tables_%0d_clock.hex", folder, table_id);
    $readmemh(name, clock_mask);
    clock_readings = clock_mask[0];
  end

  initial trim_seen = {PHYS_LANES{TRIM_MIDDLE}};
  always @(trim) trim_seen <= #(trim_delay) trim;

  initial begin
    received_count = 0;
    rx_q = '0;
    for (int lane = 0; lane < PHYS_LANES; lane++) begin
      history[lane] = '0;
      stream[lane] = '0;
      last_code[lane] = '0;
    end
    right_next = '0;
  end

  always @(negedge tck1) tx_held <= tx_d;

  always @(posedge tck1) begin : channel
    int first, entry, source, piece, side, toggle;
    logic [DEPTH-1:0] bits;
    logic [HALF-1:0] word;
    logic [HALF+7:0] keys;
    logic [8:0] key;
    logic [TRIM_BITS-1:0] reading;
    for (int lane = 0; lane < PHYS_LANES; lane++) begin
      // a lane wired to another lane's transmitter carries that lane's bits
      source = copy_on && copy_to == lane ? copy_from : lane;
      bits = {tx_held[source*HALF +: HALF], history[lane][DEPTH-1:HALF]};
      history[lane] = bits;
      entry = lane * CODES + code[lane*CODE_BITS +: CODE_BITS];
      if (code[lane*CODE_BITS +: CODE_BITS] != last_code[lane]) begin
        last_code[lane] = code[lane*CODE_BITS +: CODE_BITS];
        right_next[2*lane +: 2] = 2'b00;
      end
      first = DEPTH - HALF - BASE - $signed(extra_bits[lane*8 +: 8]) - latency[entry];
      word = bits[first +: HALF];
      // the masks in 32-bit pieces, because Icarus copies a whole vector to select one bit of it
      if (!clean[entry]) begin
        keys = bits[first - 8 +: HALF + 8];
        piece = 2 * PIECES * entry;
        for (int bit_index = 0; bit_index < HALF; bit_index++) begin
          key = keys[bit_index +: 9];
          side = piece + (bit_index % 2) * PIECES + key[8:5];
          toggle = 2 * lane + bit_index % 2;
          if (violated[side][key[4:0]]) begin
            word[bit_index] ^= !right_next[toggle];
            right_next[toggle] = !right_next[toggle];
          end else
            word[bit_index] ^= masks[side][key[4:0]];
        end
      end
      if (rx_cal[lane]) begin
        reading = trim_seen[lane*TRIM_BITS +: TRIM_BITS];
        word = {HALF/2{calibration[2*lane + 1][reading], calibration[2*lane][reading]}};
      end
      if (flip_arm && flip_lane == lane)
        for (int bit_index = 0; bit_index < HALF; bit_index++)
          if (flip_at == received_count + bit_index) word[bit_index] = ~word[bit_index];
      if (stuck[lane]) word = {HALF{stuck_level[lane]}};
      stream[lane] = {word, stream[lane][STREAM-1:HALF]};
    end
    received_count = received_count + HALF;
  end

  // deserializer: the samplers take two bits a ck cycle, and each falling
  // ck1 edge hands on the eight bits of the last four ck cycles, so the word
  // boundary moves two bits with every ck edge later that the divider starts.
  // Bit newest is the one the ck edge at this time took, DESER_LAG bits
  // behind the channel. With DESER_LAG at least 9 those bits were received a
  // tck1 edge before, so this block may run before or after the channel's.
  localparam int DESER_LAG = 10;

  always @(negedge ck1) begin : deserializer
    longint newest;
    int top;
    newest = 2 * ($time / CK_PERIOD) - DESER_LAG;
    top = STREAM - int'(received_count) + int'(newest);
    for (int lane = 0; lane < PHYS_LANES; lane++)
      rx_q[lane*HALF +: HALF] <= newest < HALF || top < HALF - 1 ? '0 : stream[lane][top - HALF + 1 +: HALF];
  end

  // code changes against word clocks of training, for the training trace
  integer trace_file = 0;
  always @(code)
    if (trace_on) begin
      if (trace_file == 0) trace_file = $fopen("trace.txt", "w");
      $fwrite(trace_file, "%0d %h\n", busy_words, code);
      $fflush(trace_file);
    end

  assign received_low = received_count;

  // every output port of both tops every half ck period while monitor_on,
  // from 60 ps after it rises: samples that held an unknown bit, and the
  // ports that did. The loop sleeps while monitor_on is low, because it
  // would otherwise cost a sixth of a training's time.
  logic [19:0] unknown_now;

  initial begin
    unknown_samples = 0;
    unknown_ports = '0;
    forever begin
      wait (monitor_on);
      #60;
      while (monitor_on) begin
        unknown_now = {$isunknown(u_tx.clock_hold), $isunknown(u_rx.clock_cal),
                       $isunknown(u_rx.clock_trim), $isunknown(u_rx.trim), $isunknown(u_rx.rx_cal),
                       $isunknown(u_rx.sb_data), $isunknown(u_rx.sb_cmd), $isunknown(u_rx.sb_req),
                       $isunknown(u_rx.train_pass), $isunknown(u_rx.train_done), $isunknown(u_rx.train_busy),
                       $isunknown(u_rx.reg_rdata), $isunknown(u_rx.data_out), $isunknown(u_rx.wck),
                       $isunknown(u_rx.code), $isunknown(u_rx.div_rstb), $isunknown(u_tx.sb_ready),
                       $isunknown(u_tx.sb_ack), $isunknown(u_tx.tx_d), $isunknown(u_tx.twck)};
        if (unknown_now != '0) unknown_samples = unknown_samples + 1;
        unknown_ports = unknown_ports | unknown_now;
        #125;
      end
    end
  end

  // word clocks of training counted on the forwarded clock's source, which
  // runs on while the transmit die holds ck and so the word clock
  logic [34:0] busy_ck;

  always @(posedge ck_source or negedge rst_n)
    if (!rst_n) busy_ck <= '0;
    else if (train_busy) busy_ck <= busy_ck + 1;
  assign busy_words = busy_ck[34:3];

  always @(posedge refclk or negedge rst_n)
    if (!rst_n) busy_refclks <= '0;
    else if (train_busy) busy_refclks <= busy_refclks + 1;

  // the transmit die left on the link test's PRBS7 whatever the sideband asks
  always @(link_forced)
    if (link_forced) force u_tx.link = 1'b1;
    else release u_tx.link;

  // the acknowledge reaches the receive die ack_delay ps after the transmit die sends it
  initial sb_ack = 1'b0;
  always @(sb_ack_sent) sb_ack <= #(ack_delay) sb_ack_sent;

  arcplate_tx u_tx (
    .tck1(tck1),
    .trst_n(rst_n && tx_rst_n && (tx_release || !tx_late)),
    .twck(twck),
    .data_in(data_in),
    .tx_d(tx_d),
    .sb_req(sb_req),
    .sb_cmd(sb_cmd),
    .sb_data(sb_data),
    .sb_ack(sb_ack_sent),
    .sb_ready(sb_ready),
    .clock_hold(clock_hold)
  );

  arcplate_rx u_rx (
    .refclk(refclk),
    .rst_n(rst_n),
    .ck(ck),
    .ck1(ck1),
    .rx_q(rx_q),
    .div_rstb(div_rstb),
    .code(code),
    .rx_cal(rx_cal),
    .trim(trim),
    .clock_trim(clock_trim),
    .clock_cal(clock_cal),
    .clock_level(clock_level),
    .wck(wck),
    .data_out(data_out),
    .reg_addr(reg_addr),
    .reg_write(reg_write),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .train_busy(train_busy),
    .train_done(train_done),
    .train_pass(train_pass),
    .sb_req(sb_req),
    .sb_cmd(sb_cmd),
    .sb_data(sb_data),
    .sb_ack(sb_ack),
    .sb_ready(sb_ready)
  );

endmodule
