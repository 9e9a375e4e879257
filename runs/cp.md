# Charge pump (benches cp and cp_pulse)

Every figure below is from the schematic (transistors with estimated wire loads, no layout), from `signoff sim` in
the worktree unless a scratch configuration under build/ is named. CPU is the user time of the command divided by
its runs, on a machine shared with three other designers, so single figures move by some 20 %.

## 1 Operating point and run cost

The second cut ran bench cp as two dc sweeps. Every point needed gmin stepping, as listed in the table below with
the later steps (design notes 4.14).

| Step | Command | Result | CPU per run |
|---|---|---|---|
| second cut, dc sweep | `signoff sim signoff/incleva.toml cp --corner tt -j 2 --out build/pump/cp_tt0` | tt 0.372 %; 30 samples worst 12.86 % (sample 3), 10 over 5 %; at each of the 30 sweep points dynamic gmin stepping failed and true gmin stepping completed | 84 s |
| second cut, staircase bench | `signoff sim signoff/incleva.toml cp --corner tt --samples 30 -j 3 --out build/pump/cp_mc_benchcheck` | tt 0.378 %; worst 12.89 % (sample 3), 10 over 5 %; every sample within 0.03 % of the dc sweep | 19 s |
| cascode gates and nt held | `signoff sim signoff/incleva.toml cp --corner tt --samples 0 -j 2 --out build/pump/cp_op_tt` and `--corner ss_hot`, `ss_cold`, `ff_cold` | 0.377, 0.788, 0.747 and 1.787 %; one operating point, dynamic gmin stepping completes, no true gmin stepping | 9.3, 11.3, 10.3 and 11.2 s |

## 2 Mismatch attempts

