# VCO benches on the bias cell and the lane's loads

Every figure in sections 1 to 7 is from the schematic (transistors with estimated wire loads, no layout). Section 8
is from the extracted layout. The final runs are one
run per corner, one simulator at a time, with

    signoff sim signoff/incleva.toml vco --corner CORNER -j 1 --out build/sim/final_CORNER
    signoff sim signoff/incleva.toml vco_start --corner CORNER -j 1 --out build/sim/fstart_CORNER

The vco bench (benches/vco.sp) runs the bias cell, the ring, div2 (disabled, as at full rate), the clock mux
(input a) with the detector's four cml_latch instances on its output, wired as in the detector and biased from the
bias cell's vbn, and the CML-to-CMOS converter on vcop/vcon, all on one supply. The quadrature outputs carry no load,
as in the lane. Each supply value is a transient of its own from its own operating point. A probe run of one lead
measures the period of band 0 at 0.6 V and sizes the slots for 2.5 periods of each band. The corner's supply then
runs every band at vctrl 0.6, 0.725, 0.85, 0.975 and 1.1 V, and the other end of the 100 mV step runs every band at
0.85 V. The step lies inside 1.71 to 1.89 V: 1.75 to 1.85 V at tt, 1.71 to 1.81 V at the slow corners and 1.79 to
1.89 V at ff_cold. Pushing is the frequency change over the step divided by the frequency at the corner's supply.

Reach is the tuning of a band beyond its park frequency (0.85 V) inside the window, in steps to the park frequency of
its neighbour on that side, and an end band's outer step is the one to its only neighbour. The Kvco ratio is the
steepest over the flattest of a band's four segment slopes. The band step is the change between neighbouring park
frequencies. Kvco and vctrl at 625 MHz are read on the band that holds 625 MHz nearest its park frequency, on the
segment that crosses 625 MHz.

The vco_start bench (benches/vco_start.sp) has no initial condition. Its operating point has en low, and en rises at
10 ns through two inverters from a 100 ps edge. Band 0 is set at vctrl 0.6 V, the ring's slowest point, with the same
loads as the vco bench, all enabled by en. The start-up time runs from en's half-swing crossing to the half-period
peak of vdiff from which every later peak holds 90 % of the steady amplitude, which is the mean peak over the last
30 ns of the 420 ns run and must agree within 2 % with the 30 ns before.

CPU is the simulator's own user and system time, printed by each bench. The machine was shared with other work, at
a load average of 2.6 to 5 during these runs, and CPU seconds of the same deck moved by up to 40 % with the load.

## 1 Final runs

The table below gives the cell as committed (commit f9adb0b), run with the committed benches. The load average was
about 3 during these runs.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| cover_low_mhz | 357.52 | 238.14 | 275.66 | 547.82 | at most 560 |
| cover_high_mhz | 1053.7 | 718.84 | 848.79 | 1563.8 | at least 700 |
| pushing_pct, worst band (%/100 mV) | 1.085 (band 15) | 0.968 (band 15) | 1.265 (band 15) | 1.076 (band 13) | at most 2 |
| reach_steps, least (band, side) | 1.061 (0, below) | 1.112 (0, below) | 0.959 (0, below) | 1.038 (0, below) | at least 0.85 |
| reach_above_steps, least (band) | 1.143 (0) | 1.187 (14) | 1.043 (14) | 1.122 (0) | |
| kvco_ratio, worst band | 1.128 (band 7) | 1.115 (band 6) | 1.208 (band 4) | 1.137 (band 10) | at most 1.5 |
| step_pct, largest (lower band) | 6.689 (0) | 6.744 (0) | 6.828 (6) | 6.591 (0) | at most 7 |
| kvco_625_mhz_per_v (band) | 186.6 (8) | 183.3 (14) | 176.5 (11) | 177.3 (1) | plan: 150 to 200 |
| vctrl_625_v | 0.763 | 0.823 | 0.939 | 0.840 | |
| supply_ma, ring alone, band 8 at 0.85 V | 3.189 | 2.432 | 2.594 | 4.129 | |
| cpu_seconds | 87.0 | 85.1 | 114.9 | 137.3 | at most 180 |

