# Crossed corners

The four locked corners pair slow transistors with high passives at 1.71 V and fast transistors with low passives
at 1.89 V and -40 C. The specification lets process, passives, supply (1.71 to 1.89 V) and temperature (-40 to
105 C) move independently, so corners/crossed.toml adds twelve corners at the crossings that the locked four leave
out, and `make crossed` runs each block's shortest bench once at each of them. Every figure below is from the
schematic of every block (no layout is drawn). The sweep was run once on main as of commit 806c4b1, before the
pump, detector, bias and VCO changes that are under way.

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
| latch swing_mvppd, 0.8 mA fixed into poly loads | 376.1 | 489.3 | 0.77 |

## 2 Running

`make crossed` runs bias, ctle, latch, xor, cp (without mismatch samples), pdgain, vco, detector and clocking at
the twelve corners, then demux at tt_hot_lowv, ff_hot_lowv and ss_cold_rclow, one bench at one corner at a time
with -j 2. Each run is `tools/crossed.sh BENCH CORNER`, which calls

    signoff sim corners/crossed.toml BENCH --corner CORNER -j 2 --out build/crossed/BENCH_CORNER

and writes runs/crossed/BENCH_CORNER.txt: the command, exit status, CPU seconds of signoff and all that it starts,
the figures that the bench and its post script print, the phase-sweep lines, signoff's own output and its row
table. A failed run is recorded in the same way. The target then writes runs/crossed/figures.md, one table per
bench with a figure a row and a corner a column, so two sweeps compare with `git diff runs/crossed/figures.md`.
The variables CROSSED_BENCHES, CROSSED_CORNERS and CROSSED_DEMUX select part of the sweep; for example
`make crossed CROSSED_BENCHES=pdgain CROSSED_DEMUX=` reruns pdgain alone. signoff sim exits 1 when a row of the
configuration is missed, so such runs show exit 1 although they simulated.

For reference, bias, ctle, latch, xor, cp, vco and clocking were also run at the four locked corners, and
detector and pdgain at tt, in the same way (the locked columns of figures.md). The pdgain records at ss_hot,
ss_cold and ff_cold were made later, for section 5.2. The target does not rerun the locked corners unless they
are named in CROSSED_CORNERS. The probes used to find causes are described in runs/crossed/diagnosis.md.

## 3 Results

Each table below gives a bench's key figures, with the locked corners first for comparison. A figure is judged
against the block's target in the architecture's section 2 table (and section 4 for the VCO overlap), the bench's
own printed checks, and the rows of signoff/incleva.toml and signoff/incleva.limits.toml. A miss that also
occurs at a locked corner is marked as such.

### 3.1 bias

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

### 3.2 ctle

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

The current follows the bias (1.53 to 2.67 mA at the locked corners), and the peak frequency stays inside the
locked spread of 399 to 1028 MHz. The termination (term_ohm) spreads 36.7 to 66.8 ohm, as at the locked corners.

### 3.3 latch

Targets: 400 mVppd swing, 0.8 mA. The bench's own checks: the held output keeps its sign and most of the swing
(hold_mv, kept_mv) and data is captured (setup_ps is a number). Offset needs mismatch samples and was not run.

| Corner | swing_mvppd | idd_ma | ckq_ps | hold_mv | kept_mv | setup_ps | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 431 | 0.771 | 62.8 | 176 | 175 | -10 | locked |
| ss_hot | 495 | 0.747 | 81.5 | 216 | 215 | 0 | locked |
| ss_cold | 483 | 0.756 | 71.6 | 228 | 227 | 0 | locked |
| ff_cold | 376 | 0.785 | 48.7 | 151 | 150 | -10 | locked, swing under 400 |
| ss_cold_highv | 493 | 0.772 | 70.2 | 233 | 231 | 0 | pass |
| ff_hot_lowv | 375 | 0.771 | 619 | -35 | 45 | none | miss: loses its state in hold, swing |
| tt_cold_lowv | 419 | 0.765 | 60.9 | 186 | 185 | -10 | pass |
| tt_cold | 423 | 0.771 | 60.4 | 188 | 187 | -10 | pass |
| tt_cold_highv | 427 | 0.778 | 60.0 | 190 | 189 | -10 | pass |
| tt_hot_lowv | 431 | 0.761 | 63.8 | 149 | 154 | -10 | pass |
| tt_hot | 437 | 0.772 | 63.7 | 155 | 159 | -10 | pass |
| tt_hot_highv | 442 | 0.780 | 63.6 | 159 | 162 | -10 | pass |
| ss_cold_rclow | 372 | 0.769 | 57.6 | 156 | 156 | -20 | miss: swing (as at ff_cold) |
| ss_hot_rclow | 386 | 0.767 | 52.8 | 101 | 114 | -20 | miss: swing; weak hold |
| ff_hot_rchigh | 481 | 0.753 | 70.2 | 185 | 188 | 0 | pass |
| ff_cold_rchigh | 489 | 0.775 | 62.0 | 226 | 225 | 0 | pass |

