# Clean-clone CI run 6, 2026-12-21

The whole CI was run once on a clean clone of main at commit 67bf524, with an empty HOME:
`git clone /work/main /work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S" bash .ci/run`
on the 8-core machine. This is the first CI with the VCO drawn. `make test` draws it (make gds), extracts it C-only
with Magic through `signoff extract` and puts the kit's poly head terms back (make pex, build/pex/vco.spice), runs
`signoff run signoff/vco.toml` on the drawn ring alone, then `signoff run signoff/incleva.toml`, in which every bench
that holds the vco cell (vco, vco_start, train, lane, droop) simulates that extraction. The other blocks are still
schematic, so signoff labels the rows "on the schematic" and its values file names the netlist "schematic": that
label covers every bench in which any block is schematic. The CI's vco/tt/cells.spice holds the extracted vco
subcircuit (2059 extracted capacitors and the head terms).

It exited 0. signoff/vco.toml gave SIGNOFF PASS and signoff/incleva.toml SIGNOFF OPEN, with every failed item in
signoff/pending.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1336 s | 6626 s user, 109 s system (112.3 CPU minutes) |
| unit tests (509 passed) | 83 s | |
| signoff/vco.toml (drc, lvs, pex, ring at four corners, one fault) | about 60 s | |
| signoff/incleva.toml spec check (every bench at every corner) | 903 s | |
| signoff/incleva.toml faults (three planted faults) | 263 s | |

The run was not repeated on two cores. At 112 CPU minutes it would take about an hour there.

## 2 The drawn ring alone (signoff/vco.toml)

| Check | Result |
|---|---|
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs (Magic and netgen) | match |
| pex | vco.wiring_fF 3848.4 |
| area | vco.area_um2 38794 |
| fault vco_port_row_slip | caught by lvs: ports outp and qp shorted, outp and qn shorted |

The ring bench (ring alone on a bias fixture, band 8, vctrl 0.85 V, extracted):

| Corner | Supply step (V) | freq_low_mhz | freq_high_mhz | ring_pushing (%/100 mV) | CPU s |
|---|---|---|---|---|---|
| tt | 1.75 to 1.85 | 641.32 | 644.50 | 0.495 | 15.4 |
| ss_hot | 1.71 to 1.81 | 436.17 | 438.13 | 0.449 | 19.9 |
| ss_cold | 1.71 to 1.81 | 506.75 | 509.39 | 0.521 | 19.8 |
| ff_cold | 1.79 to 1.89 | 960.12 | 964.92 | 0.499 | 28.0 |

ring_pushing (at most 2 %/100 mV) is met at every corner.

## 3 CPU of each bench a corner

| Bench | tt | ss_hot | ss_cold | ff_cold | Other points | Plan |
|---|---|---|---|---|---|---|
| train (characterise and model) | 376.8 | 392.5 | 325.7 | 471.4 | 230.9 at ff_cold, 105 C, 1.71 V | 180 |
| of which the characterisation | 362.9 | 379.3 | 312.2 | 458.4 | 218.4 | |
| lane (characterise, model, snapshot, capture sweep, 190 bits) | 506.5 | 504.7 | 526.3 | 634.6 | | 420 |
| of which the characterisation | 298.9 | 314.5 | 305.7 | 386.6 | | |
| of which the transistor lane | 179.2 | 159.6 | 189.8 | 210.0 | | |
| transistor lane, CPU s a bit | 0.95 | 0.85 | 1.01 | 1.12 | | 1.5 |
| vco | 198.3 | 202.9 | 203.0 | 227.3 | | 180 |
| vco_start | 96.9 | 86.4 | 101.1 | 120.4 | | |
| pdgain | 41.9 | 41.9 | 40.2 | 42.1 | 39.6 to 42.5 at the seven crossed points | |
| cp | 9.7 | 6.5 | 6.7 | 13.5 | 5.4 to 14.8 for each of the 30 samples at tt | |
| ring (signoff/vco.toml) | 15.4 | 19.9 | 19.8 | 28.0 | | |

The extraction adds 2059 capacitors to the ring. The vco bench costs 198 to 227 CPU s a corner against 115 to 138 s
on the schematic (Clean-clone CI run 4), over the plan's 180; the transistor lane's own part did not grow (0.85 to
1.12 CPU s a bit against 1.12 to 1.39). The band-cap slip's train run at tt cost 251.8 CPU s.

## 4 Rows

Figures are in the order tt, ss_hot, ss_cold, ff_cold. The VCO is the extraction in every bench that holds it; every
other block is schematic. Model figures come from the bit-level model on parameters characterised in the same run.

