# Charge pump (benches cp and cp_pulse)

Every figure below is from the schematic (transistors with estimated wire loads, no layout), from `signoff sim` in
the worktree unless a scratch configuration under build/ is named. CPU is the user time of the command divided by
its runs, on a machine shared with three other designers, so single figures move by some 20 %. Sections 1 to 6
ran on the benches' former ideal 50 uA bias, and section 7 on the bias cell.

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

## 7 Benches on the bias cell

Both benches take vbn and vbp from the bias cell (design notes 4.17). Bench cp feeds its five pumps from one bias
cell and also prints iunit_ua, the current of a 4/0.5 um unit on vbn with its drain held at its gate. Bench
cp_pulse pulses into the loop filter, parks each of its two filters from a bias cell of its own, and counts each
pulse over 40 ns (4.18). Both print cpu_seconds, the CPU of the ngspice process. The runs were made one at a time
with `-j 1` on the benches of commit 0dbefd1 and the cell of commit afcbaa1, whose changes are comments and names
only. The commands are listed below.

    signoff sim signoff/incleva.toml cp --corner CORNER --samples 0 -j 1 --out build/sim/cp_CORNER
    signoff sim signoff/incleva.toml cp_pulse --corner CORNER -j 1 --out build/sim/cp_pulse_CORNER
    signoff sim signoff/incleva.toml cp --corner tt --samples 30 -j 1 --out build/sim/cp_mc_tt

### 7.1 Static figures

The static figures of bench cp are given in the table below, at vctrl = 0.85 V where no range is named. Headroom is
the least Vds - Vdsat of the eight main-leg devices over 0.5 to 1.2 V. No run needed true gmin stepping.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mismatch_pct (row cp_mismatch, at most 5) | 0.539 | 1.205 | 1.042 | 0.102 |
| iunit_ua | 49.98 | 37.71 | 42.20 | 65.01 |
| iup_ua / idn_ua | 95.54 / 47.53 | 72.37 / 35.76 | 78.83 / 39.01 | 124.32 / 62.16 |
| ifll_up_ua / ifll_dn_ua | 15.99 / 16.15 | 12.36 / 11.82 | 12.78 / 13.06 | 20.48 / 21.45 |
| FLL legs per 50 uA of unit, uA | 15.99 / 16.15 | 16.39 / 15.67 | 15.14 / 15.47 | 15.75 / 16.50 |
| idd_ua | 639.9 | 482.6 | 526.0 | 841.6 |
| idd_off_ua | 0.0010 | 0.0091 | 0.0001 | 0.0003 |
| leak_off_na | 0.0017 | 0.438 | 0.0016 | 0.0023 |
| least headroom, mV | 83.6 (mntd) | 60.3 (mpqo) | 68.8 (mpqo) | 105.4 (mntu) |
| cpu_seconds | 7.0 | 8.8 | 9.1 | 12.9 |
| command user time, s | 7.9 | 9.9 | 10.2 | 13.8 |

### 7.2 FLL legs

The architecture asks for legs of 16 uA. The table below sets the legs from the bias cell beside the characterisation
(vctrl run, runs/characterise.md section 2) and the ideal 50 uA bias (section 6).

| Corner | Bias cell, up / down uA | Characterisation, up / down uA | Ideal 50 uA bias, up / down uA | Against 16 uA |
|---|---|---|---|---|
| tt | 15.99 / 16.15 | 15.97 / 16.12 | 15.98 / 16.15 | 0 / +1 % |
| ss_hot | 12.36 / 11.82 | 12.34 / 11.81 | 15.54 / 15.67 | -23 / -26 % |
| ss_cold | 12.78 / 13.06 | 12.76 / 13.04 | 14.99 / 15.53 | -20 / -18 % |
| ff_cold | 20.48 / 21.45 | 20.45 / 21.41 | 16.52 / 16.41 | +28 / +34 % |

The characterisation's figures are right. Its vctrl run takes the bias from the bias cell with every block on the
held vctrl, and this bench now agrees with it within 0.04 uA. The 15.0 to 16.9 uA came from this bench on the ideal
50 uA bias over the sixteen corners (section 6 and runs/crossed.md), not from the characterisation. Per 50 uA of
unit current the legs stay at 15.1 to 16.5 uA, so they are correct ratios of a unit that itself moves from 37.7 to
65.0 uA with vdd/9 over the corner's poly. No row covers the legs. The crossed corners were not rerun on the bias
cell.

### 7.3 Mismatch

