# Clean-clone CI run 13, 2026-12-23

The whole CI was run on a clean clone of main at commit 1cf816c, with an empty HOME: `git clone /work/main
/work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -v bash .ci/run` on the 8-core machine, with nothing
else running. The commit adds only records, README text and pending reasons to a8cb00a, the commit of run 12.

It passed (exit 0). signoff/vco.toml gave SIGNOFF PASS and signoff/incleva.toml SIGNOFF OPEN, 56 of 65 spec items
passed, and every row that missed stood under its pending row (logic_failures, vco_control_pole and the seven flow
rows).

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 1882 s | 7836 s user, 123 s system (132.6 CPU minutes) |
| unit tests (678 passed) | 112 s | |
| signoff run signoff/incleva.toml, spec | 662 s | |
| signoff run signoff/incleva.toml, faults | 401 s | |

## 2 CPU per corner

Each figure is the bench's own cpu_seconds, in CPU seconds.

| Bench or step | tt | ss_hot | ss_cold | ff_cold | ff_cold at 105 C, 1.71 V |
|---|---|---|---|---|---|
| make characterised | 495.1 | 405.0 | 530.2 | 627.1 | 340.1 |
| train | 14.2 | 14.4 | 15.0 | 14.0 | 13.7 |
| lane | 336.2 | 297.0 | 337.6 | 377.4 | |
| vco | 232.0 | 212.9 | 245.2 | 272.7 | |

## 3 Faults and values

The three planted faults were caught as in run 12: band_search_slip by logic_lock_cases (4 failed checks at tt),
cp_cascode_slip by cp_mismatch (443.5 % at ss_hot) and vco_band_cap_slip by lock_time_tt (150 us at tt). The rows
compared with run 12 (lane_prbs, eye_height, eye_width, model_eye, energy, lock_time, relock_time, vco_cover_low,
vco_cover_high, vco_control_pole, cp_mismatch_mc and logic_failures) read the same figures, as the circuits, code and
seeds are those of run 12; runs/ci_run_12.md section 4 holds them.
