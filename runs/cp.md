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
