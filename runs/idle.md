# vctrl in idle and the park path (benches droop and park)

Every figure below is from the schematic (transistors with estimated wire loads, no layout) in ngspice, none from the
model. Sections 2 to 5 come from `signoff sim` in the worktree. Sections 6 and 7 come from scratch decks under
build/sim/explore, which are not committed, as stated there. CPU is the bench's own cpu_seconds (the ngspice runs below
the command), on a machine shared with other simulations.

## 1 Benches

Bench droop is incleva/droop.py with no argument. One deck holds every block with a pin on vctrl (bias, detector
feeding the pump, pump, loop filter, VCO, vwin) with en, cp_en, sel, fll_up, fll_dn and park low and band 8 kept, and
vctrl held by a source at 0.85, 0.6 and 1.1 V, one operating point each. A second deck is the filter's AC sweep, to
which R, C1 and C2 are fitted. Bench park is the same script with the argument park. It is not in
signoff/incleva.toml because no row uses it, and runs through a scratch configuration, build/config/park.toml, which
holds `include = "signoff/incleva.toml"` and one `[[bench]]` with name park, command `python3 -m incleva.droop park`
and the lane's cell list. Its two transients raise en and park together 20 ns into a 3 us run, with vctrl and C1
starting at 0 V (up) and at 1.2 V (down), the pump off and the VCO running. Its operating points hold vctrl 5 mV
either side of vpark with the park switches on. The printed figures are defined in the table below.

| Figure | Definition |
|---|---|
| idle_current_na | current into vctrl in idle at 0.85 V |
| droop_mv_per_ms | its magnitude over the fitted C1 + C2 (rows idle_droop and idle_droop_ff_hot_lowv) |
| droop_window_mv_per_ms | the worst of the same at 0.85, 0.6 and 1.1 V |
| filter_r_kohm, filter_c1_pf, filter_c2_pf | R, C1 and C2 fitted to the filter's admittance, 1 kHz to 100 MHz |
| jtf_bandwidth_mhz_kvcoK, jtf_peaking_db_kvcoK, phase_margin_deg_kvcoK | linear loop on those values, Kpd 50 uA/UI, Kvco K MHz/V |
| up_settle_us, down_settle_us | time from en after which vctrl stays within 2 mV of vpark's mean over the last 0.2 us |
| up_vctrl_error_mv, down_vctrl_error_mv | vctrl less that level 1.2 us after en |
| up_c1_error_mv, down_c1_error_mv | the same for C1 |
| park_ohms | DC resistance from vctrl to vpark with the switches on (XMPK1 beside R and XMPK2) |
| up_slew_v_per_us, down_slew_v_per_us | the start's distance from that level over the settling time (since commit d6c5b50) |

## 2 Droop at the locked corners and at 105 C

Command: `signoff sim signoff/incleva.toml droop --corner C -j 1 --out build/sim/droop_C`, with `--at temp=105 --at
vdd=1.71` or `--at temp=105` for the points at 105 C, at commit 11f7fa6, one run after another. Under --corner the
bench also runs each corner at the row idle_droop_ff_hot_lowv's point (105 C, 1.71 V). Both rows are met everywhere.
The figures are given in the table below.

| Corner | idle_current_na | droop_mv_per_ms | droop_window_mv_per_ms | C1 + C2, pF | cpu_seconds |
|---|---|---|---|---|---|
| tt | -0.0043 | 0.025 | 0.040 | 169.8 | 4.0 |
| ss_hot | -0.1375 | 0.72 | 1.34 | 190.6 | 5.8 |
| ss_cold | -0.0018 | 0.0095 | 0.017 | 190.6 | 3.1 |
| ff_cold | -0.0012 | 0.0081 | 0.019 | 150.1 | 5.3 |
| ff, 105 C, 1.71 V | -0.0536 | 0.36 | 0.95 | 150.1 | 2.3 |
| ff, 105 C, 1.89 V | -0.0532 | 0.35 | 0.94 | 150.1 | 2.9 |
| tt, 105 C, 1.80 V | -0.1194 | 0.70 | 1.37 | 169.8 | 3.1 |
| tt, 105 C, 1.71 V | -0.1199 | 0.71 | 1.37 | 169.8 | 3.8 |

