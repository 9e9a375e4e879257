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

## 4 Bench in one transient

The figures of sections 1 to 3 came from the earlier deck, which ran its nine phase points in one ngspice session
with alterparam and reset. On the design before the latch fix that deck was shown to depend on the order of its
points (runs/crossed/diagnosis.md section 5). The deck now runs one transient of nine 17.4 ns windows: the data
sources are breakpoint-free functions of time whose delay ramps to the next phase over the first 1 ns of each
window, the current is averaged over the last 6.4 ns, and the change from the period before is printed beside it.
It also prints its CPU seconds (cpu_seconds). Every figure below is from the schematic, on main as of commit
0f37d70 with the new deck.

Commands: `signoff sim signoff/incleva.toml pdgain --corner tt -j 1 --out build/pd/tt1` (tt and five of the six
tt_range points; the sixth, 105 C and 1.89 V, was rerun alone with `--corner tt --at temp=105 --at vdd=1.89`
because its post script was changed while it ran), and for each other corner
`signoff sim signoff/incleva.toml pdgain --corner ss_hot --at temp=105 --at vdd=1.71 -j 1 --out build/pd/ss_hot`
with that corner's own temperature and supply.

| Point | pd_gain, uA/UI | pd_zero_phase, UI | CPU per run |
|---|---|---|---|
| tt | 54.7 | 0.017 | 47 s (7 runs in 326 s) |
| tt, -40 C, 1.71 / 1.80 / 1.89 V | 52.4 / 56.0 / 58.6 | 0.010 / 0.005 / 0.002 | as above |
| tt, 105 C, 1.71 / 1.80 / 1.89 V | 47.5 / 52.2 / 56.0 | 0.028 / 0.026 / 0.020 | 49 s for the last |
| ss_hot | 49.7 | 0.006 | 55 s |
| ss_cold | 49.5 | -0.008 | 58 s |
| ff_cold | 64.7 | 0.014 | 52 s |

Every point meets pd_gain (35 to 70 uA/UI) and pd_zero_phase (+-0.1 UI), and the figures agree with section 3
within 0.03 UI and 3 uA/UI. The three runs at ss_hot, ss_cold and ff_cold shared the machine with seven other
simulations, so their CPU is some 10 % high.

Checks of the new deck at tt, run once from copies of its run deck in build/pd/ref (ngspice directly, not in CI):

| Check | Net current at source phase -0.2 / -0.1 / 0 / +0.1 UI, uA |
|---|---|
| bench, 10 ps step | -6.16 / -0.81 / +4.52 / +10.33 |
| same deck, 5 ps step | -6.28 / -0.93 / +4.40 / +10.20 |
| phases in descending order | -6.32 / -0.95 / +4.35 / +10.21 |
| each point alone in its own session, earlier PWL sources with breakpoints | -6.45 / -1.13 / +4.17 / +9.94 |

Inside +-0.3 UI of the pins the order, the step and the source type move the current by at most 0.4 uA, under
0.01 UI of phase. The two end points at +-0.4 UI at the pins depend on the order: they read -21.9 and +9.8 uA going
up, and +4.2 and +20.2 uA going down, and the last window going up still changes by 20 uA between its two periods.
There the data edges lie 0.1 UI from a clock crossing, where a half-rate detector cannot tell which clock edge is
late, so its state depends on where it came from. Both points lie outside the fit, which takes the points within
0.2 UI of the zero.

## 5 Clock through the lane's clock mux

The deck of section 4 still missed pd_zero_phase at the crossed corner ff_hot_lowv (-0.165 UI, runs/crossed.md),
where its ideal 400 mVppd clock behind 500 ohm was weaker than the clock mux's own output. The deck now clocks the
detector through the real clock mux, driven by the clocking bench's ring stand-in, with both clock converters as
loads (design notes 3.7). Every figure below is from the schematic, on main as of commit 774dc15 with that deck.

Command: `signoff sim signoff/incleva.toml pdgain -j 3 --out build/pd2/all` (the four rows of the locked corners
and the six tt_range points, as CI runs them), on a machine at a load average of 7 to 10.