Each band's frequency at vctrl 0.6, 0.85 and 1.1 V is shown below (MHz, at the corner's supply). The run folder's
vco_table.txt also holds 0.725 and 0.975 V, the Kvco ratio and step of each band and the step's two ends.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 357.5 / 384.8 / 414.2 | 238.1 / 257.5 / 278.1 | 275.7 / 294.9 / 316.6 | 547.8 / 588.0 / 631.5 |
| 1 | 381.4 / 410.6 / 442.0 | 254.2 / 274.8 / 296.9 | 294.4 / 315.1 / 338.3 | 583.9 / 626.8 / 673.2 |
| 2 | 406.7 / 437.9 / 471.5 | 271.2 / 293.3 / 317.0 | 314.5 / 336.6 / 361.4 | 622.0 / 668.0 / 717.3 |
| 3 | 433.7 / 467.0 / 502.8 | 289.5 / 313.1 / 338.3 | 335.9 / 359.6 / 386.1 | 662.9 / 711.7 / 764.5 |
| 4 | 462.4 / 497.9 / 536.0 | 308.9 / 334.1 / 361.0 | 358.8 / 384.1 / 412.5 | 706.0 / 758.1 / 814.4 |
| 5 | 492.9 / 530.7 / 571.3 | 329.6 / 356.4 / 385.2 | 383.3 / 410.3 / 440.7 | 751.7 / 807.0 / 867.0 |
| 6 | 525.3 / 565.5 / 608.8 | 351.6 / 380.2 / 410.9 | 409.4 / 438.3 / 470.7 | 799.9 / 858.8 / 922.5 |
| 7 | 559.6 / 602.3 / 648.5 | 375.0 / 405.6 / 438.1 | 437.3 / 468.2 / 502.8 | 850.6 / 913.1 / 980.4 |
| 8 | 595.9 / 641.3 / 690.1 | 399.8 / 432.2 / 466.8 | 467.2 / 500.1 / 537.0 | 904.0 / 970.4 / 1041.9 |
| 9 | 634.5 / 682.7 / 734.5 | 426.3 / 460.7 / 497.3 | 499.1 / 534.2 / 573.5 | 960.0 / 1030.7 / 1105.9 |
| 10 | 675.4 / 726.3 / 781.0 | 454.3 / 490.7 / 529.6 | 533.1 / 570.6 / 612.5 | 1020.0 / 1094.2 / 1173.7 |
| 11 | 718.5 / 772.5 / 830.0 | 484.1 / 522.6 / 563.6 | 569.5 / 609.4 / 653.9 | 1082.2 / 1160.6 / 1244.6 |
| 12 | 764.1 / 821.1 / 881.8 | 515.6 / 556.2 / 599.2 | 608.3 / 650.8 / 697.8 | 1148.1 / 1230.8 / 1318.9 |
| 13 | 812.4 / 872.3 / 936.1 | 549.3 / 591.9 / 637.1 | 650.0 / 694.9 / 745.1 | 1216.6 / 1304.9 / 1397.0 |
| 14 | 863.5 / 927.0 / 993.9 | 584.6 / 629.9 / 676.9 | 694.4 / 742.3 / 795.1 | 1290.3 / 1382.3 / 1478.1 |
| 15 | 917.4 / 984.5 / 1053.7 | 622.4 / 669.5 / 718.8 | 742.1 / 792.9 / 848.8 | 1366.0 / 1461.8 / 1563.8 |

The step from each band to the next at 0.85 V (%) is given below.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 6.69 | 6.74 | 6.82 | 6.59 |
| 1 | 6.65 | 6.73 | 6.82 | 6.57 |
| 2 | 6.65 | 6.74 | 6.83 | 6.54 |
| 3 | 6.62 | 6.70 | 6.83 | 6.51 |
| 4 | 6.58 | 6.70 | 6.82 | 6.46 |
| 5 | 6.56 | 6.67 | 6.83 | 6.42 |
| 6 | 6.52 | 6.67 | 6.83 | 6.32 |
| 7 | 6.47 | 6.57 | 6.80 | 6.28 |
| 8 | 6.46 | 6.60 | 6.82 | 6.21 |
| 9 | 6.39 | 6.52 | 6.80 | 6.16 |
| 10 | 6.36 | 6.49 | 6.80 | 6.07 |
| 11 | 6.29 | 6.43 | 6.80 | 6.05 |
| 12 | 6.24 | 6.41 | 6.79 | 6.02 |
| 13 | 6.26 | 6.43 | 6.81 | 5.93 |
| 14 | 6.21 | 6.29 | 6.81 | 5.75 |

Pushing per band at vctrl 0.85 V (%/100 mV, positive when the frequency rises with the supply) is given below.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.591 | 0.300 | 0.879 | 0.717 |
| 1 | 0.597 | 0.313 | 0.895 | 0.724 |
| 2 | 0.611 | 0.323 | 0.901 | 0.764 |
| 3 | 0.626 | 0.338 | 0.910 | 0.763 |
| 4 | 0.638 | 0.364 | 0.922 | 0.734 |
| 5 | 0.670 | 0.386 | 0.938 | 0.751 |
| 6 | 0.694 | 0.418 | 0.945 | 0.802 |
| 7 | 0.719 | 0.414 | 0.950 | 0.813 |
| 8 | 0.717 | 0.489 | 0.989 | 0.827 |
| 9 | 0.784 | 0.515 | 1.022 | 0.863 |
| 10 | 0.797 | 0.579 | 1.054 | 0.901 |
| 11 | 0.860 | 0.637 | 1.077 | 0.897 |
| 12 | 0.904 | 0.711 | 1.115 | 0.934 |
| 13 | 0.968 | 0.775 | 1.168 | 1.076 |
| 14 | 0.963 | 0.794 | 1.225 | 1.032 |
| 15 | 1.085 | 0.968 | 1.264 | 1.032 |

## 2 Start-up

