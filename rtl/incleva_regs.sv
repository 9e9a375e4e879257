// ==============================================================================
// incleva_regs.sv  -  APB control and status registers
// ==============================================================================

module incleva_regs
  import incleva_pkg::*;
(
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       psel_i,
  input  logic                       penable_i,
  input  logic                       pwrite_i,
  input  logic [AddrWidth-1:0]       paddr_i,
  input  logic [31:0]                pwdata_i,
  output logic [31:0]                prdata_o,
  output logic                       pready_o,
  output logic                       pslverr_o,
  output logic                       enable_o,
  output logic                       half_o,
  output logic                       idle_o,
  output logic                       prbs_sel_o,
  output logic                       restart_o,
  output logic                       band_override_o,
  output logic [3:0]                 band_value_o,
  input  logic                       lock_i,
  input  logic                       cal_done_i,
  input  logic                       no_band_set_i,
  input  logic                       fll_timeout_set_i,
  input  logic                       lost_lock_set_i,
  input  logic                       cal_fail_set_i,
  input  logic                       ref_lost_set_i,
  input  logic                       prbs_sync_i,
  input  logic [3:0]                 band_i,
  input  logic                       meter_done_i,
  input  logic signed [CountWidth:0] meter_error_i,
  input  logic                       errors_valid_i,
  input  logic [7:0]                 errors_i,
  input  logic [23:0]                lock_time_i
);

  logic access;
  logic write;
  logic mapped;

  assign access = psel_i && penable_i;
  assign write  = access && pwrite_i;

  always_comb begin
    case (paddr_i)
      AddrCtrl, AddrStatus, AddrBand, AddrFreqError, AddrPrbsErrors, AddrLockTime: mapped = 1'b1;
      default: mapped = 1'b0;
    endcase
  end

  assign pready_o  = 1'b1;
  assign pslverr_o = access && !mapped;

  // ----------------------------------------------------------------------------
  // Control
  // ----------------------------------------------------------------------------

  logic                          enable_q;
  logic                          half_q;
  logic                          idle_q;
  logic                          prbs_sel_q;
  logic                          restart_q;
  logic                          band_override_q;
  logic [CtrlBandValueWidth-1:0] band_value_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q        <= 1'b1;
      half_q          <= 1'b0;
      idle_q          <= 1'b0;
      prbs_sel_q      <= 1'b0;
      restart_q       <= 1'b0;
      band_override_q <= 1'b0;
      band_value_q    <= 4'b1000;
    end else begin
      restart_q <= 1'b0;
      if (write && (paddr_i == AddrCtrl)) begin
        enable_q        <= pwdata_i[CtrlEnable];
        half_q          <= pwdata_i[CtrlHalf];
        idle_q          <= pwdata_i[CtrlIdle];
        prbs_sel_q      <= pwdata_i[CtrlPrbs31];
        restart_q       <= pwdata_i[CtrlRestart];
        band_override_q <= pwdata_i[CtrlBandOverride];
        band_value_q    <= pwdata_i[CtrlBandValue +: CtrlBandValueWidth];
      end
    end
  end

  assign enable_o        = enable_q;
  assign half_o          = half_q;
  assign idle_o          = idle_q;
  assign prbs_sel_o      = prbs_sel_q;
  assign restart_o       = restart_q;
  assign band_override_o = band_override_q;
  assign band_value_o    = band_value_q;

  // ----------------------------------------------------------------------------
  // Sticky status, write 1 to clear, a new event winning over the clear
  // ----------------------------------------------------------------------------

  logic no_band_q;
  logic fll_timeout_q;
  logic lost_lock_q;
  logic cal_fail_q;
  logic ref_lost_q;
  logic status_write;

  assign status_write = write && (paddr_i == AddrStatus);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      no_band_q     <= 1'b0;
      fll_timeout_q <= 1'b0;
      lost_lock_q   <= 1'b0;
      cal_fail_q    <= 1'b0;
      ref_lost_q    <= 1'b0;
    end else begin
      no_band_q     <= no_band_set_i     || (no_band_q     && !(status_write && pwdata_i[StatusNoBand]));
      fll_timeout_q <= fll_timeout_set_i || (fll_timeout_q && !(status_write && pwdata_i[StatusFllTimeout]));
      lost_lock_q   <= lost_lock_set_i   || (lost_lock_q   && !(status_write && pwdata_i[StatusLostLock]));
      cal_fail_q    <= cal_fail_set_i    || (cal_fail_q    && !(status_write && pwdata_i[StatusCalFail]));
      ref_lost_q    <= ref_lost_set_i    || (ref_lost_q    && !(status_write && pwdata_i[StatusRefLost]));
    end
  end

  // ----------------------------------------------------------------------------
  // Frequency error and PRBS error count
  // ----------------------------------------------------------------------------

  // The count is added in two halves over two cycles and written whole, so a
  // read never sees half an update. The handshake gives at least four cycles
  // between additions.

  logic signed [CountWidth:0] freq_error_q;
  logic [31:0]                prbs_errors_q;
  logic [16:0]                low_sum_q;
  logic                       adding_q;
  logic [16:0]                high_sum;
  logic                       errors_clear;

  assign errors_clear = write && (paddr_i == AddrPrbsErrors);
  assign high_sum     = {1'b0, prbs_errors_q[31:16]} + {16'd0, low_sum_q[16]};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      freq_error_q  <= '0;
      prbs_errors_q <= '0;
      low_sum_q     <= '0;
      adding_q      <= 1'b0;
    end else begin
      if (meter_done_i) begin
        freq_error_q <= meter_error_i;
      end
      adding_q  <= errors_valid_i && !errors_clear;
      low_sum_q <= {1'b0, prbs_errors_q[15:0]} + {9'd0, errors_i};
      if (errors_clear) begin
        prbs_errors_q <= '0;
      end else if (adding_q) begin
        prbs_errors_q <= high_sum[16] ? 32'hFFFF_FFFF : {high_sum[15:0], low_sum_q[15:0]};
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Read data
  // ----------------------------------------------------------------------------

  // The words are declared inside the block because as module signals they
  // changed the gates that ABC picks, though not the logic.
  always_comb begin
    logic [31:0] ctrl_word;
    logic [31:0] status_word;

    // restart is a one-cycle pulse and reads back as 0
    ctrl_word                                      = 32'd0;
    ctrl_word[CtrlEnable]                          = enable_q;
    ctrl_word[CtrlHalf]                            = half_q;
    ctrl_word[CtrlIdle]                            = idle_q;
    ctrl_word[CtrlPrbs31]                          = prbs_sel_q;
    ctrl_word[CtrlBandOverride]                    = band_override_q;
    ctrl_word[CtrlBandValue +: CtrlBandValueWidth] = band_value_q;

    status_word                   = 32'd0;
    status_word[StatusLock]       = lock_i;
    status_word[StatusCalDone]    = cal_done_i;
    status_word[StatusNoBand]     = no_band_q;
    status_word[StatusFllTimeout] = fll_timeout_q;
    status_word[StatusLostLock]   = lost_lock_q;
    status_word[StatusPrbsSync]   = prbs_sync_i;
    status_word[StatusCalFail]    = cal_fail_q;
    status_word[StatusRefLost]    = ref_lost_q;

    prdata_o = 32'd0;
    if (psel_i) begin
      case (paddr_i)
        AddrCtrl:       prdata_o = ctrl_word;
        AddrStatus:     prdata_o = status_word;
        AddrBand:       prdata_o = {28'd0, band_i};
        AddrFreqError:  prdata_o = 32'(freq_error_q);
        AddrPrbsErrors: prdata_o = prbs_errors_q;
        AddrLockTime:   prdata_o = {8'd0, lock_time_i};
        default:        prdata_o = 32'd0;
      endcase
    end
  end

  logic unused_pwdata;
  assign unused_pwdata = ^pwdata_i[31:CtrlBandValue+CtrlBandValueWidth];

endmodule
