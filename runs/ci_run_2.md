# Clean-clone CI run, 2026-12-21

Command: `HOME=<empty folder> CI=true /usr/bin/time bash .ci/run` in a fresh clone of main at commit d98e79f,
8 cores, with nothing else running on the machine. It took 350 s of wall time and 39.3 CPU minutes (2317 s user,
42 s system, signoff and everything it started). 127 unit tests passed. Verdict: SIGNOFF OPEN (every miss stands
in signoff/pending), exit 0. The fault check caught the planted pump fault in 10 s.

Every figure below is from the schematic of every block (transistors, with estimated wire loads, no layout), from
ngspice through `signoff run`.

## 1 Lane

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| bits_compared | 128 | 128 | 128 | 128 |
| eye_height_mv | 578.6 | 513.8 | 562.5 | 502.9 |
| eye_width_ui | 0.810 | 0.796 | 0.822 | 0.865 |
| energy_pj_per_bit | 20.66 | 15.15 | 16.09 | 28.44 |
| start_phase_error_ui | 0.105 | 0.107 | 0.110 | 0.064 |
| band, vctrl_v | 8, 0.733 | 13, 0.979 | 11, 0.798 | 2, 0.711 |
| cpu_seconds_search | 32.7 | 26.7 | 35.3 | 55.1 |
| cpu_seconds_per_bit | 1.07 | 0.99 | 1.03 | 1.17 |
| cpu_seconds_total | 238 | 216 | 233 | 280 |

## 2 Other rows

| Row | Figure | Where |
|---|---|---|
| channel_loss | 6.153 dB | tt |
| channel_xtalk | -29.04 dB | tt |
| channel_pulse | 0.1067 % | tt |
| cp_mismatch | 0.543 / 0.983 / 0.924 / 0.468 % | tt / ss_hot / ss_cold / ff_cold |
| cp_mismatch_mc | 9.10 % worst of 30, 2 over 5 % (pending) | tt, sample 13 |
| vco_cover_low | 360.4 / 242.3 / 286.1 / 542.6 MHz | tt / ss_hot / ss_cold / ff_cold |
| vco_cover_high | 1052.5 / 723.3 / 873.7 / 1530.0 MHz | same |
| vco_pushing | 1.315 / 1.279 / 1.453 / 1.330 %/100 mV | same |
| pd_gain | 54.7 / 51.2 / 49.5 / 65.0 uA/UI | same |
| pd_zero_phase | -0.008 / -0.017 / -0.018 / -0.002 UI | same |
| pd_gain_tt_range | 49.8 to 58.9 uA/UI | tt, -40 and 105 C, 1.71 to 1.89 V |
| pd_zero_phase_tt_range | -0.013 to -0.003 UI | same |
| pd_gain_ff_hot_lowv | 47.9 uA/UI | ff_cold at 105 C, 1.71 V |
| pd_zero_phase_ff_hot_lowv | +0.016 UI | same |
| demux_order | 1 | tt |
| demux_order_tt_hot_lowv | 1 | tt at 105 C, 1.71 V |
| lane_prbs_tt, lane_prbs, lane_bits | 0 errors in 128 bits at every corner | all four |
| eye_height | 502.9 mVppd worst | ff_cold |
| eye_width | 0.796 UI worst | ss_hot |
| energy | 20.66 pJ/bit | tt |

The FLL legs, printed by the cp bench but judged by no row, gave 16.0 / 15.5 / 15.0 / 16.5 uA (up) and 16.1 / 15.7
/ 15.5 / 16.4 uA (down). The train, model, logic and flow rows have no bench yet and stand in signoff/pending.

## 3 CPU against the budget

The CPU of each bench below is the one it prints (lane, vco, pdgain) or ngspice's elapsed time of each
single-threaded run (demux); the cp runs print neither, so their share is the rest of the total.

| Bench | Runs | CPU, s | Per run, s |
|---|---|---|---|
| lane | 4 | 967 | 216 to 280 (0.99 to 1.17 s a bit) |
| pdgain | 11 | 676 | 54 to 67 |
| vco | 4 | 247 | 44 to 91 |
| demux | 2 | 164 | 80 to 83 |
| cp, channel, fault, tests and set-up | 36 and more | about 305 | cp about 7 |
| Whole CI | | 2359 | |

The first clean-clone CI (runs/ci_run_1.md) took 180 CPU minutes and 30 minutes of wall time on 8 cores, with the
lane at 4.4 to 4.7 CPU s a bit. This one takes 39 CPU minutes, with the lane at 0.99 to 1.17 CPU s a bit. The
lane records made while other simulations shared the machine (runs/lane.md) gave 1.5 to 1.8 CPU s a bit for the
same decks, since CPU time per Newton iteration rises with the machine's load.

## 4 Two cores

The same commit was run again in another fresh clone, confined to two cores:
`HOME=<empty folder> CI=true /usr/bin/time taskset -c 0,1 bash .ci/run`. It took 966 s (16.1 minutes) of wall
time and 32.0 CPU minutes (1887 s user, 33 s system), with the same verdict, exit 0, and every row value
identical to the 8-core run (values.csv of both runs compared). The lane cost 0.73 to 0.86 CPU s a bit there
(201, 168, 172 and 183 s at tt, ss_hot, ss_cold and ff_cold). Both runs put CI far inside the two hours on two
cores; the parts still to come (characterisation, train, the extracted VCO and the flow) are to be added against
that margin.

## 5 Final commit

The change was then read once more, and the crossed-corner table was made to read the corner order through
tools/corner_point.py (commit abca172; records, docs and the crossed-corner script changed in between). The whole
CI was run again on a fresh clone of commit abca172, 8 cores, with nothing else running:
`HOME=<empty folder> CI=true /usr/bin/time bash .ci/run`. It took 337 s of wall time and 36.5 CPU minutes (2149 s
user, 44 s system). 127 unit tests passed, the verdict was SIGNOFF OPEN with exit 0, the fault was caught in 10 s,
and every row value in the table of section 2 and the lane figures of section 1 came out the same. The lane cost
0.79 to 1.06 CPU s a bit (203, 185, 222 and 261 s at tt, ss_hot, ss_cold and ff_cold).