The table below gives the start-up runs of the committed cell. The ring grows by e in about 0.5 ns once its tails
are on, so the time is set by the bias. The swing overshoots after it starts, falls back to 80 to 92 % of its steady
amplitude while the bias cell recovers from the charge drawn by the tail gates, and then creeps up.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| start_ns, swing holds 90 % | 89.1 | 141.6 | 34.6 | 63.0 | at most 300 |
| start_early_ns, first 10 % | 21.8 | 32.4 | 32.7 | 14.7 | |
| amplitude_mv, steady differential peak | 195.0 | 170.2 | 193.8 | 203.6 | |
| cpu_seconds | 82.8 | 86.8 | 77.6 | 132.3 | |

These runs are of commit f9adb0b. The deck's enable parameter was renamed after them, and a rerun at ss_cold on the
renamed deck (fstart2_ss_cold, 65.9 CPU s) gave the same figures.

## 3 Runs of the redesign

Each run below is one corner of the vco bench with `--out build/sim/NAME_CORNER`. The cell changes are those of the
design notes (VCO section, notes 5.10 to 5.15).

| Run | Cell or bench | Corner | Result | CPU s |
|---|---|---|---|---|
| base | first-cut cell, old bench (three levels, lvt clock pairs on ideal tails) | tt | cover 360.4 to 1052.5 MHz, pushing 1.315, Kvco 115.3 MHz/V (band 8), least overlap 1.30 steps | 67.2 |
| a1 | new control stage (8.3 kohm, mirror 7/4, one keep-alive unit), heads on 2 um loads, old segments; new bench, 2.5 periods of 1.45 ns | tt | cover 343.4 to 1064.8, pushing 1.072, reach 1.019, ratio 1.124, step 6.93 (all levels), Kvco 179.8 | 137.5 |
| a1 | the same | ff_cold | cover 543.5 to 1627.9, pushing 1.053, reach 1.004, ratio 1.131, step 6.78, Kvco 179.3 | 148.3 |
| a1 | the same | ss_hot | cover 223.2 to 712.4, reach 1.038, ratio 1.117, step 7.21 at 0.6 V (7.08 at 0.85 V), missed | 74.9 |
| a1 | the same | ss_cold | cover 258.9 to 841.7, pushing 1.286, reach 0.905, ratio 1.208, step 7.49 at 0.6 V (7.41 at 0.85 V), missed | 100.4 |
| a2 | 4 um loads, 7.9 kohm, segments sized for 6.8 % at ss_cold | ss_hot | cover 243.2 to 738.2, reach 1.134, ratio 1.117, step 6.78, Kvco 192.6 | 82.5 |
| a2 | the same | ff_cold | cover_low 559.1 (0.2 % inside), reach 1.059, step 6.64, Kvco 185.9 | 215.1 |
| a3 | every MIM capacitor larger, for 2.6 % lower bands | ss_hot | cover 236.1 to 715.5, reach 1.135, ratio 1.197, step 6.74, Kvco 190.3 | 90.3 |
| a3 | the same | ff_cold | cover 542.8 to 1550.7, reach 1.057, ratio 1.133, step 6.61, Kvco 185.6 | 215.8 |
| a3s50 | a3 with 50 ps steps | ff_cold | frequencies 0.09 to 0.56 % low against 40 ps, not kept | 167.2 |
| a3p2 | a3 with slots of 2 periods and a 20 ns lead | ff_cold | frequencies within 0.06 % of a3 | 121.2 |
| a3p2 | the same | ss_hot | no figures: band 2 at 0.6 V had two zero crossings after settling | |
| a4 | a3 with the probe of band 0 sizing the slots, 20 ns lead | ss_hot | cover 236.1 to 713.8, reach 1.136, ratio 1.115, step 6.75, Kvco 189.5 | 96.0 |
| a4 | the same | ff_cold | cover 542.8 to 1553.1, reach 1.062, ratio 1.143, step 6.61, Kvco 187.1 | 115.1 |
| a4 | the same | tt | cover 354.4 to 1045.9, reach 1.085, ratio 1.130, step 6.69, Kvco 189.9 | 93.5 |
| a4 | the same | ss_cold | cover 273.1 to 841.7, reach 0.979, ratio 1.210, step 6.84, Kvco 180.4 | 77.1 |
| a5 | 8.1 kohm, every MIM capacitor 0.8 % smaller: the committed cell | all four | the figures of section 1 | 104.4, 107.9, 95.5, 101.4 |

The start-up runs on the way are listed below.

| Run | Definition | Corner | start_ns | CPU s |
|---|---|---|---|---|
| s1 | first time the swing reaches 90 % | ss_cold | 34.2 | 45.5 |
| s1 | the same | ff_cold | 15.0, then the swing fell to 84 % until 63 ns after en | 79.5 |
| s2 | swing holds 90 % | ss_cold, ff_cold, tt, ss_hot | 34.6, 63.0, 89.1, 141.6 | 65.8, 115.0, 100.7, 92.4 |

## 4 Control stage alone

These are DC sweeps of the control stage on its own with the kit's models at the four corners, and not benches; each
took under a second. The figure is the largest over the smallest slope of the control current over the four
segments of 0.6 to 1.1 V. The first-cut pair gave 3.7, 38 and 78 uA at 0.6, 0.85 and 1.1 V at tt and 0.4, 25 and
61 uA at ss_cold. The candidates are listed in the table below.