### 3.4 xor

Targets: output edge under 60 ps, rise and fall matched.

| Corner | swing_mvppd | rise_ps | fall_ps | edge_mismatch_ps | delay_ps | Verdict |
|---|---|---|---|---|---|---|
| tt | 353 | 46.7 | 49.6 | 1.34 | 23.2 | locked |
| ss_hot | 382 | 53.7 | 57.6 | 1.03 | 28.5 | locked |
| ss_cold | 418 | 48.1 | 49.6 | 2.07 | 25.2 | locked |
| ff_cold | 324 | 41.0 | 42.4 | 1.73 | 19.0 | locked |
| ss_cold_highv | 429 | 47.2 | 48.6 | 2.04 | 24.7 | pass |
| ff_hot_lowv | 279 | 47.4 | 51.8 | 0.25 | 21.8 | pass |
| tt_cold_lowv | 363 | 44.6 | 46.1 | 1.99 | 22.1 | pass |
| tt_cold | 367 | 44.2 | 45.7 | 1.97 | 21.9 | pass |
| tt_cold_highv | 371 | 43.9 | 45.3 | 1.96 | 21.7 | pass |
| tt_hot_lowv | 331 | 49.7 | 53.9 | 0.88 | 24.9 | pass |
| tt_hot | 335 | 49.3 | 53.5 | 0.85 | 24.7 | pass |
| tt_hot_highv | 338 | 48.9 | 53.1 | 0.82 | 24.4 | pass |
| ss_cold_rclow | 322 | 46.4 | 47.5 | 2.64 | 22.5 | pass |
| ss_hot_rclow | 296 | 51.3 | 55.5 | 1.26 | 25.3 | pass |
| ff_hot_rchigh | 365 | 49.2 | 52.8 | 0.34 | 24.6 | pass |
| ff_cold_rchigh | 425 | 42.5 | 43.9 | 1.41 | 21.3 | pass |

### 3.5 cp

Row cp_mismatch: at most 5 %. Targets: up 100 uA, down 50 uA, FLL legs of 16 uA, every device in saturation over
0.5 to 1.2 V (each headroom figure is the least Vds - Vdsat of one device over the sweep, all eight are recorded).

| Corner | mismatch_pct | iup_ua | idn_ua | ifll_up_ua | ifll_dn_ua | least headroom, mV | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 0.37 | 95.6 | 48.0 | 14.6 | 16.1 | 83.6 (mntd) | locked |
| ss_hot | 0.77 | 95.3 | 47.3 | 14.9 | 15.7 | 39.9 (mpc) | locked |
| ss_cold | 0.72 | 93.1 | 46.2 | 14.0 | 15.5 | 108 (mpqo) | locked |
| ff_cold | 1.79 | 96.2 | 48.9 | 14.9 | 16.4 | 72.7 (mntu) | locked |
| ss_cold_highv | 0.23 | 95.7 | 47.7 | 15.3 | 15.8 | 125 (mpqo) | pass |
| ff_hot_lowv | 1.40 | 94.6 | 47.9 | 14.0 | 16.3 | 18.5 (mntu) | pass, little headroom |
| tt_cold_lowv | 0.34 | 93.3 | 46.5 | 13.6 | 15.9 | 88.9 (mpqo) | pass |
| tt_cold | 0.11 | 94.7 | 47.4 | 14.4 | 16.0 | 96.2 (mpd) | pass |
| tt_cold_highv | 0.44 | 96.0 | 48.2 | 15.0 | 16.1 | 97.0 (mpd) | pass |
| tt_hot_lowv | 0.04 | 95.3 | 47.7 | 14.4 | 16.1 | 59.0 (mntd) | pass |
| tt_hot | 0.28 | 96.4 | 48.3 | 15.0 | 16.2 | 61.2 (mntd) | pass |
| tt_hot_highv | 0.51 | 97.4 | 48.9 | 15.5 | 16.3 | 63.3 (mntd) | pass |
| ss_cold_rclow | 0.95 | 92.7 | 45.9 | 11.3 | 15.2 | 48.0 (mpqo) | miss: FLL up leg 30 % low |
| ss_hot_rclow | 0.57 | 94.7 | 47.1 | 12.1 | 15.2 | 29.2 (mntd) | miss: FLL up leg 25 % low |
| ff_hot_rchigh | 0.65 | 95.4 | 48.0 | 16.8 | 16.9 | 41.9 (mpc) | pass |
| ff_cold_rchigh | 1.03 | 96.4 | 48.7 | 17.5 | 16.8 | 138 (mpd) | pass |

