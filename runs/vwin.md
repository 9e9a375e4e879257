# vctrl window monitor (bench vwin)

Every figure below is from the schematic of vwin and bias (transistors with estimated wire loads, no layout) in
ngspice. Sections 2, 3 and 6 come from `signoff sim` and tools/crossed.sh in the worktree. Sections 4 and 5 come
from scratch decks and scripts under build/vwin/explore, which are not committed, as stated there. CPU is the bench's
own cpu_seconds (the ngspice runs below the command), on a machine shared with other simulations.

## 1 Bench

The bench is one ngspice deck, written by incleva/vwin.py on one supply with the real bias cell. vctrl is driven
through 2.4 kohm and 3.3 pF, standing for the loop filter's R and C2 (4 kohm and 2 pF in sections 2 to 6, before the
filter was re-sized), from 0.85 V down to 0.5 V, up to 1.2 V and back
to 0.85 V. Each threshold span (0.55 to 0.67 V and 1.02 to 1.18 V) is crossed both ways at 2 mV/us and the rest at
50 mV/us, with a 3 us hold at 0.5, 1.2 and 0.85 V. Each output is read at vdd/2 and vctrl is read at the cell's pin.
The same deck holds a second monitor with en low and a third whose en and bias start 0.5 us into the run, and an AC
point at 1 MHz for the load on vctrl.

The printed figures are defined in the table below.

| Figure | Definition |
|---|---|
| low_assert_v, low_release_v | vctrl at vlow's rising edge (vctrl falling) and falling edge (vctrl rising) |
| high_assert_v, high_release_v | vctrl at vhigh's rising edge (vctrl rising) and falling edge (vctrl falling) |
| low_hysteresis_mv, high_hysteresis_mv | release less assert for vlow, assert less release for vhigh |
| supply_ua | worst of the mean supply currents over the last 2 us of each hold |
| supply_off_na | the same for the disabled monitor |
| off_output_v | highest level of either output of the disabled monitor over the run |
| wake_output_v | highest level of either output of the woken monitor from en rising to 4 us, vctrl at 0.85 V |
| vctrl_cap_ff | capacitance into the vctrl pin at 1 MHz |
| vctrl_kick_mv | largest difference between vctrl and its drive over the slow spans, less their first microsecond |

## 2 Locked corners

Command: `signoff sim signoff/incleva.toml vwin --corner C -j 1 --out build/vwin/C` at commit 7bcab71, one corner
after another. Every vwin row is met at all four corners. The figures are given in the table below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| low_assert_v | 0.5997 | 0.5945 | 0.6013 | 0.6055 |
| low_release_v | 0.6129 | 0.6079 | 0.6147 | 0.6186 |
| high_assert_v | 1.0961 | 1.0934 | 1.1074 | 1.1007 |
| high_release_v | 1.0831 | 1.0796 | 1.0937 | 1.0882 |
| low_hysteresis_mv | 13.20 | 13.36 | 13.36 | 13.11 |
| high_hysteresis_mv | 12.93 | 13.82 | 13.66 | 12.44 |
| supply_ua | 6.77 | 5.20 | 5.77 | 8.95 |
| supply_off_na | 0.654 | 5.73 | 0.0955 | 0.174 |
| off_output_v | 5.6e-07 | 7.4e-06 | 6.4e-09 | 5.8e-08 |
| wake_output_v | 1.8e-05 | 3.0e-05 | 1.3e-05 | 2.0e-05 |
| vctrl_cap_ff | 33.2 | 33.2 | 31.0 | 33.0 |
| vctrl_kick_mv | 0.144 | 0.120 | 0.113 | 0.210 |
| cpu_seconds | 15.7 | 18.4 | 19.4 | 24.0 |

Over the four corners vlow asserts within 5.5 mV of 0.6 V and vhigh within 7.4 mV of 1.1 V.

## 3 Crossed corners

Command: `tools/crossed.sh vwin CORNER` for each corner of corners/crossed.toml, one after another, at commit
7bcab71. The records are runs/crossed/vwin_CORNER.txt. That script fills
its figures section only from a deck's run.log and post.log, so for this command bench the section is empty and the
figures stand in each record's signoff section. They are given in the table below.

