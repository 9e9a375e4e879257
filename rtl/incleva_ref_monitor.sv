// ==============================================================================
// incleva_ref_monitor.sv  -  reference activity seen from rclk
// ==============================================================================

module incleva_ref_monitor
  import incleva_pkg::*;
(
  input  logic ref_clk_i,
  input  logic ref_rst_ni,
  input  logic rclk_i,
  input  logic r_rst_ni,
  output logic quiet_o,
  output logic lost_o
);

  // ----------------------------------------------------------------------------
  // ref_clk domain: toggle every other cycle
  // ----------------------------------------------------------------------------

  logic [1:0] divider_q;

  always_ff @(posedge ref_clk_i or negedge ref_rst_ni) begin
    if (!ref_rst_ni) begin
      divider_q <= 2'd0;
    end else begin
      divider_q <= divider_q + 2'd1;
    end
  end

  // ----------------------------------------------------------------------------
  // rclk domain: cycles since the toggle last moved
  // ----------------------------------------------------------------------------

  logic                  toggle_sync;
  logic                  toggle_seen_q;
  logic [QuietWidth-1:0] still_q;
  logic                  quiet_q;
  logic                  event_q;

  incleva_sync u_toggle_sync (
    .clk_i  (rclk_i),
    .rst_ni (r_rst_ni),
    .d_i    (divider_q[1]),
    .q_o    (toggle_sync)
  );

  always_ff @(posedge rclk_i or negedge r_rst_ni) begin
    if (!r_rst_ni) begin
      toggle_seen_q <= 1'b0;
      still_q       <= '0;
      quiet_q       <= 1'b0;
      event_q       <= 1'b0;
    end else begin
      toggle_seen_q <= toggle_sync;
      if (toggle_sync != toggle_seen_q) begin
        still_q <= '0;
        quiet_q <= 1'b0;
      end else if (still_q != RefQuietCycles) begin
        still_q <= still_q + QuietWidth'(1);
      end else if (!quiet_q) begin
        // one toggle per stop, so the ref_clk side sees it however long the stop
        quiet_q <= 1'b1;
        event_q <= !event_q;
      end
    end
  end

  assign quiet_o = quiet_q;

  // ----------------------------------------------------------------------------
  // Back in ref_clk: a pulse for each stop, once the reference runs again
  // ----------------------------------------------------------------------------

  logic event_sync;
  logic event_seen_q;

  incleva_sync u_event_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (ref_rst_ni),
    .d_i    (event_q),
    .q_o    (event_sync)
  );

  always_ff @(posedge ref_clk_i or negedge ref_rst_ni) begin
    if (!ref_rst_ni) begin
      event_seen_q <= 1'b0;
    end else begin
      event_seen_q <= event_sync;
    end
  end

  assign lost_o = (event_sync != event_seen_q);

endmodule
