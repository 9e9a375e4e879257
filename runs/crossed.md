# Crossed corners

The four locked corners pair slow transistors with high passives at 1.71 V and fast transistors with low passives
at 1.89 V and -40 C. The specification lets process, passives, supply (1.71 to 1.89 V) and temperature (-40 to
105 C) move independently, so corners/crossed.toml adds twelve corners at the crossings that the locked four leave
out, and `make crossed` runs each block's shortest bench once at each of them. Every figure below is from the
schematic of every block (no layout is drawn).

The sweep was run twice. The first sweep, on commit 806c4b1, found the misses of section 4. The second, on the
repaired design (main as of commit 0f37d70, with the gain bench of commit 35dd43c and the pump of commit 701c11e),
gives the tables of section 3. bias, ctle and xor were not run again, because none of their cells or benches'
circuits changed between the two sweeps; their tables are from the first sweep.

## 1 Corners

The crossed corners are listed in the table below. Where res and cap are not given they are typical.

| Name | Process | vdd, V | temp, C | res, cap | Crossing |
|---|---|---|---|---|---|
| ss_cold_highv | ss | 1.89 | -40 | high | slow and cold at high supply |
| ff_hot_lowv | ff | 1.71 | 105 | low | fast and hot at low supply |
| tt_cold_lowv | tt | 1.71 | -40 | typical | typical process, cold |
| tt_cold | tt | 1.80 | -40 | typical | typical process, cold |
| tt_cold_highv | tt | 1.89 | -40 | typical | typical process, cold |
| tt_hot_lowv | tt | 1.71 | 105 | typical | typical process, hot |
| tt_hot | tt | 1.80 | 105 | typical | typical process, hot |
| tt_hot_highv | tt | 1.89 | 105 | typical | typical process, hot |
| ss_cold_rclow | ss | 1.71 | -40 | low | slow transistors, low passives: most tail current in the least load |
| ss_hot_rclow | ss | 1.71 | 105 | low | slow transistors, low passives, hot |
| ff_hot_rchigh | ff | 1.71 | 105 | high | fast transistors, high passives: slowest RC edges and ring of a fast process |
| ff_cold_rchigh | ff | 1.89 | -40 | high | the locked ff_cold with the passives swapped |

`signoff validate corners/crossed.toml` accepts the file, and `signoff sim` runs a bench at any of its corners.
The run decks carry the passive models of each corner. ff_cold and ff_cold_rchigh differ only in res and cap, and
their resistor-set figures move by the expected ratio, as the table below shows.

| Figure | ff_cold (low) | ff_cold_rchigh (high) | Ratio |
|---|---|---|---|
| bias iunit_ua, vdd/9 over a generic-poly resistor | 65.01 | 48.16 | 1.35 |
| ctle idd_ma, 21 units of the same current | 2.671 | 1.985 | 1.35 |
| latch swing_mvppd, 0.8 mA fixed into poly loads | 378.0 | 484.7 | 0.78 |

## 2 Running

`make crossed` runs bias, ctle, latch, xor, cp (without mismatch samples), pdgain, vco, detector and clocking at
the twelve corners, then demux at tt_hot_lowv, ff_hot_lowv and ss_cold_rclow, one bench at one corner at a time.
Each run is `tools/crossed.sh BENCH CORNER`, which calls

    signoff sim corners/crossed.toml BENCH --corner CORNER -j 2 --out build/crossed/BENCH_CORNER

and writes runs/crossed/BENCH_CORNER.txt: the command, exit status, CPU seconds of signoff and all that it starts,
the figures that the bench and its post script print, the phase-sweep lines, signoff's own output and its row
table. A failed run is recorded in the same way. The script adds `--at temp=T --at vdd=V` with the corner's own
point (tools/corner_point.py reads it from the configuration), because --corner would otherwise also run the
points that some rows carry of their own (the six of the tt_range rows, and 105 C at 1.71 V for the ff_hot_lowv
pdgain rows and demux_order_tt_hot_lowv) at that corner. The second sweep's pdgain records were made this way;
its other records were made before the option was added, when each of their runs was the corner's point alone,
and a check at tt_hot gave the same cp and xor figures both ways. The target then writes runs/crossed/figures.md, one
table per bench with a figure a row and a corner a column, so two sweeps compare with `git diff`. The variables
CROSSED_BENCHES, CROSSED_CORNERS and CROSSED_DEMUX select part of the sweep; for example
`make crossed CROSSED_BENCHES=pdgain CROSSED_DEMUX=` reruns pdgain alone. signoff sim exits 1 when a row of the
configuration is missed, so such runs show exit 1 although they simulated.

