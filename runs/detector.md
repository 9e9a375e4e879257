# Detector and latch (benches detector and latch)

Every figure below is from the schematic (transistors with estimated wire loads, no layout), from `signoff sim` in
the worktree. CPU is the user time of the command divided by its runs, on a machine shared with three other
designers. The XOR cell was not changed, so bench xor was not run again.

## 1 Detector alone

The detector bench drives the detector from 250 ohm sources with an ideal 50 uA bias, so it does not show the hold
failure that bench pdgain found at tt and 105 C (design notes 3.6).

| Run | Command | phase_zero_ui | err_width_ps | ref_width_ps | bit_errors | CPU per run |
|---|---|---|---|---|---|---|
| tt, 105 C, 1.71 V, hold pair 48 um | `signoff sim signoff/incleva.toml detector --corner tt --at temp=105 --at vdd=1.71 -j 2 --out build/pump/detector_tthot` | -0.022 | 416.5 | 799.1 | 0 | 318 s |
| tt, hold pair 48 um (scratch copy with zero-volt probes) | `signoff sim build/pump/diag/scratch3.toml detector --corner tt --samples 0 -j 2 --out build/pump/detector_oldlatch_tt` | -0.028 | 422.1 | 799.9 | 0 | 361 s |

The table below gives the final detector, with the 96 um hold pair, from
`signoff sim signoff/incleva.toml detector --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/pump/detector_final`
(1471 CPU s for four runs) and, for the hot point,
`signoff sim signoff/incleva.toml detector --corner tt --at temp=105 --at vdd=1.71 -j 2 --out build/pump/detector_tthot_final`.

| Corner | phase_zero_ui | err_width_ps | ref_width_ps | err_slope | bit_errors | CPU per run |
|---|---|---|---|---|---|---|
| tt | -0.039 | 431.4 | 800.0 | 1.024 | 0 | 368 s |
| ss_hot | -0.050 | 441.1 | 800.1 | 1.075 | 0 | 368 s |
| ss_cold | -0.048 | 439.6 | 800.4 | 1.044 | 0 | 368 s |
| ff_cold | -0.032 | 426.0 | 800.1 | 1.007 | 0 | 368 s |
| tt, 105 C, 1.71 V | -0.038 | 430.3 | 799.4 | 1.034 | 0 | 353 s |

## 2 Latch

Command: `signoff sim signoff/incleva.toml latch --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/pump/latch_final`,
72 CPU s for four runs. The hold pair is 96 um. Before the change (hold pair 48 um, scratch copy) the latch gave
ckq_ps 62.8 and dq_ps 42.3 at tt, and 81.5 and 55.2 at ss_hot.

| Corner | swing_mvppd | idd_ma | ckq_ps | dq_ps | hold_mv | kept_mv |
|---|---|---|---|---|---|---|
| tt | 427.6 | 0.771 | 89.7 | 63.3 | 187.1 | 187.1 |
| ss_hot | 474.8 | 0.747 | 115.9 | 86.6 | 227.5 | 227.5 |
| ss_cold | 474.6 | 0.756 | 99.4 | 67.2 | 230.6 | 229.9 |
| ff_cold | 378.0 | 0.785 | 69.8 | 48.0 | 161.3 | 160.5 |

The hold loop gain at balance (gm of the hold pair times the load, from an operating point with the latch in hold
and both outputs balanced, ideal 50 uA bias, scratch bench) is listed in the table below.

| Point | 48 um hold pair | 96 um hold pair |
|---|---|---|
| tt | 1.73 | 1.91 |
| tt, 105 C, 1.71 V | 1.65 | 1.84 |
| ss_hot | 1.92 | 2.16 |
| ss_cold | 2.10 | 2.35 |
| ff_cold | 1.73 | 2.01 |
