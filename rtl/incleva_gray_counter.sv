// ==============================================================================
// incleva_gray_counter.sv  -  free-running fbclk counter, Gray coded
// ==============================================================================

module incleva_gray_counter
  import incleva_pkg::*;
(
  input  logic                  clk_i,
  input  logic                  rst_ni,
  output logic [CountWidth-1:0] gray_o
);

  // ----------------------------------------------------------------------------
  // Binary count in three short pieces
  // ----------------------------------------------------------------------------

  // fbclk reaches about 365 MHz, so each carry into the next piece is decoded
  // one cycle early and registered. No adder is longer than five bits.

  logic [3:0] low_q;
  logic [4:0] mid_q;
  logic [4:0] high_q;
  logic       low_full_q;
  logic       mid_full_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      low_q      <= 4'd0;
      mid_q      <= 5'd0;
      high_q     <= 5'd0;
      low_full_q <= 1'b0;
      mid_full_q <= 1'b0;
    end else begin
      low_q      <= low_q + 4'd1;
      mid_q      <= mid_q + {4'd0, low_full_q};
      high_q     <= high_q + {4'd0, mid_full_q};
      low_full_q <= (low_q == 4'd14);
      mid_full_q <= (low_q == 4'd14) && (mid_q == 5'd31);
    end
  end

  // ----------------------------------------------------------------------------
  // Gray register
  // ----------------------------------------------------------------------------

  logic [CountWidth-1:0] binary;
  logic [CountWidth-1:0] gray_q;

  assign binary = {high_q, mid_q, low_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gray_q <= '0;
    end else begin
      gray_q <= binary ^ (binary >> 1);
    end
  end

  assign gray_o = gray_q;

endmodule