In the second sweep the benches were also run at the four locked corners in the same way, for the locked columns
of figures.md (detector at tt only; bias, ctle and xor from the first sweep), and the lane once at ff_hot_lowv
with `tools/crossed.sh lane ff_hot_lowv`. The second sweep ran as several `make crossed` calls of a few corners
each, side by side, on a machine shared with other simulations.

## 3 Results

Each table below gives a bench's key figures, with the locked corners first for comparison. A figure is judged
against the block's target in the architecture's section 2 table (and section 4 for the VCO overlap), the bench's
own printed checks, and the rows of signoff/incleva.toml and signoff/incleva.limits.toml.

### 3.1 bias (first sweep)

Targets: CML swing within 15 % of tt over corners (swing_mv, 200.5 mV at tt), start-up.

| Corner | iunit_ua | swing_mv | swing vs tt | startup_ok | wake_us | Verdict |
|---|---|---|---|---|---|---|
| tt | 50.0 | 200.5 | 0 % | 1 | 0.18 | locked |
| ss_hot | 37.7 | 196.8 | -1.8 % | 1 | 0.21 | locked |
| ss_cold | 42.2 | 192.8 | -3.8 % | 1 | 0.16 | locked |
| ff_cold | 65.0 | 200.8 | +0.1 % | 1 | 0.15 | locked |
| ss_cold_highv | 47.3 | 216.1 | +7.7 % | 1 | 0.20 | pass |
| ff_hot_lowv | 51.5 | 181.8 | -9.4 % | 1 | 0.14 | pass |
| tt_cold_lowv | 49.5 | 187.1 | -6.7 % | 1 | 0.12 | pass |
| tt_cold | 52.6 | 198.8 | -0.9 % | 1 | 0.17 | pass |
| tt_cold_highv | 55.6 | 210.3 | +4.9 % | 1 | 0.18 | pass |
| tt_hot_lowv | 44.2 | 190.7 | -4.9 % | 1 | 0.18 | pass |
| tt_hot | 46.9 | 202.3 | +0.9 % | 1 | 0.19 | pass |
| tt_hot_highv | 49.6 | 213.8 | +6.6 % | 1 | 0.20 | pass |
| ss_cold_rclow | 56.7 | 177.8 | -11.3 % | 1 | 0.08 | pass |
| ss_hot_rclow | 50.6 | 180.4 | -10.0 % | 1 | 0.13 | pass |
| ff_hot_rchigh | 38.4 | 198.2 | -1.2 % | 1 | 0.24 | pass |
| ff_cold_rchigh | 48.2 | 217.2 | +8.3 % | 1 | 0.21 | pass |

### 3.2 ctle (first sweep)

Targets: 0 to 2 dB at DC, 5 to 7 dB of peaking near 625 MHz, 2.0 mA.

| Corner | idd_ma | dc_gain_db | peaking_db | peak_freq_mhz | out_swing_mvppd | Verdict |
|---|---|---|---|---|---|---|
| tt | 2.04 | 1.04 | 5.88 | 636 | 431 | locked |
| ss_hot | 1.53 | 0.63 | 5.44 | 399 | 409 | locked |
| ss_cold | 1.69 | 1.62 | 6.62 | 522 | 457 | locked |
| ff_cold | 2.67 | 1.04 | 6.02 | 1028 | 433 | locked |
| ss_cold_highv | 1.92 | 1.93 | 6.98 | 545 | 480 | pass |
| ff_hot_lowv | 2.12 | -0.39 | 4.66 | 748 | 364 | miss: DC gain, peaking |
| tt_cold_lowv | 1.99 | 1.36 | 6.27 | 708 | 443 | pass |
| tt_cold | 2.13 | 1.52 | 6.45 | 724 | 455 | pass |
| tt_cold_highv | 2.27 | 1.66 | 6.62 | 740 | 465 | pass |
| tt_hot_lowv | 1.80 | 0.30 | 5.13 | 539 | 394 | pass |
| tt_hot | 1.93 | 0.50 | 5.32 | 552 | 406 | pass |
| tt_hot_highv | 2.05 | 0.68 | 5.49 | 564 | 417 | pass |
| ss_cold_rclow | 2.26 | 1.16 | 5.82 | 909 | 426 | pass |
| ss_hot_rclow | 2.04 | 0.07 | 4.72 | 700 | 379 | miss: peaking |
| ff_hot_rchigh | 1.58 | 0.11 | 5.29 | 424 | 390 | pass |
| ff_cold_rchigh | 1.98 | 1.41 | 6.71 | 589 | 457 | pass |

