// ==============================================================================
// incleva_pkg.sv  -  training logic constants and types
// ==============================================================================

package incleva_pkg;

  // Each module uses only some of these constants.
  /* verilator lint_off UNUSEDPARAM */

  // ----------------------------------------------------------------------------
  // Counter and window widths
  // ----------------------------------------------------------------------------

  localparam int unsigned CountWidth = 14;
  localparam int unsigned WindowWidth = 4;

  // windows are given as log2 of their length in ref_clk cycles
  localparam logic [WindowWidth-1:0] WindowWake   = 4'd6;
  localparam logic [WindowWidth-1:0] WindowSearch = 4'd7;
  localparam logic [WindowWidth-1:0] WindowFll    = 4'd8;
  localparam logic [WindowWidth-1:0] WindowLock   = 4'd10;

  // ----------------------------------------------------------------------------
  // Sequence timing in ref_clk cycles of 12.8 ns
  // ----------------------------------------------------------------------------

  localparam int unsigned TimerWidth = 16;

  localparam logic [TimerWidth-1:0] PowerUpCycles  = 16'd79;     // 1.01 us
  localparam logic [TimerWidth-1:0] SettleCycles   = 16'd16;     // 0.20 us
  localparam logic [TimerWidth-1:0] HandoverCycles = 16'd79;     // 1.01 us
  localparam logic [TimerWidth-1:0] TailCycles     = 16'd24;     // 0.31 us
  localparam logic [TimerWidth-1:0] PullInCycles   = 16'd40;     // 0.51 us
  localparam logic [TimerWidth-1:0] StepCycles     = 16'd2;      // idle entry and exit steps
  localparam logic [TimerWidth-1:0] RefreshCycles  = 16'd39063;  // 0.50 ms
  localparam logic [TimerWidth-1:0] FllTimeout     = 16'd1563;   // 20.0 us
  localparam logic [TimerWidth-1:0] OutsideCycles  = 16'd64;     // vctrl out of the window
  localparam logic [TimerWidth-1:0] GapCycles      = 16'd4;      // after an FLL burst

  // ----------------------------------------------------------------------------
  // Reference activity in rclk cycles
  // ----------------------------------------------------------------------------

  // The reference toggle seen in rclk changes every 25.6 ns, which is 9.3
  // cycles of the fastest rclk (365 MHz in the band search at ff_cold).
  localparam int unsigned           QuietWidth     = 6;
  localparam logic [QuietWidth-1:0] RefQuietCycles = 6'd32;

  // ----------------------------------------------------------------------------
  // Frequency tolerances in counts of their own window
  // ----------------------------------------------------------------------------

  localparam int LockTolerance = 2;   // 1024 cycles, 0.1 %
  localparam int WakeTolerance = 1;   // 64 cycles, 1 %
  localparam int FllTolerance  = 2;   // 512 cycles, 0.2 %

  // ----------------------------------------------------------------------------
  // FLL gain in pulses per count of a 512-cycle window, four fraction bits
  // ----------------------------------------------------------------------------

  localparam int unsigned GainWidth = 9;

  // 3 pulses a count is 0.033 % of frequency a pulse, near 100 MHz/V at 625 MHz
  localparam logic [GainWidth-1:0] GainNominal = 9'd48;
  localparam logic [GainWidth-1:0] GainMin     = 9'd16;
  localparam logic [GainWidth-1:0] GainMax     = 9'd256;

  localparam int unsigned BurstWidth    = 8;
  localparam int unsigned LockFailLimit = 3;
  localparam int unsigned FllFailLimit  = 3;   // failed FLLs since reset or lost lock

  // ----------------------------------------------------------------------------
  // Register map
  // ----------------------------------------------------------------------------

  // tools/registers.py reads this section into model/registers.h. Fields are
  // bit indices, and a field wider than one bit has a NameWidth beside it.

  localparam int unsigned AddrWidth = 6;

  localparam logic [AddrWidth-1:0] AddrCtrl       = 6'h00;
  localparam logic [AddrWidth-1:0] AddrStatus     = 6'h04;
  localparam logic [AddrWidth-1:0] AddrBand       = 6'h08;
  localparam logic [AddrWidth-1:0] AddrFreqError  = 6'h0C;
  localparam logic [AddrWidth-1:0] AddrPrbsErrors = 6'h10;
  localparam logic [AddrWidth-1:0] AddrLockTime   = 6'h14;

  // CTRL fields
  localparam int unsigned CtrlEnable         = 0;
  localparam int unsigned CtrlHalf           = 1;
  localparam int unsigned CtrlIdle           = 2;
  localparam int unsigned CtrlPrbs31         = 3;
  localparam int unsigned CtrlRestart        = 4;
  localparam int unsigned CtrlBandOverride   = 5;
  localparam int unsigned CtrlBandValue      = 8;
  localparam int unsigned CtrlBandValueWidth = 4;

  // STATUS bits, of which NoBand, FllTimeout, LostLock, CalFail and RefLost are sticky
  localparam int unsigned StatusLock       = 0;
  localparam int unsigned StatusCalDone    = 1;
  localparam int unsigned StatusNoBand     = 2;
  localparam int unsigned StatusFllTimeout = 3;
  localparam int unsigned StatusLostLock   = 4;
  localparam int unsigned StatusPrbsSync   = 5;
  localparam int unsigned StatusCalFail    = 6;
  localparam int unsigned StatusRefLost    = 7;

  /* verilator lint_on UNUSEDPARAM */

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  // window length less one, the meter's timer load
  function automatic logic [9:0] window_length(logic [WindowWidth-1:0] window);
    return 10'((11'd1 << window) - 11'd1);
  endfunction

  function automatic logic [CountWidth-1:0] gray_to_binary(logic [CountWidth-1:0] gray);
    logic [CountWidth-1:0] binary;
    binary[CountWidth-1] = gray[CountWidth-1];
    for (int i = CountWidth - 2; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ gray[i];
    end
    return binary;
  endfunction

endpackage