The largest figure is 1.37 mV/ms (tt, 105 C, at a window end) against the 10 mV/ms budget. At 0.85 V and ff, 105 C,
1.71 V the bench's scratch copies give 0.396 nA into vctrl with both park switches taken out, and none with the pump
taken out as well, so the disabled pump pushes 0.40 nA in and the switches take 0.45 nA out.

The crossed corners were run with `signoff sim corners/crossed.toml droop --corner C --at temp=T --at vdd=V -j 1 --out
build/sim/crossed/droop_C` at commit bf70f38 (the same cells). The figures are given in the table below.

| Corner | idle_current_na | droop_mv_per_ms | droop_window_mv_per_ms | C1, pF | cpu_seconds |
|---|---|---|---|---|---|
| ss_cold_highv | -0.0014 | 0.0076 | 0.016 | 186.8 | 2.7 |
| ff_hot_lowv | -0.0536 | 0.36 | 0.95 | 147.1 | 2.3 |
| tt_cold_lowv | -0.0018 | 0.010 | 0.019 | 166.4 | 4.5 |
| tt_cold | -0.0016 | 0.0092 | 0.018 | 166.4 | 4.3 |
| tt_cold_highv | -0.0014 | 0.0081 | 0.017 | 166.4 | 3.4 |
| tt_hot_lowv | -0.1199 | 0.71 | 1.37 | 166.4 | 2.9 |
| tt_hot | -0.1194 | 0.70 | 1.37 | 166.4 | 2.7 |
| tt_hot_highv | -0.1190 | 0.70 | 1.36 | 166.4 | 1.9 |
| ss_cold_rclow | -0.0018 | 0.012 | 0.022 | 147.1 | 3.1 |
| ss_hot_rclow | -0.1376 | 0.92 | 1.71 | 147.1 | 2.5 |
| ff_hot_rchigh | -0.0535 | 0.28 | 0.75 | 186.8 | 1.9 |
| ff_cold_rchigh | -0.0012 | 0.0064 | 0.015 | 186.8 | 3.7 |

## 3 Droop of the lvt park switch

Command: `signoff sim signoff/incleva.toml droop --corner ff_cold --at temp=105 --at vdd=1.71 -j 1 --out
build/sim/droop_ffhot_lvt` on commit e82f244's cells with the idle deck that commit 08bf3bc holds. It gave -8.05 nA,
89.4 mV/ms (C1 + C2 90.1 pF), 124.6 mV/ms at 1.1 V, and missed both rows, at 2.2 CPU s. The other points below come
from the bench's own idle decks of section 2 with e82f244's loop filter put back (scratch), over C1 + C2 of
runs/characterise for the locked corners.

| Point | idle_current_na | droop_mv_per_ms |
|---|---|---|
| tt | -0.063 | 0.62 |
| ss_hot | -0.894 | 7.8 |
| ss_cold | -0.0010 | 0.0088 |
| ff_cold | -0.0020 | 0.022 |
| tt, 105 C, 1.80 V | -2.746 | 26.9 |
| ff, 105 C, 1.71 V | -8.050 | 89.4 |

The lvt switch alone (40 um in 5 um fingers, L = 0.15 um, Vgs = 0, 0.85 V across) leaks 8.58 nA at ff, 105 C,
1.71 V, and the same device drawn as one finger leaks 32.4 nA (scratch operating points).

## 4 Filter values and jitter transfer

The droop runs of section 2 print the fitted filter and the linear loop on it. The figures are given in the table
below, from the schematic.

| Corner | R, kohm | C1, pF | C2, pF | 150 MHz/V: MHz, dB, deg | 200 MHz/V: MHz, dB, deg |
|---|---|---|---|---|---|
| tt | 2.399 | 166.42 | 3.372 | 7.81, 0.51, 70.7 | 10.72, 0.41, 67.4 |
| ss_hot | 2.823 | 186.81 | 3.775 | 9.53, 0.37, 65.3 | 12.57, 0.39, 60.6 |
| ss_cold | 2.637 | 186.81 | 3.774 | 8.85, 0.41, 67.2 | 11.86, 0.34, 62.9 |
| ff_cold | 2.012 | 147.11 | 2.989 | 6.24, 0.73, 73.6 | 8.54, 0.59, 72.2 |
| ff, 105 C, 1.71 V | 2.154 | 147.11 | 2.990 | 6.75, 0.66, 73.1 | 9.29, 0.53, 71.1 |
| tt, 105 C | 2.501 | 166.42 | 3.373 | 8.22, 0.48, 69.8 | 11.24, 0.39, 66.2 |