cp_mismatch is met at all four corners (table 7.1). cp_mismatch_mc is missed: the worst of 30 samples at tt is
6.32 % (sample 8), one over 5 %, against 9.10 % (sample 13) on the ideal bias. The 30 values are 3.40 0.25 3.64
2.77 0.23 2.80 0.23 6.32 2.28 0.42 1.68 3.18 2.64 0.39 1.34 3.72 3.42 2.24 2.46 0.63 1.48 1.42 0.17 1.37 2.11 2.05
2.72 0.90 1.29 2.16 (%), with a median of 2.08 % and an RMS of 2.41 %. The samples cost 6.3 to 11.7 CPU s each
(244 CPU s for 30), and the command 251 s of user time for 31 runs. Samples 1, 2, 4, 5, 18, 20 and 30 needed true
gmin stepping for their operating point, with iunit, iup and idn in line with the other samples (48.1 to 51.7,
92.7 to 102.5 and 45.7 to 52.3 uA).

The former deck on the ideal bias, rerun on a copy of commit e82f244 with
`signoff sim signoff/incleva.toml cp --corner tt --samples 30 -j 1 --out build/sim/base_cp_mc_tt` (190 s of user
time), gave 9.10 % (sample 13), two over 5 %, as in section 6, and ten of its 30 samples needed true gmin stepping
as well.

The bias cell draws new mismatch values for every device of the pump (design notes 4.19). A scratch copy of the
deck with the bias cell after the pumps (build/scratch/cp_bias_last.sp, through a scratch configuration that
includes signoff/incleva.toml) gave 6.99 % (sample 3), one over 5 %, a median of 1.58 % and an RMS of 2.50 %, for
215 s of user time. The values are 0.45 3.55 6.99 3.41 1.03 2.95 0.42 0.49 1.97 0.30 0.90 2.49 4.28 2.56 1.62 0.57
1.45 1.55 0.36 1.19 2.72 2.61 0.64 0.50 2.61 3.37 0.15 0.06 3.49 3.78 (%). The committed deck keeps the bias cell
first, as the other benches do.

### 7.4 Pulses and park

The pulse and park figures of bench cp_pulse are given in the table below. Charges are over 40 ns from each edge,
above the standing current, and t50 and t90 are the times from the edge at which half and 90 % of that charge have
arrived. Park settling is the time after park rises until vctrl stays within 10 mV of its own bias cell's vpark.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Error charge, fC | 33.98 | 24.79 | 27.42 | 44.66 |
| Error t50 / t90, ns | 3.05 / 5.81 | 5.60 / 17.67 | 3.06 / 5.54 | 1.94 / 4.04 |
| Reference charge, fC | 36.49 | 27.71 | 30.05 | 46.80 |
| Reference t50 / t90, ns | 3.81 / 8.06 | 5.84 / 12.33 | 3.87 / 8.22 | 2.77 / 5.67 |
| Error / Reference charge within 6 ns, % | 91 / 78 | 55 / 52 | 94 / 80 | 95 / 95 |
| standing_na | 51.8 | 84.9 | 58.7 | 41.2 |
| vpark_v | 0.848 | 0.808 | 0.797 | 0.889 |
| Park settling from 0.4 V / 1.3 V, ns | 69 / 544 | 137 / 892 | 80 / 895 | 39 / 313 |
| cpu_seconds | 6.2 | 5.7 | 6.2 | 15.4 |
| command user time, s | 7.3 | 7.0 | 7.3 | 16.4 |

An intermediate state of the deck, with the bias cell and the filter but still the 6 ns windows, was run at the
four corners. Its Error and Reference charges read 30.50 and
25.71 fC at tt, 12.91 and 4.41 fC at ss_hot, 25.26 and 22.52 fC at ss_cold and 41.98 and 41.60 fC at ff_cold (4.3
to 12.6 CPU s), because the windows cut the tail. A scratch copy of the deck with 40 ns windows
(build/scratch/cp_pulse_long.sp) showed the tail at ss_hot, and a scratch copy of the former deck on the ideal bias
with the same windows (build/scratch/cp_pulse_fixture_long.sp) gave the comparison in the table below. Both ran
through the scratch configuration of section 7.3 for 3.4 to 14.0 s of user time each, and their charges were
summed by a scratch script over the same windows as incleva/cp_post.py.

