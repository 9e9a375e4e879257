// ==============================================================================
// meter_tb.sv  -  fbclk counts against ref_clk windows
// ==============================================================================

`timescale 1ns / 1fs

module meter_tb;

  import incleva_pkg::*;
  import check_pkg::*;

  localparam real RefPeriod = 12.8;

  real  fb_period = 2.740;
  logic ref_clk   = 1'b0;
  logic fbclk     = 1'b0;
  logic rst_n     = 1'b1;

  always #(RefPeriod / 2.0) ref_clk = !ref_clk;
  always #(fb_period / 2.0) fbclk   = !fbclk;

  // ----------------------------------------------------------------------------
  // Counter, synchroniser and meter as the top joins them
  // ----------------------------------------------------------------------------

  logic                       fb_rst_n;
  logic                       ref_rst_n;
  logic [CountWidth-1:0]      gray;
  logic                       start = 1'b0;
  logic [WindowWidth-1:0]     window = WindowSearch;
  logic                       done;
  logic signed [CountWidth:0] error;

  incleva_rst_sync u_fb_rst  (.clk_i(fbclk),   .rst_ni(rst_n), .rst_no(fb_rst_n));
  incleva_rst_sync u_ref_rst (.clk_i(ref_clk), .rst_ni(rst_n), .rst_no(ref_rst_n));

  incleva_gray_counter u_counter (.clk_i(fbclk), .rst_ni(fb_rst_n), .gray_o(gray));

  incleva_freq_meter u_meter (
    .clk_i     (ref_clk),
    .rst_ni    (ref_rst_n),
    .fb_gray_i (gray),
    .start_i   (start),
    .stop_i    (1'b0),
    .window_i  (window),
    .done_o    (done),
    .error_o   (error)
  );

  // ----------------------------------------------------------------------------
  // Gray code moves one bit an fbclk edge
  // ----------------------------------------------------------------------------

  int          gray_steps = 0;
  int          gray_jumps = 0;
  logic [CountWidth-1:0] gray_last = '0;

  // counted by hand, because $countones gives wrong results in Icarus 13
  always @(posedge fbclk) begin
    int changed;
    #0.1;
    if (gray !== gray_last) begin
      changed = 0;
      for (int i = 0; i < CountWidth; i++) changed += int'(gray[i] != gray_last[i]);
      gray_steps++;
      if (changed != 1) gray_jumps++;
    end
    gray_last = gray;
  end

  // ----------------------------------------------------------------------------
  // Windows
  // ----------------------------------------------------------------------------

  task automatic measure(input logic [WindowWidth-1:0] code, input real period, input int repeats);
    int   expected;
    int   count;
    int   worst;
    int   waited;
    fb_period = period;
    window    = code;
    worst     = 0;
    repeat (20) @(posedge ref_clk);
    for (int i = 0; i < repeats; i++) begin
      // back-to-back windows restart in the cycle that ends the last one
      @(negedge ref_clk) start = 1'b1;
      @(negedge ref_clk) start = 1'b0;
      waited = 0;
      while (!done && waited < 2000) begin
        @(negedge ref_clk);
        waited++;
      end
      count    = done ? int'(error) + (2 << code) : -1;
      expected = $rtoi(((1 << code) * RefPeriod / period) + 0.5);
      if ((count - expected > worst) || (expected - count > worst)) worst = (count > expected) ? count - expected : expected - count;
    end
    check($sformatf("%0d_cycles_%.0f_mhz", 1 << code, 1.0e3 / period), worst <= 1,
          $sformatf("expected %0d, worst miss %0d counts", expected, worst));
  endtask

  initial begin
    case_name = "meter";
    #1.0 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
    measure(WindowSearch, 2.740, 8);
    measure(WindowLock,   2.740, 3);
    measure(WindowSearch, 1.0e3 / 156.25, 8);
    measure(WindowLock,   1.0e3 / 156.2344, 3);
    measure(WindowWake,   1.0e3 / 100.0, 8);
    measure(WindowFll,    1.0e3 / 50.0, 4);
    check("gray_one_bit_a_step", (gray_jumps == 0) && (gray_steps >= 10000),
          $sformatf("%0d steps, %0d jumps", gray_steps, gray_jumps));
    finish_checks();
  end

endmodule