| Candidate | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lvt W 20 L 0.5, 4.0 kohm, PMOS diode W 40 L 0.25 | 1.24 | 1.23 | 1.36 | 1.27 |
| lvt W 80 L 0.5, 4.0 kohm, lvt PMOS diode | 1.17 | 1.16 | 1.22 | 1.18 |
| lvt W 40 L 0.5, 8.3 kohm, PMOS diode W 40 L 0.25 (kept) | 1.17 | 1.16 | 1.23 | 1.18 |
| lvt W 40 L 0.25, 8.3 kohm | 1.19 | 1.18 | 1.28 | 1.20 |
| lvt W 40 L 1, 8.3 kohm | 1.17 | 1.16 | 1.23 | 1.19 |
| nfet_01v8 W 40 L 0.5, 8.3 kohm | 1.37 | 1.29 | 1.63 | 1.50 |

A scratch transient fed the aux bias diode from an ideal current, only to see the shape of the ring's tuning. The
ring moved 19.3 to 19.5 MHz for each 25 uA at tt on band 8 and 21.4 to 21.7 MHz for each 30 uA at ss_cold, a
straight line, so the Kvco ratio follows the control current's.

## 5 Band-capacitor slip on a copy

The planted fault tests/faults/vco_band_cap_slip.patch applies to the committed cell (`patch -p1 --dry-run`). On a
copy of the worktree with the patch applied, the vco bench at tt (run fault2_tt, 100.1 CPU s) gives the band table
below. Band 8 falls 27.9 % below band 9, no band holds 625 MHz, and vco_cover_low (625 MHz), vco_cover_high
(625 MHz), vco_reach (0.33 step) and vco_step (27.9 %) miss. The first run of the copy (fault_tt) stopped in the post
before the post printed the figures that it can still give without a lock band.

| Band | 0.6 V | 0.85 V | 1.1 V | Step to next at 0.85 V (%) |
|---|---|---|---|---|
| 0 | 303.6 | 329.7 | 358.6 | 6.10 |
| 1 | 321.7 | 349.8 | 380.9 | 6.11 |
| 2 | 340.9 | 371.1 | 405.0 | 6.18 |
| 3 | 361.3 | 394.1 | 430.8 | 6.18 |
| 4 | 383.0 | 418.4 | 458.6 | 6.16 |
| 5 | 405.9 | 444.2 | 488.4 | 6.36 |
| 6 | 430.4 | 472.4 | 520.7 | 6.28 |
| 7 | 456.0 | 502.1 | 555.6 | 6.50 |
| 8 | 484.5 | 534.7 | 594.5 | 27.86 |
| 9 | 634.9 | 683.7 | 735.4 | 6.21 |
| 10 | 675.2 | 726.2 | 780.8 | 6.35 |
| 11 | 718.4 | 772.3 | 830.0 | 6.29 |
| 12 | 763.8 | 820.8 | 881.5 | 6.25 |
| 13 | 812.2 | 872.1 | 935.8 | 6.22 |
| 14 | 863.3 | 926.3 | 993.0 | 6.13 |
| 15 | 917.0 | 983.2 | 1053.1 |  |

## 6 What was not run

The vco bench was not run at the crossed corners, with mismatch samples or on an extracted layout. The start-up was
run at band 0 and vctrl 0.6 V only.

## 7 First-cut control stage

The record below is of the first-cut control stage (a pair compared with vbn), before the redesign above. Its
commands used `-j 2 --out build/bias/vco_CORNER`.

### 7.1 Final runs of the first-cut control stage

The table below gives that cell: band segments 7.7 % larger and fixed node capacitors 3.2 % smaller
than the first cut. tt and ss_cold ran together. ss_hot and ff_cold first ran together at 135 and 269 CPU s, and
were then run one at a time, with the same figures, at the CPU times shown. The machine carried a load average of
about 4.5 from other work throughout.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| cover_low_mhz | 360.40 | 242.34 | 286.12 | 542.68 | at most 560 |
| cover_high_mhz | 1052.6 | 723.35 | 873.71 | 1529.1 | at least 700 |
| pushing_pct, worst band (%/100 mV) | 1.324 (band 15) | 1.281 (band 15) | 1.456 (band 15) | 1.335 (band 15) | at most 2 |
| kvco_mhz_per_v on the band holding 625 MHz | 115.11 (band 8) | 110.02 (band 13) | 105.35 (band 11) | 103.92 (band 2) | plan: 60 to 120 |
| min_overlap_steps | 1.296 | 1.327 | 1.121 | 1.184 | plan: 1.3 |
| supply_ma, ring alone, band 8 at 0.85 V | 3.255 | 2.469 | 2.682 | 4.216 | |
| cpu_seconds | 168.3 | 90.5 | 123.5 | 190.6 | plan: about 180 |

