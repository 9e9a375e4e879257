# Train bench records

The train bench (incleva/train.py) measures every block at the corner with incleva/characterise.py, writes the
parameter file into its run folder, builds the model with `make model` under build/model.lock and runs
`incleva_model train` on that file. Every figure below is from the bit-level model around the Verilated logic, on
parameters measured from the schematic of every block (transistors with estimated wire loads, no layout) at the same
corner in the same run. Error counts and the jitter tolerance are model estimates that assume the latch-input noise
of the corner's characterisation (0.23 to 0.26 mV rms), 1.5 ps rms of random jitter on the data edges, 40 mVpp of
50 MHz supply ripple through the pushing of each band, and seed 20261219. CPU is the bench's own cpu_seconds on a
machine shared with other simulations.

## 1 Four corners

Command: `signoff sim signoff/incleva.toml train --corner C -j 1 --out build/model/C` at commit fdc5694, one corner
after another. The same runs at commit 2341b86, before the last merge of main, gave every model figure below to
its last digit. The figures and the rows that judge them are given in the table below.

| Figure | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|
| lock_us | 40.24 | 42.45 | **150** (bound) | **150** (bound) | lock_time, at most 50 |
| relock_us | 1.702 | 1.702 | 1.702 | 1.702 | relock_time, at most 2 |
| errors_plus300ppm | 0 | 0 | 0 | 0 | track_plus, at most 0 |
| errors_minus300ppm | 0 | 0 | 0 | 0 | track_minus, at most 0 |
| tracked_bits | 1000000 | 1000000 | 1000000 | 1000000 | track_bits, at least 1000000 |
| jtol_5mhz_uipp | 0.554 | 0.712 | 0.783 | 0.475 | jitter_tolerance (stretch), at least 0.4 |
| jtf_bandwidth_mhz | 11.94 | 8.92 | **13.53** | 7.74 | jtf_bandwidth, 4 to 13 |
| jtf_peaking_db | 0.405 | 0.381 | 0.492 | 0.555 | jtf_peaking, at most 1.1 |
| lock_band, lock_vctrl_v at 625 MHz | 8, 0.725 | 13, 0.975 | 11, 0.791 | 2, 0.707 | |
| lock_kvco_mhz_per_v | 116.2 | 86.3 | 136.3 | 90.7 | plan: 60 to 120 |
| idle_drift_mv, largest over the idles | 3.85 | 3.96 | 0.13 | 0.24 | |
| logic_prbs_errors, both offsets | 0 | 0 | 0 | 0 | |
| bits simulated | 4250765 | 4126421 | 4459786 | 4693737 | |

Every row is met at tt and ss_hot. lock_time misses at ss_cold and ff_cold and jtf_bandwidth misses at ss_cold
(section 3). The logic's own PRBS31 checker was in sync and counted no error in either tracking run at every corner.
Every relock took 1.702 us after idles of 0.5, 1.5 and 10 ms and 1.382 us after wakes at 10 to 90 % of a 3.69 us
refresh, with no failed wake.

## 2 Lock from reset by target

Each target sets the reference to an eighth of it and the data to 16 times the reference. Lock time runs from
reset release to a lock that then holds 30 us, in us, with the band that locked; 150 is the time-out and means no
lock.

| Target | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 625 MHz | 39.65 (8) | 39.62 (13) | 35.24 (11) | **72.67** (2) |
| 0.6 V of the band holding 625 MHz | 40.22 (7) | 42.45 (12) | **150** (11) | **150** (2) |
| 0.85 V of that band | 30.52 (8) | 32.00 (13) | 30.91 (11) | 30.52 (2) |
| 1.1 V of that band | 39.83 (9) | 39.08 (14) | 37.42 (12) | 36.62 (3) |
| midway to the park point above | 34.04 (9) | 39.89 (13) | 38.24 (11) | **150** (3) |
| midway to the park point below | 40.24 (7) | 42.35 (13) | **150** (11) | 40.46 (1) |

## 3 Misses

Each miss comes from the shape of the ring's tuning curve at the cold corners, which the characterisation measures
nearly flat below 0.7 V, where the control transconductor turns on. On band 11 at ss_cold the frequency rises only
3.9 MHz from 0.5 to 0.7 V and then 13.6 MHz from 0.75 to 0.85 V. On band 2 at ff_cold the slope is 28 MHz/V below
0.7 V and 91 MHz/V above.