Both misses follow gm of the lvt input pair, which falls at 105 C, with the 170 ohm loads and 160 ohm
degeneration at their low corner; the current stays near 2 mA, so nothing makes up the lost gm. The locked ss_hot,
at the same temperature with high passives, keeps 0.63 dB and 5.44 dB. The lane at ff_hot_lowv still carries the
data with no error (section 3.11), with the smallest eye of any recorded lane run.

### 3.3 latch

Targets: 400 mVppd swing, 0.8 mA. The bench's own checks: the held output keeps its sign and most of the swing
(hold_mv, kept_mv) and data is captured (setup_ps is a number). Offset needs mismatch samples and was not run.

| Corner | swing_mvppd | idd_ma | ckq_ps | hold_mv | kept_mv | setup_ps | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 428 | 0.771 | 89.7 | 187 | 187 | 10 | locked |
| ss_hot | 475 | 0.747 | 115.9 | 228 | 228 | 20 | locked |
| ss_cold | 475 | 0.756 | 99.4 | 231 | 230 | 20 | locked |
| ff_cold | 378 | 0.785 | 69.8 | 161 | 161 | 10 | locked, swing under 400 |
| ss_cold_highv | 485 | 0.772 | 97.8 | 236 | 234 | 20 | pass |
| ff_hot_lowv | 376 | 0.771 | 57.0 | 84 | 107 | 40 | holds; swing under 400 |
| tt_cold_lowv | 419 | 0.765 | 85.1 | 191 | 190 | 10 | pass |
| tt_cold | 423 | 0.771 | 84.5 | 193 | 192 | 10 | pass |
| tt_cold_highv | 426 | 0.777 | 84.0 | 195 | 194 | 10 | pass |
| tt_hot_lowv | 424 | 0.761 | 96.1 | 177 | 180 | 10 | pass |
| tt_hot | 430 | 0.772 | 95.6 | 181 | 183 | 10 | pass |
| tt_hot_highv | 435 | 0.780 | 95.2 | 184 | 186 | 10 | pass |
| ss_cold_rclow | 374 | 0.769 | 80.1 | 165 | 165 | 0 | swing under 400 |
| ss_hot_rclow | 384 | 0.767 | 86.4 | 144 | 148 | 0 | swing under 400 |
| ff_hot_rchigh | 466 | 0.753 | 104.3 | 205 | 208 | 20 | pass |
| ff_cold_rchigh | 485 | 0.775 | 87.6 | 229 | 228 | 20 | pass |

The 96 um hold pair keeps the state at ff_hot_lowv, where the 48 um pair of the first sweep lost it (hold_mv
-35). Its held level there is still the lowest of any corner, about half that of ff_cold.

### 3.4 xor (first sweep)

Targets: output edge under 60 ps, rise and fall matched. Every corner passes: swing 279 to 429 mVppd, edges 41.0
to 57.6 ps, edge mismatch at most 2.64 ps (the per-corner figures are in figures.md).

### 3.5 cp

Row cp_mismatch: at most 5 %. Targets: up 100 uA, down 50 uA, FLL legs of 16 uA, every device in saturation over
0.5 to 1.2 V (each headroom figure is the least Vds - Vdsat of one main-leg device over the sweep; the bench
records eight). Every run is the pump of commit 701c11e, with the FLL up leg's cascode removed.