## 5 Park settling

Command: `signoff sim build/config/park.toml park --corner C -j 1 --out build/sim/park_C`, and `--corner ff_cold --at
temp=105 --at vdd=1.71` for the last row, at commit bf70f38, one run after another. The figures are given in the table
below.

| Corner | vpark, V | up_settle_us | down_settle_us | down_vctrl_error_mv | down_c1_error_mv | park_ohms | cpu_seconds |
|---|---|---|---|---|---|---|---|
| tt | 0.8470 | 0.709 | 1.399 | 3.1 | -8.3 | 55 | 421 |
| ss_hot | 0.8076 | 0.960 | 2.104 | 35.2 | 74.2 | 94 | 393 |
| ss_cold | 0.7965 | 0.552 | 1.655 | 2.0 | 61.3 | 155 | 465 |
| ff_cold | 0.8881 | 0.598 | 1.033 | 0.5 | 0.5 | 24 | 419 |
| ff, 105 C, 1.71 V | 0.8069 | 0.696 | 1.313 | 3.3 | -0.3 | 58 | 303 |

From 0 V vctrl settles within 0.96 us at every point, and 1.2 us after en vctrl and C1 are within 0.4 and 0.9 mV of
vpark. From 1.2 V it takes 1.03 to 2.10 us, and at ss_hot vctrl is still 35 mV high 1.2 us after en, because the
bias cell's park buffer sinks only its unit current (design notes, section 13.5). While designing, one 2 us run from 0 V
with a 20 ps step limit cost 775 CPU s at ss_cold. On the pair of 20 um and 10 um switches a 1.5 us run with no step
limit cost 36 CPU s and gave a settling time within 0.3 ns of the same run with a 100 ps limit (127 CPU s), so the
limit is 200 ps, eight points a ring period. The first 1.5 us run from 1.2 V at ss_cold stopped with vctrl 9.5 mV from vpark, which
the bench reports as a failure, so the runs are 3 us long.

A run of the pump's own bench, `signoff sim signoff/incleva.toml cp_pulse --corner C -j 1 --out build/sim/cp_pulse_C`
at commit bf70f38, gave park_settle_ns = 16.7 at tt. At ss_cold its post script stopped with "never settles within
the band": that deck parks two filters from 0.4 and 1.3 V onto an ideal 0.85 V within 10 mV in 0.8 us, and the
standard switches need 1.1 us from 1.3 V there (section 6).

## 6 Park attempts (scratch)

Each attempt was run on copies of an earlier park deck (one 3 us run, step limit 5 ns) on each corner's header,
with the VCO's en tied low (6 to 8 CPU s a run), at the locked corners and at ff, 105 C, 1.71 V. With the VCO running, the kept design
gave the same figures within 0.05 us. The time from en until vctrl stays within 2 mV of vpark is given in the table
below, in us, from 0 V and (after the slash) from 1.2 V.

| Park path | ss_cold | tt | ss_hot | ff_cold | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| e82f244 (lvt 40 um on vctrl, 4 kohm and 100 pF) | 1.25 / 0.62 | 0.93 / 0.39 | 1.41 / 0.66 | 0.63 / 0.25 | 0.82 / 0.42 |
| the same switch on the new filter | 1.51 / 1.25 | 1.13 / 0.78 | 1.70 / 1.30 | 0.76 / 0.45 | 0.99 / 0.78 |
| standard 80 um on C1 only | 1.13 | 1.50 | 1.90 | 1.18 | 1.23 |
| standard 80 um on vctrl only | 1.77 | 1.11 | 1.62 | 0.70 | 0.96 |
| standard 20 um on vctrl and 10 um on C1 | 0.44 / 1.66 | 0.71 / 1.40 | 0.70 / 1.87 | 0.60 / 1.03 | 0.70 / 1.31 |
| lvt 20 um at L = 0.25 um on vctrl and standard 10 um on C1 | 0.54 / 1.65 | 0.71 / 1.40 | 0.91 / 2.07 | 0.60 / 1.04 | 0.70 / 1.32 |
| standard 80 um on vctrl and 10 um on C1 (kept) | 0.55 / 1.65 | 0.71 / 1.40 | 0.96 / 2.11 | 0.60 / 1.03 | 0.70 / 1.32 |

