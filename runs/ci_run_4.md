# Clean-clone CI run 4, 2026-12-21

The whole CI was run once on a clean clone of main at commit 0bcbe9a, with an empty HOME:
`git clone /work/main /work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S" bash .ci/run`
on the 8-core machine. It exited 0 with SIGNOFF OPEN: every failed item stands in signoff/pending. Every figure comes
from the schematic of every block (the VCO is not drawn yet); the train figures and model_eye come from the bit-level
model on parameters characterised in the same bench run. The logic bench runs the model on the characterisations
recorded under runs/characterise/, which were made on the same circuits (their digest is checked by a unit test).

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1200 s | 6354 s user, 108 s system (107.7 CPU minutes) |
| unit tests (461 passed) | 105 s | |
| spec check (every bench at every corner) | 794 s | |
| faults (three planted faults) | 248 s | |

The run was not repeated on two cores. At 108 CPU minutes it would take about an hour there, inside the two hours
that CI allows.

## 2 CPU of each bench a corner

Each bench prints its own CPU seconds (the decks through their post scripts).

| Bench | tt | ss_hot | ss_cold | ff_cold | Other points | Plan |
|---|---|---|---|---|---|---|
| train (characterise and model) | 316.5 | 314.5 | 306.1 | 360.6 | 241.8 at ff_cold, 105 C, 1.71 V | 180 |
| of which the characterisation | 300.6 | 299.5 | 288.3 | 343.1 | 223.0 | |
| of which the model | 15.5 | 14.6 | 17.4 | 17.1 | 18.5 | |
| lane (characterise, model, snapshot, capture sweep, 190 bits) | 566.0 | 526.6 | 530.5 | 607.8 | | 420 |
| of which the characterisation | 261.6 | 278.9 | 261.8 | 312.9 | | |
| of which the transistor lane | 260.7 | 210.0 | 225.6 | 260.2 | | |
| transistor lane, CPU s a bit | 1.39 | 1.12 | 1.20 | 1.39 | | 1.5 |
| vco | 124.3 | 114.9 | 116.7 | 137.5 | | 180 |
| vco_start | 66.1 | 64.1 | 66.6 | 96.0 | | |
| pdgain | 59.0 | 63.7 | 56.5 | 65.3 | 59.3 to 85.3 at the seven crossed points | |
| cp | 8.2 | 10.7 | 9.3 | 15.3 | 310.8 for the 30 samples at tt | |
| vwin | 18.8 | 17.3 | 15.4 | 17.3 | | |
| droop | 4.6 | 2.8 | 3.2 | 4.0 | 3.0 at ff_cold, 105 C, 1.71 V | |
| logic (Icarus reset test and 26 model cases, no corner) | 23.6 | | | | | 180 |

The characterisation now measures every band at three vctrl levels and the band that holds 625 MHz at every level
from its own operating point, so it costs about twice what it did in Clean-clone CI run 3 (92 to 108 CPU s); the
train bench's corner is over the plan's 180 CPU s and the lane's over its 420 (signoff/pending, cpu_budget).

## 3 Rows

