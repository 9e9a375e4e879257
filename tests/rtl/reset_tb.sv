// ==============================================================================
// reset_tb.sv  -  unknown output bits after reset, every clock running
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam real RefPeriod   = 12.8;     // 78.125 MHz
  localparam real FbPeriod    = 2.740;    // 365 MHz, band 15 at ff_cold
  localparam real RclkPeriod  = 6.4;      // 156.25 MHz
  localparam int  HoldCycles  = 20;
  localparam int  CheckCycles = 400;      // takes in the first band-search count

  logic ref_clk = 1'b0;
  logic fbclk   = 1'b0;
  logic rclk    = 1'b0;
  logic rst_n   = 1'b1;

  always #(RefPeriod / 2.0)  ref_clk = !ref_clk;
  always #(FbPeriod / 2.0)   fbclk   = !fbclk;
  always #(RclkPeriod / 2.0) rclk    = !rclk;

  // ----------------------------------------------------------------------------
  // Inputs
  // ----------------------------------------------------------------------------

  logic [7:0]  rdata   = 8'd0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic [5:0]  paddr   = 6'd0;
  int unsigned seed    = 32'd20261;

  always @(negedge rclk) rdata <= 8'($urandom(seed));

  // ----------------------------------------------------------------------------
  // Device
  // ----------------------------------------------------------------------------

  logic [3:0]  band;
  logic        half;
  logic        en;
  logic        cp_en;
  logic        sel;
  logic        fll_up;
  logic        fll_dn;
  logic        park;
  logic [15:0] rx_word;
  logic        rx_word_clk;
  logic        rx_valid;
  logic        lock;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  incleva_logic dut (
    .ref_clk_i     (ref_clk),
    .rst_ni        (rst_n),
    .fbclk_i       (fbclk),
    .rclk_i        (rclk),
    .rdata_i       (rdata),
    .vlow_i        (1'b0),
    .vhigh_i       (1'b0),
    .band_o        (band),
    .half_o        (half),
    .en_o          (en),
    .cp_en_o       (cp_en),
    .sel_o         (sel),
    .fll_up_o      (fll_up),
    .fll_dn_o      (fll_dn),
    .park_o        (park),
    .rx_word_o     (rx_word),
    .rx_word_clk_o (rx_word_clk),
    .rx_valid_o    (rx_valid),
    .lock_o        (lock),
    .psel_i        (psel),
    .penable_i     (penable),
    .pwrite_i      (1'b0),
    .paddr_i       (paddr),
    .pwdata_i      (32'd0),
    .prdata_o      (prdata),
    .pready_o      (pready),
    .pslverr_o     (pslverr)
  );

  // ----------------------------------------------------------------------------
  // Every output bit, sampled on every clock's edges
  // ----------------------------------------------------------------------------

  localparam int Bits = 64;

  logic [Bits-1:0] outputs;
  int unsigned     known [Bits];
  int unsigned     samples  = 0;
  logic            checking = 1'b0;

  assign outputs = {band, half, en, cp_en, sel, fll_up, fll_dn, park, rx_word, rx_word_clk,
                    rx_valid, lock, prdata, pready, pslverr};

  initial begin
    for (int i = 0; i < Bits; i++) known[i] = 0;
  end

  task automatic sample;
    samples++;
    for (int i = 0; i < Bits; i++) begin
      if ((outputs[i] === 1'b0) || (outputs[i] === 1'b1)) known[i]++;
    end
  endtask

  always @(posedge ref_clk or negedge ref_clk) if (checking) sample();
  always @(posedge fbclk or negedge fbclk)     if (checking) sample();
  always @(posedge rclk or negedge rclk)       if (checking) sample();

  // ----------------------------------------------------------------------------
  // Reset, release, then read every register in turn
  // ----------------------------------------------------------------------------

  // +unknown_output forces lock to x, to show that the count sees it
  initial begin
    int          cycles;
    int unsigned unknown;
    int unsigned checked;

    if (!$value$plusargs("check_cycles=%d", cycles)) cycles = CheckCycles;
    if ($test$plusargs("unknown_output")) force lock = 1'bx;

    #1.0 rst_n = 1'b0;
    repeat (HoldCycles) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
    checking = 1'b1;

    for (int cycle = 0; cycle < cycles; cycle += 3) begin
      @(posedge ref_clk);
      psel  <= 1'b1;
      paddr <= 6'((cycle / 3) % 8 * 4);
      @(posedge ref_clk);
      penable <= 1'b1;
      @(posedge ref_clk);
      psel    <= 1'b0;
      penable <= 1'b0;
    end
    checking = 1'b0;

    // a bit is checked when every sample saw it at 0 or 1
    unknown = 0;
    checked = 0;
    for (int i = 0; i < Bits; i++) begin
      if (known[i] != samples) unknown++;
      else if (samples != 0) checked++;
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknown_bits = %0d", unknown);
    $display("reset_checked_bits = %0d", checked);
    $finish;
  end

endmodule