| Corner | mismatch_pct | iup_ua | idn_ua | ifll_up_ua | ifll_dn_ua | least headroom, mV | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 0.54 | 95.6 | 47.6 | 16.0 | 16.2 | 83.3 (mntd) | locked |
| ss_hot | 0.98 | 95.3 | 47.2 | 15.5 | 15.7 | 35.4 (mpc) | locked |
| ss_cold | 0.92 | 93.0 | 46.1 | 15.0 | 15.5 | 98.4 (mpqo) | locked |
| ff_cold | 0.47 | 96.1 | 48.2 | 16.5 | 16.4 | 72.5 (mntu) | locked |
| ss_cold_highv | 0.58 | 95.5 | 47.5 | 15.6 | 15.8 | 116.7 (mpqo) | pass |
| ff_hot_lowv | 0.93 | 94.5 | 46.9 | 16.4 | 16.3 | 17.6 (mno) | pass, little headroom |
| tt_cold_lowv | 0.84 | 93.2 | 46.2 | 15.5 | 15.9 | 74.5 (mpqo) | pass |
| tt_cold | 0.55 | 94.6 | 47.0 | 15.8 | 16.0 | 84.8 (mpqo) | pass |
| tt_cold_highv | 0.30 | 95.8 | 47.8 | 16.1 | 16.1 | 95.1 (mpqo) | pass |
| tt_hot_lowv | 0.95 | 95.4 | 47.3 | 16.0 | 16.1 | 58.1 (mno) | pass |
| tt_hot | 0.74 | 96.5 | 47.9 | 16.2 | 16.2 | 59.2 (mno) | pass |
| tt_hot_highv | 0.55 | 97.5 | 48.5 | 16.4 | 16.3 | 60.3 (mno) | pass |
| ss_cold_rclow | 1.69 | 92.8 | 45.6 | 15.0 | 15.2 | 30.2 (mpqo) | pass |
| ss_hot_rclow | 1.96 | 94.8 | 46.5 | 15.5 | 15.2 | 27.6 (mno) | pass |
| ff_hot_rchigh | 0.40 | 95.6 | 47.6 | 16.4 | 16.9 | 34.5 (mpc) | pass |
| ff_cold_rchigh | 0.11 | 96.3 | 48.2 | 16.5 | 16.8 | 139.9 (mnc) | pass |

The FLL up leg gave 11.3 and 12.1 uA at ss_cold_rclow and ss_hot_rclow in the first sweep, with its source in
triode under a cascode. Without the cascode both legs stay within 15.0 to 16.9 uA at every corner (runs/cp.md).
The down leg's least headroom, from a scratch sweep outside the bench, is 22 mV at ff_hot_lowv.

### 3.6 pdgain

Rows pd_gain (35 to 70 uA/UI) and pd_zero_phase (-0.1 to 0.1 UI), judged by signoff in each record, on the bench
that clocks the detector through the real clock mux (design notes 3.7).

| Corner | kpd_ua_per_ui | zero_phase_ui | i_lock_ua | CPU, s | Verdict |
|---|---|---|---|---|---|
| tt | 54.7 | -0.008 | 0.42 | 85 | locked |
| ss_hot | 51.2 | -0.017 | 0.83 | 84 | locked |
| ss_cold | 49.5 | -0.018 | 0.87 | 66 | locked |
| ff_cold | 65.0 | -0.002 | 0.12 | 78 | locked |
| ss_cold_highv | 55.4 | -0.020 | 1.09 | 56 | pass |
| ff_hot_lowv | 47.9 | +0.016 | -0.76 | 79 | pass, kept as rows |
| tt_cold_lowv | 51.8 | -0.007 | 0.35 | 85 | pass |
| tt_cold | 55.4 | -0.010 | 0.57 | 74 | pass |
| tt_cold_highv | 58.9 | -0.013 | 0.75 | 71 | pass |
| tt_hot_lowv | 49.8 | -0.003 | 0.14 | 82 | pass |
| tt_hot | 53.7 | -0.008 | 0.41 | 83 | pass |
| tt_hot_highv | 56.9 | -0.013 | 0.70 | 74 | pass |
| ss_cold_rclow | 58.5 | -0.019 | 1.12 | 73 | pass |
| ss_hot_rclow | 55.9 | -0.010 | 0.55 | 81 | pass |
| ff_hot_rchigh | 42.6 | +0.017 | -0.70 | 79 | pass |
| ff_cold_rchigh | 51.7 | +0.002 | -0.12 | 70 | pass |