| Row | tt | ss_hot | ss_cold | ff_cold | Limit | State |
|---|---|---|---|---|---|---|
| lock_time (model) | 39.98 us | 41.78 | 42.35 | 41.57 | at most 50 | met |
| lock_time_tt (own, model) | 39.98 us | | | | at most 50 | met |
| relock_time (model) | 1.70 us | 1.70 | 1.70 | 1.70 | at most 2 | met |
| relock_time_ff_hot_lowv (own, model) | | | | 1.70 us at 105 C, 1.71 V | at most 2 | met |
| idle_refresh_drift (own, model) | 0.0079 % | 0.0307 | 0.0023 | 0.0026 (0.0217 at 105 C, 1.71 V) | at most 0.1 | met |
| track_plus, track_minus (model estimate) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | met |
| track_bits (model) | 1e6 | 1e6 | 1e6 | 1e6 | at least 1e6 | met |
| jitter_tolerance (stretch, model estimate) | 0.664 UIpp | 0.712 | 0.664 | 0.585 | at least 0.4 | met |
| jtf_bandwidth (own, model) | 11.33 MHz | 11.65 | 10.79 | 10.78 | 4 to 13 | met |
| jtf_peaking (own, model) | 0.38 dB | 0.40 | 0.38 | 0.51 | at most 1.1 | met |
| lane_prbs, lane_prbs_tt | 0 errors | 0 | 0 | 0 | 0 | met |
| lane_bits | 128 | 128 | 128 | 128 | at least 127 | met |
| eye_height | 609.4 mVppd | 452.9 | 588.0 | 502.1 | at least 60 | met |
| eye_width | 0.901 UI | 0.646 | 0.894 | 0.773 | at least 0.55 | met |
| energy | 20.92 pJ/bit | | | | at most 47 | met |
| model_eye | 6.5 % | 17.7 | 8.5 | 11.0 | at most 20 | met |
| lane_phase_end (own) | 0.058 UI | 0.073 | 0.038 | 0.063 | within 0.1 | met |
| review_capture_slack (own) | 246.4 ps | 77.0 | 133.7 | 382.8 | at least 25 | met |
| vco_cover_low | 357.5 MHz | 238.1 | 275.7 | 547.8 | at most 560 | met |
| vco_cover_high | 1053.7 MHz | 718.8 | 848.8 | 1563.8 | at least 700 | met |
| vco_pushing | 1.085 %/100 mV | 0.968 | 1.264 | 1.076 | at most 2 | met |
| vco_reach (own) | 1.061 steps | 1.112 | 0.959 | 1.038 | at least 0.85 | met |
| vco_kvco_ratio (own) | 1.128 | 1.115 | 1.208 | 1.137 | at most 1.5 | met |
| vco_step (own) | 6.69 % | 6.74 | 6.83 | 6.59 | at most 7 | met |
| vco_start (own) | 89.1 ns | 141.6 | 34.6 | 63.0 | at most 300 | met |
| idle_droop (own) | 0.025 mV/ms | 0.721 | 0.009 | 0.008 | at most 10 | met |
| idle_droop_ff_hot_lowv (own) | | | | 0.357 mV/ms at 105 C, 1.71 V | at most 10 | met |
| cp_mismatch | 0.539 % | 1.205 | 1.042 | 0.102 | at most 5 | met |
| cp_mismatch_mc | 6.32 % worst of 30 (sample 8) | | | | at most 5 | missed, pending |
| pd_gain (own) | 54.7 uA/UI | 51.2 | 49.5 | 65.0 | 35 to 70 | met |
| pd_zero_phase (own) | -0.008 UI | -0.017 | -0.018 | -0.002 | within 0.1 | met |
| vwin_low, vwin_high (own) | 0.604, 1.105 V | 0.601, 1.106 | 0.605, 1.114 | 0.608, 1.107 | 0.575 to 0.625, 1.075 to 1.125 | met |
| logic_failures | 10 of 246 checks | | | | 0 | missed, pending |
| logic_no_band | 4 | | | | at least 1 | met |
| logic_lock_cases (own) | 0 | | | | 0 | met |
| reset_unknown, reset_checked | 0, 64 | | | | 0, at least 30 | met |

The other rows of the project's own (pd_gain_tt_range 49.8 to 58.9 uA/UI, pd_zero_phase_tt_range -0.013 to -0.003 UI,
pd_gain_ff_hot_lowv 47.9 uA/UI, pd_zero_phase_ff_hot_lowv +0.016 UI, demux_order and demux_order_tt_hot_lowv 1,
vwin hysteresis 12.5 to 14.2 mV and supply at most 8.9 uA) are met, and the channel gives 6.153 dB, -29.04 dB and
0.107 % as before. The flow rows are not measured (no flow yet).

The lane ran on the model's codes: band 7, 14, 11 and 1 at vctrl 0.967, 0.819, 0.932 and 0.834 V, started +0.2, -0.2,
+0.2 and -0.2 UI from the detector's zero, with the ring's snapshot -219, -16, -19 and -32 ppm from the model's point.

## 4 Faults

All three planted faults were caught: the pump cascode slip by cp_mismatch (318 to 333 % at the four corners), the
band-search slip by logic_lock_cases (4), and the VCO band-capacitor slip by lock_time_tt (150 us at tt, the model's
bound, 246 CPU s for the one corner).