- Targets low in a band. The band search keeps the band whose park point is nearer the target, so the targets at
  0.6 V of band 11 (612.66 MHz) and midway between bands 10 and 11 (610.92 MHz) at ss_cold stay on band 11, as do
  0.6 V of band 2 (621.51 MHz) and midway between bands 2 and 3 (662.06 MHz, kept on band 3) at ff_cold. There the
  FLL brings vctrl to about 0.60 V, at or below vwin's lower assert level (0.601 V at ss_cold, 0.606 V at ff_cold),
  and the lock check refuses it. The logic repeats the FLL and the band search, keeps the same band each time, and
  never locks. The band below would hold each of these targets at 1.02 to 1.06 V, inside the window.
- 625 MHz at ff_cold. The target lies at 0.707 V on band 2, at the knee. The FLL's bursts carry vctrl into the flat
  part, and its secant sizing does not bring the 512-cycle count within 0.2 % before the 20 us time-out. The second
  band search keeps band 2 and the lane locks 72.67 us after reset release.
- jtf_bandwidth at ss_cold. The lock point (band 11, 0.791 V) lies on the steep part of the curve, where Kvco is
  136 MHz/V against the plan's 60 to 120. The linear loop L(s) = 2 Kpd Kvco Z(s)/s with the measured detector slope
  (49.6 uA/UI), that Kvco, the measured filter and one UI of detector delay gives 13.7 MHz, against the model's 13.53.

## 4 CPU

The bench's CPU at commit fdc5694 is given in the table below, in CPU seconds. The model was already built in
these runs. A clean `make model` (Verilator and both model binaries) costs 31.3 CPU s, paid by the first corner
that runs in a fresh copy, so the first corner costs about 30 s more.

| Part | tt | ss_hot | ss_cold | ff_cold | Plan |
|---|---|---|---|---|---|
| characterisation | 162.4 | 166.2 | 138.4 | 164.3 | |
| model | 17.0 | 13.0 | 15.4 | 13.0 | 30 |
| whole bench | 179.8 | 179.6 | 154.1 | 177.6 | 180 |
| wall, s | 181.2 | 180.9 | 155.3 | 179.1 | |

The model's CPU is spent mostly in the front end: every data transition's crossing is found on the latch-input
waveform summed over the 32 UI pulse response, and the tracking runs alone hold about half of the 4.1 to 4.7 million
bits simulated.

## 5 Runs on the way

- The model was first developed on the hand-written parameters of tests/cases/model_tt.params. There its jitter
  transfer gave 11.6 MHz and 0.43 dB, against 11.3 MHz and 0.39 dB from the linear loop with no detector delay, and
  every row was met in 7 to 20 CPU s.
- Before the characterisation reached main, the bench was run at each corner in a scratch clone of this branch merged
  with the characterisation's branch (commit f7ed58e, curves down to 0.5 V in coarse steps, VCO curves extrapolated
  beyond their end points, and no 625 MHz target yet). It missed lock_time at ss_cold on the same two targets and at
  ff_cold midway between bands 2 and 3, and jtf_bandwidth at ss_cold with 15.10 MHz and Kvco 152.9 MHz/V. tt and
  ss_hot met every row.
- The planted band-search slip (tests/faults/band_search_slip.patch) was applied to a copy and the model run on the
  hand-written parameters: no target locked (lock_us 150 at all five) and each tracking run made over 620000 errors
  in its 10^6 bits.

## 6 After the logic repairs, in CI

The misses of sections 1 to 5 came from targets at the bottom of a band's window and from an FLL that crept near
the VCO's knee. Both were mended in the logic (design notes 10.6 and 10.7). In the clean-clone CI at commit 9d1d1ee
(Clean-clone CI run 3, section 3) lock_us is 40.24, 42.55, 41.01 and 43.36 us at tt, ss_hot, ss_cold and ff_cold,
every other locked train row holds at every corner, and jtf_bandwidth still misses at ss_cold (13.53 MHz against 13),
where Kvco at lock is 136.3 MHz/V. The bench cost 117 to 138 CPU s a corner there, 11.5 to 12.4 s of it the model.

## 7 Every band measured, and the refresh's drift

Command: `signoff sim signoff/incleva.toml train --corner C -j 1 --out build/sim/FOLDER`, one run at a time. The
characterisation measures every band at 0.6, 0.85 and 1.1 V with its own pushing and the holding band again from
its own operating point (runs/characterise.md), and the model reads each band's own curve. The model now also wakes
after an idle of 3 ms, and before a refresh starts and after it ends besides the five points through it, and prints
idle_drift_pct, the largest frequency error of the ring against the target at a wake request, from the VCO table at
the band and vctrl then. The logic's refresh still counts 256 cycles. `signoff sim` ran each corner a second time at
the crossing point of relock_time_ff_hot_lowv (105 C, 1.71 V), which at ss_hot is ss_hot itself, with the same
figures.

The figures and the rows that judge them are given in the table below (model, on parameters measured from the
schematic at the same corner).

