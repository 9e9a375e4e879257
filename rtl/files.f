rtl/incleva_pkg.sv
rtl/incleva_rst_sync.sv
rtl/incleva_sync.sv
rtl/incleva_gray_counter.sv
rtl/incleva_freq_meter.sv
rtl/incleva_band_search.sv
rtl/incleva_fll.sv
rtl/incleva_lock_monitor.sv
rtl/incleva_sequencer.sv
rtl/incleva_regs.sv
rtl/incleva_ref_monitor.sv
rtl/incleva_gearbox.sv
rtl/incleva_prbs_check.sv
rtl/incleva_count_xfer.sv
rtl/incleva_logic.sv
