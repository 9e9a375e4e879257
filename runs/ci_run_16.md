# CI run 16

Clean clone of main at 3978f00, `HOME=/tmp/cihome16 CI=true bash .ci/run` on 8 cores.

| Item | Result |
|---|---|
| exit | 0 |
| wall time | 5102 s (1:25:02) |
| CPU | 360.7 minutes (21458.7 s user, 185.7 s system) |
| unit tests | 688 passed |
| signoff/vco.toml | SIGNOFF PASS |
| signoff/incleva.toml | SIGNOFF OPEN (58 of 67 spec items passed), only pending rows missed |
| planted faults | 3 of 3 caught, and 1 of 1 for the VCO |

3978f00 differs from CI run 15's 7daac96 only in README, design notes, signoff/pending and runs/ci_run_15.md.
The host was slower still: the characterisation took 953 to 1672 CPU s a point, against 618 to 1099 in run 15.
The logic bench gave failures = 6, all in end_top_1p1 and end_bottom_1p1, and drift_hot_to_cold 9 checks with 0
failed. half_clock_ratio_tt_hot_lowv 2.000 and half_clock_swing_tt_hot_lowv 705.8 mVppd were met. Per-row
figures are in the run's build/signoff/incleva/report.json, which is not committed.
