// ==============================================================================
// fll_tb.sv  -  FLL bursts and time-out against set counts
// ==============================================================================

`timescale 1ns / 1fs

module fll_tb;

  import incleva_pkg::*;
  import check_pkg::*;

  localparam real RefPeriod = 12.8;
  localparam int  Window    = 1 << WindowFll;
  localparam int  Limit     = FllTimeout - 1;   // elapsed cycles that raise the time-out

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic run   = 1'b0;

  logic                       meter_start;
  logic                       meter_done = 1'b0;
  logic signed [CountWidth:0] meter_error = '0;
  logic [CountWidth:0]        meter_magnitude = '0;
  logic                       up;
  logic                       dn;
  logic                       done;
  logic                       timeout;

  always #(RefPeriod / 2.0) clk = !clk;

  incleva_fll dut (
    .clk_i             (clk),
    .rst_ni            (rst_n),
    .run_i             (run),
    .single_i          (1'b0),
    .nominal_i         (1'b0),
    .meter_done_i      (meter_done),
    .meter_error_i     (meter_error),
    .meter_magnitude_i (meter_magnitude),
    .meter_start_o     (meter_start),
    .up_o              (up),
    .dn_o              (dn),
    .done_o            (done),
    .timeout_o         (timeout)
  );

  // ----------------------------------------------------------------------------
  // Meter stand-in
  // ----------------------------------------------------------------------------

  // Windows run back to back from each start, and a result is posted two
  // cycles after its window ends, as incleva_freq_meter does. planned() gives
  // each result's count for the case.

  int    cycle     = 0;
  int    results   = 0;
  int    unplanned = 0;
  int    judged    = -1;
  logic  busy      = 1'b0;
  int    left      = 0;
  logic  ended     = 1'b0;

  function automatic int planned(input int index, input int elapsed, input logic second);
    int value;
    value = 0;
    if (case_name == "quantised_step") begin
      // a burst sized for four units, then a count that reads no change
      if      (index < 2) value = -2;
      else if (index < 4) value = 0;
      else                unplanned++;
    end else if (case_name == "resolved_step") begin
      // a burst sized for sixteen units that moved the count by two
      if      (index == 0) value = -8;
      else if (index == 1) value = -7;
      else if (index < 4)  value = 0;
      else                 unplanned++;
    end else if (second) begin
      value = (case_name == "last_count_passes") ? 0 : 3;
    end else if ((elapsed >= Limit - Window + 40) && (elapsed < Limit - 40)) begin
      // within one count, so the second half of the count spans the time-out
      value = 1;
    end else begin
      value = 3;
    end
    return value;
  endfunction

  always @(posedge clk) begin
    int value;
    cycle <= run ? cycle + 1 : 0;
    ended      <= busy && (left == 0) && !meter_start;
    meter_done <= ended && !meter_start;
    if (ended && !meter_start) begin
      value           = planned(results, dut.elapsed_q, dut.state_q == dut.FllMeasureSecond);
      if (dut.state_q == dut.FllMeasureSecond) judged = cycle + 2;
      meter_error     <= (CountWidth + 1)'(value);
      meter_magnitude <= (CountWidth + 1)'((value < 0) ? -value : value);
      results         <= results + 1;
    end
    if (meter_start) begin
      busy <= 1'b1;
      left <= Window - 1;
    end else if (busy && (left == 0)) begin
      left <= Window - 1;
    end else if (busy) begin
      left <= left - 1;
    end
  end

  // ----------------------------------------------------------------------------
  // Bursts, each a signed count of pulse cycles
  // ----------------------------------------------------------------------------

  int bursts[$];
  int pulses        = 0;
  int done_cycle    = -1;
  int timeout_cycle = -1;
  int judged_late   = 0;

  always @(posedge clk) begin
    if (up || dn) begin
      pulses <= pulses + (up ? 1 : -1);
    end else if (pulses != 0) begin
      bursts.push_back(pulses);
      pulses <= 0;
    end
    if (done && (done_cycle < 0)) done_cycle = cycle;
    if (timeout && (timeout_cycle < 0)) timeout_cycle = cycle;
    if ((dut.state_q == dut.FllMeasureSecond) && (dut.elapsed_q >= Limit)) judged_late = 1;
  end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  function automatic int burst_at(input int index);
    return (index < bursts.size()) ? bursts[index] : 0;
  endfunction

  task automatic start_fll;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) run = 1'b1;
    while ((done_cycle < 0) && (timeout_cycle < 0) && (cycle < 4 * FllTimeout)) @(posedge clk);
    repeat (8) @(posedge clk);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  task automatic case_quantised_step;
    start_fll();
    check("first_burst", burst_at(0) == 12, $sformatf("%0d pulses for -4 units at 3 a unit", burst_at(0)));
    check("gain_kept", burst_at(1) == 12, $sformatf("%0d pulses after a count that read no change", burst_at(1)));
    check("done", (done_cycle > 0) && (timeout_cycle < 0), $sformatf("done at %0d, time-out at %0d", done_cycle, timeout_cycle));
  endtask

  task automatic case_resolved_step;
    start_fll();
    check("first_burst", burst_at(0) == 48, $sformatf("%0d pulses for -16 units", burst_at(0)));
    check("gain_doubled", burst_at(1) == 84, $sformatf("%0d pulses for -14 units after a change of 2", burst_at(1)));
    check("done", (done_cycle > 0) && (timeout_cycle < 0), $sformatf("done at %0d, time-out at %0d", done_cycle, timeout_cycle));
  endtask

  task automatic case_last_count(input logic passes);
    start_fll();
    check("count_spans_time_out", judged_late == 1, "the 512-cycle count was still running at the time-out");
    if (passes) begin
      check("done", done_cycle > Limit, $sformatf("done at cycle %0d, time-out due at %0d", done_cycle, Limit));
      check("no_time_out", timeout_cycle < 0, $sformatf("time-out at %0d", timeout_cycle));
    end else begin
      check("no_done", done_cycle < 0, $sformatf("done at %0d", done_cycle));
      check("time_out_after_count", (judged > Limit) && (timeout_cycle >= judged) && (timeout_cycle <= judged + 8),
            $sformatf("time-out at cycle %0d, count judged at %0d, due at %0d", timeout_cycle, judged, Limit));
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("error: no +case= given");
      $finish_and_return(2);
    end
    if      (case_name == "quantised_step")    case_quantised_step();
    else if (case_name == "resolved_step")     case_resolved_step();
    else if (case_name == "last_count_passes") case_last_count(1'b1);
    else if (case_name == "last_count_fails")  case_last_count(1'b0);
    else begin
      $display("error: unknown case %s", case_name);
      $finish_and_return(2);
    end
    check("counts_as_planned", unplanned == 0, $sformatf("%0d counts beyond the plan, %0d in all", unplanned, results));
    finish_checks();
  end

endmodule
