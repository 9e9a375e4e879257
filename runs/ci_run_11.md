# Clean-clone CI run 11, 2026-12-22

The whole CI was run on a clean clone of main at commit 0278051, with an empty HOME: `git clone /work/main
/work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -v bash .ci/run` on the 8-core machine, after the
machine had been restarted. From the 27th minute of the lane bench at ff_cold on, up to five one-thread ngspice runs
of copies of its deck ran beside it, so the wall time of the faults is not comparable with other runs. It was the
first run with the characterisation made once a build (make characterised).

It failed (exit 2). The lane bench at ff_cold had not finished after its 30 minutes, because ngspice could not solve
the lane's operating point there (design notes 11.16).

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 3083 s | 7276 s user, 118 s system (123.2 CPU minutes) |
| unit tests (669 passed) | 86 s | |
| signoff run signoff/incleva.toml, spec | 1853 s | |
| signoff run signoff/incleva.toml, faults | 490 s | |

The machine ran about twice as fast as in run 10: the vco bench at tt took 196 CPU s against 781.

## 2 CPU per corner

Each figure is the bench's own cpu_seconds, in CPU seconds.

| Bench or step | tt | ss_hot | ss_cold | ff_cold | ff_cold at 105 C, 1.71 V |
|---|---|---|---|---|---|
| make characterised | 426.4 | 353.1 | 481.2 | 573.6 | 300.0 |
| train | 14.4 | 13.7 | 14.3 | 13.2 | 298.3 |
| lane | 326.5 | 281.8 | 354.1 | out of time | |
| lane: transistor lane alone | 283.4 | 249.3 | 306.4 | | |
| lane: CPU s a bit | 1.51 | 1.33 | 1.63 | | |
| capture | 54.9 | 51.2 | 66.1 | 229.1 | |
| vco | 195.8 | 188.3 | 181.6 | 234.0 | |
| vco_start | 107.5 | 100.8 | 109.5 | 151.9 | |
| vco_pole | 13.4 | 5.1 | 13.3 | 20.2 | |
| vwin | 16.3 | 14.9 | 18.0 | 16.0 | |
| droop | 4.4 | 5.6 | 4.4 | 12.2 | 2.7 |
| logic (model cases, Icarus reset) | 20.1 | | | | |

The train bench at ff_cold at 105 C and 1.71 V characterised afresh (298 CPU s): the row's point reaches the bench
as `.temp 105` and the command line's as `.temp 105.0`, so the two inputs digests differed. The digest now reads
numbers in the corner's header alike (tests/test_characterise.py).

## 3 Verdicts

- signoff/vco.toml: SIGNOFF PASS (lock, pex, lvs, drc, spec, faults).
- signoff/incleva.toml: SIGNOFF FAIL. The lane at ff_cold gave no value, so lane_prbs, lane_bits, eye_height,
  eye_width, model_eye, lane_phase_end and review_capture_slack had no value there. logic_failures read 8 failed
  checks against the 6 that its pending row named: the case drift_hot_to_cold failed 2 of its 9 checks
  (design notes 10.21). Every other row printed a value within its limit or under its pending row.
- Planted faults, 3 of 3 caught: band_search_slip by logic_lock_cases (4 failed checks at tt), cp_cascode_slip by
  cp_mismatch (443.5 % at ss_hot), vco_band_cap_slip by lock_time_tt (150 us at tt, the train bench's bound).

## 4 Values

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vco_cover_low (MHz) | 353.98 | 235.94 | 273.68 | 541.68 |
| vco_cover_high (MHz) | 1050.97 | 722.66 | 861.41 | 1544.74 |
| vco_pushing (%/100 mV) | 1.128 | 1.011 | 1.325 | 1.149 |
| vco_reach (steps) | 1.095 | 1.114 | 0.980 | 1.075 |
| vco_kvco_ratio | 1.132 | 1.119 | 1.209 | 1.136 |
| vpark_level (V) | 0.8513 | 0.8470 | 0.8479 | 0.8501 |
| cp_mismatch (%) | 0.74 | 0.99 | 1.19 | 0.97 |
| lock_time (us) | 42.69 | 40.86 | 42.23 | 42.02 |
| relock_time (us) | 1.702 | 1.702 | 1.702 | 1.702 |
| jitter_tolerance (UIpp at 5 MHz) | 0.831 | 0.759 | 0.712 | 0.831 |

cp_mismatch_mc was 3.86 % at its worst sample (18) of 30, energy 21.19 pJ/bit at tt, and track_plus and
track_minus 0 errors in 1e6 bits at every corner.
