// ==============================================================================
// incleva_lock_monitor.sv  -  frequency and vctrl window checks for lock
// ==============================================================================

module incleva_lock_monitor
  import incleva_pkg::*;
(
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       run_i,
  input  logic                       outside_i,
  input  logic                       meter_done_i,
  input  logic [CountWidth:0]        meter_magnitude_i,
  output logic                       meter_start_o,
  output logic                       pass_o,
  output logic                       fail_o,
  output logic                       outside_long_o
);

  // ----------------------------------------------------------------------------
  // vctrl outside the window
  // ----------------------------------------------------------------------------

  logic [TimerWidth-1:0] outside_count_q;
  logic                  outside_seen_q;

  assign outside_long_o = (outside_count_q == OutsideCycles);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      outside_count_q <= '0;
    end else if (!outside_i || !run_i) begin
      outside_count_q <= '0;
    end else if (!outside_long_o) begin
      outside_count_q <= outside_count_q + TimerWidth'(1);
    end
  end

  // ----------------------------------------------------------------------------
  // Back-to-back 1024-cycle counts, started once
  // ----------------------------------------------------------------------------

  logic running_q;
  logic count_good;

  assign count_good    = (meter_magnitude_i <= (CountWidth + 1)'(LockTolerance));
  assign meter_start_o = run_i && !running_q;
  // vctrl is judged only through the 64-cycle count, never the sample at the
  // window's end, because pattern ripple crosses vwin's thresholds
  assign pass_o        = running_q && meter_done_i && count_good && !outside_seen_q && !outside_long_o;
  assign fail_o        = running_q && meter_done_i && !pass_o;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      running_q      <= 1'b0;
      outside_seen_q <= 1'b0;
    end else begin
      running_q <= run_i;
      if (meter_start_o || meter_done_i) begin
        outside_seen_q <= 1'b0;
      end else if (outside_long_o) begin
        outside_seen_q <= 1'b1;
      end
    end
  end

endmodule