Each band's frequency over the tuning window, 0.6 to 1.1 V, is shown below (MHz, at the corner's supply). The run
folder's vco_table.txt also holds 0.85 V, Kvco and the step's two ends.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 360.4 to 394.5 | 242.3 to 266.4 | 286.1 to 311.1 | 542.7 to 588.2 |
| 1 | 384.9 to 421.3 | 258.9 to 284.7 | 305.9 to 332.7 | 579.1 to 627.8 |
| 2 | 411.1 to 450.0 | 276.7 to 304.3 | 327.2 to 355.9 | 618.1 to 670.0 |
| 3 | 439.1 to 480.7 | 295.8 to 325.4 | 350.1 to 380.8 | 659.5 to 714.9 |
| 4 | 469.1 to 513.6 | 316.3 to 347.9 | 374.8 to 407.6 | 703.9 to 763.3 |
| 5 | 501.3 to 548.8 | 338.3 to 372.1 | 401.2 to 436.4 | 751.5 to 814.8 |
| 6 | 535.7 to 586.3 | 361.9 to 398.1 | 429.7 to 467.5 | 802.1 to 869.7 |
| 7 | 572.4 to 626.5 | 387.4 to 426.1 | 460.4 to 500.8 | 855.8 to 927.7 |
| 8 | 611.7 to 669.2 | 414.3 to 455.4 | 493.5 to 536.7 | 912.8 to 989.3 |
| 9 | 653.7 to 714.9 | 443.2 to 487.0 | 529.1 to 575.3 | 973.2 to 1054.3 |
| 10 | 698.5 to 763.5 | 474.4 to 520.9 | 567.6 to 616.8 | 1037.7 to 1123.7 |
| 11 | 746.3 to 815.2 | 507.6 to 557.1 | 608.8 to 661.5 | 1105.9 to 1197.7 |
| 12 | 796.9 to 869.7 | 542.7 to 595.0 | 653.1 to 709.2 | 1177.8 to 1273.9 |
| 13 | 850.7 to 927.6 | 580.9 to 636.0 | 701.1 to 760.4 | 1254.1 to 1355.9 |
| 14 | 908.0 to 988.5 | 620.7 to 678.9 | 752.1 to 815.3 | 1338.0 to 1440.5 |
| 15 | 968.4 to 1052.6 | 663.2 to 723.3 | 806.8 to 873.7 | 1419.0 to 1529.1 |

Pushing per band at vctrl 0.85 V (%/100 mV, positive when the frequency rises with the supply) is given below.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.895 | 0.645 | 1.091 | 0.966 |
| 1 | 0.905 | 0.654 | 1.097 | 0.967 |
| 2 | 0.913 | 0.671 | 1.100 | 0.977 |
| 3 | 0.925 | 0.680 | 1.118 | 0.990 |
| 4 | 0.936 | 0.706 | 1.137 | 0.996 |
| 5 | 0.956 | 0.734 | 1.140 | 1.011 |
| 6 | 0.973 | 0.740 | 1.156 | 1.013 |
| 7 | 0.998 | 0.765 | 1.170 | 1.052 |
| 8 | 1.017 | 0.819 | 1.192 | 1.065 |
| 9 | 1.053 | 0.859 | 1.224 | 1.077 |
| 10 | 1.089 | 0.897 | 1.260 | 1.121 |
| 11 | 1.144 | 0.948 | 1.258 | 1.163 |
| 12 | 1.173 | 1.013 | 1.321 | 1.224 |
| 13 | 1.204 | 1.083 | 1.381 | 1.158 |
| 14 | 1.284 | 1.161 | 1.425 | 1.255 |
| 15 | 1.324 | 1.281 | 1.456 | 1.335 |

### 7.2 Runs on the way to the first-cut control stage

The runs below led to the final bench and cell. All are schematic, with the same command.

| Run | Corner | Result | CPU s |
|---|---|---|---|
| first bench (ideal 50 uA on its own supply, ideal loads), before this work | tt | cover 375.6 to 1035.5 MHz, pushing 0.886 %/100 mV | 188 (shell time) |
| new bench, bands each through three vctrl plateaus of 8 periods, first-cut cell | tt | cover 375.1 to 1036.1 MHz, pushing 1.342 %/100 mV | 522 |
| vctrl as outer loop, 5-period plateaus, 40 ps steps, first-cut cell | tt | cover 375.1 to 1036.1 MHz, pushing 1.347 %/100 mV | 380 |
| the same with 100 ps steps | tt | cover 373.5 to 1022.9 MHz (1.3 % low), pushing 1.307 %/100 mV | 302 |
| the same with KLU | tt | unchanged figures | 435 |
| 2.5-period plateaus, first-cut cell | tt | cover 375.1 to 1036.2 MHz, pushing 1.323 %/100 mV | 246 |
| 2.5-period plateaus, first-cut cell | ss_cold | cover 297.8 to 858.7 MHz, pushing 1.469 %/100 mV | 185 |
| serpentine sweep, first-cut cell | ss_hot | no figures: a plateau with too few crossings | |
| serpentine sweep, first-cut cell | ss_hot | cover 252.3 to 713.7 MHz, pushing 1.514 %/100 mV, scattered between bands | 116 |
| serpentine sweep, first-cut cell | ff_cold | cover_low 564.8 MHz, missed (limit 560); pushing 1.292 %/100 mV | 248 |
| serpentine sweep, segments 4 % larger | ss_hot | cover 246.0 to 710.5 MHz, pushing 1.420 %/100 mV, scattered | 101 |
| serpentine sweep, segments 4 % larger | ff_cold | cover 550.7 to 1501.8 MHz, pushing 1.434 %/100 mV, scattered | 198 |
| final bench, segments 4 % larger | tt | cover 365.7 to 1032.7 MHz, pushing 1.322 %/100 mV (band 15), Kvco 114.9 MHz/V (band 8) | 157 |
| final bench, segments 4 % larger | ss_hot | cover 245.9 to 711.0 MHz, pushing 1.199 %/100 mV (band 15), Kvco 113.5 MHz/V (band 14) | 91 |
| final bench, segments 4 % larger | ss_cold | cover 290.4 to 856.3 MHz, pushing 1.462 %/100 mV (band 15), Kvco 104.4 MHz/V (band 11) | 129 |
| final bench, segments 4 % larger | ff_cold | cover 550.7 to 1501.8 MHz, pushing 1.323 %/100 mV (band 14), Kvco 98.6 MHz/V (band 1) | 196 |