The same bench with its earlier clock (an ideal 400 mVppd source behind 500 ohm and one clock converter) still
gave -0.165 UI at ff_hot_lowv on the repaired latch, which is why it now takes the clock mux.

### 3.7 detector

The bench's own checks: no bit errors in the 126 retimed bits of its nine phase points, Reference width near
800 ps, and a phase_zero_ui near zero. Every corner passes.

| Corner | err_width_ps | ref_width_ps | err_slope | phase_zero_ui | bit_errors |
|---|---|---|---|---|---|
| tt | 431 | 800 | 1.02 | -0.039 | 0 |
| ss_cold_highv | 438 | 800 | 1.04 | -0.047 | 0 |
| ff_hot_lowv | 406 | 771 | 0.96 | -0.025 | 0 |
| tt_cold_lowv | 433 | 800 | 1.02 | -0.041 | 0 |
| tt_cold | 433 | 800 | 1.02 | -0.041 | 0 |
| tt_cold_highv | 432 | 800 | 1.02 | -0.040 | 0 |
| tt_hot_lowv | 430 | 799 | 1.03 | -0.038 | 0 |
| tt_hot | 430 | 800 | 1.03 | -0.038 | 0 |
| tt_hot_highv | 430 | 800 | 1.03 | -0.038 | 0 |
| ss_cold_rclow | 432 | 800 | 1.01 | -0.040 | 0 |
| ss_hot_rclow | 425 | 799 | 1.02 | -0.032 | 0 |
| ff_hot_rchigh | 433 | 799 | 1.05 | -0.041 | 0 |
| ff_cold_rchigh | 432 | 800 | 1.03 | -0.040 | 0 |

### 3.8 vco

Rows vco_cover_low (at most 560 MHz), vco_cover_high (at least 700 MHz), vco_pushing (at most 2 %/100 mV), on the
bench that runs the ring from the real bias cell with its real loads. Targets: Kvco 60 to 120 MHz/V on the band
that holds 625 MHz, pushing at most 1 %/100 mV, and each band's tuning at least 1.3 steps to its neighbour.

| Corner | cover_low_mhz | cover_high_mhz | pushing_pct | kvco_mhz_per_v | min_overlap_steps | band_625 | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 360 | 1053 | 1.32 | 115.3 | 1.30 | 8 | locked, pushing target |
| ss_hot | 242 | 723 | 1.28 | 110.1 | 1.33 | 13 | locked, pushing target |
| ss_cold | 286 | 874 | 1.45 | 105.1 | 1.12 | 11 | locked, overlap and pushing targets |
| ff_cold | 543 | 1530 | 1.33 | 104.0 | 1.20 | 2 | locked, overlap and pushing targets |
| ss_cold_highv | 291 | 895 | 1.32 | 105.9 | 1.10 | 11 | overlap and pushing targets |
| ff_hot_lowv | 460 | 1251 | 0.97 | 124.4 | 1.54 | 4 | Kvco target |
| tt_cold_lowv | 387 | 1136 | 1.47 | 107.9 | 1.20 | 7 | overlap and pushing targets |
| tt_cold | 391 | 1150 | 1.45 | 108.2 | 1.18 | 7 | overlap and pushing targets |
| tt_cold_highv | 394 | 1163 | 1.36 | 101.2 | 1.17 | 6 | overlap and pushing targets |
| tt_hot_lowv | 329 | 942 | 1.17 | 117.4 | 1.40 | 9 | pushing target |
| tt_hot | 331 | 951 | 1.15 | 116.1 | 1.38 | 9 | pushing target |
| tt_hot_highv | 333 | 960 | 1.12 | 115.0 | 1.35 | 9 | pushing target |
| ss_cold_rclow | 486 | 1341 | 1.52 | 97.5 | 1.21 | 3 | overlap and pushing targets |
| ss_hot_rclow | 413 | 1113 | 1.18 | 117.7 | 1.43 | 6 | pushing target |
| ff_hot_rchigh | 270 | 812 | 0.96 | 121.5 | 1.36 | 12 | Kvco target |
| ff_cold_rchigh | 320 | 994 | 1.29 | 107.0 | 1.11 | 9 | overlap and pushing targets |