### 3.6 pdgain

Rows pd_gain (35 to 70 uA/UI) and pd_zero_phase (-0.1 to 0.1 UI), judged by signoff in each record.

| Corner | kpd_ua_per_ui | zero_phase_ui | i_lock_ua | i_span_ua | Verdict |
|---|---|---|---|---|---|
| tt | 51.9 | 0.039 | -1.98 | 41.9 | locked (see 5.2) |
| ss_cold_highv | 54.0 | 0.008 | -0.41 | 42.1 | pass |
| ff_hot_lowv | 32.2 | -0.371 | 12.08 | 14.8 | miss: pd_gain, pd_zero_phase |
| tt_cold_lowv | 50.4 | 0.024 | -1.21 | 41.7 | pass |
| tt_cold | 54.1 | 0.018 | -0.97 | 45.3 | pass |
| tt_cold_highv | 57.8 | 0.013 | -0.75 | 48.7 | pass |
| tt_hot_lowv | 45.6 | -0.253 | 11.99 | 23.8 | miss: pd_zero_phase |
| tt_hot | 57.7 | -0.217 | 10.50 | 32.1 | miss: pd_zero_phase |
| tt_hot_highv | 60.7 | -0.118 | 5.19 | 45.0 | miss: pd_zero_phase |
| ss_cold_rclow | 56.7 | 0.007 | -0.37 | 47.4 | pass |
| ss_hot_rclow | 46.2 | -0.304 | 16.33 | 26.6 | miss: pd_zero_phase |
| ff_hot_rchigh | 35.8 | -0.201 | 7.10 | 20.3 | miss: pd_zero_phase |
| ff_cold_rchigh | 50.8 | 0.029 | -1.45 | 42.5 | pass |

### 3.7 detector

The bench's own checks: no bit errors in the 126 retimed bits of its nine phase points, Reference width near
800 ps, and a phase_zero_ui near zero.

| Corner | err_width_ps | ref_width_ps | err_slope | phase_zero_ui | bit_errors | Verdict |
|---|---|---|---|---|---|---|
| tt | 422 | 800 | 1.00 | -0.028 | 0 | locked |
| ss_cold_highv | 431 | 800 | 1.01 | -0.038 | 0 | pass |
| ff_hot_lowv | 377 | 134 | 0.73 | -0.338 | 20 | miss: bit errors, Reference pulses lost |
| tt_cold_lowv | 425 | 800 | 1.00 | -0.032 | 0 | pass |
| tt_cold | 425 | 800 | 1.00 | -0.031 | 0 | pass |
| tt_cold_highv | 425 | 800 | 1.00 | -0.031 | 0 | pass |
| tt_hot_lowv | 416 | 799 | 1.00 | -0.021 | 0 | pass |
| tt_hot | 417 | 799 | 1.00 | -0.021 | 0 | pass |
| tt_hot_highv | 417 | 799 | 1.00 | -0.021 | 0 | pass |
| ss_cold_rclow | 424 | 800 | 1.00 | -0.030 | 0 | pass |
| ss_hot_rclow | 410 | 733 | 0.98 | -0.050 | 2 | miss: bit errors |
| ff_hot_rchigh | 419 | 800 | 1.00 | -0.025 | 0 | pass |
| ff_cold_rchigh | 426 | 800 | 1.01 | -0.032 | 0 | pass |