The first-cut cell misses vco_cover_low at ff_cold on the real bias (564.8 MHz). Segments 4 % larger meet both
coverage rows with less than 2 % of margin, and the committed cell widens that to about 3 %. The serpentine sweep's
pushing figures are not valid, because the two ends of the step were measured after band steps in opposite
directions (see the design notes, VCO section). CPU times of runs made two at a time on a shared machine vary by up to 40 %.

## 8 Extracted ring

The vco cell is simulated here as Magic's C-only extraction of layout/vco.py with the kit's poly head terms put back
(`make pex`, build/pex/vco.spice). Two rounds re-centred the drawn cell on that netlist. The first cut the fixed caps
and band segments for the ring wiring (7df8a70) and ended each band line at its own switch (fae0659). The second
drives every band line from an inverter pair, doubles the decoder widths (c5e07d2), and puts the band segments back
at their schematic sizes with fixed caps of 12.26 um (9ea0903). Every figure below is from the extraction of
9ea0903 unless a column names another commit. DRC and LVS are clean on 9ea0903
(`signoff run signoff/vco.toml --only drc,lvs,pex -v`, 455 devices and 13 ports matched).

### 8.1 Area and wiring

The area and total wiring from `signoff run signoff/vco.toml --only drc,lvs,pex` are given below.

| Commit | vco.area_um2 | vco.wiring_fF |
|---|---|---|
| ef0687d (as drawn, XRvi in two pieces) | 38828 | 4573.7 |
| 5891132 (XRvi straight) | 38191 | 4564.9 |
| 7df8a70 (smaller fixed caps and segments) | 37404 | 4463.5 |
| fae0659 (band lines cut at their switches) | 37404 | 3482.1 |
| 9ea0903 (line drivers, segments at schematic size) | 38794 | 3848.4 |

The wiring on each ring net (fF, `python3 -m incleva.extracted build/extracted/vco.spice`) is listed below, split by
the other node. Segment nodes are the bottom plates of the net's own band segments, and tail nodes are the t*m and
t*a nets. The rise of 1.5 fF on every net against fae0659 is the plate-to-plate term of the larger segments.

| Net | fae0659 | 9ea0903 | vss | Segment nodes | Other ring nets | Tail nodes | Rest |
|---|---|---|---|---|---|---|---|
| outp | 105.6 | 107.1 | 31.3 | 41.8 | 18.0 | 14.9 | 0.7 |
| outn | 108.5 | 110.0 | 29.5 | 41.8 | 20.8 | 16.4 | 1.0 |
| s2p | 108.5 | 110.0 | 29.3 | 41.8 | 22.7 | 14.5 | 1.2 |
| s2n | 108.6 | 110.0 | 30.0 | 41.8 | 20.8 | 16.1 | 0.8 |
| qp | 108.8 | 110.3 | 29.0 | 41.8 | 22.6 | 14.8 | 1.7 |
| qn | 108.0 | 109.5 | 30.3 | 41.8 | 20.9 | 15.5 | 0.5 |
| s4p | 108.5 | 110.0 | 29.0 | 41.8 | 21.6 | 16.4 | 0.9 |
| s4n | 105.5 | 107.0 | 32.5 | 41.8 | 17.2 | 14.7 | 0.4 |

The wiring on each band line of 9ea0903 is given below in fF. Each g line runs from its driver down to a long track
under the cell, across it, and up both edge columns of the stack to its eight switches. The driver input (gin) and
the net between the two inverters (gmid) are short.

| Band line | g (fF) | gin (fF) | gmid (fF) |
|---|---|---|---|
| 0 | 211.0 | 7.2 | 5.4 |
| 1 | 282.1 | 6.3 | 5.4 |
| 2 | 269.7 | 7.8 | 5.4 |
| 3 | 257.8 | 5.5 | 5.4 |
| 4 | 246.3 | 7.5 | 5.4 |
| 5 | 235.0 | 6.8 | 5.4 |
| 6 | 224.1 | 8.2 | 5.4 |
| 7 | 213.5 | 4.8 | 5.4 |
| 8 | 203.3 | 6.9 | 5.4 |
| 9 | 193.2 | 6.4 | 5.4 |
| 10 | 183.6 | 7.8 | 5.4 |
| 11 | 174.2 | 5.9 | 5.4 |
| 12 | 165.0 | 7.6 | 5.4 |
| 13 | 156.2 | 7.1 | 5.4 |
| 14 | 122.4 | 8.4 | 5.4 |