| Figure | tt, commit 6b9a5af (train_tt_v2) | tt, commit 70644df (train_tt) | ss_hot, commit 70644df (train_ss_hot) | Row |
|---|---|---|---|---|
| lock_us | 40.28 | 43.48 | 42.29 | lock_time and lock_time_tt, at most 50 |
| relock_us | 1.702 | 1.702 | 1.702 | relock_time, at most 2 |
| idle_drift_pct | 0.0721 | 0.0727 | 0.0731 | idle_refresh_drift, at most 0.1 |
| errors_plus300ppm, errors_minus300ppm | 0, 0 | 0, 0 | 0, 0 | track_plus, track_minus, at most 0 |
| tracked_bits | 1000000 | 1000000 | 1000000 | track_bits, at least 1000000 |
| jtol_5mhz_uipp | 0.664 | 0.601 | 0.712 | jitter_tolerance (stretch), at least 0.4 |
| jtf_bandwidth_mhz, jtf_peaking_db | 12.39, 0.402 | 12.30, 0.397 | 11.98, 0.363 | 4 to 13 MHz, at most 1.1 dB |
| lock_band, lock_vctrl_v | 8, 0.7257 | 8, 0.7250 | 13, 0.9672 | |
| lock_kvco_mhz_per_v | 120.5 | 120.1 | 114.6 | |
| worst lock target | midway to band 7 (40.28) | 0.6 V of band 8 (43.48) | midway to band 12 (42.29) | |
| bits simulated | 4339535 | 4347995 | 4267299 | |
| CPU s: characterisation, model, whole | 223.9, 17.2, 241.5 | 224.5, 15.2, 240.0 | 267.9, 18.1, 286.3 | plan: 180 |

Every row is met at both corners. The relock took 1.677 to 1.702 us after idles of 0.5 to 10 ms, before a refresh
and after one, and 1.382 us at 10 to 90 % of a 3.69 us refresh, with no failed wake. The refresh starts 500 us after
idle entry.

The drift the refresh leaves differs between the corners. At tt (droop 0.62 mV/ms) no refresh corrects vctrl, and
the error grows with the idle: 0.007, 0.018, 0.036 and 0.072 % after 0.5, 1.5, 3 and 10 ms. At ss_hot (7.8 mV/ms)
the error stands near 0.071 to 0.073 % at every wake but one, the 10 ms idle, where a refresh had just corrected it
to 0.005 %. A 256-cycle count resolves 0.2 %, so the figure can reach about 0.2 % where the droop is faster or the
corrections land less kindly; the 1024-cycle refresh of the plan holds it to about 0.05 %.

Not run here: ss_cold and ff_cold at their own temperature and supply, and the planted band-capacitor slip on
lock_time_tt.

## 8 Fast process at 105 C and 1.71 V

Command: `signoff sim signoff/incleva.toml train --corner ff_cold --at temp=105 --at vdd=1.71 -j 1 --out
build/sim/train_ff_hot_lowv` at commit 6b9a5af, the crossing of relock_time_ff_hot_lowv. The characterisation
measured an idle droop of 89.4 mV/ms there, against the plan's 10 mV/ms. The figures are given in the table below
(model).

| Figure | Value | Row |
|---|---|---|
| lock_us | 41.44 | lock_time, at most 50 (met) |
| relock_us | **29.64** | relock_time_ff_hot_lowv, at most 2 (missed) |
| idle_drift_pct | **0.980** | idle_refresh_drift, at most 0.1 (missed; the row judges the four corners, not this crossing) |
| relock_us after 0.5, 1.5, 3 and 10 ms | 29.64, 25.66, 1.70, 1.70 | |
| relock_us before a refresh, at 10 to 90 % of it, after it | 25.72; 1.38, 1.38, 1.38, 25.40, 1.38; 1.70 | |
| idle_drift_pct at those wakes | 0.68 to 0.98, 0.017 after a refresh | |
| idle_drift_mv | 44.7 | |
| lock_band, lock_vctrl_v, lock_kvco_mhz_per_v | 4, 0.8565, 137.1 | |
| errors at +-300 ppm, jtol_5mhz_uipp, jtf | 0 and 0, 0.617, 10.91 MHz and 0.445 dB | |
| CPU s: characterisation, model, whole | 288.3, 16.6, 305.3 | |

In 0.5 ms of idle vctrl droops 45 mV and the ring slows about 0.98 %, at the edge of the wake's 1 % count. Where
the count falls outside it the wake reruns the FLL and relocks in 25 to 30 us. A refresh every 0.5 ms corrects too
late for this droop whatever its count length. The cause is the leakage of vctrl in idle (design notes, 11.13).
