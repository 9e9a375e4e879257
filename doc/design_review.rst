=====================================
Incleva receive lane: design review
=====================================

The table below lists every finding of the design reviews, from the plan
before any design work to the lane with its VCO drawn, together with the two
faults that the extracted benches found in the drawing. Each row gives the
fault, its severity, the fix taken and the test or recorded run that now covers
it. A finding that is still open stands in signoff/pending under the key
given in brackets.

.. list-table::
   :header-rows: 1
   :widths: 22 9 33 36

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1 The FLL dithers to its time-out on the shared 50 uA pump, whose
       pulses move vctrl by twice the 0.2 % window
     - high
     - Separate FLL legs of 16 uA, secant burst sizing, a 512-cycle done count
       and a 20 us FLL time-out
     - Row lock_time (model), runs/ci_run_6.md section 4. The legs are in
       runs/cp.md section 7.2.
   * - R2 The band search keeps the bracketing band, not the nearer one
     - high
     - A fifth count on the other side of the target keeps the nearer band.
       No-band is raised only at code 0 or 15.
     - Logic bench cases no_band_far, end_top_beyond and end_bottom_beyond
       (tests/cases), runs/logic.md section 13. The 1.1-step cases are open
       (incleva:spec:logic_failures).
   * - R3 Two free-running /4 dividers power up out of phase and pair bits
       from different words
     - high
     - One wdiv, reset while en is low, drives both demultiplexers and rclk.
       half changes only while en is low.
     - Rows demux_order and demux_order_tt_hot_lowv, runs/demux.md section 1.
       Logic bench case half_while_enabled, runs/logic.md section 13.
   * - R4 The lowest band cannot reach 560 MHz at ff_cold
     - high
     - A typical span of about 400 to 960 MHz in equal-percent bands, with
       the fixed caps re-sized for the extraction
     - Rows vco_cover_low and vco_cover_high on the extracted ring,
       runs/vco.md section 8.4
   * - R5 The loop bandwidth, phase margin and peaking do not follow from the
       planned Kvco
     - medium
     - Filter of 2.4 kohm, 166 pF and 3.3 pF for Kvco of 150 to 200 MHz/V
       (design notes 13.2)
     - Rows jtf_bandwidth and jtf_peaking (model), runs/ci_run_6.md section 4
   * - R6 A lane preloaded only with band and vctrl shows start errors that
       the design does not make
     - medium
     - The ring starts from a snapshot of its steady oscillation, and the
       PRBS is timed so that the data starts 0.2 UI from the detector's zero
     - Rows lane_prbs and lane_phase_end, runs/ci_run_6.md section 4
   * - R7 The up source's active cascode cannot be biased at ss_cold
     - medium
     - A second stage in the up cascode amplifier, which pulls the cascode
       gate down to 0.42 V at ss_cold
     - Row cp_mismatch and the least headroom of the main legs at every
       corner, runs/cp.md section 7.1
   * - R8 At wake the pump runs while the detector is unclocked, rx_valid can
       stay high on a stopped clock, and a long idle forces an FLL rerun
     - medium
     - A separate cp_en raised after a wake count, idle entry that clears
       lock and rx_valid first, and a refresh every 0.5 ms of idle
     - Row relock_time (model), runs/ci_run_6.md section 4. Logic bench case
       idle_entry, runs/logic.md section 13. A transistor wake run is not
       built.
   * - C1 A detector or pump too slow for 400 ps Error pulses gives no net
       current while the static pump rows pass
     - high
     - The detector and pump are measured together and the model takes their
       curve (design notes 4.8)
     - Rows pd_gain and pd_zero_phase, runs/pdgain.md section 5
   * - C2 A lane that drifts out of its band's tuning window times out on the
       same band
     - high
     - The band search reruns after an FLL time-out, and the FLL steps to the
       neighbouring band at a window end
     - Logic bench cases drift_cold_to_hot and drift_hot_to_cold,
       runs/logic.md section 13
   * - C3 A wake during an idle refresh waits for the correction and relocks
       too late
     - medium
     - A wake request aborts the refresh
     - Logic bench case wake_in_refresh, runs/logic.md section 13. Row
       relock_time (model), runs/ci_run_6.md section 4.
   * - G1 Two capture converters could skew the odd capture edge against the
       even one
     - low
     - None in the circuit. The flow's input delay on rdata must cover both
       launch times.
     - Row demux_order from all four wdiv states, runs/demux.md section 1.
       The rdata constraint is open with the flow (flow).
   * - G2 The odd stream's capture margin is known at ss_hot only
     - medium
     - The lane prints the capture slack of both demultiplexers, with a row
     - Row review_capture_slack, runs/ci_run_6.md section 4
   * - G3 The wider hold pair moves the detector's own zero, and only the
       pump's similar delay cancels it
     - low
     - None in the latch. The pair is judged by pd_zero_phase and pdgain is
       rerun with any change to the pump.
     - Rows pd_zero_phase and pd_zero_phase_tt_range, runs/pdgain.md
       section 5
   * - G4 The 96 um hold pair was not checked at the crossed 105 C corners
     - medium
     - Latch, detector and pdgain rerun at the crossed corners
     - runs/crossed.md sections 3.3, 3.6 and 3.7. Rows pd_gain_ff_hot_lowv
       and pd_zero_phase_ff_hot_lowv.
   * - G5 The slower mirrors delay the pump's charge, which takes phase
       margin at ss_hot
     - medium
     - The model to take the pump's pulse response (not built)
     - Open (review_pump_delay). runs/cp.md section 7.4.
   * - G6 A mismatch sample 0.046 UI off, with 5 % at two sigma
     - medium
     - A down path with one fast mirror (not built)
     - Open (incleva:spec:cp_mismatch_mc). runs/cp.md section 7.3.
   * - G7 The bands overlap too little inside vwin's window at ss_cold
     - high
     - The linear control stage, which reaches 0.85 step either side of the
       park point inside the window
     - Rows vco_reach, vco_kvco_ratio, vwin_low and vwin_high, runs/vco.md
       section 8.4 and runs/vwin.md section 7. Crossed thresholds are open
       (crossed_vwin).
   * - G8 The lane's only phase figure cannot tell an offset from an
       unfinished pull-in
     - medium
     - Phase error over the last 16 compared bits, with a row
     - Row lane_phase_end, runs/ci_run_6.md section 4. The standing phase is
       open (lane_standing_phase).
   * - G9 pdgain's figure depends on the order of its phase points
     - medium
     - One transient whose data phase steps through breakpoint-free sources
     - runs/pdgain.md section 4
   * - G10 The characterisation and the CI do not fit the CPU budget
     - medium
     - Every bench prints its CPU, recorded per bench and corner
     - Open (cpu_budget). runs/ci_run_6.md section 3.
   * - F1 A band cannot follow temperature after lock
     - high
     - vwin detects the pinned loop, and the logic clears lock and retrains
     - Logic bench cases drift_cold_to_hot and drift_hot_to_cold,
       runs/logic.md section 13
   * - F2 The lock detector compares only frequency, so a pinned loop slips
       cycles under lock
     - high
     - vwin, and a lock that needs vctrl inside its window
     - Rows vwin_low and vwin_high, runs/vwin.md section 7. Logic bench cases
       pinned_high and pinned_low, runs/logic.md section 13.
   * - F3 The CPU budget cannot be met as planned
     - high
     - Every bench prints its CPU, and the records hold each bench per corner
       and the whole CI
     - Open (cpu_budget). runs/ci_run_6.md section 3.
   * - F4 Pushing is measured on an ideal bias on a separate supply
     - medium
     - The vco bench runs the ring on the bias cell with its next stages, each
       supply value from its own operating point
     - Rows vco_pushing, runs/vco.md section 8.4, and ring_pushing,
       runs/ring.md section 1
   * - F5 The no-band rule fails targets that an end band can reach
     - medium
     - The FLL runs at code 0 or 15, and no-band needs a time-out outside the
       window and a second search that agrees
     - Logic bench cases end_top_0p6, end_top_0p8, end_bottom_0p6 and
       end_bottom_0p8, runs/logic.md section 13
   * - L1 The detector and pump's zero moves by up to 0.25 UI at tt and 105 C
     - high
     - Retiming latch hold pair of 96 um, and the gain bench clocked through
       the real clock mux (design notes 3.6, 3.7)
     - Rows pd_gain_tt_range and pd_zero_phase_tt_range, runs/pdgain.md
       section 5. Lane at interior points, runs/lane.md section 4.
   * - L2 The cp deck's operating point holds only through gmin stepping
     - medium
     - Every node held by leakage alone gets a DC path (design notes 4.14)
     - runs/cp.md section 1
   * - L3 vctrl carries 42 to 59 mVpp of pattern ripple against a 20 mV
       budget
     - low
     - The model carries the ripple, and its eye is compared with the
       transistors'
     - Row model_eye, runs/ci_run_6.md section 4
   * - M1 Ideal stand-ins in benches behind rows
     - high
     - Every bench that sets a row runs its block from the bias cell into its
       real next stage, and one run starts the ring from en
     - runs/cp.md section 7 and runs/clocking.md section 4. Row vco_start,
       runs/vco.md section 8.5.
   * - M2 The lvt park switch drains vctrl in idle when hot
     - high
     - A standard-threshold park path (design notes 13.1), with droop
       measured at the fast process and 105 C
     - Rows idle_droop and idle_droop_ff_hot_lowv, runs/idle.md section 2.
       Row relock_time_ff_hot_lowv (model), runs/train.md section 8.
   * - M3 The converters carry no wire load and the capture prints no slack
     - medium
     - Estimated wire loads on every converter output, and the capture slack
       printed with a row
     - Row review_capture_slack, runs/lane.md section 8
   * - M4 The VCO's control pair balances off centre
     - high
     - A control stage of one lvt device over a poly resistor (design notes
       5.10)
     - Rows vco_reach, vco_kvco_ratio and vco_step, runs/vco.md section 8.4
   * - M5 The pump's mismatch has a topology cause
     - high
     - The Reference pair steers a PMOS tail into the single NMOS down
       mirror, with both mirrors at about twice their area (design notes
       4.20 to 4.23)
     - Row cp_mismatch_mc, worst of 30 samples 4.17 % and 3.42 % in two
       draws, runs/cp.md section 8.3. Row cp_mismatch and the planted
       cascode slip, runs/cp.md sections 8.2 and 8.5.
   * - M6 A wake raises lock on a lane that never passed its lock check
     - high
     - A flag set on entering the locked state decides whether a wake may
       skip training
     - Logic bench case idle_in_lock_check, runs/logic.md section 13
   * - M7 A gap between two interior bands never raises no-band
     - high
     - A failed band is recorded, and training stops with cal_fail when its
       neighbour fails too
     - Logic bench case gap_mid, runs/logic.md section 13
   * - M8 A stopped reference leaves lock and rx_valid high
     - high
     - A reference-activity monitor in the rclk domain
     - Logic bench case ref_stop, runs/logic.md section 13
   * - M9 One sample outside vwin's window ends a lock
     - medium
     - The lock check judges the window only through its filtered count
     - Logic bench case window_ripple, runs/logic.md section 13
   * - M10 The model's VCO is scaled from three bands, and the recorded
       characterisations can go stale
     - medium
     - Every band at three levels, the random jitter stated once, and each
       record headed by its circuit digest
     - tests/test_characterise.py::test_recorded_characterisations_match_the_circuits,
       runs/characterise.md section 6
   * - M11 The reset test's checked-bit count is a constant
     - medium
     - The test counts its samples and the bits seen known
     - tests/test_rtl_bench.py::test_reset_test_counts_an_output_forced_unknown
       and tests/test_rtl_bench.py::test_reset_test_with_no_sample_fails
   * - M12 The README cites the wrong source and record for its figures
     - low
     - Each figure names its source and its run
     - README.md section 3, from runs/ci_run_6.md section 4
   * - P1 The VCO's reach, Kvco and filter targets contradict each other
     - high
     - Reach and linearity stated in steps, and the filter re-sized for
       150 to 200 MHz/V
     - Rows vco_reach, vco_kvco_ratio, jtf_bandwidth and jtf_peaking,
       runs/ci_run_6.md section 4. Kvco at the crossed corners is open
       (crossed_vco).
   * - P2 The refresh path bypasses the lock rule
     - high
     - Only a lane locked at idle entry is refreshed
     - Logic bench case idle_in_lock_check, runs/logic.md section 13
   * - P3 The gap rule never fires
     - high
     - A retry search that returns a failed band runs the FLL on its
       neighbour
     - Logic bench case gap_mid, runs/logic.md section 13
   * - P4 The CI budget allows 40 minutes against the specification's 30, and
       the faults alone take 11
     - medium
     - CI aims at 30 minutes of wall time on 8 cores, and the band-capacitor
       slip is aimed at a row at tt alone (lock_time_tt)
     - runs/ci_run_6.md sections 1 and 5
   * - P5 A refresh on a 256-cycle count cannot see the drift it corrects
     - low
     - The refresh counts 1024 cycles
     - Row idle_refresh_drift (model), runs/train.md section 7
   * - N1 The jitter-transfer rows are judged on a loop with no lag, while
       the pump lags a step of data phase and XCvba puts a pole at 50 to
       69 MHz in the control path at 0.6 V
     - high
     - Circuit part: XCvba removed, a smaller PMOS mirror at 0.2 um and a
       16-unit aux diode (design notes 5.18), and the pump of M5, whose
       lag is set by its up mirror (design notes 4.21). The lags in the
       model and the filter's re-sizing are not built yet.
     - Row vco_control_pole (bench vco_pole), runs/vco_pole.md section 1,
       open at 130, 111 and 81 MHz (incleva:spec:vco_control_pole). Rows
       pump_delay, pump_pole and pump_lag (bench pdlag), runs/pdgain.md
       section 7.2. The model part is open (review_pump_delay,
       review_loop_lags).
   * - N2 The ring is centred on a MIM plate term that Magic counts twice
     - high
     - make pex takes Magic's met4-over-met3 term off every MIM
       (incleva/pex_mim.py, design notes 14.15), and the ring is
       re-centred on the corrected extraction with 3 % of cover margin
       (design notes 5.19)
     - tests/test_pex_mim.py (a lone 10 x 10 um MIM drawn by the layout
       script), runs/extraction.md. The vco rows on the corrected and on
       Magic's netlist, runs/vco.md sections 9.2 and 9.3.
   * - N3 vpark follows the supply
     - medium
     - vpark from a current-mode bandgap on the parasitic pnp through a
       unity-gain follower with a pull-down that is off in regulation
       (design notes 2.5 to 2.9 and 13.7). vco_reach and vco_step are
       taken about the corner's measured vpark, and the characterisation
       records vpark and the park slew for the model. The lane bench
       solves its operating point with the bandgap's mirror gate held at
       the cell's own solution (design notes 11.16).
     - Rows vpark_level and vpark_supply, runs/bias.md sections 2 and 3.
       Rows vco_reach and vco_step, runs/vco.md section 9. Park from
       1.2 V and from 0 V at every corner, runs/idle.md section 9.
   * - N4 The detector and pump are characterised on one repeating 8-bit
       pattern
     - medium
     - Not built
     - Open (lane_standing_phase, review_pd_pattern)
   * - N5 Idle wins a race against a failed count or a stop
     - high
     - Not built
     - Open (review_idle_race)
   * - N6 The FLL can end outside the specification's 0.2 %
     - high
     - Not built
     - Open (review_fll_error)
   * - N7 The end-band cases sit within 12 mV of a vwin threshold
     - medium
     - Not built
     - Open (incleva:spec:logic_failures, review_end_band_cases)
   * - N8 A reference that stops in a burst leaves an FLL leg on
     - medium
     - Not built
     - Open (review_ref_stop_burst)
   * - Slip in the layout's table of port rows (planted)
     - not rated
     - Caught by lvs, which finds two ring nets shorted in every stage
     - tests/faults/vco_port_row_slip.patch, runs/ci_run_6.md section 5
   * - Band lines too heavy for the minimum-size decoder
     - not rated
     - An inverter pair on every band line and a decoder at twice the
       minimum width (design notes 14.11, 14.12)
     - tests/test_layout.py::test_band_line_without_driver_fails. The vco
       rows, runs/vco.md section 8.4.
   * - Poly head terms dropped by Magic's extraction
     - not rated
     - make pex puts every head term back (incleva/pex_heads.py)
     - tests/test_pex_heads.py::test_each_resistor_gets_the_head_of_its_size
   * - div2 could not divide the running ring's 0.3 Vppd near-sine when hot
     - high
     - A clock limiter between div2's followers and its latches (design
       notes 6.17)
     - Rows half_clock_ratio_tt_hot_lowv and half_clock_swing_tt_hot_lowv,
       runs/half_clock.md section 2