The same pairs were also run in copies of the cp_pulse deck at ss_cold, whose vpark is an ideal source. To within
10 mV of 0.85 V from 0.4 and from 1.3 V, the e82f244 switch took 177 and 247 ns, standard 20 um and 10 um 510 and
2720 ns, lvt 10 um at L = 0.25 um with standard 10 um 305 and 1285 ns, and the kept pair 202 and 1102 ns.

## 7 Devices (scratch)

Single devices on the corner headers of section 5, with L = 0.15 um unless stated, gave the figures in the table
below. Ron is taken with 5 mV across at ss_cold with the source at 0.796 V and the gate at 1.71 V, and the leakage
with the gate and source at 0 V and 0.85 V across.

| Device | Ron at ss_cold | Leakage at ff, 105 C, 1.71 V | Leakage at tt, 105 C |
|---|---|---|---|
| nfet_01v8, 80 um in 10 um fingers (XMPK1) | 168 ohm | 0.399 nA | 0.478 nA |
| nfet_01v8, 10 um in one finger (XMPK2) | 1368 ohm | 0.051 nA | 0.061 nA |
| nfet_01v8_lvt, 40 um in 5 um fingers (e82f244) | 95 ohm | 8.58 nA | 3.19 nA |

Per micron at ff, 105 C, 1.71 V, nfet_01v8 leaks 5.0 pA in fingers of 7 um or more and 51 to 57 pA in fingers of 3
to 5 um, and 17.7 pA at L = 0.18 um. nfet_01v8_lvt leaks 810 pA in 10 um fingers and 216 pA in 5 um fingers at
L = 0.15 um, and 55 to 62 pA at L = 0.25 um.

## 8 Droop on the bandgap park reference

