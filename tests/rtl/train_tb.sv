// ==============================================================================
// train_tb.sv  -  directed training cases on a behavioural ring
// ==============================================================================

`timescale 1ns / 1fs

module train_tb;

  import incleva_pkg::*;
  import check_pkg::*;

  // ----------------------------------------------------------------------------
  // Stand-in lane, testbench only
  // ----------------------------------------------------------------------------

  localparam real RefPeriod  = 12.8;       // ns
  localparam real DataRate   = 625.0e6;    // VCO frequency for 1.25 Gb/s
  localparam real BandBase   = 400.0e6;    // band 0 at 0.85 V
  localparam real BandRatio  = 1.06;       // equal steps in percent
  localparam real ParkVolts  = 0.85;
  localparam real PulseVolts = 2.048e-3;   // 16 uA for 12.8 ns on 100 pF
  localparam real VwinLow    = 0.62;
  localparam real VwinHigh   = 1.08;
  localparam real Hysteresis = 0.01;
  localparam real PumpLow    = 0.5;
  localparam real PumpHigh   = 1.2;
  localparam real PullShare  = 0.1;        // detector stand-in, a fraction a cycle

  real gain_per_volt = 0.20;               // relative frequency change a volt
  real scale         = 1.0;                // moves every band, as temperature does
  real gap           = 0.0;                // bands 0 to 7 down and 8 to 15 up by this share
  real ppm           = 0.0;                // data rate offset
  real droop         = -10.0;              // V/s with the pump off
  real vctrl         = ParkVolts;
  real vco_hz;

  logic ref_clk = 1'b0;
  logic ref_run = 1'b1;
  logic fbclk   = 1'b0;
  logic rclk    = 1'b0;
  logic rst_n   = 1'b1;
  logic vlow    = 1'b0;
  logic vhigh   = 1'b0;
  logic [7:0] rdata = 8'd0;

  logic                 psel    = 1'b0;
  logic                 penable = 1'b0;
  logic                 pwrite  = 1'b0;
  logic [AddrWidth-1:0] paddr   = '0;
  logic [31:0]          pwdata  = 32'd0;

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
    .vlow_i        (vlow),
    .vhigh_i       (vhigh),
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
    .pwrite_i      (pwrite),
    .paddr_i       (paddr),
    .pwdata_i      (pwdata),
    .prdata_o      (prdata),
    .pready_o      (pready),
    .pslverr_o     (pslverr)
  );

  always #(RefPeriod / 2.0) ref_clk = ref_run && !ref_clk;

  function automatic real band_hz(input logic [3:0] code);
    band_hz = BandBase * (BandRatio ** code) * scale * (code[3] ? 1.0 + gap : 1.0 - gap);
  endfunction

  function automatic real ring_hz(input logic [3:0] code, input real volts);
    ring_hz = band_hz(code) * (1.0 + gain_per_volt * (volts - ParkVolts));
  endfunction

  // fbclk is VCO/4; rclk is VCO/4 at full rate and VCO/8 at half
  always begin
    if (en) begin
      vco_hz = ring_hz(band, vctrl);
      #(2.0e9 / vco_hz) fbclk = !fbclk;
      if (!half || fbclk) begin
        rclk = half ? !rclk : fbclk;
      end
    end else begin
      fbclk = 1'b0;
      rclk  = 1'b0;
      @(posedge en);
    end
  end

  // loop filter: park, FLL legs, detector pull-in, leakage
  real target_volts;

  always @(posedge ref_clk) begin
    target_volts = ParkVolts + ((DataRate * (1.0 + ppm * 1.0e-6)) / band_hz(band) - 1.0) / gain_per_volt;
    if (park) begin
      vctrl = ParkVolts;
    end else if (en && cp_en && sel) begin
      if (fll_up) vctrl = vctrl + PulseVolts;
      if (fll_dn) vctrl = vctrl - PulseVolts;
    end else if (en && cp_en) begin
      vctrl = vctrl + (target_volts - vctrl) * PullShare;
    end else begin
      vctrl = vctrl + droop * RefPeriod * 1.0e-9;
    end
    if (vctrl > PumpHigh) vctrl = PumpHigh;
    if (vctrl < PumpLow)  vctrl = PumpLow;
  end

  // window monitor with hysteresis, off with the tails
  always @(posedge ref_clk) begin
    if (!en) begin
      vlow  <= 1'b0;
      vhigh <= 1'b0;
    end else begin
      if (vctrl < VwinLow) vlow <= 1'b1;
      else if (vctrl > VwinLow + Hysteresis) vlow <= 1'b0;
      if (vctrl > VwinHigh) vhigh <= 1'b1;
      else if (vctrl < VwinHigh - Hysteresis) vhigh <= 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Received bits, changing half an rclk period from its rise
  // ----------------------------------------------------------------------------

  logic [30:0] lfsr = 31'h7FFF_FFFF;
  logic        long_pattern = 1'b0;
  int          flips = 0;

  always @(negedge rclk) begin
    logic [7:0] beat;
    logic       bit_value;
    for (int i = 0; i < 8; i++) begin
      bit_value = long_pattern ? (lfsr[30] ^ lfsr[27]) : (lfsr[6] ^ lfsr[5]);
      lfsr      = {lfsr[29:0], bit_value};
      beat[i]   = bit_value;
    end
    if (flips > 0) begin
      beat[3] = !beat[3];
      flips   = flips - 1;
    end
    rdata <= beat;
  end

  // ----------------------------------------------------------------------------
  // Invariants, counted over the whole case
  // ----------------------------------------------------------------------------

  int valid_without_lock = 0;
  int both_legs          = 0;
  int legs_off_fll       = 0;
  int half_while_en      = 0;
  int en_before_pump     = 0;
  int en_before_valid    = 0;
  int en_rises           = 0;
  int legs_active        = 0;

  always @(rx_valid or lock) begin
    #0.001;
    if (rx_valid && !lock) valid_without_lock++;
  end

  always @(posedge ref_clk) begin
    if (fll_up && fll_dn) both_legs++;
    if ((fll_up || fll_dn) && !(sel && cp_en && en)) legs_off_fll++;
    if (fll_up || fll_dn) legs_active++;
  end

  always @(half) begin
    if (en && rst_n) half_while_en++;
  end

  always @(negedge en) begin
    if (cp_en) en_before_pump++;
    if (rx_valid) en_before_valid++;
  end

  always @(posedge en) en_rises++;

  // ----------------------------------------------------------------------------
  // Trace of counts and states, with +trace
  // ----------------------------------------------------------------------------

  logic trace = 1'b0;

  always @(posedge ref_clk) begin
    if (trace && dut.meter_done) begin
      $display("trace %9.3f us  window %0d  error %0d  band %0d  vctrl %.4f",
               $realtime / 1000.0, 1 << dut.u_meter.window_q, dut.meter_error, band, vctrl);
    end
    if (trace && rst_n && (dut.u_sequencer.state_d != dut.u_sequencer.state_q)) begin
      $display("trace %9.3f us  state %s -> %s", $realtime / 1000.0,
               dut.u_sequencer.state_q.name(), dut.u_sequencer.state_d.name());
    end
    if (trace && dut.u_fll.up_o !== dut.u_fll.dn_o && dut.u_fll.remaining_q == dut.u_fll.burst_q) begin
      $display("trace %9.3f us  burst %0d %s  gain %.2f", $realtime / 1000.0, dut.u_fll.burst_q,
               dut.u_fll.up_q ? "up" : "down", dut.u_fll.gain_q / 16.0);
    end
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  // CTRL words, with the band field at its reset value of 8 unless overridden
  localparam logic [31:0] WordRun             = (8 << CtrlBandValue) | (1 << CtrlEnable);
  localparam logic [31:0] WordIdle            = WordRun | (1 << CtrlIdle);
  localparam logic [31:0] WordHalf            = WordRun | (1 << CtrlHalf);
  localparam logic [31:0] WordHalfIdle        = WordHalf | (1 << CtrlIdle);
  localparam logic [31:0] WordPrbs31          = WordRun | (1 << CtrlPrbs31);
  localparam logic [31:0] WordRestart         = WordRun | (1 << CtrlRestart);
  localparam logic [31:0] WordOverride        = (7 << CtrlBandValue) | (1 << CtrlBandOverride);
  localparam logic [31:0] WordOverrideRestart = WordOverride | (1 << CtrlRestart) | (1 << CtrlEnable);

  // STATUS bits 5 to 0 as the cases expect them
  localparam logic [5:0] ExpectLocked   = 6'((1 << StatusPrbsSync) | (1 << StatusCalDone) | (1 << StatusLock));
  localparam logic [5:0] ExpectRelocked = ExpectLocked | 6'(1 << StatusLostLock);
  localparam logic [5:0] ExpectNoBand   = 6'((1 << StatusFllTimeout) | (1 << StatusNoBand));

  task automatic apb_write(input logic [AddrWidth-1:0] address, input logic [31:0] data);
    @(posedge ref_clk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [AddrWidth-1:0] address, output logic [31:0] data);
    @(posedge ref_clk);
    psel   <= 1'b1;
    pwrite <= 1'b0;
    paddr  <= address;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    data = prdata;
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // cycles waited, or -1 if lock did not come within the limit
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!lock) cycles = -1;
  endtask

  task automatic wait_unlock(input int limit, output int cycles);
    cycles = 0;
    while (lock && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (lock) cycles = -1;
  endtask

  function automatic real micro(input int cycles);
    micro = cycles * RefPeriod * 1.0e-3;
  endfunction

  task automatic reset_and_lock(input int limit, output int cycles);
    rst_n = 1'b0;
    wait_cycles(8);
    @(negedge ref_clk) rst_n = 1'b1;
    wait_lock(limit, cycles);
  endtask

  task automatic check_status(input string name, input logic [5:0] expected);
    logic [31:0] status;
    apb_read(AddrStatus, status);
    check(name, status[5:0] == expected,
          $sformatf("STATUS %06b, expected %06b", status[5:0], expected));
  endtask

  task automatic check_invariants;
    check("valid_only_with_lock", valid_without_lock == 0, $sformatf("%0d times", valid_without_lock));
    check("one_leg_at_a_time", both_legs == 0, $sformatf("%0d cycles", both_legs));
    check("legs_only_in_fll", legs_off_fll == 0, $sformatf("%0d cycles", legs_off_fll));
    check("half_only_while_en_low", half_while_en == 0, $sformatf("%0d changes", half_while_en));
    check("pump_off_before_tails", en_before_pump == 0, $sformatf("%0d times", en_before_pump));
    check("valid_off_before_tails", en_before_valid == 0, $sformatf("%0d times", en_before_valid));
  endtask

  // 50 us from reset and 2 us from wake, in ref_clk cycles
  localparam int LockLimit  = 3907;
  localparam int WakeLimit  = 157;
  localparam int CaseLimit  = 200000;

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  task automatic case_train;
    int          cycles;
    logic [31:0] value;
    reset_and_lock(LockLimit, cycles);
    check("lock_within_50us", cycles > 0, $sformatf("%0d cycles, %.2f us", cycles, micro(cycles)));
    check("band", band == 4'd8, $sformatf("band %0d, nearer band 8", band));
    apb_read(AddrLockTime, value);
    check("lock_time_register", (cycles > 0) && (value >= cycles - 8) && (value <= cycles + 8),
          $sformatf("LOCK_TIME %0d, seen %0d", value, cycles));
    wait_cycles(200);
    check("valid", rx_valid === 1'b1, "");
    check_status("status", ExpectLocked);
    apb_read(AddrPrbsErrors, value);
    check("prbs_clean", value == 0, $sformatf("%0d errors", value));
    flips = 3;
    wait_cycles(100);
    apb_read(AddrPrbsErrors, value);
    check("prbs_counts_errors", value == 3, $sformatf("%0d errors after 3 flips", value));
    apb_write(AddrPrbsErrors, 32'd0);
    apb_read(AddrPrbsErrors, value);
    check("prbs_clear", value == 0, $sformatf("%0d errors after the clear", value));
    apb_read(AddrFreqError, value);
    check("freq_error", ($signed(value) >= -2) && ($signed(value) <= 2),
          $sformatf("FREQ_ERROR %0d", $signed(value)));
    wait_cycles(2000);
    check("stays_locked", lock === 1'b1, "");
    check_invariants();
  endtask

  task automatic case_ppm(input real offset);
    int cycles;
    ppm = offset;
    reset_and_lock(LockLimit, cycles);
    check("lock_within_50us", cycles > 0, $sformatf("%0d cycles at %.0f ppm", cycles, offset));
    wait_cycles(3000);
    check("stays_locked", lock === 1'b1, "");
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // target placed a share of a step beyond an end band's park frequency
  task automatic case_end_band(input logic top, input real steps, input logic reachable);
    int cycles;
    if (top) scale = DataRate / (BandBase * (BandRatio ** 15) * (1.0 + (BandRatio - 1.0) * steps));
    else     scale = DataRate / (BandBase * (1.0 - (BandRatio - 1.0) * steps));
    reset_and_lock(3 * LockLimit, cycles);
    if (reachable) begin
      check("lock_within_50us", (cycles > 0) && (cycles <= LockLimit),
            $sformatf("%0d cycles, band %0d", cycles, band));
      check("band", band == (top ? 4'd15 : 4'd0), $sformatf("band %0d", band));
      wait_cycles(200);
      check_status("status", ExpectLocked);
    end else begin
      check("no_lock", cycles < 0, $sformatf("%0d", cycles));
      check_status("status", ExpectNoBand);
      check("pump_off", (cp_en === 1'b0) && (sel === 1'b0), $sformatf("cp_en %b sel %b", cp_en, sel));
      check("band", band == (top ? 4'd15 : 4'd0), $sformatf("band %0d", band));
      wait_cycles(5000);
      check("stays_unlocked", (lock === 1'b0) && (cp_en === 1'b0), "");
    end
    check_invariants();
  endtask

  // the ring slows after lock until vctrl leaves the window
  task automatic case_lost_lock;
    int cycles;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(500);
    scale = 0.93;
    wait_unlock(2000, cycles);
    check("lock_falls", cycles > 0, $sformatf("%0d cycles after the drift", cycles));
    check("valid_falls", rx_valid === 1'b0, "");
    wait_lock(LockLimit, cycles);
    check("relock_within_50us", cycles > 0, $sformatf("%0d cycles, band %0d", cycles, band));
    check("new_band", band == 4'd9, $sformatf("band %0d", band));
    wait_cycles(200);
    check_status("status", ExpectRelocked);
    check_invariants();
  endtask

  task automatic case_idle(input int idle_cycles);
    int          cycles;
    int          rises;
    logic [3:0]  band_before;
    logic [31:0] value;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    band_before = band;
    rises = en_rises;
    apb_write(AddrCtrl, WordIdle);
    wait_cycles(20);
    check("idle_entered", (en === 1'b0) && (cp_en === 1'b0) && (lock === 1'b0) && (rx_valid === 1'b0),
          $sformatf("en %b cp_en %b lock %b valid %b", en, cp_en, lock, rx_valid));
    wait_cycles(idle_cycles);
    check("refreshes", en_rises - rises == idle_cycles / int'(RefreshCycles),
          $sformatf("%0d refreshes in %.1f us", en_rises - rises, micro(idle_cycles)));
    apb_write(AddrCtrl, WordRun);
    wait_lock(WakeLimit, cycles);
    check("relock_within_2us", cycles > 0, $sformatf("%0d cycles, %.2f us", cycles, micro(cycles)));
    check("band_kept", band == band_before, $sformatf("band %0d, was %0d", band, band_before));
    wait_cycles(1500);
    check("locked_after_check", lock === 1'b1, "");
    apb_read(AddrStatus, value);
    check("prbs_sync_again", value[StatusPrbsSync] === 1'b1, "");
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // a wake request arrives a set time after a refresh has raised the tails
  task automatic case_wake_in_refresh(input int after_cycles);
    int cycles;
    int legs_before;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    apb_write(AddrCtrl, WordIdle);
    cycles = 0;
    while (en && cycles < 50000) begin
      @(posedge ref_clk);
      cycles++;
    end
    while (!en && cycles < 50000) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("refresh_started", en === 1'b1, $sformatf("%0d cycles of idle", cycles));
    wait_cycles(after_cycles);
    apb_write(AddrCtrl, WordRun);
    legs_before = legs_active;
    wait_lock(WakeLimit, cycles);
    check("relock_within_2us", cycles > 0, $sformatf("%0d cycles, %.2f us", cycles, micro(cycles)));
    check("no_pulse_after_wake", legs_active - legs_before <= 1,
          $sformatf("%0d pulse cycles after the request", legs_active - legs_before));
    wait_cycles(1500);
    check("locked_after_check", lock === 1'b1, "");
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // fast leakage moves the ring out of 1 % before any refresh
  task automatic case_wake_drift;
    int cycles;
    int sel_seen;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    droop = -300.0;
    apb_write(AddrCtrl, WordIdle);
    wait_cycles(30000);
    droop = -10.0;
    apb_write(AddrCtrl, WordRun);
    cycles   = 0;
    sel_seen = 0;
    while (!lock && cycles < LockLimit) begin
      @(posedge ref_clk);
      if (sel) sel_seen = 1;
      cycles++;
    end
    check("fll_rerun", sel_seen == 1, "");
    check("relock_within_50us", lock === 1'b1, $sformatf("%0d cycles, %.2f us", cycles, micro(cycles)));
    wait_cycles(200);
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // the ring slows during the FLL beyond its band's reach, so the logic must
  // step to the neighbouring band with no FLL time-out
  task automatic case_drift_in_fll;
    int          cycles;
    logic [31:0] value;
    rst_n = 1'b0;
    wait_cycles(8);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles = 0;
    while (!sel && cycles < LockLimit) begin
      @(posedge ref_clk);
      cycles++;
    end
    scale = 0.88;
    wait_lock(3 * LockLimit, cycles);
    check("lock", cycles > 0, $sformatf("%0d cycles after the drift, band %0d", cycles, band));
    check("new_band", band == 4'd10, $sformatf("band %0d", band));
    wait_cycles(200);
    apb_read(AddrStatus, value);
    check("no_timeout_no_band", value[5:0] == ExpectLocked, $sformatf("STATUS %06b", value[5:0]));
    check_invariants();
  endtask

  // the same drift while idle: the wake count fails and the FLL steps to the
  // neighbouring band
  task automatic case_wake_band_drift;
    int cycles;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    apb_write(AddrCtrl, WordIdle);
    wait_cycles(1000);
    scale = 0.88;
    wait_cycles(1000);
    apb_write(AddrCtrl, WordRun);
    wait_lock(3 * LockLimit, cycles);
    check("relock", cycles > 0, $sformatf("%0d cycles, %.2f us, band %0d", cycles, micro(cycles), band));
    check("new_band", band == 4'd10, $sformatf("band %0d", band));
    wait_cycles(200);
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // fast leakage makes the refresh burst; the wake request lands inside it
  task automatic case_wake_in_burst;
    int cycles;
    int legs_before;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    droop = -100.0;
    apb_write(AddrCtrl, WordIdle);
    cycles = 0;
    while (!(fll_up || fll_dn) && cycles < 50000) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("refresh_bursts", fll_up === 1'b1, $sformatf("%0d cycles of idle", cycles));
    droop = -10.0;
    apb_write(AddrCtrl, WordRun);
    legs_before = legs_active;
    wait_lock(WakeLimit, cycles);
    check("relock_within_2us", cycles > 0, $sformatf("%0d cycles, %.2f us", cycles, micro(cycles)));
    check("burst_cut", legs_active - legs_before <= 1,
          $sformatf("%0d pulse cycles after the request", legs_active - legs_before));
    wait_cycles(1500);
    check("locked_after_check", lock === 1'b1, "");
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // data too far off to lock, idle during the first lock check, woken after
  // the time of a locked lane's first refresh
  task automatic case_idle_in_check;
    int cycles;
    int rises;
    int lock_rises;
    ppm = 1500.0;
    rst_n = 1'b0;
    wait_cycles(8);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles = 0;
    while ((dut.u_sequencer.state_q != dut.u_sequencer.SeqLockCheck) && cycles < LockLimit) begin
      @(posedge ref_clk);
      cycles++;
    end
    check("reached_lock_check", lock === 1'b0 && cycles < LockLimit, $sformatf("%0d cycles", cycles));
    wait_cycles(200);
    rises = en_rises;
    apb_write(AddrCtrl, WordIdle);
    wait_cycles(40000);
    check("no_refresh", en_rises == rises, $sformatf("%0d refreshes", en_rises - rises));
    apb_write(AddrCtrl, WordRun);
    lock_rises = 0;
    repeat (5000) begin
      @(posedge ref_clk);
      if (lock) lock_rises++;
    end
    check("lock_stays_low", lock_rises == 0, $sformatf("%0d cycles with lock high", lock_rises));
    check_invariants();
  endtask

  // reference stopped while locked
  task automatic case_ref_stop;
    int          cycles;
    logic [31:0] value;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    check("valid_before", rx_valid === 1'b1, "");
    @(negedge ref_clk) ref_run = 1'b0;
    cycles = 0;
    while (rx_valid && cycles < 200) begin
      @(posedge rclk);
      cycles++;
    end
    check("valid_clears", (rx_valid === 1'b0) && (cycles <= 40), $sformatf("%0d rclk cycles", cycles));
    repeat (400) @(posedge rclk);
    check("valid_stays_low", rx_valid === 1'b0, "");
    ref_run = 1'b1;
    wait_cycles(10);
    check("lock_checked_again", lock === 1'b0, "");
    apb_read(AddrStatus, value);
    check("ref_lost_sticky", value[StatusRefLost] === 1'b1, $sformatf("STATUS %08b", value[7:0]));
    wait_lock(LockLimit, cycles);
    check("relock", (cycles > 0) && (cycles < 1300), $sformatf("%0d cycles", cycles));
    wait_cycles(200);
    check("valid_again", rx_valid === 1'b1, "");
    apb_write(AddrStatus, 1 << StatusRefLost);
    apb_read(AddrStatus, value);
    check("ref_lost_cleared", value[StatusRefLost] === 1'b0, $sformatf("STATUS %08b", value[7:0]));
    check_invariants();
  endtask

  // a gap between bands 7 and 8 stops training, never loops
  task automatic case_gap;
    int          cycles;
    logic [31:0] value;
    gap = 0.1;
    reset_and_lock(5078, cycles);
    check("no_lock", cycles < 0, $sformatf("%0d", cycles));
    apb_read(AddrStatus, value);
    check("cal_fail", value[StatusCalFail] === 1'b1, $sformatf("STATUS %08b", value[7:0]));
    check("pump_off", (cp_en === 1'b0) && (sel === 1'b0), $sformatf("cp_en %b sel %b", cp_en, sel));
    wait_cycles(5000);
    check("stays_stopped", (lock === 1'b0) && (cp_en === 1'b0), "");
    check_invariants();
  endtask

  task automatic case_half;
    int cycles;
    reset_and_lock(LockLimit, cycles);
    check("first_lock", cycles > 0, $sformatf("%0d cycles", cycles));
    apb_write(AddrCtrl, WordHalf);
    wait_cycles(500);
    check("half_waits_for_en_low", half === 1'b0, "");
    apb_write(AddrCtrl, WordHalfIdle);
    wait_cycles(40);
    check("half_taken_in_idle", half === 1'b1, "");
    apb_write(AddrCtrl, WordHalf);
    wait_lock(WakeLimit, cycles);
    check("relock_within_2us", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(1500);
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  task automatic case_prbs31;
    int          cycles;
    logic [31:0] value;
    long_pattern = 1'b1;
    reset_and_lock(LockLimit, cycles);
    apb_write(AddrCtrl, WordPrbs31);
    check("lock", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(300);
    check_status("status", ExpectLocked);
    apb_write(AddrPrbsErrors, 32'd0);
    flips = 5;
    wait_cycles(100);
    apb_read(AddrPrbsErrors, value);
    check("counts_errors", value == 5, $sformatf("%0d errors after 5 flips", value));
    apb_write(AddrCtrl, WordRun);
    wait_cycles(100);
    apb_read(AddrStatus, value);
    check("prbs7_checker_loses_sync", value[StatusPrbsSync] === 1'b0, "");
    check_invariants();
  endtask

  task automatic case_override;
    int cycles;
    rst_n = 1'b0;
    wait_cycles(8);
    @(negedge ref_clk) rst_n = 1'b1;
    apb_write(AddrCtrl, WordOverride);
    apb_write(AddrCtrl, WordOverrideRestart);
    wait_lock(LockLimit, cycles);
    check("lock", cycles > 0, $sformatf("%0d cycles", cycles));
    check("band", band == 4'd7, $sformatf("band %0d", band));
    wait_cycles(200);
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  task automatic case_restart;
    int cycles;
    scale = 0.5;
    reset_and_lock(3 * LockLimit, cycles);
    check("no_band_first", cycles < 0, "");
    check_status("status", ExpectNoBand);
    scale = 1.0;
    apb_write(AddrStatus, (1 << StatusNoBand) | (1 << StatusFllTimeout) | (1 << StatusLostLock));
    apb_write(AddrCtrl, WordRestart);
    wait_lock(LockLimit, cycles);
    check("lock_after_restart", cycles > 0, $sformatf("%0d cycles", cycles));
    wait_cycles(200);
    check_status("status", ExpectLocked);
    check_invariants();
  endtask

  // ----------------------------------------------------------------------------
  // Run one case, bounded by cycles
  // ----------------------------------------------------------------------------

  initial begin
    trace = $test$plusargs("trace");
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("error: no +case= given");
      $finish_and_return(2);
    end
    fork
      begin
        if      (case_name == "train")           case_train();
        else if (case_name == "ppm_plus")        case_ppm(300.0);
        else if (case_name == "ppm_minus")       case_ppm(-300.0);
        else if (case_name == "end_band_top")    case_end_band(1'b1, 0.6, 1'b1);
        else if (case_name == "end_band_bottom") case_end_band(1'b0, 0.6, 1'b1);
        else if (case_name == "no_band_top")     case_end_band(1'b1, 1.1, 1'b0);
        else if (case_name == "no_band_bottom")  case_end_band(1'b0, 1.1, 1'b0);
        else if (case_name == "lost_lock")       case_lost_lock();
        else if (case_name == "idle_short")      case_idle(10000);
        else if (case_name == "idle_long")       case_idle(100000);
        else if (case_name == "wake_in_settle")  case_wake_in_refresh(4);
        else if (case_name == "wake_in_count")   case_wake_in_refresh(150);
        else if (case_name == "wake_drift")      case_wake_drift();
        else if (case_name == "wake_in_burst")   case_wake_in_burst();
        else if (case_name == "drift_in_fll")    case_drift_in_fll();
        else if (case_name == "wake_band_drift") case_wake_band_drift();
        else if (case_name == "half")            case_half();
        else if (case_name == "prbs31")          case_prbs31();
        else if (case_name == "override")        case_override();
        else if (case_name == "restart")         case_restart();
        else if (case_name == "idle_in_check")   case_idle_in_check();
        else if (case_name == "ref_stop")        case_ref_stop();
        else if (case_name == "gap")             case_gap();
        else begin
          $display("error: unknown case %s", case_name);
          $finish_and_return(2);
        end
      end
      begin
        wait_cycles(CaseLimit);
        check("within_cycle_limit", 1'b0, $sformatf("%0d cycles", CaseLimit));
      end
    join_any
    finish_checks();
  end

endmodule