### 3.8 vco

Rows vco_cover_low (at most 560 MHz), vco_cover_high (at least 700 MHz), vco_pushing (at most 2 %/100 mV).
Targets: Kvco 60 to 120 MHz/V on the band that holds 625 MHz, pushing at most 1 %/100 mV, and each band's tuning at
least 1.3 steps to its neighbour.

| Corner | cover_low_mhz | cover_high_mhz | pushing_pct | kvco_mhz_per_v | min_overlap_steps | band_625 | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 376 | 1036 | 0.89 | 110 | 1.38 | 7 | locked |
| ss_hot | 261 | 733 | 1.10 | 97.2 | 1.22 | 13 | locked, overlap and pushing missed |
| ss_cold | 306 | 878 | 1.13 | 92.9 | 1.12 | 10 | locked, overlap and pushing missed |
| ff_cold | 544 | 1458 | 0.63 | 123.9 | 1.51 | 2 | locked, Kvco missed |
| ss_cold_highv | 306 | 886 | 0.81 | 97.5 | 1.15 | 10 | miss: overlap |
| ff_hot_lowv | 478 | 1227 | 0.80 | 129.5 | 1.65 | 4 | miss: Kvco |
| tt_cold_lowv | 404 | 1119 | 0.87 | 102.8 | 1.27 | 6 | miss: overlap |
| tt_cold | 404 | 1124 | 0.80 | 105.7 | 1.31 | 6 | pass |
| tt_cold_highv | 405 | 1129 | 0.76 | 108.5 | 1.34 | 6 | pass |
| tt_hot_lowv | 347 | 937 | 1.02 | 111.4 | 1.38 | 9 | miss: pushing 1.02 |
| tt_hot | 347 | 941 | 1.00 | 113.1 | 1.39 | 9 | pass |
| tt_hot_highv | 347 | 944 | 0.97 | 115.2 | 1.41 | 9 | pass |
| ss_cold_rclow | 498 | 1301 | 1.17 | 107.0 | 1.36 | 3 | miss: pushing |
| ss_hot_rclow | 430 | 1093 | 1.10 | 114.0 | 1.50 | 5 | miss: pushing |
| ff_hot_rchigh | 289 | 817 | 0.80 | 99.4 | 1.23 | 11 | miss: overlap |
| ff_cold_rchigh | 335 | 981 | 0.63 | 106.1 | 1.19 | 9 | miss: overlap |

Every row holds at every crossed corner. The target misses are of the kind already seen at the locked corners,
and only ff_hot_lowv's Kvco (129.5 against 123.9 at ff_cold) and ss_cold_rclow's pushing (1.17 against 1.13 at
ss_cold) go beyond them.

### 3.9 clocking