Command: `signoff sim signoff/incleva.toml droop --corner C -j 1 --out build/sim/vpark_droop_C` at commit f4a4419,
whose cells are those of 371c2f1 (vpark from the bias cell's bandgap, design notes section 2.5). Under --corner the
bench also runs the point of idle_droop_ff_hot_lowv (105 C, 1.71 V) with that corner's process, and only ff_cold's
counts for the row. With en low vpark is held at 0 V, as the old divider held it, and the figures are those of
section 2 to within 0.4 pA. Both rows are met. The figures are given in the table below.

| Corner | idle_current_na | droop_mv_per_ms | droop_window_mv_per_ms | cpu_seconds |
|---|---|---|---|---|
| tt | -0.0043 | 0.025 | 0.040 | 7.0 |
| ss_hot | -0.1379 | 0.72 | 1.35 | 8.7 |
| ss_cold | -0.0018 | 0.0095 | 0.017 | 10.5 |
| ff_cold | -0.0012 | 0.0081 | 0.019 | 43.0 |
| ff, 105 C, 1.71 V | -0.0538 | 0.36 | 0.95 | 8.8 |

## 9 Park settling on the bandgap park reference

Command: `signoff sim build/config/park.toml park --corner C -j 1 --out build/sim/vpark_park_C`, and `--corner
ff_cold --at temp=105 --at vdd=1.71` for the last row, at commit d6c5b50 (cells of 371c2f1), one run after another.
The bench is that of section 5, with the VCO running. The VCO in these runs is the extraction of that commit, with Magic's MIM plate term kept and the control
stage before design notes section 5.18. The figures are given in the table below.

| Corner | vpark, V | up_settle_us | up_slew_v_per_us | down_settle_us | down_slew_v_per_us | down_vctrl_error_mv | down_c1_error_mv | park_ohms | cpu_seconds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8512 | 0.320 | 2.66 | 0.222 | 1.57 | 0.0006 | 0.0005 | 57 | 1736 |
| ss_hot | 0.8469 | 0.454 | 1.86 | 0.453 | 0.78 | -0.006 | 0.10 | 138 | 1501 |
| ss_cold | 0.8479 | 0.834 | 1.02 | 0.620 | 0.57 | -0.30 | -2.1 | 416 | 1562 |
| ff_cold | 0.8500 | 0.223 | 3.81 | 0.144 | 2.44 | 0.0004 | 0.0001 | 19 | 1318 |
| ff, 105 C, 1.71 V | 0.8467 | 0.306 | 2.77 | 0.283 | 1.25 | 0.0003 | 0.0004 | 77 | 1099 |

From 1.2 V vctrl now comes within 2 mV of vpark in 0.14 to 0.62 us, against 1.03 to 2.10 us in section 5, and from 0 V in
0.22 to 0.83 us. The 1 us of power-up holds at every point. At ss_cold the park from 0 V is 0.28 us slower than before,
because the reference starts about 0.2 us after en and vpark is 50 mV higher, which leaves the switches less Vgs. For
the same reason park_ohms at ss_cold is 416 ohm against 155. The runs cost three to four times the CPU of section 5,
because the ring is now the drawn VCO's extraction. A 0.4 us cut of the down deck at tt took 2031 time points and
145 CPU s with the old bias cell and 2032 time points and 153 CPU s with the new one (scratch), so the new cell does
not slow the run.

## 10 Park attempts on the new reference (scratch)

Each attempt ran a copy of the park deck on each corner header with the VCO's en held low and a 5 ns step limit, as
in section 6, one run at a time (26 to 62 CPU s a run). The time from en until vctrl stays within 2 mV of the final
vpark is given in the table below, in us, from 1.2 V and (after the slash) from 0 V where both were run.

| Park path | tt | ss_hot | ss_cold | ff_cold | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| ideal 0.85 V source in place of vpark, old cells | 0.172 | 0.550 | 1.493 | 0.029 | 0.218 |
| ideal 0.85 V, XMPK2 40 um in 10 um fingers | | | 0.855 | | |
| new bias cell without the pull-down (XM50 to XM55) | | 1.822 | 1.814 | | |
| new bias cell (kept) | 0.252 / 0.324 | 0.454 / 0.458 | 0.618 / 0.835 | 0.156 / 0.235 | 0.278 / 0.307 |

With an ideal source the filter's switches alone take 1.49 us at ss_cold, so a buffer that held vpark at 0.85 V from
the first nanosecond could not meet 1 us there. The kept cell meets it because vpark starts from 0 V at en and follows
the reference as it starts, so the pull-down first drains the filter and the park ends from below (design notes
section 13.7). In the down runs of section 9 vctrl falls to 0.51, 0.43 and 0.46 V at tt, ss_hot and ss_cold before
it rises to vpark, and on the way vpark reaches 1.15, 1.20 and 1.04 V as the reference overshoots. From 0 V vctrl
stays below 0.95 V. A four times wider XMPK2 would bring the ideal case to 0.86 us.

The characterisation's quiet run (incleva/droop.py park_point: from 1.2 V, ring off, 2 us) was compared at tt with the
down run above, which gave 1.571 V/us. The table below gives its slew and CPU at three step limits.

| Step limit | down_slew_v_per_us | CPU s |
|---|---|---|
| 5 ns | 1.365 | 47 |
| 2 ns (kept, commit 6308e95) | 1.534 | 65 |
| 1 ns | 1.566 | 106 |

One characterisation at tt, `signoff sim signoff/incleva.toml characterise --corner tt -j 1 --out
build/sim/vpark_char_tt` at commit 6308e95, wrote park_v 0.85124 V and park_slew_v_per_us 1.5336 into its
model.params, which the model's reader took. Its park step cost 57 of the run's 1512 CPU s. The recorded
characterisations under runs/characterise were not re-recorded.

## 11 Not run

The park bench has no row and is not run by signoff run. The lane, train and characterise benches were not run on
the filter of section 4, so jtf_bandwidth and jtf_peaking, which the train bench judges on the model, have no new
figure here. The train and lane benches were not run on the bandgap park reference. No mismatch run was made on the
park switches, the droop or the park reference.