| Point | pd_gain, uA/UI | pd_zero_phase, UI | CPU per run |
|---|---|---|---|
| tt | 54.7 | -0.008 | 84 s |
| ss_hot | 51.2 | -0.017 | 85 s |
| ss_cold | 49.5 | -0.018 | 82 s |
| ff_cold | 65.0 | -0.002 | 82 s |
| tt, -40 C, 1.71 / 1.80 / 1.89 V | 51.8 / 55.4 / 58.9 | -0.007 / -0.010 / -0.013 | 76 to 86 s |
| tt, 105 C, 1.71 / 1.80 / 1.89 V | 49.8 / 53.7 / 56.9 | -0.003 / -0.008 / -0.013 | 69 to 72 s |

The twelve crossed corners, run with `make crossed CROSSED_BENCHES=pdgain`, give 42.6 to 58.9 uA/UI and -0.020 to
+0.017 UI (runs/crossed.md). The point of ff_hot_lowv is kept as the rows pd_gain_ff_hot_lowv and
pd_zero_phase_ff_hot_lowv (ff_cold's process and passives at 105 C and 1.71 V): 47.9 uA/UI and +0.016 UI in the
crossed record.

## Converter wire loads

The four converters of the deck now carry the lane top's estimated wire loads (Cw_even, Cw_odd 6 fF, Cw_ckcmos
15 fF, Cw_ckcmosn 10 fF). Command: `signoff sim signoff/incleva.toml pdgain --corner tt -j 1 --out build/sim/pdgain_tt`,
which runs the tt row and, with the corner forced to tt, the at-points of the other rows at tt's process and passives.
Every figure is from the schematic.

| Point | pd_gain, uA/UI | pd_zero_phase, UI | CPU per run |
|---|---|---|---|
| tt | 54.67 | -0.008 | 47 s |
| tt, -40 C, 1.71 / 1.80 / 1.89 V | 51.85 / 55.40 / 58.86 | -0.007 / -0.010 / -0.013 | 49 to 61 s |
| tt, 105 C, 1.71 / 1.80 / 1.89 V | 49.81 / 53.67 / 56.91 | -0.003 / -0.008 / -0.013 | 55 to 70 s |

The loads moved no figure by more than 0.05 uA/UI or 0.001 UI. The other corners run in CI.

## 7 Pump with one down mirror, and the pump lag

Every figure below is from the schematic. The cell is that of runs/cp.md section 8 (commit 319e57c, with comment
changes only after it), and each run was made alone with `-j 1`. The machine was shared with other designers at a
load average of 4 to 5, so the CPU figures of this section run about twice those of section 5.

### 7.1 Detector and pump gain

The commands are listed below. The tt run also runs, with the corner forced to tt, the points of the rows
pd_gain_tt_range and pd_zero_phase_tt_range, and the other runs take their corner's own temperature and supply.

    signoff sim signoff/incleva.toml pdgain --corner tt -j 1 --out build/sim/pump_pdgain_tt
    signoff sim signoff/incleva.toml pdgain --corner ss_hot --at temp=105 --at vdd=1.71 -j 1 --out build/sim/pump_pdgain_ss_hot
    signoff sim signoff/incleva.toml pdgain --corner ss_cold --at temp=-40 --at vdd=1.71 -j 1 --out build/sim/pump_pdgain_ss_cold
    signoff sim signoff/incleva.toml pdgain --corner ff_cold --at temp=-40 --at vdd=1.89 -j 1 --out build/sim/pump_pdgain_ff_cold
    signoff sim signoff/incleva.toml pdgain --corner ff_cold --at temp=105 --at vdd=1.71 -j 1 --out build/sim/pump_pdgain_ff_hot_lowv

The figures are given in the table below, beside those of section 5 and, for ff_hot_lowv, of runs/crossed.md.