Every row holds at every crossed corner. The targets are missed as at the locked corners: pushing on the real bias
is 1.1 to 1.5 %/100 mV at 14 of 16 corners against the plan's 1 % (the row's 2 % holds), the least overlap is 1.10
to 1.21 steps at every cold corner against 1.3, and Kvco reaches 124.4 MHz/V at ff_hot_lowv against 120.

### 3.9 clocking

Targets: div2 divides (div2_ok), the clock mux has the same delay on both inputs, cml2cmos duty cycle 45 to 55 %,
fbdiv and wdiv divide (the bench's own checks, with failed_measures 0 everywhere).

| Corner | div2_ok | swing_div2_mvppd | swing_mux_mvppd | delay_mismatch_ps | duty_pct | cml2cmos_delay_ps | fbdiv_ok, wdiv_ok | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 487 | 673 | 0.88 | 50.2 | 253 | 1, 1 | locked |
| ss_hot | 1 | 363 | 594 | 1.36 | 46.5 | 347 | 1, 1 | locked |
| ss_cold | 1 | 348 | 614 | 1.03 | 45.9 | 397 | 1, 1 | locked |
| ff_cold | 1 | 564 | 743 | 0.59 | 51.5 | 212 | 1, 1 | locked |
| ss_cold_highv | 1 | 518 | 737 | 0.83 | 49.7 | 280 | 1, 1 | pass |
| ff_hot_lowv | 1 | 427 | 581 | 1.10 | 51.2 | 246 | 1, 1 | pass |
| tt_cold_lowv | 1 | 419 | 631 | 0.87 | 49.7 | 297 | 1, 1 | pass |
| tt_cold | 1 | 487 | 692 | 0.78 | 50.3 | 258 | 1, 1 | pass |
| tt_cold_highv | 1 | 546 | 749 | 0.71 | 50.6 | 233 | 1, 1 | pass |
| tt_hot_lowv | 1 | 404 | 595 | 1.20 | 49.2 | 280 | 1, 1 | pass |
| tt_hot | 1 | 468 | 641 | 1.09 | 50.0 | 259 | 1, 1 | pass |
| tt_hot_highv | 1 | 527 | 684 | 0.99 | 50.6 | 243 | 1, 1 | pass |
| ss_cold_rclow | 1 | 284 | 571 | 0.88 | 45.0 | 408 | 1, 1 | pass, duty at the edge |
| ss_hot_rclow | 1 | 309 | 544 | 1.17 | 45.5 | 347 | 1, 1 | pass |
| ff_hot_rchigh | 1 | 449 | 635 | 1.25 | 51.2 | 248 | 1, 1 | pass |
| ff_cold_rchigh | 1 | 598 | 806 | 0.66 | 51.4 | 210 | 1, 1 | pass |

### 3.10 demux

Row demux_order (at least 1) and the bench's word errors from each of the four wdiv start states, five words each.

| Corner | word errors, states 0 to 3 | words_checked | in_order_all | idd_demux_pair_ua | CPU, s |
|---|---|---|---|---|---|
| tt_hot_lowv | 0, 0, 0, 0 | 20 | 1 | 155 | 149 |
| ff_hot_lowv | 0, 0, 0, 0 | 20 | 1 | 161 | 144 |
| ss_cold_rclow | 0, 0, 0, 0 | 20 | 1 | 142 | 165 |

The tt_hot_lowv point is kept as the row demux_order_tt_hot_lowv of signoff/incleva.toml.

### 3.11 lane at ff_hot_lowv

`tools/crossed.sh lane ff_hot_lowv` (runs/crossed/lane_ff_hot_lowv.txt): 0 errors in 128 compared bits, eye
221.4 mVppd and 0.758 UI at the latch inputs, 21.04 pJ/bit, start_phase_error_ui 0.182, band 4 at 0.866 V, 1.24
CPU s a bit. Its exit status is 1 only because model_eye has no value (no model yet). The eye height is the
smallest of any recorded lane run (221 against 450 to 594 mVppd), which follows the CTLE's low gain there
(section 3.2).

### 3.12 vco and vco_start on the linear control stage

The VCO with its linear control stage and the start-up bench were run at the twelve crossings with
`make crossed CROSSED_BENCHES="vco vco_start" CROSSED_DEMUX=` on main at commit 17aed7f, whose cells are those of every later commit of this round (runs/crossed/vco_*.txt and
vco_start_*.txt; the four locked corners of the earlier cell in the same folder were not rerun). Every figure is from
the schematic. Rows: vco_cover_low, vco_cover_high, vco_pushing as above, and the project's own vco_reach (at least
0.85 step), vco_kvco_ratio (at most 1.5), vco_step (at most 7 %) and vco_start (at most 300 ns).