### 8.2 Band step

A scratch deck in build/ (not kept) ran the extraction of 9ea0903 at ss_hot with vctrl 0.85 V and stepped all four
band bits at once with 50 ps edges, from code 0 to 15 and back. That is the worst case for the decoder's
four-device stacks, and in the vco bench it occurs only at the step from band 15 to band 0. The slowest lines are
given below. Delay is from the bit edge's half swing to the 90 % point of the line's own transition.

| Line and edge | 10 to 90 % (ps) | Delay (ps) |
|---|---|---|
| g0 rising | 298 | 800 |
| g2 rising | 215 | 578 |
| g14 falling | 201 | 636 |
| g13 falling | 132 | 500 |

With the same deck, the minimum-size decoder of fae0659 behind the same pair gave 415 ps and 1124 ps on g0 rising,
and 296 ps on g14 falling.

### 8.3 Ring bench

Band 8 at vctrl 0.85 V on the ring bench, at the low end of its supply step (1.75 V at tt, 1.71 V at the slow corners,
1.79 V at ff_cold), is given below in MHz. The schematic column is the first round's `--schematic` run. Commands
were `make pex && signoff sim signoff/vco.toml ring --corner C -j 1 --out build/sim/r2_C`, two at a time.

| Corner | Schematic | Extracted, 7df8a70 | Extracted, 9ea0903 | Shift, 9ea0903 | ring_pushing, 9ea0903 (%/100 mV) | CPU s |
|---|---|---|---|---|---|---|
| tt | 645.11 | 645.82 | 641.32 | -0.59 % | 0.495 | 14.6 |
| ss_hot | 434.88 | 439.14 | 436.17 | +0.30 % | 0.449 | 14.6 |
| ss_cold | 503.73 | 510.67 | 506.75 | +0.60 % | 0.521 | 15.3 |
| ff_cold | 976.84 | 966.79 | 960.12 | -1.71 % | 0.499 | 25.3 |

### 8.4 vco bench

The vco rows on the extraction of 9ea0903 are given below, with the schematic's figures of section 1 in brackets.
Each run is `signoff sim signoff/incleva.toml vco --corner C -j 1 --out build/sim/c2_C`, two at a time. Every row
holds at every corner.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| cover_low_mhz | 357.02 (357.52) | 239.04 (238.14) | 277.11 (275.66) | 543.28 (547.82) | at most 560 |
| cover_high_mhz | 1057.2 (1053.7) | 728.82 (718.84) | 866.89 (848.79) | 1547.9 (1563.8) | at least 700 |
| pushing_pct, worst band | 1.206 (15) | 1.076 (15) | 1.359 (15) | 1.187 (14) | at most 2 |
| reach_steps, least (band) | 1.070 (0) | 1.113 (0) | 0.959 (0) | 1.053 (0) | at least 0.85 |
| kvco_ratio, worst band | 1.128 (2) | 1.116 (1) | 1.209 (2) | 1.134 (2) | at most 1.5 |
| step_pct, largest (lower band) | 6.695 (1) | 6.802 (2) | 6.969 (13) | 6.582 (0) | at most 7 |
| kvco_625_mhz_per_v (band) | 189.6 (8) | 188.9 (14) | 181.0 (11) | 182.8 (1) | |
| cpu_seconds | 145.4 | 152.4 | 167.2 | 213.2 | |

Bands 0, 8 and 15 at vctrl 0.85 V are compared with the schematic's below (MHz, from each run's vco_table.txt).

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 384.53 (384.8), -0.07 % | 258.53 (257.5), +0.40 % | 296.66 (294.9), +0.60 % | 583.72 (588.0), -0.73 % |
| 8 | 642.24 (641.3), +0.15 % | 436.24 (432.2), +0.93 % | 506.43 (500.1), +1.27 % | 962.05 (970.4), -0.86 % |
| 15 | 986.16 (984.5), +0.17 % | 678.59 (669.5), +1.36 % | 808.99 (792.9), +2.03 % | 1443.95 (1461.8), -1.22 % |

The band tables are monotonic and smooth at every corner, and the steps run from 5.65 to 6.97 %. Band 15 spreads by
3.3 % over the corners against the schematic, because its capacitance is mostly fixed cap and wiring, and the
wiring does not follow the kit's MIM corner. The fixed cap was set to put that spread about the schematic. At
ss_cold every step lies between 6.88 and 6.97 %, against 6.79 to 6.83 % on the schematic, so vco_step keeps only
0.03 % of margin there. cover_low at ff_cold keeps 3.0 % and cover_high at ss_hot keeps 4.1 %.

Before the span was re-centred, the drivers alone on the segments of fae0659 (c5e07d2, runs b1_C) met every row at
ss_hot and ff_cold, with band 0 at 0.85 V 2.6 % and 1.5 % fast and band 15 0.4 % fast and 2.0 % slow. cover_low at
ff_cold was then 555.52 MHz, 0.8 % inside its limit.