| Corner | Ideal 50 uA bias: Error fC, t50 / t90 ns | Bias cell: Error fC, t50 / t90 ns | Ideal bias: Reference fC, t50 / t90 ns | Bias cell: Reference fC, t50 / t90 ns |
|---|---|---|---|---|
| tt | 33.97, 2.96 / 5.41 | 33.98, 3.05 / 5.81 | 36.70, 3.73 / 7.75 | 36.49, 3.81 / 8.06 |
| ss_hot | 33.58, 4.36 / 13.18 | 24.79, 5.60 / 17.67 | 37.01, 5.03 / 10.09 | 27.71, 5.84 / 12.33 |

On the ideal bias the park switch tied vctrl to a source, and vctrl settled within 1 ns at tt (0.89 ns, former
deck, `signoff sim` on a copy of commit e82f244). From the bias cell the charge of C1 comes through the park buffer,
whose sink is a single bias unit, so vctrl falls from 1.3 V in 0.31 to 0.90 us, inside the 1 us power-up step of
the plan. The park run is 2.5 us long, so that the slow corners settle well inside it.

### 7.5 Sizing comments of the cell

The comments of cells/cp.spice were checked against a scratch operating-point deck at tt (build/scratch/make_op.py,
the pump on the bias cell with vctrl held at 0.85 V, in the Error, Reference, idle and both FLL states), and at
ss_cold with vctrl = 1.2 V for the up cascode gate. Resistors are the kit's res_generic_po, which adds no head
resistance unless one is passed. The comments that were wrong are listed in the table below.

| Device | Former comment | Operating point |
|---|---|---|
| XRA | 12 k, 0.30 V at 25 uA | 14.76 kohm, 21.2 uA, 0.313 V |
| XRD | 26 k, target 0.26 V | 23.23 kohm, 11.5 uA, 0.267 V |
| XRA1, XRA2, XRB1, XRB2 | 4 k, 400 mV at 100 uA | 4.885 kohm, 88.8 and 3.3 uA, 0.42 V swing |
| XMNA1 | gain of 3 into 4 k | small-signal gain 5.9 at balance |
| XMNAT, XMNBT | 100 uA | 92.1 uA |
| XMNBU, XMNRU | 12.5 uA | 10.2 and 11.0 uA |
| XMPBD | 10 uA | 11.5 uA |
| XMNBD | density of every NMOS cascode | 3.6 uA/um against 3.0 uA/um in MNDC, MNTUC, MNTDC and MNMC |
| XMPBU | density of every PMOS cascode | 2.55 uA/um, as MPRC and MPQC (3.0) and MPQOC (2.5), while MPDC, MPDDC and MPC run at 0.7 to 1.2 uA/um |
| XMND | 12.5 uA a finger | 11.9 uA a finger (47.8 uA) |
| XMNTU, XMNTD | 100 and 50 uA | 95.6 and 47.8 uA |
| XMNKU, XMNKD | 12.5 uA | 12.2 to 12.3 uA |
| XMUAT, XMUA6 | 10 uA | 8.3 uA |
| XMUA6 | gate down to 0.25 V at ss_cold | gcu 0.42 V at ss_cold, vctrl = 1.2 V, Error on |
| XMDA6, XMDAT | 10 uA | 11.6 and 11.1 uA |
| XMPQOC, XMNMC | at 62.5 uA | 60.0 uA |
| XMDA1, XMUA1 | 0.3 V, vdd - 0.30 V | vrd 0.267 V, vru vdd - 0.313 V |
| XCUC, XCDC | 55 fF | 53.0 fF |
| section titles | reference 50 uA, up 100 uA, down 50 uA | 47.8, 95.5 and 47.5 uA |

The wire loads were renamed from Cwerrp and the like to Cw_errp, with no change of value. The FLL legs' section now
notes that the legs follow the unit current.

### 7.6 Planted fault

The fault patch was rebuilt on the new comment lines and applies with `git apply --check`. On a copy of the worktree
under /tmp with `patch -p1 < tests/faults/cp_cascode_slip.patch`, then
`signoff sim signoff/incleva.toml cp --corner tt --samples 0 -j 1 --out build/sim/fault_cp_tt`, it gave
mismatch_pct = 328.12 % (iup -678.9 uA, idn 774.4 uA), row cp_mismatch missed at tt, 8.2 CPU s. The fault check of
`signoff run` was not run.

## 8 Single-mirror down path