| Row | tt | ss_hot | ss_cold | ff_cold | Limit | State |
|---|---|---|---|---|---|---|
| vco_cover_low | 357.02 MHz | 239.04 | 277.11 | 543.28 | at most 560 | met |
| vco_cover_high | 1057.16 MHz | 728.82 | 866.89 | 1547.91 | at least 700 | met |
| vco_pushing | 1.206 %/100 mV | 1.076 | 1.359 | 1.187 | at most 2 | met |
| vco_reach (own) | 1.070 steps | 1.113 | 0.959 | 1.053 | at least 0.85 | met |
| vco_kvco_ratio (own) | 1.128 | 1.116 | 1.209 | 1.134 | at most 1.5 | met |
| vco_step (own) | 6.695 % | 6.802 | 6.969 | 6.582 | at most 7 | met |
| vco_start (own) | 90.1 ns | 143.2 | 29.6 | 63.3 | at most 300 | met |
| lock_time (model) | 43.18 us | 41.24 | 41.93 | 42.06 | at most 50 | met |
| lock_time_tt (own, model) | 43.18 us | | | | at most 50 | met |
| relock_time (model) | 1.70 us | 1.70 | 1.70 | 1.70 | at most 2 | met |
| relock_time_ff_hot_lowv (own, model) | | | | 1.70 us at 105 C, 1.71 V | at most 2 | met |
| idle_refresh_drift (own, model) | 0.0064 % | 0.0322 | 0.0029 | 0.0022 | at most 0.1 | met |
| track_plus, track_minus (model estimate) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | met |
| track_bits (model) | 1e6 | 1e6 | 1e6 | 1e6 | at least 1e6 | met |
| jitter_tolerance (stretch, model estimate) | 0.649 UIpp | 0.712 | 0.712 | 0.633 | at least 0.4 | met |
| jtf_bandwidth (own, model) | 11.69 MHz | 11.94 | 10.99 | 10.96 | 4 to 13 | met |
| jtf_peaking (own, model) | 0.44 dB | 0.36 | 0.35 | 0.51 | at most 1.1 | met |
| lane_prbs, lane_prbs_tt | 0 errors | 0 | 0 | 0 | 0 | met |
| lane_bits | 128 | 128 | 128 | 128 | at least 127 | met |
| eye_height | 608.3 mVppd | 447.4 | 587.5 | 502.1 | at least 60 | met |
| eye_width | 0.897 UI | 0.634 | 0.890 | 0.774 | at least 0.55 | met |
| energy | 20.92 pJ/bit | | | | at most 47 | met |
| model_eye | 5.0 % | 19.92 | 8.8 | 9.6 | at most 20 | met |
| lane_phase_end (own) | 0.051 UI | 0.070 | 0.039 | 0.062 | within 0.1 | met |
| review_capture_slack (own) | 251.2 ps | 77.3 | 132.2 | 384.0 | at least 25 | met |
| idle_droop (own) | 0.025 mV/ms | 0.721 | 0.009 | 0.008 | at most 10 | met |
| idle_droop_ff_hot_lowv (own) | | | | 0.357 mV/ms at 105 C, 1.71 V | at most 10 | met |
| cp_mismatch | 0.539 % | 1.205 | 1.042 | 0.102 | at most 5 | met |
| cp_mismatch_mc | 6.32 % worst of 30 (sample 8) | | | | at most 5 | missed, pending |
| logic_failures | 6 of 246 checks | | | | 0 | missed, pending |
| logic_no_band | 4 | | | | at least 1 | met |
| logic_lock_cases (own) | 0 | | | | 0 | met |
| reset_unknown, reset_checked | 0, 64 | | | | 0, at least 30 | met |

model_eye at ss_hot is 19.92 % against at most 20, met by 0.08 %; it was 17.7 % on the schematic VCO (Clean-clone CI
run 4). The other rows of the project's own (pd_gain 49.5 to 65.0 uA/UI and pd_zero_phase -0.018 to -0.002 UI with
their crossed points, vwin 0.601 to 0.608 V and 1.105 to 1.114 V with 12.5 to 14.2 mV of hysteresis and at most
8.9 uA, demux_order 1) are met, and the channel gives 6.153 dB, -29.04 dB and 0.107 %. The flow rows are not
measured (no flow yet) and lane_half has no bench.

The lane ran on the model's codes: band 7, 14, 11 and 1 at vctrl 0.963, 0.773, 0.876 and 0.861 V, started +0.2,
-0.2, +0.2 and -0.2 UI from the detector's zero, with the ring's snapshot 75.7, 0.9, 9.6 and -31.6 ppm from the
model's point.

## 5 Faults

All four planted faults were caught: the layout's port-row slip by lvs in signoff/vco.toml (two ring nets shorted in
every stage), the pump cascode slip by cp_mismatch (318 to 333 % at the four corners), the band-search slip by
logic_lock_cases (4), and the VCO band-capacitor slip, now redrawn and extracted through make pex, by lock_time_tt
(150 us at tt, the model's bound).
