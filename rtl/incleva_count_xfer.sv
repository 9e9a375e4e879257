// ==============================================================================
// incleva_count_xfer.sv  -  error counts from rclk into ref_clk
// ==============================================================================

module incleva_count_xfer (
  input  logic       src_clk_i,
  input  logic       src_rst_ni,
  input  logic [3:0] src_count_i,
  input  logic       dst_clk_i,
  input  logic       dst_rst_ni,
  output logic       dst_valid_o,
  output logic [7:0] dst_count_o
);

  // ----------------------------------------------------------------------------
  // rclk side: accumulate, then hand over under a toggle handshake
  // ----------------------------------------------------------------------------

  // hold_q is read in ref_clk only after req_q has passed two flops there, and
  // it is not written again until the ack has come back.

  logic       req_q;
  logic       ack_q;
  logic       ack_src;
  logic [7:0] total_q;
  logic [7:0] hold_q;
  logic [8:0] sum;

  assign sum = {1'b0, total_q} + {5'd0, src_count_i};

  incleva_sync u_ack_sync (
    .clk_i  (src_clk_i),
    .rst_ni (src_rst_ni),
    .d_i    (ack_q),
    .q_o    (ack_src)
  );

  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      req_q   <= 1'b0;
      total_q <= 8'd0;
      hold_q  <= 8'd0;
    end else if ((req_q == ack_src) && (total_q != 8'd0)) begin
      req_q   <= !req_q;
      hold_q  <= total_q;
      total_q <= {4'd0, src_count_i};
    end else begin
      total_q <= sum[8] ? 8'hFF : sum[7:0];
    end
  end

  // ----------------------------------------------------------------------------
  // ref_clk side
  // ----------------------------------------------------------------------------

  logic req_dst;

  incleva_sync u_req_sync (
    .clk_i  (dst_clk_i),
    .rst_ni (dst_rst_ni),
    .d_i    (req_q),
    .q_o    (req_dst)
  );

  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      ack_q <= 1'b0;
    end else begin
      ack_q <= req_dst;
    end
  end

  assign dst_valid_o = (req_dst != ack_q);
  assign dst_count_o = hold_q;

endmodule
