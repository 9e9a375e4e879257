// ==============================================================================
// incleva_freq_meter.sv  -  fbclk count over ref_clk windows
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
  output logic signed [CountWidth:0]   error_o,
  output logic [CountWidth:0]          magnitude_o
);

  // ----------------------------------------------------------------------------
  // Sampled count
  // ----------------------------------------------------------------------------

  logic [CountWidth-1:0] gray_sync;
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

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sample_q <= '0;
    end else begin
      sample_q <= gray_to_binary(gray_sync);
    end
  end

  // ----------------------------------------------------------------------------
  // Windows, back to back until stopped or restarted
  // ----------------------------------------------------------------------------

  // Each window ends on the sample that starts the next, so a step that wants
  // a longer count can add consecutive windows without losing an fbclk edge.

  logic                   busy_q;
  logic [9:0]             timer_q;
  logic [WindowWidth-1:0] window_q;
  logic [CountWidth-1:0]  origin_q;
  logic                   ending;

  assign ending = busy_q && (timer_q == 10'd0);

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
      timer_q  <= window_length(window_i);
      window_q <= window_i;
      origin_q <= sample_q;
    end else if (ending) begin
      timer_q  <= window_length(window_q);
      origin_q <= sample_q;
    end else if (busy_q) begin
      timer_q  <= timer_q - 10'd1;
    end
  end

  // ----------------------------------------------------------------------------
  // Count, then its error against two counts a cycle
  // ----------------------------------------------------------------------------

  // A start or a stop drops a result still in the pipeline, so no step sees
  // the count of a window that another step began.

  logic                       ended_q;
  logic                       done_q;
  logic [CountWidth-1:0]      count_q;
  logic [WindowWidth-1:0]     counted_q;
  logic signed [CountWidth:0] error_q;
  logic [CountWidth:0]        magnitude_q;
  logic [CountWidth:0]        target;
  logic [CountWidth:0]        above;
  logic [CountWidth:0]        below;

  assign target = 15'd2 << counted_q;
  assign above  = {1'b0, count_q} - target;
  assign below  = target - {1'b0, count_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ended_q     <= 1'b0;
      done_q      <= 1'b0;
      count_q     <= '0;
      counted_q   <= WindowSearch;
      error_q     <= '0;
      magnitude_q <= '0;
    end else begin
      ended_q <= ending && !start_i && !stop_i;
      done_q  <= ended_q && !start_i && !stop_i;
      if (ending) begin
        count_q   <= sample_q - origin_q;
        counted_q <= window_q;
      end
      if (ended_q) begin
        error_q     <= $signed(above);
        magnitude_q <= above[CountWidth] ? below : above;
      end
    end
  end

  assign done_o      = done_q;
  assign error_o     = error_q;
  assign magnitude_o = magnitude_q;

endmodule