The Reference pair steers a PMOS tail into the single NMOS output mirror, the up mirror divides by three, and the
mirrors are at about twice their former area (design notes 4.20 to 4.22). Every figure below is from the schematic,
run one bench at one corner at a time with `-j 1` on commit 319e57c, whose cell differs from the committed one only
in comments. CPU is the user time of the command, on a machine shared with other designers. The commands are listed
below.

    signoff sim signoff/incleva.toml cp --corner CORNER --samples 0 -j 1 --out build/sim/pump_cp_CORNER
    signoff sim signoff/incleva.toml cp --corner tt --samples 30 -j 1 --out build/sim/pump_cp_mc
    signoff sim signoff/incleva.toml cp --corner tt --samples 30 --seed 2 -j 1 --out build/sim/pump_cp_mc_seed2
    signoff sim signoff/incleva.toml cp_pulse --corner CORNER -j 1 --out build/sim/pump_pulse_CORNER

### 8.1 First-order sum

The first-order sum of design notes 4.15 was taken from a scratch operating-point deck
(build/scratch_pump/sens.py), with the pump on the bias cell at tt, vctrl = 0.85 V, and one pump in each state.
Each threshold was moved by 1 mV through a source in series with its gate, and the change of (I_up - 2 I_dn)/I_up was
multiplied by the kit's threshold coefficient over the square root of W L (3.356 mV um for nfet_01v8, 5.856 mV um for
pfet_01v8). The same deck on the former cell gave 2.46 %, as in design notes 4.19. The terms of the final cell are
listed in the table below, down to 0.1 %.

| Device | W/L, um | Sigma of Vt, mV | Sensitivity, %/mV | Term, % |
|---|---|---|---|---|
| MPT | 88/1.08 | 0.601 | -1.457 | 0.875 |
| MPD | 264/1.08 | 0.347 | +1.435 | 0.498 |
| MNO | 34/2.8 | 0.344 | -1.439 | 0.495 |
| MNM | 34/2.8 | 0.344 | +1.423 | 0.489 |
| MPQ | 90/2.8 | 0.369 | -1.220 | 0.450 |
| MND | 32/4 | 0.297 | -1.205 | 0.358 |
| MPTD | 90/2.8 | 0.369 | +0.872 | 0.322 |
| MPKD | 22.5/2.8 | 0.738 | +0.330 | 0.244 |
| MPBU, MDA1, MDA2, MNKU, MNTU | | | | 0.10 to 0.12 each |
| whole pump | | | | 1.452 |

Three states of the cell on the way, none of them committed, were summed the same way. The first cut, with a 1:1 up
mirror of 90/1.4, MPQ and MPTD at 128/2 and an NMOS mirror of 34/2.8, gave 1.60 % (and 4.1 % of systematic mismatch,
design notes 4.22). The 3:1 up mirror with MPQ and MPTD at 128/2 and an NMOS mirror of 48/4 gave 1.44 %, and the
same with MPQ and MPTD at 90/2.8 gave 1.36 %.

### 8.2 Static figures

The static figures of bench cp are given in the table below, at vctrl = 0.85 V where no range is named. Headroom is
the least Vds - Vdsat of the eight main-leg devices over 0.5 to 1.2 V. MPTD and MPTDC, the down tail and its
cascode, take the places of MPQO and MNTD in the bench's list.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mismatch_pct (row cp_mismatch, at most 5) | 0.739 | 0.994 | 1.192 | 1.285 |
| iunit_ua | 49.98 | 37.71 | 42.20 | 65.01 |
| iup_ua / idn_ua | 94.87 / 47.10 | 71.94 / 35.63 | 78.16 / 38.62 | 123.26 / 61.25 |
| ifll_up_ua / ifll_dn_ua | 15.99 / 16.15 | 12.36 / 11.82 | 12.78 / 13.06 | 20.48 / 21.45 |
| idd_ua | 904.3 | 679.6 | 741.0 | 1193.8 |
| idd_off_ua | 0.0010 | 0.0094 | 0.0001 | 0.0003 |
| leak_off_na | 0.0018 | 0.471 | 0.0016 | 0.0023 |
| headroom mpd / mpt, mV | 110.6 / 121.6 | 92.6 / 93.1 | 97.4 / 119.7 | 130.6 / 147.2 |
| headroom mpc / mntu, mV | 211.1 / 84.0 | 136.2 / 70.0 | 176.8 / 116.9 | 290.2 / 105.7 |
| headroom mptd / mptdc, mV | 78.4 / 271.8 | 70.7 / 340.6 | 55.1 / 184.3 | 82.4 / 242.9 |
| headroom mno / mnc, mV | 85.1 / 144.2 | 63.9 / 133.4 | 119.3 / 182.7 | 114.4 / 149.7 |
| cpu_seconds | 14.0 | 17.5 | 15.4 | 49.2 |
| command user time, s | 15.8 | 19.5 | 17.8 | 51.5 |