| Corner | cover_low, MHz | cover_high, MHz | pushing, %/100 mV | reach, steps | Kvco ratio | step, % | Kvco at 625 MHz, MHz/V | band | start, ns |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_highv | 281.2 | 863.7 | 1.19 | 0.894 | 1.187 | 6.91 | 165.1 | 11 | 81.2 |
| ff_hot_lowv | 476.9 | 1327.6 | 0.51 | 1.380 | 1.091 | 6.38 | 225.0 | 3 | 128.2 |
| tt_cold | 383.7 | 1139.2 | 1.23 | 0.981 | 1.180 | 6.73 | 174.9 | 6 | 63.2 |
| tt_cold_lowv | 379.8 | 1128.8 | 1.27 | 1.017 | 1.179 | 6.72 | 183.4 | 7 | 26.7 |
| tt_cold_highv | 387.4 | 1148.4 | 1.15 | 0.950 | 1.174 | 6.73 | 169.8 | 6 | 72.0 |
| tt_hot_lowv | 329.7 | 958.8 | 0.86 | 1.197 | 1.099 | 6.60 | 200.2 | 9 | 129.9 |
| tt_hot | 331.2 | 964.6 | 0.85 | 1.139 | 1.112 | 6.62 | 193.6 | 9 | 127.0 |
| tt_hot_highv | 333.0 | 968.2 | 0.80 | 1.090 | 1.096 | 6.63 | 185.3 | 9 | 126.1 |
| ss_cold_rclow | 489.2 | 1366.2 | 1.23 | 1.016 | 1.232 | 6.52 | 177.4 | 3 | 31.9 |
| ss_hot_rclow | 426.3 | 1163.3 | 0.83 | 1.202 | 1.412 | 6.40 | 197.4 | 5 | 104.5 |
| ff_hot_rchigh | 265.2 | 817.3 | 0.59 | 1.271 | 1.093 | 6.72 | 211.2 | 12 | 165.6 |
| ff_cold_rchigh | 308.9 | 968.9 | 1.10 | 0.994 | 1.130 | 7.02 | 176.5 | 9 | 88.3 |

Every locked row holds at every crossing. vco_step misses at ff_cold_rchigh by 0.018 % (7.018 %, between bands 13 and
14), where the band segments are at their largest against the fast transistors' small fixed capacitance; this run is
the one non-zero exit of the sweep. Kvco on the band that holds 625 MHz reaches 211 to 225 MHz/V at ff_hot_rchigh and
ff_hot_lowv, above the 150 to 200 MHz/V for which the filter was sized; the jitter transfer was not run there. Both
stand in signoff/pending (crossed_vco).

## 4 What the first sweep found and what became of it

The first sweep's misses are listed in the table below with their fate on the repaired design. The probes that
found their causes are in runs/crossed/diagnosis.md, which was run on the first sweep's cells.

