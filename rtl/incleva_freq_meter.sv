// ==============================================================================
// incleva_freq_meter.sv  -  fbclk count over a ref_clk window
// ==============================================================================

module incleva_freq_meter
  import incleva_pkg::*;
(
  input  logic                         clk_i,
  input  logic                         rst_ni,
  input  logic [CountWidth-1:0]        fb_gray_i,
  input  logic                         start_i,
  input  logic                         stop_i,
  input  logic [WindowWidth-1:0]       window_i,
  output logic                         done_o,
  output logic signed [CountWidth:0]   error_o
);

  // ----------------------------------------------------------------------------
  // Sampled count
  // ----------------------------------------------------------------------------

  logic [CountWidth-1:0] gray_sync;
  logic [CountWidth-1:0] binary;
  logic [CountWidth-1:0] sample_q;

  // fbclk_i's domain holds only the Gray counter, so this is its one crossing
  incleva_sync #(
    .Width (CountWidth)
  ) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (fb_gray_i),
    .q_o    (gray_sync)
  );

  assign binary = gray_to_binary(gray_sync);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sample_q <= '0;
    end else begin
      sample_q <= binary;
    end
  end

  // ----------------------------------------------------------------------------
  // Window
  // ----------------------------------------------------------------------------

  // A start in the cycle that ends a window takes the same sample as its
  // origin, so back-to-back windows lose no fbclk edge.

  logic                   busy_q;
  logic [9:0]             timer_q;
  logic [WindowWidth-1:0] window_q;
  logic [CountWidth-1:0]  origin_q;
  logic [9:0]             length;

  assign length = 10'((11'd1 << window_i) - 11'd1);
  assign done_o = busy_q && (timer_q == 10'd0);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q   <= 1'b0;
      timer_q  <= 10'd0;
      window_q <= WindowSearch;
      origin_q <= '0;
    end else if (stop_i) begin
      busy_q   <= 1'b0;
    end else if (start_i) begin
      busy_q   <= 1'b1;
      timer_q  <= length;
      window_q <= window_i;
      origin_q <= sample_q;
    end else if (done_o) begin
      busy_q   <= 1'b0;
    end else if (busy_q) begin
      timer_q  <= timer_q - 10'd1;
    end
  end

  // ----------------------------------------------------------------------------
  // Count against its target of two counts a cycle
  // ----------------------------------------------------------------------------

  logic [CountWidth-1:0] count;
  logic [CountWidth:0]   target;

  assign count   = sample_q - origin_q;
  assign target  = (15'd2 << window_q);
  assign error_o = $signed({1'b0, count}) - $signed(target);

endmodule
