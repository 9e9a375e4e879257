# Clean-clone CI run 3, 2026-12-21

The whole CI was run once on a clean clone of main at commit 9d1d1ee, with an empty HOME:
`git clone /work/main /work/ci_clone`, then `HOME=<empty folder> CI=true /usr/bin/time -f "%e %U %S" bash .ci/run`
on the 8-core machine. It exited 0 with SIGNOFF OPEN: every failed item stands in signoff/pending. Every figure comes
from the schematic of every block (no layout); the train figures and model_eye come from the bit-level model on
parameters characterised in the same bench run.

## 1 Time

| Part | Wall | CPU |
|---|---|---|
| whole .ci/run | 733 s | 3058 s user, 82 s system (52.3 CPU minutes) |
| unit tests (350 passed) | 91 s | |
| spec check (every bench at every corner) | 381 s | |
| faults (three planted faults, each row rerun at every corner) | 206 s | |

The run was not repeated on two cores. At 52 CPU minutes it would take about half an hour there, inside the two
hours that CI allows.

## 2 CPU of each command bench a corner

Each bench prints its own CPU seconds. The table below gives them against the plan's budget (architecture,
section 4).

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| train (characterise and model) | 116.8 | 123.3 | 123.4 | 138.4 | 180 |
| of which the model | 12.3 | 11.8 | 12.4 | 11.5 | |
| lane (characterise, model, snapshot, 190 bits) | 238.5 | 227.0 | 213.4 | 248.1 | 420 |
| of which characterisation | 94.7 | 92.1 | 91.6 | 107.8 | 180 |
| of which the transistor lane | 138.5 | 129.7 | 116.6 | 133.3 | |
| vwin | 11.7 | 11.3 | 11.4 | 12.2 | |
| vco (post script) | 63.6 | 42.9 | 47.9 | 86.6 | 180 |
| pdgain (post script) | 41.2 | 40.9 | 41.9 | 43.4 | |
| logic (Icarus reset test and 20 model cases, no corner) | 14.4 | | | | 180 |

The same benches run one at a time by the block engineers on a loaded machine gave up to twice these figures (lane 405
to 582 s, characterisation 135 to 236 s; Lane bench records section 7, Characterisation record), so the CI figures
are the ones held against the budget.

## 3 Rows

| Row | tt | ss_hot | ss_cold | ff_cold | Limit | State |
|---|---|---|---|---|---|---|
| lock_time (model) | 40.24 us | 42.55 us | 41.01 us | 43.36 us | at most 50 | met |
| relock_time (model) | 1.70 us | 1.70 us | 1.70 us | 1.70 us | at most 2 | met |
| track_plus, track_minus (model estimate) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | met |
| track_bits (model) | 1e6 | 1e6 | 1e6 | 1e6 | at least 1e6 | met |
| jitter_tolerance (stretch, model) | 0.554 UIpp | 0.712 | 0.783 | 0.485 | at least 0.4 | met |
| jtf_bandwidth (own, model) | 11.94 MHz | 8.92 | 13.53 | 7.76 | 4 to 13 | missed at ss_cold, pending |
| jtf_peaking (own, model) | 0.40 dB | 0.38 | 0.49 | 0.58 | at most 1.1 | met |
| lane_prbs, lane_prbs_tt | 0 errors | 0 | 0 | 0 | 0 | met |
| lane_bits | 128 | 128 | 128 | 128 | at least 127 | met |
| eye_height | 607.4 mVppd | 432.5 | 586.4 | 502.3 | at least 60 | met |
| eye_width | 0.896 UI | 0.634 | 0.876 | 0.720 | at least 0.55 | met |
| energy | 20.67 pJ/bit | | | | at most 47 | met |
| model_eye | 6.7 % | 17.8 % | 3.8 % | 8.4 % | at most 20 | met |
| lane_phase_end (own) | 0.062 UI | 0.068 | 0.039 | 0.078 | within 0.1 | met |
| vwin_low, vwin_high (own) | 0.600, 1.096 V | 0.595, 1.093 | 0.601, 1.107 | 0.606, 1.101 | 0.575 to 0.625, 1.075 to 1.125 | met |
| logic_failures | 3 | | | | 0 | missed, pending |
| logic_no_band | 3 | | | | at least 1 | met |
| logic_lock_cases (own) | 0 | | | | 0 | met |
| reset_unknown, reset_checked | 0, 64 | | | | 0, at least 30 | met |

The lane ran on the model's codes: band 8, 13, 11 and 2 at vctrl 0.727, 0.976, 0.795 and 0.707 V, started +0.2,
-0.2, +0.2 and -0.2 UI from the detector's zero. The ring's snapshot at those codes ran 1646, 2607, 1328 and 443 ppm
below 625 MHz. The rows of the earlier blocks (channel, cp, vco, pdgain, demux) gave the same figures as Clean-clone
CI run 2. cp_mismatch_mc stays at 9.10 % (pending after three attempts), and the flow rows are not measured.

## 4 Faults

All three planted faults were caught: the pump cascode slip by cp_mismatch, the band-search slip by
logic_lock_cases, and the VCO band-capacitor slip by lock_time.

## 5 Commits after the run

The commits after 9d1d1ee change documents and records, one comment in model/lane_model.cpp, and one piece of code:
the logic bench now builds the model through the train bench's build_model instead of its own copy of it. After
that change the logic bench's unit tests, the train bench's and the Icarus bench tests passed (61 tests), and
`python3 -m incleva.logic` gave the same figures as in this run (20 cases, 175 checks, 3 failures, 3 no-band cases,
0 lock-case failures). The whole CI was not run again on the final commit.

## 6 Second whole run, on the final code

The whole CI was run once more on a clean clone at commit d6605be, after the logic bench's build change and the
model tests' shared check counter. It exited 0 with SIGNOFF OPEN, every row gave the same figure as in section 3,
and the three faults were caught. It took 1446 s of wall time and 5797 s user, 119 s system (98.6 CPU minutes) on
8 cores: the spec check 743 s and the faults 534 s. The same benches cost about twice the CPU seconds of the first
run, with nothing else running on the machine but one stray build of an aborted run in its first seconds.

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| train | 165.6 | 158.9 | 180.5 | 190.2 | 180 |
| lane | 497.9 | 439.2 | 465.7 | 593.8 | 420 |
| logic | 20.0 | | | | 180 |

The CPU seconds of a bench therefore vary by a factor of two between runs on this machine. On the second run the lane
is over its budget at every corner and the train bench at ss_cold and ff_cold (signoff/pending, cpu_budget).