| Corner | low assert, V | low release, V | high assert, V | high release, V | low hyst., mV | high hyst., mV | supply, uA | off, nA | vctrl load, fF | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_highv | 0.6086 | 0.6220 | 1.1074 | 1.0946 | 13.4 | 12.8 | 6.15 | 0.128 | 30.7 | 20.7 |
| ff_hot_lowv | 0.5936 | 0.6066 | 1.0922 | 1.0789 | 13.0 | 13.4 | 7.61 | 132 | 34.8 | 21.2 |
| tt_cold_lowv | 0.5992 | 0.6124 | 1.1026 | 1.0893 | 13.2 | 13.3 | 6.92 | 0.092 | 32.6 | 22.2 |
| tt_cold | 0.6032 | 0.6164 | 1.1035 | 1.0904 | 13.2 | 13.0 | 7.17 | 0.102 | 31.8 | 18.8 |
| tt_cold_highv | 0.6071 | 0.6204 | 1.1041 | 1.0915 | 13.3 | 12.5 | 7.41 | 0.117 | 31.8 | 18.5 |
| tt_hot_lowv | 0.5942 | 0.6074 | 1.0927 | 1.0790 | 13.2 | 13.6 | 6.22 | 26.5 | 33.9 | 17.6 |
| tt_hot | 0.5993 | 0.6126 | 1.0957 | 1.0825 | 13.3 | 13.2 | 6.45 | 29.4 | 33.9 | 17.3 |
| tt_hot_highv | 0.6043 | 0.6176 | 1.0985 | 1.0858 | 13.3 | 12.7 | 6.67 | 32.6 | 34.0 | 17.7 |
| ss_cold_rclow | 0.6212 | 0.6349 | 1.1487 | 1.1344 | 13.7 | 14.4 | 7.45 | 0.0954 | 30.3 | 15.8 |
| ss_hot_rclow | 0.6192 | 0.6328 | 1.1445 | 1.1299 | 13.6 | 14.6 | 6.75 | 5.73 | 32.6 | 17.4 |
| ff_hot_rchigh | 0.5694 | 0.5820 | 1.0421 | 1.0296 | 12.6 | 12.4 | 5.95 | 132 | 35.1 | 13.8 |
| ff_cold_rchigh | 0.5848 | 0.5976 | 1.0575 | 1.0459 | 12.8 | 11.6 | 6.98 | 0.174 | 34.5 | 17.6 |

The eight corners whose passives follow the transistors meet every vwin row. The four where they do not miss:
vwin_high at ss_cold_rclow (1.1487 V), ss_hot_rclow (1.1445 V), ff_hot_rchigh (1.0421 V) and ff_cold_rchigh
(1.0575 V), and vwin_low at ff_hot_rchigh (0.5694 V). Every threshold is a resistor ratio of vbn plus a thermal
offset, and vbn is the Vgs of a unit mirror at IUNIT, which is vref over a poly resistor. The locked corners pair
slow transistors with high resistors, so vbn stays within a few millivolts over process there. With the passives
set against the transistors vbn moves by 30 to 37 mV (scratch operating points, 0.771 to 0.906 V over the crossed
passives and both temperature ends). The VCO compares vctrl with the same vbn, but whether its tuning window moves
by the same amount at those corners was not checked.

## 4 Sweep rate, mismatch and start-up (scratch)

At the 2 mV/us of the bench the comparators' delay adds to each edge. The same bench at 0.5 mV/us (SLOW edited in a
scratch copy, ss_cold, commit 8cf8474, whose comparators are those of 7bcab71) moved the four thresholds by 0.41,
-0.46, -0.2 and 0.3 mV and read each hysteresis 0.5 to 0.9 mV lower, at 51 CPU s instead of 19.

A scratch script ran the bench's tt deck 20 times with the kit's mismatch switched on (MC_MM_SWITCH = 1, seeds 1
to 20), monitor and bias both. vlow asserted at 0.5908 to 0.6084 V (sigma 5.1 mV), vhigh at 1.0837 to 1.1110 V
(sigma 7.9 mV), and each hysteresis stayed within 12.7 to 13.4 mV. An operating-point run of the same kind put 4.5
mV of sigma on vbn itself, that is on the bias cell, and 2.1 mV on fb less vbn, the reference amplifier's offset. Note that
ngspice draws one mismatch value for all the units of a kit device given m=, with the sigma of one unit (a scratch
check of m=4 against one device four times as wide gave 3.1 % against 1.4 % of current sigma), so vwin's matched
devices are drawn as single wide devices with nf, and the bias cell's m=2 mirrors overstate their share.

