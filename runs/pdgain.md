# Detector and pump gain (bench pdgain)

Every figure below is from the schematic (transistors with estimated wire loads, no layout), from
`signoff sim` in the worktree. CPU is the user time of the command divided by its runs; the machine was shared
with three other designers, so single figures move by some 20 %.

## 1 Reproduction at tt and 105 C

Command: `signoff sim signoff/incleva.toml pdgain --corner tt --at temp=105 --at vdd=1.71 -j 2 --out build/pump/pdgain_tthot`,
second-cut pump and detector.

| Figure | Value |
|---|---|
| pd_zero_phase | -0.253 UI (missed, limit +-0.1) |
| pd_gain | 45.6 uA/UI |
| net current at the pins' zero phase | +12.0 uA |
| Reference duty at the pump input (scratch copy of the deck) | 0.17, against 0.50 at 27 C |
| CPU | 69 s |

The detector bench at the same point (`signoff sim signoff/incleva.toml detector --corner tt --at temp=105 --at vdd=1.71 -j 2 --out build/pump/detector_tthot`)
gave phase_zero_ui = -0.021 with Error 416 ps and Reference 799 ps wide, so the widths were right and the retiming
latches failed only with the lane's bias and loads (design notes 3.6).

## 2 Hold pair widened to 96 um, second-cut pump

Commands: `signoff sim build/pump/diag/scratch3.toml pdgain --corner tt --at temp=-40,105 --at vdd=1.71,1.8,1.89 --samples 0 -j 2`
and `... --corner tt,ss_hot,ss_cold,ff_cold`, a scratch configuration whose cells differ from the worktree's only
by zero-volt current probes in the latch.

| Point | pd_gain, uA/UI | pd_zero_phase, UI |
|---|---|---|
| tt, -40 and 105 C, 1.71 to 1.89 V | 46.4 to 58.3 | 0.001 to 0.023 |
| tt | 53.7 | 0.025 |
| ss_hot | 48.5 | 0.008 |
| ss_cold | 48.7 | -0.003 |
| ff_cold | 64.8 | 0.020 |

CPU was 75 s per run at the six tt points and 94 s at the corners.

## 3 Final: latch fix and attempt 2 of the pump

Commands: `signoff sim signoff/incleva.toml pdgain --corner tt -j 2 --out build/pump/pdgain_final_tt` (tt and the six
points of the rows pd_gain_tt_range and pd_zero_phase_tt_range), and for each other corner
`signoff sim signoff/incleva.toml pdgain --corner ss_hot --at temp=105 --at vdd=1.71 -j 2 --out build/pump/pdgain_final_sshot`
with that corner's own temperature and supply.

| Point | pd_gain, uA/UI | pd_zero_phase, UI | CPU per run |
|---|---|---|---|
| tt | 54.3 | 0.020 | 117 s |
| tt, -40 C, 1.71 / 1.80 / 1.89 V | 52.3 / 55.7 / 59.1 | 0.011 / 0.003 / -0.004 | 117 s |
| tt, 105 C, 1.71 / 1.80 / 1.89 V | 47.8 / 52.2 / 56.0 | 0.024 / 0.024 / 0.021 | 117 s |
| ss_hot | 52.8 | -0.011 | 129 s |
| ss_cold | 49.0 | -0.006 | 127 s |
| ff_cold | 64.4 | 0.016 | 138 s |

Every point meets pd_gain (35 to 70 uA/UI) and pd_zero_phase (+-0.1 UI). Each of the nine operating points of a run
needs dynamic gmin stepping, which completes every time (no true gmin stepping).