Targets: div2 divides (div2_ok), the clock mux has the same delay on both inputs, cml2cmos duty cycle 45 to 55 %,
fbdiv and wdiv divide (the bench's own checks, with failed_measures 0 everywhere).

| Corner | div2_ok | swing_div2_mvppd | swing_mux_mvppd | delay_mismatch_ps | duty_pct | cml2cmos_delay_ps | fbdiv_ok, wdiv_ok | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 291 | 670 | 0.92 | 53.9 | 381 | 1, 1 | locked |
| ss_hot | 0 | 58 | 590 | 1.43 | 55.7 | 595 | 1, 1 | locked, div2 and duty missed |
| ss_cold | 1 | 199 | 612 | 1.05 | 54.2 | 638 | 1, 1 | locked |
| ff_cold | 1 | 368 | 740 | 0.62 | 52.9 | 268 | 1, 1 | locked |
| ss_cold_highv | 1 | 345 | 736 | 0.88 | 53.6 | 424 | 1, 1 | pass |
| ff_hot_lowv | 0 | 70 | 576 | 1.16 | 54.3 | 343 | 1, 1 | miss: div2 |
| tt_cold_lowv | 1 | 255 | 629 | 0.90 | 53.7 | 442 | 1, 1 | pass |
| tt_cold | 1 | 313 | 690 | 0.81 | 53.4 | 378 | 1, 1 | pass |
| tt_cold_highv | 1 | 359 | 747 | 0.75 | 53.2 | 334 | 1, 1 | pass |
| tt_hot_lowv | 0 | 64 | 590 | 1.25 | 54.9 | 444 | 1, 1 | miss: div2 |
| tt_hot | 1 | 195 | 637 | 1.20 | 54.5 | 396 | 1, 1 | pass |
| tt_hot_highv | 1 | 271 | 679 | 1.05 | 54.2 | 360 | 1, 1 | pass |
| ss_cold_rclow | 0 | 54 | 569 | 0.88 | 54.3 | 669 | 1, 1 | miss: div2 |
| ss_hot_rclow | 0 | 53 | 541 | 1.22 | 55.7 | 621 | 1, 1 | miss: div2, duty |
| ff_hot_rchigh | 1 | 194 | 630 | 1.33 | 54.3 | 345 | 1, 1 | pass |
| ff_cold_rchigh | 1 | 404 | 803 | 0.71 | 52.9 | 272 | 1, 1 | pass |

### 3.10 demux

Row demux_order (at least 1, held at tt in CI and applied here by --corner) and the bench's word errors from each
of the four wdiv start states, five words each.

| Corner | word errors, states 0 to 3 | words_checked | in_order_all | idd_demux_pair_ua | Verdict |
|---|---|---|---|---|---|
| tt_hot_lowv | 0, 1, 1, 1 | 20 | 0 | 191 | miss: demux_order |
| ff_hot_lowv | 0, 1, 1, 1 | 20 | 0 | 198 | miss: demux_order |
| ss_cold_rclow | 0, 1, 1, 1 | 20 | 0 | 178 | miss: demux_order |

In each failing state the first word reads all zeros and the four words after it are the stream in order.

## 4 Misses and their likely causes

The misses are gathered in the table below with the block that owns each one. Sections 5.1 to 5.6 give the
evidence, and runs/crossed/diagnosis.md the probe runs.

| Miss | Corners | Figure | Likely cause | Owner |
|---|---|---|---|---|
| pd_zero_phase row | every 105 C crossing | -0.12 to -0.37 UI | retiming latches follow their input in hold at 105 C (5.1) | detector, cml_latch |
| pd_gain row | ff_hot_lowv | 32.2 uA/UI | as above, Reference pulses almost gone | detector, cml_latch |
| detector bit errors | ff_hot_lowv, ss_hot_rclow | 20 and 2 of 126 bits | as above | detector, cml_latch |
| latch hold | ff_hot_lowv | hold_mv -35 | clock pair leaks 12 % of the tail in hold against 178 mV of held swing (5.1) | cml_latch |
| latch swing 400 mVppd | ss_cold_rclow, ff_hot_lowv, ss_hot_rclow | 372 to 386 mVppd | low passives with the fixed 0.8 mA of the bench; also 376 at the locked ff_cold | cml_latch |
| pd_zero_phase at tt has no margin | tt (locked) | +0.039 in the bench, -0.156 UI point by point | the bench's result depends on the order of its phase points (5.2) | pdgain bench, cml_latch |
| CTLE DC gain 0 to 2 dB | ff_hot_lowv | -0.39 dB | input pair gm falls at 105 C with low passives (5.3) | ctle |
| CTLE peaking 5 to 7 dB | ff_hot_lowv, ss_hot_rclow | 4.66, 4.72 dB | as above | ctle |
| FLL up leg 16 uA | ss_cold_rclow, ss_hot_rclow | 11.3, 12.1 uA | source in triode under a cascode biased from a resistor (5.4) | cp |
| div2 divides | tt_hot_lowv, ff_hot_lowv, ss_cold_rclow, ss_hot_rclow; also the locked ss_hot | no division, 53 to 70 mVppd | too little regeneration at 1.71 V with low passives or at 105 C (5.5) | div2 |
| cml2cmos duty 45 to 55 % | ss_hot_rclow; also the locked ss_hot | 55.7 % | not looked into | cml2cmos |
| demux_order row | tt_hot_lowv, ff_hot_lowv, ss_cold_rclow | first word of states 1 to 3 all zeros | converters start in the wrong state and wait for an input edge (5.6) | cml2cmos, demux bench |
| VCO Kvco 60 to 120 MHz/V | ff_hot_lowv; also the locked ff_cold | 129.5 | as at ff_cold, fast ring on a low band | vco |
| VCO overlap 1.3 steps | ss_cold_highv, tt_cold_lowv, ff_hot_rchigh, ff_cold_rchigh; also the locked ss_cold and ss_hot | 1.15 to 1.27 | as at the locked slow corners | vco |
| VCO pushing 1 %/100 mV | tt_hot_lowv, ss_cold_rclow, ss_hot_rclow; also the locked ss_cold and ss_hot | 1.02 to 1.17 | as at the locked slow corners; the row's 2 % holds | vco, bias |

Every other figure of sections 3.1 to 3.10 meets its target or row at every crossed corner: the bias swing
(within 11.3 % of tt), the XOR edges (55.5 ps at most), the pump mismatch (1.40 % at most), every VCO row, the
clock mux delay match, fbdiv and wdiv.

## 5 Causes

### 5.1 Retiming latches follow their input at 105 C

Every 105 C crossing misses pd_zero_phase (-0.12 to -0.37 UI), and ff_hot_lowv also misses pd_gain. The pump is
not the cause: its single Error and Reference pulses (cp_pulse) agree within 2 % at tt_hot_lowv, and replacing
the bias cell by an ideal 50 uA fixture, for the detector or for the pump, leaves the zero at -0.26 and -0.29 UI.
At the nominal lock phase the Reference output of the detector is high 11 % of the time at tt_hot_lowv and 4 % at
ff_hot_lowv, against 50 % at tt_cold_lowv. The retiming latch L2 follows the new bit of L1 in its own hold phase,
because L1 changes at the clock edge where L2 starts to hold. Its held output swings from +131 to -135 mV at
tt_hot_lowv, and dips to 0 mV at tt. Shortened Reference pulses leave the Error charge uncancelled, so the net
current at lock is +12 uA.

In the latch bench, 8 % of the tail leaks into the tracking pair during hold at tt, and 10 to 12 % at 105 C,
because the level-shifted clock gives the clock pair only about 170 mV. At ff_hot_lowv the held level (178 mV,
low passives) no longer outlasts the leak and the latch loses its state, and the detector bench there loses
Reference pulses (134 ps) and makes 20 errors in 126 bits, 2 at ss_hot_rclow. With the pdgain clock raised from
400 to 600 mVppd at tt_hot_lowv (the clocking bench gives 541 to 803 mVppd out of the mux), the Reference duty
returns to 50 % and the net current at lock to -0.1 uA. The latch has no hold margin at 105 C with a 400 mVppd
clock. The fix is in cml_latch (hold loop gain, or clock steering), unless the lane's clock at the latch pins,
with the real latch loads, is shown to stay near 600 mVppd. The detector bench drives its clock from 250 ohm and
settles for 19 ns, which likely explains why it still passes at the other 105 C points (250 ohm alone restores
a Reference duty of 33 % in the pdgain probe).

### 5.2 pdgain at tt depends on the order of its phase points

The pdgain bench runs its nine phase points in one ngspice session with alterparam and reset. At tt, each point
run in its own session gives a net current at the nominal lock phase of +5.9 uA and pd_zero_phase of -0.156 UI,
where the nine-point session gives -2.0 uA and +0.039 UI. The point-by-point answer is steady: a point run for
42 ns reads +5.99, +6.06 and +6.09 uA over successive pattern periods, and a time step of 10, 5, 2, 1 or 0.5 ps
changes it by less than 0.4 uA. At ss_hot, ss_cold and ff_cold the two ways agree within 0.02 UI (0.000, 0.008
and 0.027 UI for separate sessions). The row pd_zero_phase therefore passes at tt only through the start state
that the earlier points leave in the marginal latch of 5.1. The fix of 5.1 should remove it. Until then the
bench's figure at tt has no margin, and running each point from its own operating point would make the bench
independent of order.

### 5.3 CTLE gain and peaking at 105 C with low passives

At ff_hot_lowv the CTLE gives -0.39 dB at DC and 4.66 dB of peaking, and at ss_hot_rclow 4.72 dB. Both follow
gm of the lvt input pair, which falls at 105 C, with the 170 ohm loads and 160 ohm degeneration at their low
corner. The current stays near 2 mA there, so nothing makes up the lost gm. The locked ss_hot, at the same
temperature, has high passives and keeps 0.63 dB and 5.44 dB.

### 5.4 FLL up leg with slow transistors and low passives

The FLL up leg gives 11.3 uA at ss_cold_rclow and 12.1 uA at ss_hot_rclow against 16 uA (14.0 to 14.9 uA at the
locked corners). Its source XMPF runs in triode at every corner (Vds 70 to 111 mV against a Vdsat near 230 mV)
under the fixed cascode XMPFC, whose gate vcu hangs from the 10.4 kohm reference resistor. With low passives vcu
rises about 70 mV and the source keeps only 70 mV of Vds. A smaller FLL step is tolerated by the secant burst
sizing, but the leg misses its target.

### 5.5 div2 stops dividing at 1.71 V

div2 gives a 53 to 70 mVppd output that does not divide at tt_hot_lowv, ff_hot_lowv, ss_cold_rclow and
ss_hot_rclow, and also at the locked ss_hot, which no row covers. A deck with the divider, the half-rate mux and
its loads shows the same with the outputs and master nodes started 200 mV apart, so the latches do not
regenerate there at all. Every failing point is at 1.71 V. At 1.71 V it still divides at ss_cold, tt_cold_lowv
and ff_hot_rchigh. The divider's tails are set from the supply through an 80 mV switch and a 19 kohm resistor,
and the master tail carries 54 to 85 uA at the points probed, against 100 uA by design, so the latch swing on its
2 kohm loads is only about 110 to 170 mV. The likely cause is that this swing, smaller still with low passives,
or the lower gm at 105 C leaves the latches too little regeneration. The cml2cmos duty cycle reaches 55.7 % at
ss_hot_rclow, as at the locked ss_hot.

### 5.6 demux first word at tt_hot_lowv

At tt_hot_lowv, ff_hot_lowv and ss_cold_rclow the first word of wdiv states 1 to 3, which holds stream bits sent
before the first data edge, reads all zeros, and every later word is right. The bench holds both CML data inputs
high from time 0. With that input, a copy of the converters reads low at 2 ns at tt_hot, tt_hot_lowv,
ff_hot_lowv, ss_cold_rclow and ff_hot_rchigh, and high at the four locked corners, tt_cold and ss_cold_highv. The
converter's pulse set-reset latch takes its state from the operating point and changes only on an input edge,
so at those corners it starts in the wrong state and the first bits are lost. The lane settles for 32 bits and is
not affected, but the demux_order row as written fails there. Either the converter should start from its input
level or the bench should check words only after each stream's first edge; tt_hot and ff_hot_rchigh would fail
the same way.

## 6 CPU

The CPU of each bench over the twelve crossed corners (demux over three) is given below, from the records. It
excludes the locked-corner reference runs and the probes of runs/crossed/diagnosis.md.

| Bench | Runs | CPU, s | CPU per run, s |
|---|---|---|---|
| bias | 12 | 65 | 5 |
| ctle | 12 | 374 | 31 |
| latch | 12 | 245 | 20 |
| xor | 12 | 48 | 4 |
| cp | 12 | 1231 | 103 |
| pdgain | 12 | 1101 | 92 |
| vco | 12 | 3094 | 258 |
| detector | 12 | 4142 | 345 |
| clocking | 12 | 3380 | 282 |
| demux | 3 | 2514 | 838 |
| Sweep | 111 | 16194 | |

The sweep took 270 CPU minutes, and the same in wall time, since it runs one bench at a time. Outside the demux,
the detector, VCO and clocking benches take 78 % of it. The detector bench largely repeats what pdgain shows, so
leaving it out would save 69 CPU minutes a sweep. The locked-corner reference runs took another 62 CPU minutes,
and the probes of runs/crossed/diagnosis.md roughly 45 (not all of them were timed).

## 7 Not run

The lane was not run at any crossed corner, since it costs about 20 CPU minutes a corner and interior lane points
are another make target. The demux ran at three crossings only. The cp mismatch samples (cp_mismatch_mc), the
latch offset, cp_pulse (except as a probe), vwin (no bench yet), channel (no kit devices) and the model and logic
rows were not run. Nothing was run on a layout.