| Miss in the first sweep | Corners | First sweep | Fix | Second sweep | Kept as |
|---|---|---|---|---|---|
| pd_zero_phase | every 105 C crossing | -0.12 to -0.37 UI | retiming latch hold pair 48 to 96 um (design notes 3.6) and the gain bench clocked through the real clock mux (3.7) | -0.020 to +0.017 UI | rows pd_*_tt_range and pd_*_ff_hot_lowv |
| pd_gain | ff_hot_lowv | 32.2 uA/UI | as above | 47.9 uA/UI | row pd_gain_ff_hot_lowv |
| detector bit errors | ff_hot_lowv, ss_hot_rclow | 20 and 2 of 126 | as above | none | the pdgain rows |
| latch loses its state in hold | ff_hot_lowv | hold_mv -35 | as above | hold_mv 84 | the pdgain rows |
| pdgain depends on the order of its points | tt | +0.039 against -0.156 UI | one transient, breakpoint-free sources (3.7) | order, step and separate sessions within 0.4 uA | bench |
| div2 does not divide | tt_hot_lowv, ff_hot_lowv, ss_cold_rclow, ss_hot_rclow, and the locked ss_hot | 53 to 70 mVppd | div2 loads 2 to 3 kohm (6.9) | divides everywhere, 284 to 598 mVppd | listed (section 5) |
| cml2cmos duty over 55 % | ss_hot_rclow, and the locked ss_hot | 55.7 % | converter rebuilt as inverter chains (6.8) | 45.0 to 51.5 % | listed (section 5) |
| demux_order first word | tt_hot_lowv, ff_hot_lowv, ss_cold_rclow | first word of states 1 to 3 lost | converter rebuilt; fifth converter for the odd demultiplexer (6.10 to 6.12) | in order everywhere | row demux_order_tt_hot_lowv |
| FLL up leg 16 uA | ss_cold_rclow, ss_hot_rclow | 11.3, 12.1 uA | up leg cascode removed (design notes 4.16) | 15.0 to 16.5 uA | listed (section 5) |
| CTLE DC gain and peaking | ff_hot_lowv, ss_hot_rclow | -0.39 dB, 4.66 and 4.72 dB | none | unchanged (cell not changed) | signoff/pending, crossed_ctle |
| VCO plan targets | see 3.8 | Kvco, overlap, pushing | none for these corners | as in 3.8 | signoff/pending, vco_band_overlap and vco_plan_targets |
| latch swing 400 mVppd | ss_cold_rclow, ff_hot_lowv, ss_hot_rclow, and the locked ff_cold | 372 to 386 mVppd | none | 374 to 384 mVppd | signoff/pending, crossed_latch_swing |

## 5 What still misses

No row misses at any crossed corner. Against the plan's block targets, the CTLE's gain and peaking at the two hot
corners with low passives, the latch swing with low passives, and the VCO's pushing, overlap and Kvco targets
still miss, as listed in signoff/pending. The FLL legs gained no row: the logic sizes its bursts from the count
change that each burst makes, so the leg current sets only the number of bursts. The clock converter's duty at ss_cold_rclow (45.03 %) sits at the edge of
its 45 % target. div2 and the clock converters gained no row at the crossed corners: the full-rate lane does not
use div2, and the converters' start state is covered by demux_order_tt_hot_lowv.

## 6 CPU

The CPU of each bench over the twelve crossed corners (demux over three) is given below, from the records.

| Bench | Runs | CPU, s, first sweep | CPU, s, second sweep | CPU per run, s, second sweep |
|---|---|---|---|---|
| bias | 12 | 65 | not run | |
| ctle | 12 | 374 | not run | |
| latch | 12 | 245 | 199 | 17 |
| xor | 12 | 48 | not run | |
| cp | 12 | 1231 | 80 | 7 |
| pdgain | 12 | 1101 | 929 | 77 |
| vco | 12 | 3094 | 1103 | 92 |
| detector | 12 | 4142 | 2637 | 220 |
| clocking | 12 | 3380 | 1332 | 111 |
| demux | 3 | 2514 | 458 | 153 |

The second sweep's crossed runs took about 1.9 CPU hours where the first took 4.5, mostly because the pump's
operating point no longer needs gmin stepping, the VCO bench settles each supply from its own operating point, and
the demux deck was shortened. The detector bench is the largest part, and largely repeats what pdgain shows.

## 7 Not run

The lane ran at ff_hot_lowv only (the interior points at the typical process are the make target interior). The
demux ran at three crossings only. The cp mismatch samples (cp_mismatch_mc), the latch offset, cp_pulse, vwin (no
bench yet), channel (no kit devices) and the model and logic rows were not run. Nothing was run on a layout.