The FLL legs read as in section 7.1 within 0.01 uA at every corner, and every main-leg device keeps at least 55 mV
of Vds above Vdsat at ss_cold over 0.5 to 1.2 V. The supply current grew by 264 uA at tt (design notes 4.21). The
nominal run at tt needed true gmin stepping for its operating point, which completed. The other three did not.

### 8.3 Mismatch samples

cp_mismatch_mc is met in both draws, as listed in the table below. The RMS includes the systematic 0.74 %.

| Draw | Worst of 30 | Over 5 % | Median | RMS | Samples with true gmin stepping | Command user time |
|---|---|---|---|---|---|---|
| default seed | 4.17 % (sample 11) | 0 | 0.84 % | 1.64 % | 5 | 608 s for 31 runs |
| seed 2 | 3.42 % (sample 20005) | 0 | 1.64 % | 1.76 % | 7 | 570 s for 31 runs |

The 30 values of the default draw are 0.60 1.74 2.49 1.65 0.61 0.76 0.45 0.41 1.24 0.91 4.17 0.24 0.93 0.12 3.08
1.33 0.33 0.29 1.46 0.75 1.44 0.99 0.32 1.90 3.61 0.58 3.36 0.77 0.36 0.32 (%), and those of seed 2 (samples 20001
to 20030) are 1.16 1.40 0.05 1.25 3.42 0.92 0.68 2.48 2.30 1.64 1.64 1.67 3.11 1.56 1.83 1.17 1.66 2.25 0.71 2.62
1.71 0.08 0.37 2.61 0.44 1.77 0.11 2.30 2.07 0.38 (%). The samples cost 10.7 to 35.2 CPU s each. The default draw
on commit 17af054, with an Error steering pair of 24 um, gave 4.18 % (sample 11) and a median of 0.83 %.

### 8.4 Pulses and park

The pulse and park figures of bench cp_pulse are given in the table below, on the windows of section 7.4. The t50
figures come from a scratch script over the same windows as incleva/cp_post.py (build/scratch_pump/t50.py).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Error charge, fC | 33.08 | 24.39 | 26.60 | 43.42 |
| Error t50 / t90, ns | 2.94 / 5.15 | 5.32 / 8.84 | 2.91 / 4.98 | 1.81 / 3.49 |
| Reference charge, fC | 35.47 | 25.61 | 28.33 | 44.16 |
| Reference t50 / t90, ns | 3.66 / 8.78 | 5.18 / 13.39 | 3.74 / 9.25 | 2.81 / 6.12 |
| standing_na | 4.8 | 12.3 | 14.9 | 31.7 |
| vpark_v | 0.848 | 0.808 | 0.797 | 0.889 |
| park_settle_ns | 1467.5 | 2261.1 | 2049.3 | 1062.1 |
| cpu_seconds | 30.1 | 24.8 | 33.4 | 55.6 |
| command user time, s | 33.0 | 27.5 | 36.1 | 58.0 |

The Error pulse now reaches 90 % of its charge at ss_hot after 8.8 ns instead of 17.7 ns, and the Reference pulse
after 13.4 ns instead of 12.3 ns. An NMOS mirror of 48/4 gave 18.9 ns at tt and 27.5 ns at ss_hot for the
Reference pulse (a state of the cell that was not committed, build/sim/pump_n4_pulse_CORNER) and was not kept. The park figures do not come from the pump. The
former cell on a copy of commit 03979ef gave the same 1468 ns at tt (build/sim/pump_base_pulse_tt, 24.7 CPU s),
against the 544 ns of section 7.4, so the change lies in the park path and stands under park_from_above.

### 8.5 Planted fault

The slip now wires the gate of MNMC, the cascode above the diode of the single down mirror, to vrd. The patch was
re-cut on the new cell and applies with `git apply --check`. On a copy of commit 319e57c under /tmp with
`patch -p1 < tests/faults/cp_cascode_slip.patch`, then
`signoff sim signoff/incleva.toml cp --corner tt --samples 0 -j 1 --out build/sim/pump_fault_cp_tt` (output under the
worktree), it gave mismatch_pct = 392.96 % (iup -459.7 uA, idn 673.4 uA), row cp_mismatch missed at tt, 27.1 s of
user time. The fault check of `signoff run` was not run.
