# CI run 14

Clean clone of main at f89bf24, `HOME=/tmp/cihome14 CI=true bash .ci/run` on 8 cores.

| Item | Result |
|---|---|
| exit | 0 |
| wall time | 1921 s (32:01) |
| CPU | 121.4 minutes (7164.9 s user, 120.5 s system) |
| unit tests | 688 passed |
| signoff/vco.toml | SIGNOFF PASS |
| signoff/incleva.toml | SIGNOFF OPEN, only pending rows missed |
| planted faults | 3 of 3 caught |

The half-speed rows half_clock_ratio_tt_hot_lowv and half_clock_swing_tt_hot_lowv ran at tt, 105 C and 1.71 V on
the limiter div2 and are off the pending list. Per-row figures are in the run's build/signoff/incleva/report.json,
which is not committed.