CPU seconds were read with two benches running at once on a shared machine. ff_cold took 213.2 s on this run and
183.7 s on b1_ff_cold, above the 180 s listed for the bench in section 1, against 115.2 s in the first round.

### 8.5 Start-up

The start-up on the extraction of 9ea0903 is given below, with the schematic's figures of section 2 in brackets. Each
run is `signoff sim signoff/incleva.toml vco_start --corner C -j 1 --out build/sim/s2_C`.

| Figure | ss_hot | ss_cold | Limit |
|---|---|---|---|
| start_ns | 143.2 (141.6) | 29.6 (34.6) | at most 300 |
| start_early_ns | 26.8 (32.4) | 27.2 (32.7) | |
| amplitude_mv | 168.4 (170.2) | 192.1 (193.8) | |
| cpu_seconds | 111.9 | 121.5 | |

### 8.6 What was not run

vco_start was run at ss_hot and ss_cold only. The vco bench was not run at the crossed corners or with mismatch
samples, and runs/characterise was not regenerated.

## 9 Re-centring on the corrected extraction

Every figure here is from the extracted VCO on the corrected netlist (build/pex/vco.spice, Magic's MIM plate term
taken out), made by `make pex` at the commit named. Each run is

    signoff sim signoff/incleva.toml vco --corner CORNER -j 1 --out build/sim/FOLDER

with three benches at once on a shared machine. CPU is the simulator's own time.

### 9.1 Attempts

The two attempts are listed below. Attempt 1 ran before the bias cell's supply-independent vpark was merged, so its
vpark was a fraction of vdd (0.808 V at ss_hot, 0.797 V at ss_cold) and its step and reach are read about that level.

| Attempt | Commit | Cell | ff_cold cover_low (MHz) | ss_hot cover_high (MHz) | ss_cold step (%) | ss_cold reach | Folders |
|---|---|---|---|---|---|---|---|
| 1 | e8f7575 | segments for 6.94 % at ss_cold, fixed caps 12.595 um, XRvi 148 um | 538.96 | 717.69 | 6.949 | 0.780 | recentre_a1_CORNER |
| 2 | e348091 | every segment 0.2 % and the fixed caps 0.5 % smaller (12.53 um) | 541.68 | 722.66 | 6.964 | 0.980 | recentre_final_vco_CORNER |

### 9.2 Runs on the committed cell

The cell of 6080dc7, run at e348091 (main merged, with the bias cell's bandgap vpark), gave the figures below.

| Figure | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|
| cover_low_mhz | 235.94 | 273.68 | 541.68 | at most 560 (543 with 3 % margin) |
| cover_high_mhz | 722.66 | 861.41 | 1544.7 | at least 700 (721 with 3 % margin) |
| step_pct (lower band) | 6.810 (0) | 6.964 (13) | 6.571 (0) | at most 7 |
| reach_steps (band) | 1.114 (0) | 0.980 (0) | 1.075 (0) | at least 0.85 |
| kvco_ratio (band) | 1.119 (0) | 1.209 (1) | 1.136 (1) | at most 1.5 |
| pushing_pct (band) | 1.011 (15) | 1.325 (15) | 1.149 (14) | at most 2 |
| kvco_625_mhz_per_v (band) | 188.44 (14) | 186.31 (11) | 187.74 (1) | |
| vpark_v | 0.84695 | 0.84793 | 0.85006 | |
| cpu_seconds | 562.33 | 559.29 | 656.6 | |

Attempt 1 at ff_cold, ss_hot and ss_cold took 445.7, 392.2 and 399.7 CPU s.

### 9.3 Magic's netlist

The committed cell was also run on Magic's own extraction, with its met4-over-met3 term over every MIM kept, at
commit b2a394e (the merge of this cell with the bandgap vpark), one command per corner:

    signoff sim signoff/incleva.toml vco --corner CORNER -j 1 -D 'vco_pex=build/pex_magic/{cell}.spice' --out build/sim/magic_vco_CORNER

The figures below come from the extracted VCO. Magic's netlist runs slower, as expected, and only its ss_cold step
misses the project's 7 %, by 0.049 %. The corrected netlist, which every sign-off bench simulates, reads 6.964 %
there (section 9.2).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cover_low_mhz | 341.67 | 228.71 | 265.16 | 520.35 |
| cover_high_mhz | 1025.6 | 706.60 | 841.72 | 1504.3 |
| pushing_pct | 1.170 | 0.994 | 1.315 | 1.275 |
| reach_steps | 1.085 | 1.107 | 0.974 | 1.058 |
| kvco_ratio | 1.131 | 1.122 | 1.211 | 1.134 |
| step_pct | 6.769 | 6.862 | 7.049 | 6.670 |
| vpark_v | 0.85126 | 0.84695 | 0.84793 | 0.85006 |
| cpu_seconds | 565.9 | 569.8 | 541.9 | 673.5 |

### 9.4 What was not run

The vco bench at tt on the corrected netlist, vco_pole, vco_start and `signoff run signoff/vco.toml` whole were not
run on the committed cell as single benches. They run in the clean-clone CI run 10. `signoff run signoff/vco.toml --only drc,lvs` passed on 6080dc7 (vco.area_um2 = 39433).