Each attempt ran `signoff sim signoff/incleva.toml cp --corner tt --samples 30 -j 3 --out build/pump/cp_mc_aN`. The
first-order sigma comes from a scratch sensitivity deck (1 mV on each threshold, times the kit's Pelgrom sigma).
Pulse charges are the cp_pulse figures at tt within 6 ns. The attempts are listed in the table below.

| Design | Worst of 30 | Over 5 % | Median | Sigma, first order | cp_mismatch at tt | Error / Reference charge | CPU per run |
|---|---|---|---|---|---|---|---|
| second cut | 12.86 % (sample 3) | 10 | 3.0 % | 4.3 % | 0.372 % | 33.2 / 34.0 fC | 84 s |
| attempt 1 | 11.27 % (sample 13) | 5 | 2.2 % | 3.1 % | 0.239 % | 31.5 / 27.9 fC | 10 s |
| attempt 2, kept | 9.11 % (sample 13) | 2 | 1.8 % | 2.5 % | 0.544 % | 31.5 / 27.2 fC | 18 s |
| attempt 3 | 6.43 % (sample 13) | 1 | 1.4 % | not computed | 0.484 % | 22.0 / 5.5 fC | 17 s |

Attempt 1 doubled the PMOS mirror areas at the same W/L (MPD and MPT 90/0.7, MPDD and MPQO 45/0.7) and made the NMOS
output mirror 24/2. Attempt 2 raised the drain budget of the PMOS mirrors from 0.26 to 0.30 V (XRA 12 kohm), made
them 64/1 and 32/1, widened the up cascode MPC to 144 um and kept the NMOS mirror at 24/2. Attempt 3 doubled every
mirror area of attempt 2 again (90/1.4, 45/1.4, 34/2.8). A drain budget of 0.35 V with an up cascode of 240 um was
also tried on single runs, and left the up cascode 18 mV out of saturation at ss_hot and 1.2 V, so it had no mismatch
run.

The 30 values of attempt 2 are 2.85 1.70 1.69 4.89 0.62 1.52 3.27 0.41 0.85 4.61 3.10 0.75 9.11 1.70 4.80 5.13 0.94
0.69 1.82 0.20 1.99 1.44 1.64 4.40 1.37 1.67 2.03 2.90 3.36 1.89 (%). In sample 13 the six mirror thresholds add with
aligned signs; setting those six back to zero in a scratch deck takes attempt 1's sample 13 from -11.2 to -0.6 %.

## 3 Final, attempt 2

Commands: `signoff sim signoff/incleva.toml cp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/pump/cp_final_corners`
(69 CPU s for four runs) and `signoff sim signoff/incleva.toml cp --corner tt --samples 30 -j 3 --out build/pump/cp_mc_final`
(560 CPU s for 31 runs, 18 s each). cp_mismatch is met at every corner; cp_mismatch_mc is missed, 9.11 % worst of
30 (sample 13), 2 over 5 %.

The static figures per corner are given in the table below; headroom is the least Vds - Vdsat over 0.5 to 1.2 V.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mismatch_pct | 0.544 | 0.984 | 0.925 | 0.468 |
| iup_ua | 95.58 | 95.30 | 92.98 | 96.11 |
| idn_ua | 47.55 | 47.19 | 46.07 | 48.23 |
| ifll_up_ua / ifll_dn_ua | 15.50 / 16.15 | 15.79 / 15.67 | 14.90 / 15.53 | 15.69 / 16.41 |
| leak_off_na | 0.0019 | 0.446 | 0.0015 | 0.0026 |
| headroom mpd / mpt, mV | 105 / 99 | 148 / 136 | 126 / 138 | 77 / 74 |
| headroom mpc, mV | 211 | 35 | 124 | 368 |
| headroom mpqo / mno, mV | 88 / 83 | 114 / 108 | 98 / 153 | 83 / 76 |
| headroom mnc, mV | 144 | 53 | 134 | 210 |
| headroom mntu / mntd, mV | 83 / 83 | 107 / 107 | 149 / 149 | 73 / 73 |

## 4 Pulses

Commands: `signoff sim signoff/incleva.toml cp_pulse --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/pump/cp_pulse_final`
(22 CPU s for four runs) and the same bench on the second cut in a copy of the repository at the commit before this
work (20 CPU s). Charges are within 6 ns of each pulse, as the table below lists.

| Corner | Second cut: Error fC / t90 ns, Reference fC / t90 ns | Attempt 2: Error fC / t90 ns, Reference fC / t90 ns |
|---|---|---|
| tt | 33.2 / 2.93, 34.0 / 2.94 | 31.5 / 4.80, 27.2 / 4.75 |
| ss_hot | 30.0 / 4.35, 31.4 / 4.47 | 23.3 / 5.23, 16.3 / 5.42 |
| ss_cold | 33.1 / 2.17, 34.5 / 2.76 | 32.5 / 4.52, 29.7 / 4.53 |
| ff_cold | 33.6 / 1.97, 37.1 / 2.72 | 32.0 / 4.11, 28.6 / 4.51 |

The 6 ns windows cut the slower pulses short, and the late Error charge also falls into the Reference window. A
scratch copy of the deck with the pulses 20 ns apart (build/pump/diag/cplong.sp) gives the whole charge, listed in the
table below: none is lost.

| Corner | Second cut: Error / Reference | Attempt 2: Error / Reference |
|---|---|---|
| tt | 34.0 / 36.3 fC | 34.0 / 36.4 fC |
| ss_hot | 33.9 / 36.9 fC | 33.7 / 36.9 fC |

## 5 Planted fault

`patch -p1 < tests/faults/cp_cascode_slip.patch` on a copy of the worktree under /tmp, then
`signoff sim signoff/incleva.toml cp --corner tt --samples 0 -j 2`: mismatch_pct = 328 % (iup -678 uA, idn 774 uA),
row cp_mismatch missed at tt, 17 CPU s. The fault check of `signoff run` was not run.

## 6 FLL up leg

The FLL up leg ran its source MPF in triode under a fixed cascode whose gate hung from vcu (design notes 4.16). The
cascode was removed, MPF (3/0.5 um) drives vctrl directly, and the switch stays at 2 um. The FLL down leg, the main
legs and their bias are unchanged, and the planted fault patch still applies.

Commands: `signoff sim signoff/incleva.toml cp --corner CORNER --samples 0 -j 1 --out build/fll/b3_CORNER` for the
four locked corners, and the same with corners/crossed.toml for the twelve crossed ones, 6 to 9 CPU s a run. The
figures before the change come from the same commands with the prefix base_. The leg headroom is the least
Vds - Vdsat over 0.5 to 1.2 V from a scratch dc sweep of the FLL legs alone (build/fll/probe.py, about 2 CPU s a
corner), since bench cp records only the main-leg devices. The up current range is over the same sweep. The bench
least is the least of its eight main-leg headroom figures, listed in the table below with the currents at 0.85 V.

| Corner | ifll_up_ua before | ifll_up_ua | Up over 0.5 to 1.2 V, uA | ifll_dn_ua | MPF headroom, mV | Down leg headroom, mV | Bench least, mV |
|---|---|---|---|---|---|---|---|
| tt | 15.50 | 15.98 | 15.55 to 16.31 | 16.15 | 308 | 84 (mnf) | 83.3 (mntd) |
| ss_hot | 15.79 | 15.54 | 15.07 to 15.86 | 15.67 | 182 | 52 (mnfc) | 35.4 (mpc) |
| ss_cold | 14.90 | 14.99 | 14.55 to 15.30 | 15.53 | 247 | 140 (mnfc) | 98.4 (mpqo) |
| ff_cold | 15.69 | 16.52 | 16.10 to 16.89 | 16.41 | 432 | 76 (mnf) | 72.5 (mntu) |
| ss_cold_highv | 16.08 | 15.63 | 15.24 to 15.93 | 15.78 | 427 | 134 (mnfc) | 116.7 (mpqo) |
| ff_hot_lowv | 14.90 | 16.39 | 15.88 to 16.78 | 16.32 | 189 | 22 (mnf) | 17.6 (mno) |
| tt_cold_lowv | 14.57 | 15.48 | 15.02 to 15.83 | 15.91 | 250 | 105 (mnf) | 74.5 (mpqo) |
| tt_cold | 15.26 | 15.80 | 15.38 to 16.14 | 16.03 | 340 | 107 (mnf) | 84.8 (mpqo) |
| tt_cold_highv | 15.87 | 16.07 | 15.67 to 16.41 | 16.14 | 430 | 109 (mnf) | 95.1 (mpqo) |
| tt_hot_lowv | 15.32 | 15.97 | 15.48 to 16.33 | 16.05 | 186 | 60 (mnf) | 58.1 (mno) |
| tt_hot | 15.87 | 16.23 | 15.78 to 16.56 | 16.19 | 275 | 62 (mnf) | 59.2 (mno) |
| tt_hot_highv | 16.38 | 16.44 | 16.04 to 16.77 | 16.30 | 365 | 64 (mnf) | 60.3 (mno) |
| ss_cold_rclow | 12.25 | 14.99 | 14.55 to 15.30 | 15.17 | 247 | 79 (mnf) | 30.2 (mpqo) |
| ss_hot_rclow | 13.03 | 15.54 | 15.07 to 15.86 | 15.20 | 182 | 34 (mnf) | 27.6 (mno) |
| ff_hot_rchigh | 17.52 | 16.39 | 15.88 to 16.78 | 16.88 | 189 | 76 (mnfc) | 34.5 (mpc) |
| ff_cold_rchigh | 17.95 | 16.52 | 16.10 to 16.89 | 16.83 | 432 | 141 (mnf) | 139.9 (mnc) |

Both legs stay within 16 uA +-10 % at 0.85 V at all sixteen corners (up 14.99 to 16.52 uA, down 15.17 to 16.88 uA),
and every device of both legs stays in saturation over 0.5 to 1.2 V. The main-leg headroom figures moved by at most
0.02 mV. The pump's mismatch figures are given in the table below.

| Row | Before | After | Command |
|---|---|---|---|
| cp_mismatch, tt | 0.5435 % | 0.5427 % | b3 runs above |
| cp_mismatch, ss_hot | 0.9841 % | 0.9833 % | b3 runs above |
| cp_mismatch, ss_cold | 0.9248 % | 0.9241 % | b3 runs above |
| cp_mismatch, ff_cold | 0.4679 % | 0.4677 % | b3 runs above |
| cp_mismatch_mc, worst of 30 at tt | 9.11 % (sample 13), 2 over 5 % | 9.10 % (sample 13), 2 over 5 % | `signoff sim signoff/incleva.toml cp --corner tt -j 2 --out build/fll/cp_mc`, 189 CPU s for 31 runs, 6.1 s each |

Two designs were dropped on the way, each run at the sixteen corners (prefix a1) or at tt and ss_hot (a2). A cascode
of 128/0.5 um on its own diode bias met the current and headroom targets (15.4 to 16.4 uA, and in the scratch sweep
source and cascode at least 29 and 36 mV), but the leg's own bias on nt moved the main-leg headroom by 1.3 mV, and with the bias on its own switch
the off leg still drew up to 0.14 uA from vctrl at ss_hot, which took cp_mismatch there from 0.98 to 1.04 %. The
design without a cascode but with an 8 um switch moved cp_mismatch by up to 0.07 % at 105 C (ff_hot_lowv 0.925 to
0.996 %) through the leakage of the off switch. The records of the twelve crossed corners in runs/crossed were
rewritten with `tools/crossed.sh cp CORNER`, and those of the locked corners there still show the sweep before this
change.
