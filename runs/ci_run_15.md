# CI run 15

Clean clone of main at 7daac96, `HOME=/tmp/cihome15 CI=true bash .ci/run` on 8 cores.

| Item | Result |
|---|---|
| exit | 0 |
| wall time | 4273 s (1:11:13) |
| CPU | 323.6 minutes (19249.1 s user, 167.0 s system) |
| unit tests | 688 passed |
| signoff/vco.toml | SIGNOFF PASS |
| signoff/incleva.toml | SIGNOFF OPEN (58 of 67 spec items passed), only pending rows missed |
| planted faults | 3 of 3 caught, and 1 of 1 for the VCO |

7daac96 differs from CI run 14's f89bf24 only in documents and records, so the same work took 2.7 times the CPU:
the host was slower (its characterisation took 618 to 1099 CPU s a point). The pending row cpu_budget still quotes
CI run 12. Every row met in CI run 14 was met again here, with half_clock_ratio_tt_hot_lowv 2.000 and
half_clock_swing_tt_hot_lowv 705.8 mVppd. Per-row figures are in the run's build/signoff/incleva/report.json, which
is not committed.
