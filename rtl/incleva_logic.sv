// ==============================================================================
// incleva_logic.sv  -  Incleva training logic top
// ==============================================================================

module incleva_logic
  import incleva_pkg::*;
(
  input  logic        ref_clk_i,
  input  logic        rst_ni,
  input  logic        fbclk_i,
  input  logic        rclk_i,
  input  logic [7:0]  rdata_i,
  input  logic        vlow_i,
  input  logic        vhigh_i,
  output logic [3:0]  band_o,
  output logic        half_o,
  output logic        en_o,
  output logic        cp_en_o,
  output logic        sel_o,
  output logic        fll_up_o,
  output logic        fll_dn_o,
  output logic        park_o,
  output logic [15:0] rx_word_o,
  output logic        rx_word_clk_o,
  output logic        rx_valid_o,
  output logic        lock_o,
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [5:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o
);

  // ----------------------------------------------------------------------------
  // Resets, one synchroniser a clock
  // ----------------------------------------------------------------------------

  logic ref_rst_n;
  logic fb_rst_n;
  logic r_rst_n;

  incleva_rst_sync u_ref_rst (.clk_i(ref_clk_i), .rst_ni(rst_ni), .rst_no(ref_rst_n));
  incleva_rst_sync u_fb_rst  (.clk_i(fbclk_i),   .rst_ni(rst_ni), .rst_no(fb_rst_n));
  incleva_rst_sync u_r_rst   (.clk_i(rclk_i),    .rst_ni(rst_ni), .rst_no(r_rst_n));

  // ----------------------------------------------------------------------------
  // fbclk domain
  // ----------------------------------------------------------------------------

  logic [CountWidth-1:0] fb_gray;

  incleva_gray_counter u_counter (
    .clk_i  (fbclk_i),
    .rst_ni (fb_rst_n),
    .gray_o (fb_gray)
  );

  // ----------------------------------------------------------------------------
  // Window monitor inputs
  // ----------------------------------------------------------------------------

  logic vlow;
  logic vhigh;
  logic outside;

  incleva_sync #(.Width(2)) u_vwin_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (ref_rst_n),
    .d_i    ({vhigh_i, vlow_i}),
    .q_o    ({vhigh, vlow})
  );

  assign outside = vlow || vhigh;

  // ----------------------------------------------------------------------------
  // Frequency meter, shared by the sequence steps
  // ----------------------------------------------------------------------------

  logic                       meter_start;
  logic                       meter_stop;
  logic [WindowWidth-1:0]     meter_window;
  logic                       meter_done;
  logic signed [CountWidth:0] meter_error;
  logic [CountWidth:0]        meter_magnitude;
  logic                       search_start;
  logic                       fll_start;
  logic                       fll_single;
  logic                       lock_start;
  logic                       wake_start;

  // The wake count wins, because it may start in the cycle that aborts a
  // refresh. A refresh counts as long as the lock check, to see the drift
  // that it corrects.
  always_comb begin
    meter_start  = wake_start || lock_start || fll_start || search_start;
    meter_window = WindowSearch;
    if (wake_start) begin
      meter_window = WindowWake;
    end else if (lock_start || (fll_start && fll_single)) begin
      meter_window = WindowLock;
    end else if (fll_start) begin
      meter_window = WindowFll;
    end
  end

  incleva_freq_meter u_meter (
    .clk_i       (ref_clk_i),
    .rst_ni      (ref_rst_n),
    .fb_gray_i   (fb_gray),
    .start_i     (meter_start),
    .stop_i      (meter_stop),
    .window_i    (meter_window),
    .done_o      (meter_done),
    .error_o     (meter_error),
    .magnitude_o (meter_magnitude)
  );

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  logic        enable;
  logic        half_request;
  logic        idle;
  logic        prbs_long;
  logic        restart;
  logic        band_override;
  logic [3:0]  band_value;
  logic        cal_done;
  logic        no_band_set;
  logic        fll_timeout_set;
  logic        lost_lock_set;
  logic        cal_fail_set;
  logic        ref_lost_set;
  logic        prbs_sync_ref;
  logic        errors_valid;
  logic [7:0]  errors;
  logic [23:0] lock_time;

  incleva_regs u_regs (
    .clk_i             (ref_clk_i),
    .rst_ni            (ref_rst_n),
    .psel_i            (psel_i),
    .penable_i         (penable_i),
    .pwrite_i          (pwrite_i),
    .paddr_i           (paddr_i),
    .pwdata_i          (pwdata_i),
    .prdata_o          (prdata_o),
    .pready_o          (pready_o),
    .pslverr_o         (pslverr_o),
    .enable_o          (enable),
    .half_o            (half_request),
    .idle_o            (idle),
    .prbs_sel_o        (prbs_long),
    .restart_o         (restart),
    .band_override_o   (band_override),
    .band_value_o      (band_value),
    .lock_i            (lock_o),
    .cal_done_i        (cal_done),
    .no_band_set_i     (no_band_set),
    .fll_timeout_set_i (fll_timeout_set),
    .lost_lock_set_i   (lost_lock_set),
    .cal_fail_set_i    (cal_fail_set),
    .ref_lost_set_i    (ref_lost_set),
    .prbs_sync_i       (prbs_sync_ref),
    .band_i            (band_o),
    .meter_done_i      (meter_done),
    .meter_error_i     (meter_error),
    .errors_valid_i    (errors_valid),
    .errors_i          (errors),
    .lock_time_i       (lock_time)
  );

  // ----------------------------------------------------------------------------
  // Training engines
  // ----------------------------------------------------------------------------

  logic       search_run;
  logic       search_done;
  logic [3:0] search_band;
  logic       fll_run;
  logic       fll_nominal;
  logic       fll_done;
  logic       fll_timeout;
  logic       fll_up;
  logic       fll_dn;
  logic       lock_run;
  logic       lock_pass;
  logic       lock_fail;
  logic       lock_outside;

  incleva_band_search u_search (
    .clk_i             (ref_clk_i),
    .rst_ni            (ref_rst_n),
    .run_i             (search_run),
    .override_i        (band_override),
    .override_band_i   (band_value),
    .meter_done_i      (meter_done),
    .meter_error_i     (meter_error),
    .meter_magnitude_i (meter_magnitude),
    .meter_start_o     (search_start),
    .band_o            (search_band),
    .done_o            (search_done)
  );

  incleva_fll u_fll (
    .clk_i             (ref_clk_i),
    .rst_ni            (ref_rst_n),
    .run_i             (fll_run),
    .single_i          (fll_single),
    .nominal_i         (fll_nominal),
    .meter_done_i      (meter_done),
    .meter_error_i     (meter_error),
    .meter_magnitude_i (meter_magnitude),
    .meter_start_o     (fll_start),
    .up_o              (fll_up),
    .dn_o              (fll_dn),
    .done_o            (fll_done),
    .timeout_o         (fll_timeout)
  );

  incleva_lock_monitor u_lock (
    .clk_i             (ref_clk_i),
    .rst_ni            (ref_rst_n),
    .run_i             (lock_run),
    .outside_i         (outside),
    .meter_done_i      (meter_done),
    .meter_magnitude_i (meter_magnitude),
    .meter_start_o     (lock_start),
    .pass_o            (lock_pass),
    .fail_o            (lock_fail),
    .outside_long_o    (lock_outside)
  );

  incleva_sequencer u_sequencer (
    .clk_i             (ref_clk_i),
    .rst_ni            (ref_rst_n),
    .enable_i          (enable),
    .idle_i            (idle),
    .half_i            (half_request),
    .restart_i         (restart),
    .ref_lost_i        (ref_lost_set),
    .vlow_i            (vlow),
    .vhigh_i           (vhigh),
    .search_run_o      (search_run),
    .search_done_i     (search_done),
    .search_band_i     (search_band),
    .fll_run_o         (fll_run),
    .fll_single_o      (fll_single),
    .fll_nominal_o     (fll_nominal),
    .fll_done_i        (fll_done),
    .fll_timeout_i     (fll_timeout),
    .fll_up_i          (fll_up),
    .fll_dn_i          (fll_dn),
    .lock_run_o        (lock_run),
    .lock_pass_i       (lock_pass),
    .lock_fail_i       (lock_fail),
    .lock_outside_i    (lock_outside),
    .meter_start_o     (wake_start),
    .meter_stop_o      (meter_stop),
    .meter_done_i      (meter_done),
    .meter_magnitude_i (meter_magnitude),
    .band_o            (band_o),
    .half_o            (half_o),
    .en_o              (en_o),
    .cp_en_o           (cp_en_o),
    .sel_o             (sel_o),
    .fll_up_o          (fll_up_o),
    .fll_dn_o          (fll_dn_o),
    .park_o            (park_o),
    .lock_o            (lock_o),
    .cal_done_o        (cal_done),
    .no_band_o         (no_band_set),
    .fll_timeout_o     (fll_timeout_set),
    .lost_lock_o       (lost_lock_set),
    .cal_fail_o        (cal_fail_set),
    .lock_time_o       (lock_time)
  );

  // ----------------------------------------------------------------------------
  // rclk domain
  // ----------------------------------------------------------------------------

  logic       ref_quiet;
  logic       prbs_long_r;
  logic       prbs_sync;
  logic [3:0] beat_errors;

  incleva_ref_monitor u_ref_monitor (
    .ref_clk_i  (ref_clk_i),
    .ref_rst_ni (ref_rst_n),
    .rclk_i     (rclk_i),
    .r_rst_ni   (r_rst_n),
    .quiet_o    (ref_quiet),
    .lost_o     (ref_lost_set)
  );

  incleva_gearbox u_gearbox (
    .clk_i      (rclk_i),
    .rst_ni     (r_rst_n),
    .lock_i     (lock_o),
    .quiet_i    (ref_quiet),
    .rdata_i    (rdata_i),
    .word_o     (rx_word_o),
    .word_clk_o (rx_word_clk_o),
    .valid_o    (rx_valid_o)
  );

  incleva_sync u_prbs_sel_sync (
    .clk_i  (rclk_i),
    .rst_ni (r_rst_n),
    .d_i    (prbs_long),
    .q_o    (prbs_long_r)
  );

  incleva_prbs_check u_prbs (
    .clk_i    (rclk_i),
    .rst_ni   (r_rst_n),
    .enable_i (rx_valid_o),
    .long_i   (prbs_long_r),
    .data_i   (rdata_i),
    .sync_o   (prbs_sync),
    .errors_o (beat_errors)
  );

  incleva_sync u_prbs_sync_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (ref_rst_n),
    .d_i    (prbs_sync),
    .q_o    (prbs_sync_ref)
  );

  incleva_count_xfer u_errors (
    .src_clk_i   (rclk_i),
    .src_rst_ni  (r_rst_n),
    .src_count_i (beat_errors),
    .dst_clk_i   (ref_clk_i),
    .dst_rst_ni  (ref_rst_n),
    .dst_valid_o (errors_valid),
    .dst_count_o (errors)
  );

endmodule