A scratch deck stepped en (and the bias's en) from low to high with vctrl at 0.85 V at three processes, both
temperature ends, 27 C and both supply ends. The table below gives the time from en to the last excursion of ha
or la by more than 1 mV, the time to rdyb falling, and the highest output level.

| Process and passives | temp, C | vdd, V | Settled, us | rdyb low, us | Margin, us | Highest output, mV |
|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.60 | 1.04 | 0.44 | 0.01 |
| tt | -40 | 1.89 | 0.55 | 1.00 | 0.45 | 0.02 |
| tt | 27 | 1.71 | 0.70 | 1.03 | 0.33 | 0.02 |
| tt | 27 | 1.89 | 0.64 | 1.01 | 0.37 | 0.02 |
| tt | 105 | 1.71 | 0.67 | 1.07 | 0.40 | 0.05 |
| tt | 105 | 1.89 | 0.66 | 1.05 | 0.38 | 0.06 |
| ss, high | -40 | 1.71 | 0.89 | 1.37 | 0.48 | 0.01 |
| ss, high | -40 | 1.89 | 0.79 | 1.31 | 0.52 | 0.02 |
| ss, high | 27 | 1.71 | 0.86 | 1.34 | 0.47 | 0.02 |
| ss, high | 27 | 1.89 | 0.76 | 1.30 | 0.54 | 0.02 |
| ss, high | 105 | 1.71 | 0.97 | 1.37 | 0.40 | 0.03 |
| ss, high | 105 | 1.89 | 0.81 | 1.34 | 0.53 | 0.04 |
| ff, low | -40 | 1.71 | 0.51 | 0.79 | 0.28 | 0.02 |
| ff, low | -40 | 1.89 | 0.46 | 0.76 | 0.31 | 0.02 |
| ff, low | 27 | 1.71 | 0.55 | 0.79 | 0.23 | 0.02 |
| ff, low | 27 | 1.89 | 0.50 | 0.77 | 0.27 | 0.03 |
| ff, low | 105 | 1.71 | 0.57 | 0.81 | 0.24 | 0.14 |
| ff, low | 105 | 1.89 | 0.53 | 0.80 | 0.27 | 0.18 |

A 20 nA step into fb in a scratch deck moved ha by about 2 mV with no overshoot at tt, ss at -40 C and 1.71 V, and
ff at -40 C and 1.89 V and at 105 C and 1.71 V, settling within 5 % in 86 to 187 ns. With en falling, rdyb rose
within 27 to 35 ns and an asserted vlow fell within 7 ns (tt and ss at both temperature ends, before the last
change to the reference, which does not touch that path).

## 5 Reference before the supply path (scratch)

vbn alone falls by about 0.33 mV/C and rises by about 7 mV from 1.71 to 1.89 V (bias cell, scratch operating
points: 0.864, 0.841 and 0.816 V at -40, 27 and 105 C at tt and 1.8 V). The reference amplifier's first cut, with
current densities 16 apart, left fb at 0.953, 0.945 and 0.942 V at those points, still falling with temperature.
Densities 24 apart brought that to 0.964, 0.959 and 0.959 V, with about 5 mV of curvature left at -40 C. Before
XRI fed the string, fb and every tap followed vbn's supply slope, 6.3 mV per 90 mV on fb and about 7.4 mV each way
on the upper taps. With XRI the upper taps move about 1.3 mV each way (tt, 27 C), and the lower taps keep about
4.5 mV each way.

## 6 Lane at tt

Command: `signoff sim signoff/incleva.toml lane --corner tt -j 1 --out build/vwin/lane_tt` at commit 7bcab71, with
vwin placed on vctrl in levels/lane.spice and each output loaded by 2 fF.

The lane carries its bits with vwin in it. The table below sets its figures beside the tt column of the clean-clone
CI record without vwin (runs/ci_run_2.md, commit d98e79f, an otherwise idle machine, so its CPU is lower).

| Figure | With vwin | Without vwin |
|---|---|---|
| bit_errors, bits_compared | 0 of 128 | 0 of 128 |
| eye_height_mv | 578.39 | 578.6 |
| eye_width_ui | 0.810 | 0.810 |
| energy_pj_per_bit | 20.665 | 20.66 |
| start_phase_error_ui | 0.105 | 0.105 |
| band, vctrl_v | 8, 0.733 | 8, 0.733 |
| cpu_seconds_per_bit | 1.30 | 1.07 |
| cpu_seconds_total | 291 | 238 |
| lane deck: Newton iterations, time points, equations | 35,027, 7,526, 7,574 | not recorded |

The rows lane_prbs_tt, lane_prbs, lane_bits, eye_height, eye_width and energy are met. model_eye gives no value, as
before (no model yet), so the command exits 1. The lane deck neither saves nor checks vlow and vhigh.

## 7 Standard devices where lvt gave only headroom

Command: `signoff sim signoff/incleva.toml vwin --corner C -j 1 --out build/sim/vwin_C` in the worktree at commit
b72a194, one corner after another, and `--corner ff_cold --at temp=105 --at vdd=1.71` for the fast process when hot.
The vbn pass gate (XMPASS), the reference pair (XMR1, XMR2) and the n halves of the vhigh threshold switches (XMHAN,
XMHBN) are nfet_01v8 there. The bench source is the new filter's 2.4 kohm and 3.3 pF, which changes only the lag
behind the fast ramps. The figures are given in the table below, beside section 2 (all lvt, 4 kohm and 2 pF).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| low_assert_v | 0.6041 (0.5997) | 0.6008 (0.5945) | 0.6046 (0.6013) | 0.6084 (0.6055) | 0.5994 |
| low_release_v | 0.6174 | 0.6143 | 0.6179 | 0.6216 | 0.6124 |
| high_assert_v | 1.1053 (1.0961) | 1.1063 (1.0934) | 1.1143 (1.1074) | 1.1067 (1.1007) | 1.1043 |
| high_release_v | 1.0920 | 1.0922 | 1.1001 | 1.0941 | 1.0906 |
| low_hysteresis_mv | 13.28 | 13.45 | 13.29 | 13.16 | 13.02 |
| high_hysteresis_mv | 13.25 | 14.06 | 14.19 | 12.52 | 13.64 |
| supply_ua | 6.76 | 5.20 | 5.76 | 8.92 | 7.61 |
| supply_off_na | 0.654 | 5.73 | 0.0952 | 0.174 | 131.6 |
| off_output_v | 5.6e-07 | 7.4e-06 | 5.8e-09 | 5.6e-08 | 1.1e-04 |
| wake_output_v | 1.8e-05 | 3.1e-05 | 1.4e-05 | 2.0e-05 | 1.4e-04 |
| vctrl_cap_ff | 32.7 | 32.7 | 30.8 | 32.6 | 34.4 |
| vctrl_kick_mv | 0.095 | 0.079 | 0.096 | 0.136 | 0.088 |
| cpu_seconds | 15.2 | 14.4 | 13.9 | 14.9 | 15.2 |

Every vwin row is met at the four locked corners. Every threshold moved up by about 0.6 %, because the standard
reference pair sets fb a little higher above vbn than the lvt pair did. vhigh now asserts 4 to 14 mV above 1.1 V,
and the least margin to a row is 10.7 mV (vwin_high at ss_cold, against 17.6 mV before).

A first attempt also made the low comparator's input pair standard (runs build/sim/vwin_C_std at the same point).
Its rows held too (vlow 0.6001 to 0.6076 V, hysteresis 13.2 to 16.2 mV), but an operating point of the bench's
ss_cold deck with vctrl held at 0.6 V left the comparator's tail XMLT 14.5 mV of Vds and 91 nA of its 1 uA, so the
comparator ran on a tenth of its current at the bottom of the window. With the lvt pair the same point gives 65 mV and
361 nA, and at the other corners 80 to 152 mV. The low pair therefore stays lvt. The reference tail XMRT keeps 278 to
377 mV of Vds (Vdsat 204 to 305 mV) with the standard pair at the four corners and at ff and tt, 105 C, 1.71 V.

The crossed corners were run with `signoff sim corners/crossed.toml vwin --corner C --at temp=T --at vdd=V -j 1 --out
build/sim/crossed/vwin_C` at the same commit (not through tools/crossed.sh, which runs with -j 2, so
runs/crossed/vwin_*.txt still hold the lvt design). The four corners whose passives are set against the transistors
still miss vwin_high, as in section 3. The results are given in the table below, with section 3's figure in brackets.

| Corner | low assert, V | high assert, V | low hyst., mV | high hyst., mV | CPU, s |
|---|---|---|---|---|---|
| ss_cold_highv | 0.6117 | 1.1140 | 13.6 | 13.0 | 13.0 |
| ff_hot_lowv | 0.5994 | 1.1043 | 13.0 | 13.6 | 14.9 |
| tt_cold_lowv | 0.6022 | 1.1088 | 13.1 | 13.6 | 20.9 |
| tt_cold | 0.6063 | 1.1098 | 13.2 | 13.2 | 16.0 |
| tt_cold_highv | 0.6101 | 1.1104 | 13.4 | 12.8 | 17.2 |
| tt_hot_lowv | 0.6002 | 1.1051 | 13.3 | 13.8 | 19.7 |
| tt_hot | 0.6052 | 1.1080 | 13.3 | 13.4 | 18.2 |
| tt_hot_highv | 0.6102 | 1.1106 | 13.4 | 13.0 | 20.1 |
| ss_cold_rclow | 0.6244 | 1.1553 (1.1487) | 13.5 | 15.0 | 20.3 |
| ss_hot_rclow | 0.6252 | 1.1571 (1.1445) | 13.9 | 14.9 | 15.0 |
| ff_hot_rchigh | 0.5753 (0.5694) | 1.0543 (1.0421) | 12.7 | 12.7 | 20.2 |
| ff_cold_rchigh | 0.5879 | 1.0637 (1.0575) | 12.8 | 11.7 | 19.0 |

vlow at ff_hot_rchigh is now inside vwin_low by 0.3 mV. vhigh moved 6 to 13 mV further out at the two low-resistance
corners and 6 to 12 mV back in at the two high-resistance corners.
