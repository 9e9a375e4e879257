// ==============================================================================
// incleva_gearbox.sv  -  8-to-16 word builder and word valid
// ==============================================================================

module incleva_gearbox (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        lock_i,
  input  logic        quiet_i,
  input  logic [7:0]  rdata_i,
  output logic [15:0] word_o,
  output logic        word_clk_o,
  output logic        valid_o
);

  // ----------------------------------------------------------------------------
  // Word and word clock
  // ----------------------------------------------------------------------------

  // The word changes on the rclk edge that takes word_clk_o low, so it is
  // steady for a whole rclk period either side of word_clk_o's rising edge.

  logic        word_clk_q;
  logic [7:0]  first_q;
  logic [15:0] word_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_clk_q <= 1'b0;
      first_q    <= 8'd0;
      word_q     <= 16'd0;
    end else begin
      word_clk_q <= !word_clk_q;
      if (word_clk_q) begin
        word_q <= {rdata_i, first_q};
      end else begin
        first_q <= rdata_i;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Valid
  // ----------------------------------------------------------------------------

  // lock_i is a ref_clk register. Its fall clears valid at once, whether or
  // not rclk is running, and its rise reaches valid through two rclk flops.
  // A stopped reference clears valid too and holds it low until lock has
  // fallen, because lock_i itself is frozen while ref_clk is stopped.

  logic locked;
  logic valid_q;
  logic blocked_q;

  incleva_rst_sync u_lock_sync (
    .clk_i  (clk_i),
    .rst_ni (lock_i),
    .rst_no (locked)
  );

  always_ff @(posedge clk_i or negedge lock_i) begin
    if (!lock_i) begin
      valid_q   <= 1'b0;
      blocked_q <= 1'b0;
    end else begin
      if (quiet_i) begin
        blocked_q <= 1'b1;
      end
      if (quiet_i || blocked_q) begin
        valid_q <= 1'b0;
      end else if (word_clk_q) begin
        valid_q <= locked;
      end
    end
  end

  assign word_o     = word_q;
  assign word_clk_o = word_clk_q;
  assign valid_o    = valid_q;

endmodule
