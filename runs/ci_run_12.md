# Clean-clone CI run 12, 2026-12-23

The whole CI was run on a clean clone of main at commit a8cb00a, with an empty HOME: `git clone /work/main
/work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -v bash .ci/run` on the 8-core machine, with nothing
else running. It was the first run with the lane bench holding the park bandgap's mirror gate while the lane's
operating point is solved (design notes 11.16).

It passed (exit 0). signoff/vco.toml gave SIGNOFF PASS and signoff/incleva.toml SIGNOFF OPEN, every row that missed
standing under its pending row.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1874 s | 7632 s user, 114 s system (129.1 CPU minutes) |
| unit tests (678 passed) | 84 s | |
| signoff run signoff/incleva.toml, spec | 652 s | |
| signoff run signoff/incleva.toml, faults | 462 s | |

The specification's aim is 30 minutes of wall time on 8 cores; this run took 31.2 minutes.

## 2 CPU per corner

Each figure is the bench's own cpu_seconds, in CPU seconds.

| Bench or step | tt | ss_hot | ss_cold | ff_cold | ff_cold at 105 C, 1.71 V |
|---|---|---|---|---|---|
| make characterised | 448.4 | 378.1 | 482.5 | 599.0 | 314.7 |
| train | 13.6 | 13.6 | 13.0 | 13.2 | 17.0 |
| lane | 316.6 | 292.0 | 324.7 | 402.5 | |
| lane: transistor lane alone | 270.6 | 250.5 | 270.2 | 341.7 | |
| lane: CPU s a bit | 1.44 | 1.34 | 1.44 | 1.83 | |
| capture | 73.0 | 65.3 | 80.7 | 245.1 | |
| vco | 235.5 | 210.1 | 229.7 | 259.4 | |
| vco_start | 98.7 | 104.6 | 97.4 | 140.5 | |
| vco_pole | 13.3 | 5.3 | 13.5 | 22.9 | |
| pdgain | 55.2 | 57.4 | 55.8 | 55.1 | 58.1 |
| pdlag | 40.7 | 42.5 | 45.7 | 42.6 | |
| vwin | 18.4 | 19.6 | 22.1 | 19.1 | |
| droop | 5.7 | 6.9 | 6.1 | 13.9 | 4.1 |
| logic (model cases, Icarus reset) | 21.4 | | | | |

Every train and lane bench read the parameter file that make characterised had made in the same build, the point at
105 C and 1.71 V included. The six pdgain points of tt at -40 and 105 C took 55.0 to 62.8 CPU s each.

## 3 Verdicts

- signoff/vco.toml: SIGNOFF PASS (lock, pex, lvs, drc, spec, faults).
- signoff/incleva.toml: SIGNOFF OPEN. 56 of 65 spec items passed. The rows that missed are the pending rows
  logic_failures (8 failed checks, all in the listed misses end_top_1p1, end_bottom_1p1 and drift_hot_to_cold),
  vco_control_pole and the seven flow rows.
- Planted faults, 3 of 3 caught: band_search_slip by logic_lock_cases (4 failed checks at tt), cp_cascode_slip by
  cp_mismatch (443.5 % at ss_hot), vco_band_cap_slip by lock_time_tt (150 us at tt, the train bench's bound).

## 4 Values

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane_prbs (errors in 128 bits) | 0 | 0 | 0 | 0 |
| eye_height (mVppd) | 607.8 | 465.3 | 583.0 | 502.3 |
| eye_width (UI) | 0.896 | 0.681 | 0.888 | 0.790 |
| model_eye (%) | 5.17 | 10.91 | 11.78 | 9.40 |
| lane_phase_end (UI) | 0.059 | 0.085 | 0.046 | 0.063 |
| review_capture_slack (ps) | 332.0 | 215.8 | 275.0 | 406.1 |
| capture_slack_floor (ps) | 249.1 | 32.9 | 221.0 | 364.1 |
| lock_time (us) | 42.69 | 40.86 | 42.23 | 42.02 |
| relock_time (us) | 1.702 | 1.702 | 1.702 | 1.702 |
| idle_refresh_drift (%) | 0.0089 | 0.0243 | 0.0024 | 0.0027 |
| jtf_bandwidth (MHz) | 12.07 | 11.31 | 11.52 | 11.38 |
| jtf_peaking (dB) | 0.367 | 0.380 | 0.365 | 0.487 |
| jitter_tolerance (UIpp at 5 MHz) | 0.831 | 0.759 | 0.712 | 0.831 |
| vco_cover_low (MHz) | 353.98 | 235.94 | 273.68 | 541.68 |
| vco_cover_high (MHz) | 1050.97 | 722.66 | 861.41 | 1544.74 |
| vco_pushing (%/100 mV) | 1.128 | 1.011 | 1.325 | 1.149 |
| vco_reach (steps) | 1.095 | 1.114 | 0.980 | 1.075 |
| vco_kvco_ratio | 1.132 | 1.119 | 1.209 | 1.136 |
| vco_step (%) | 6.71 | 6.81 | 6.96 | 6.57 |
| vco_start (ns) | 21.4 | 30.7 | 31.0 | 14.4 |
| vco_control_pole (MHz) | 133.7 | 113.7 | 83.5 | 155.0 |
| vpark_level (V) | 0.8513 | 0.8470 | 0.8479 | 0.8501 |
| cp_mismatch (%) | 0.74 | 0.99 | 1.19 | 0.97 |
| pd_gain (uA/UI) | 55.8 | 49.9 | 50.6 | 65.8 |
| pd_zero_phase (UI) | -0.018 | -0.021 | -0.038 | -0.015 |
| pump_delay (ns) | 1.062 | 1.486 | 1.137 | 0.694 |
| pump_pole (ns) | 0.517 | 0.838 | 0.446 | 0.412 |
| pump_lag (ns) | 1.579 | 2.323 | 1.583 | 1.106 |
| idle_droop (mV/ms) | 0.025 | 0.558 | 0.009 | 0.008 |
| vwin_low (V) | 0.604 | 0.601 | 0.605 | 0.608 |
| vwin_high (V) | 1.105 | 1.106 | 1.114 | 1.107 |

At tt alone: energy 21.19 pJ/bit, cp_mismatch_mc 3.86 % at its worst sample (18) of 30, logic_no_band 4 cases,
reset_unknown 0 of 64 checked bits, logic_lock_cases 0 failed checks, demux_order 1, channel_loss 6.153 dB,
channel_xtalk -29.04 dB, channel_pulse 0.107 %. vpark_supply read 0.8471 to 0.8528 V at 1.71 and 1.89 V at the four
corners. At ff_cold's process and passives at 105 C and 1.71 V: relock_time 1.702 us, idle_droop 0.143 mV/ms,
pd_gain 45.6 uA/UI and pd_zero_phase +0.047 UI. track_plus and track_minus read 0 errors in 1e6 bits at every
corner.
