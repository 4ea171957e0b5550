module clock_monitor (
  input  logic       wck,
  input  logic       wck_rst_n,
  input  logic       refclk,
  input  logic       ref_rst_n,
  output logic       present,
  output logic       window_end,
  output logic [6:0] count
);

  localparam int WINDOW = 64;
  // a toggle every 4 word clocks gives 16 edges a window
  localparam int PRESENT_EDGES = 12;

  logic [1:0] divider;
  logic toggle;

  always_ff @(posedge wck or negedge wck_rst_n)
    if (!wck_rst_n) begin
      divider <= '0;
      toggle <= 1'b0;
    end else begin
      divider <= divider + 2'd1;
      if (divider == 2'd3) toggle <= ~toggle;
    end

  logic toggle_sync, toggle_last, edge_seen;
  logic [5:0] window;
  logic [6:0] edges, edges_next;

  synchronizer u_sync (
    .clk(refclk),
    .rst_n(ref_rst_n),
    .d(toggle),
    .q(toggle_sync)
  );

  assign edge_seen = toggle_sync ^ toggle_last;
  assign edges_next = edges + {6'd0, edge_seen};
  assign window_end = window == 6'(WINDOW - 1);

  always_ff @(posedge refclk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      toggle_last <= 1'b0;
      window <= '0;
      edges <= '0;
      count <= '0;
      present <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      window <= window + 6'd1;
      if (window_end) begin
        edges <= '0;
        count <= edges_next;
        present <= edges_next >= 7'(PRESENT_EDGES);
      end else begin
        edges <= edges_next;
      end
    end

endmodule