| Point | pd_gain, uA/UI | pd_zero_phase, UI | Before, uA/UI and UI | cpu_seconds |
|---|---|---|---|---|
| tt | 55.80 | -0.018 | 54.67, -0.008 | 187 |
| tt, -40 C, 1.71 / 1.80 / 1.89 V | 53.16 / 56.67 / 60.01 | -0.024 / -0.027 / -0.028 | 51.85 to 58.86, -0.007 to -0.013 | 241, 228, 284 |
| tt, 105 C, 1.71 / 1.80 / 1.89 V | 48.77 / 53.60 / 57.46 | -0.003 / -0.009 / -0.014 | 49.81 to 56.91, -0.003 to -0.013 | 174, 269, 205 |
| ss_hot | 49.90 | -0.021 | 51.2, -0.017 | 130 |
| ss_cold | 50.63 | -0.038 | 49.5, -0.018 | 195 |
| ff_cold | 65.76 | -0.015 | 65.0, -0.002 | 187 |
| ff_hot_lowv (ff_cold's process and passives at 105 C, 1.71 V) | 45.63 | +0.047 | 47.9, +0.016 | 114 |

Every point meets pd_gain (35 to 70 uA/UI) and pd_zero_phase (+-0.1 UI). The tt command took 1592 s of user time
for seven runs. The zero moved by up to 0.031 UI, because the Reference pulses now pass through source followers and
a PMOS pair instead of a second mirror. With an Error steering pair of 24 um (commit 17af054) ff_cold gave
68.66 uA/UI and -0.005 UI (134 CPU s), 1.3 uA/UI inside the limit, so the pair went back to 16 um (design notes
4.21).

The deck's last window now holds its phase (design notes 4.23). Its current changes by at most 0.06 uA between the
last two periods at every point above, where section 4 found 20 uA.

### 7.2 Pump lag

Bench pdlag is written by incleva/pdgain_deck.py beside the pdgain deck. It runs two copies of the detector and
pump of bench pdgain, each with its own clock mux, data source, converter loads and held vctrl, on one supply and one
bias cell. Both start at a source phase of -0.17 UI. After two patterns the stepped copy jumps to -0.07 UI in 20 ps,
in the middle of the pattern's run of three ones, and the run goes on for four patterns more. The post script
(incleva/pdlag_post.py) checks that the two copies agree before the step, pairs every data edge of the stepped copy
at the detector pins with the held copy's, and integrates the difference of the two net currents from the step. It
fits a delay and one pole to that charge, as a unit step at the middle of each pair of edges, scaled by least
squares, and fails when the fit leaves more than 5 % of the final charge unexplained (rms). The command is
`signoff sim signoff/incleva.toml pdlag --corner CORNER -j 1 --out build/sim/pump_lag_CORNER`.

The figures are given in the table below. step_gain_ua_per_ui is the fitted charge per edge at four edges a
pattern over the step, a check on pd_gain. The former cell ran on a copy of commit 03979ef with the deck, post
script and configuration of this section, but with five patterns after the step, and its figures below come from
the same post script on the first four (the fifth moved no lag by more than 0.01 ns).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay_ns (row pump_delay, 0 to 2.75) | 1.062 | 1.486 | 1.137 | 0.694 |
| pole_ns (row pump_pole, 0 to 2.75) | 0.517 | 0.838 | 0.446 | 0.412 |
| lag_ns (row pump_lag, 0 to 2.75) | 1.579 | 2.323 | 1.583 | 1.106 |
| step_gain_ua_per_ui | 54.6 | 49.4 | 49.4 | 64.6 |
| fit_residual_pct | 0.85 | 0.81 | 0.92 | 0.77 |
| cpu_seconds | 124.2 | 83.3 | 122.5 | 124.8 |
| command user time, s | 128.4 | 86.5 | 127.1 | 130.5 |
| former cell: delay / pole / lag, ns | 0.905 / 0.790 / 1.695 | 1.305 / 1.154 / 2.458 | 0.978 / 0.699 / 1.677 | 0.614 / 0.588 / 1.202 |
| former cell: cpu_seconds, five patterns | 146.3 | 114.7 | 116.2 | 137.2 |

The state of the cell with a 1:1 up mirror of 90/1.4 gave 4.34 ns at ss_hot (1.53 ns and 2.81 ns over five patterns,
109 CPU s, build/sim/pump_v3_lag_ss_hot, not committed), and commit 17af054, with the 24 um Error pair, 1.64, 2.38, 1.64 and
1.15 ns (92, 125, 85 and 105 CPU s). The plan gives 2.0 ns and a 0.75 ns pole at ss_hot for the former cell, where this
bench reads 1.31 ns and 1.15 ns, 2.46 ns in all.
