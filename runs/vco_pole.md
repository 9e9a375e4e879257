# Control-stage pole of the VCO (bench vco_pole)

The vco_pole bench (benches/vco_pole.sp) holds the bias cell and the vco cell on one supply, with en high and band 8.
At each of vctrl 0.6, 0.725, 0.85, 0.975 and 1.1 V it runs an AC analysis from 1 MHz to 10 GHz, 40 points a decade,
from vctrl to the aux tail gates (vba) about the ring's balanced operating point, and writes the response to
vco_pole_LEVEL. The post script (incleva/vco_pole.py) fits one pole to the phase lag between 4 and 13 MHz, the plan's
range of loop bandwidths, as tan(lag) = f/p. The path holds two poles of similar size (pma and vba), and only their
summed lag reaches the loop, so this single pole is the figure. It equals the pole of a one-pole response exactly.

vba is read in place of the aux tail current. Each tail is a saturated unit whose drain current follows its gate to
far above 1 GHz, so the two share every pole, and the extraction has no tail branch to hold an ammeter. The ring's
next stages (div2, the clock mux with the detector's four latches, the CML-to-CMOS converter) are left out. With
them on, at ss_cold on the committed cell, the responses agreed to within 1.4e-6 V/V and every figure to five digits
(scratch copy of the deck, not kept).

The printed figures are defined in the table below.

| Figure | Definition |
|---|---|
| pole_mhz | least fitted pole over the five levels, the row vco_control_pole |
| pole_level_v | vctrl of that pole |
| pole_LEVEL_mhz | fitted pole at one level (LEVEL as 0v600) |
| lag_LEVEL_deg | phase lag at 12 MHz at one level |
| corner_LEVEL_mhz | first frequency 3 dB below the gain at 1 MHz, at one level |
| cpu_seconds | the simulator's own user and system time |

Every figure here is from the extracted VCO (Magic's C-only extraction with the poly heads put back, `make pex`) with
every other block as its schematic, unless a section names the schematic. CPU is the simulator's own time. The
machine was shared with other workers' simulations at a load average of 3.3 to 5.1, and the same vco deck cost 167 s
at ss_cold in an earlier record and 594 s here on the same circuit.

## 1 Final runs

The committed cell (55731db, run at 0763d97, which only re-cuts the fault patches) was run one bench at a time with

    make pex
    signoff sim signoff/incleva.toml vco_pole --corner CORNER -j 1 --out build/sim/vpole_final_pole_CORNER
    signoff sim signoff/incleva.toml vco --corner CORNER -j 1 --out build/sim/vpole_final_vco_CORNER

for CORNER in tt, ss_hot, ss_cold and ff_cold. The control pole at each level is given below. The row's limit is
at least 150 MHz.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pole_0v600_mhz | 130.16 | 110.68 | 81.32 | 150.99 |
| pole_0v725_mhz | 213.55 | 172.56 | 169.27 | 260.72 |
| pole_0v850_mhz | 294.67 | 235.35 | 260.13 | 363.36 |
| pole_0v975_mhz | 369.14 | 294.90 | 337.71 | 455.78 |
| pole_1v100_mhz | 424.90 | 338.21 | 289.05 | 530.37 |
| pole_mhz (level) | 130.16 (0.6 V) | 110.68 (0.6 V) | 81.32 (0.6 V) | 150.99 (0.6 V) |
| lag_0v600_deg | 5.27 | 6.20 | 8.41 | 4.55 |
| lag_0v850_deg | 2.33 | 2.92 | 2.64 | 1.89 |
| corner_0v600_mhz | 226.6 | 189.7 | 136.8 | 272.7 |
| corner_0v850_mhz | 583.3 | 458.6 | 517.0 | 756.8 |
| cpu_seconds | 25.7 | 6.0 | 12.9 | 38.7 |

The row holds at ff_cold and misses at 0.6 V at the other three corners. From 0.725 V up every pole is above
150 MHz. At ss_cold the pole at 1.1 V falls below the one at 0.975 V, because XMvi keeps only 0.140 V of Vds there
(Vdsat 0.064 V, scratch circuit of section 4), against 0.186 V before the change.

The same bench on the cell and layout of 03979ef, before this change (`--out build/sim/vpole_before_CORNER`), gave
the figures below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pole_0v600_mhz | 55.72 | 45.98 | 32.44 | 66.49 |
| pole_0v725_mhz | 91.01 | 70.41 | 68.08 | 116.74 |
| pole_0v850_mhz | 124.76 | 94.36 | 103.82 | 163.85 |
| pole_0v975_mhz | 156.03 | 117.10 | 137.03 | 206.77 |
| pole_1v100_mhz | 183.87 | 137.81 | 158.31 | 244.71 |
| lag_0v600_deg | 12.21 | 14.71 | 20.52 | 10.26 |
| corner_0v600_mhz | 79.2 | 64.2 | 45.9 | 96.2 |
| corner_0v850_mhz | 172.5 | 127.7 | 140.8 | 233.5 |
| cpu_seconds | 17.0 | 9.1 | 9.8 | 36.1 |

## 2 vco bench and start-up

The vco rows of the committed cell are given below, with the figures of the cell before this change in brackets.
Those come from runs/vco.md section 8.4 (the extraction of 9ea0903, whose circuit 03979ef keeps). The run of 03979ef
at ss_cold here (`--out build/sim/vpole_vco_before_ss_cold`, 593.9 CPU s) gave the same figures to the last digit
printed there.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| cover_low_mhz | 356.57 (357.02) | 238.52 (239.04) | 277.00 (277.11) | 543.28 (543.28) | at most 560 |
| cover_high_mhz | 1053.0 (1057.2) | 725.58 (728.82) | 866.05 (866.89) | 1542.9 (1547.9) | at least 700 |
| pushing_pct, worst band | 1.166 (1.206) | 1.005 (1.076) | 1.334 (1.359) | 1.234 (1.187) | at most 2 |
| reach_steps, least (band 0) | 1.053 (1.070) | 1.091 (1.113) | 0.954 (0.959) | 1.034 (1.053) | at least 0.85 |
| kvco_ratio, worst band | 1.126 (1.128) | 1.118 (1.116) | 1.205 (1.209) | 1.140 (1.134) | at most 1.5 |
| step_pct, largest | 6.709 (6.695) | 6.802 (6.802) | 6.975 (6.969) | 6.574 (6.582) | at most 7 |
| kvco_625_mhz_per_v | 186.1 (189.6) | 182.1 (188.9) | 180.4 (181.0) | 179.6 (182.8) | |
| supply_ma, ring alone | 3.245 | 2.480 | 2.637 | 4.197 | |
| cpu_seconds | 481.9 | 494.5 | 663.8 | 737.6 | |

Bands 0, 8 and 15 at vctrl 0.6, 0.85 and 1.1 V are given below in MHz, with the change at 0.85 V against the
same band of runs/vco.md section 8.4.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 356.6 / 383.5 / 412.6, -0.26 % | 238.5 / 257.6 / 278.0, -0.38 % | 277.0 / 296.4 / 318.3, -0.08 % | 543.3 / 582.9 / 625.6, -0.14 % |
| 8 | 595.4 / 640.6 / 689.1, -0.25 % | 402.4 / 434.6 / 469.0, -0.38 % | 472.4 / 506.0 / 543.6, -0.08 % | 894.9 / 960.2 / 1030.6, -0.19 % |
| 15 | 916.6 / 983.5 / 1053.0, -0.27 % | 629.2 / 676.5 / 725.6, -0.30 % | 754.6 / 808.3 / 866.0, -0.09 % | 1345.3 / 1441.7 / 1542.9, -0.15 % |

Every band table is monotonic and smooth, each band moves by less than 0.4 %, and every row holds at every corner.
The ring alone draws 47 uA more at ss_cold (2.637 against 2.590 mA), because XMda now carries four times the
control current. vco_step keeps
0.025 % of margin at ss_cold, as before.

The start-up runs (`signoff sim signoff/incleva.toml vco_start --corner CORNER -j 1 --out
build/sim/vpole_final_start_CORNER`) are given below, with runs/vco.md section 8.5 in brackets.

| Figure | ss_hot | ss_cold | Limit |
|---|---|---|---|
| start_ns | 142.5 (143.2) | 30.6 (29.6) | at most 300 |
| start_early_ns | 28.4 (26.8) | 28.5 (27.2) | |
| amplitude_mv | 168.5 (168.4) | 192.1 (192.1) | |
| cpu_seconds | 390.2 | 307.6 | |

## 3 Kickback on vba

XCvba kept the ring's kickback through the tails' Cgd off the aux tail gates. A scratch deck (not kept) ran the vco
bench's bias, ring and loads at tt, band 8, for 40 ns from the same snapshot, at vctrl 0.6 and 1.1 V, on the
extraction before and after the change. Ripple is peak to peak on vba after 25 ns. The results are given below.

| vctrl | Frequency before (MHz) | Frequency after (MHz) | vba ripple before (mV) | vba ripple after (mV) | t1a swing (mV) |
|---|---|---|---|---|---|
| 0.6 V | 596.73 | 595.96 | 0.14 | 0.22 | 59 |
| 1.1 V | 692.34 | 689.65 | 0.12 | 0.13 | 55 |

The tails' drains swing by 55 to 59 mV at twice the ring frequency, but the four stages sit 45 degrees apart, so
their kickback at two and four times the ring frequency cancels on vba with or without the cap. No jitter bench was
run.

## 4 Attempts

Every attempt below was made in the worktree on top of 03979ef, with the control section as stated, and measured
with the draft of benches/vco_pole.sp, whose analysis and output files were those of 12f175e. Schematic runs used
`--schematic`; extracted runs followed `make pex` of the layout drawn for that control section.

| Attempt | Control section | Source | Pole at 0.6 V (tt, ss_hot, ss_cold, ff_cold) | Outcome |
|---|---|---|---|---|
| 1 | XCvba removed | schematic, build/sim/vpole_c1_CORNER | 81.2, 70.1, 50.5, 93.3 MHz | pma's own pole (about 100 MHz at ss_cold) left |
| 2 | XCvba removed, XMpa w 10 l 0.15, XMpb w 40 l 0.15 nf 4, XMda 16 units | extracted, build/sim/vpole_e1x_CORNER | 174.3, 137.1, 98.4, 223.5 MHz | vco bench at ss_cold: pushing 2.131 %/100 mV against 2, reach 0.918, kvco_ratio 1.084 (build/sim/vpole_vco_e1_ss_cold, 506.9 CPU s) |
| 3 | as 2 at l 0.2, committed | extracted, section 1 | 130.2, 110.7, 81.3, 151.0 MHz | every vco row holds, the pole misses at three corners |

At 0.15 um the PMOS mirror's drain induced barrier lowering makes XMpb's current follow its drain voltage, which
is vdd less vba. In the scratch circuit below the aux current rose 12.7 % per 100 mV of supply at vctrl 0.85 V,
against 4.0 % before the change and 3.5 % at 0.2 um. At 0.18 um it rose 5.2 % for a pole 5 % higher than at 0.2 um.

Other changes were tried on the way. The runs with the full bench are kept under build/sim. The others used a scratch
circuit of the control section with the 28 tail units on a fixed drain and an ideal 42 uA on vbt, at ss_cold, which
agreed with the full bench within 2 %. Its decks are not kept. The results are given below.

| Change | Source | Pole at 0.6 V, ss_cold | Effect |
|---|---|---|---|
| attempt 1 with XMpa and XMpb at half width, l 0.25 | schematic, build/sim/vpole_c2_CORNER | 60.9 MHz (tt 97.2) | |
| XMpa w 20 and XMpb w 40 at l 0.15 | schematic, build/sim/vpole_c3_CORNER | 79.8 MHz (tt 147.8) | |
| XMpa w 40 and XMpb w 80 at l 0.15 | schematic, build/sim/vpole_c4_CORNER | 68.4 MHz (tt 124.9) | |
| standing current of 17 uA into XMpa (nfet w 2 l 0.5 on vbt), no cap, first mirror | schematic, build/sim/vpole_s1 | 122.9 MHz | each aux tail at 0.6 V carries 42.7 uA instead of 12.1, which lifts every band's low end by about half its tuning span |
| attempt 3 with 4.6 uA more in each aux tail (nfet w 0.42 l 1 on vbt into pma) | scratch circuit | 105 MHz | about 1 % on every band; an extrapolated 20 uA a tail would be needed for 150 MHz |
| source-follower helpers on pma and vba (lvt followers, one and two vbt units of bias) | schematic, build/sim/vpole_fol1_sch_ssc | 190.9 MHz | the path peaks by 7.8 to 14 dB at 0.5 to 0.95 GHz |
| the helpers over 144 sizes of followers, their bias and added capacitance | scratch circuit | 153 MHz at 7.3 dB of peaking, 188 MHz at 13.4 dB | the least peaking found was 7.0 dB |

## 5 What was not run

The pole bench was not run at the crossed corners or with mismatch samples. A scratch Monte Carlo of the mirror
chain at ss_cold (30 samples, scratch circuit, not kept) gave a sigma of 14.0 % in the aux current at 0.6 V for the
committed cell, against 11.6 % before the change. vco_start was run at ss_hot and ss_cold only. The band-capacitor fault
of signoff/incleva.toml was not rerun; its patch was re-cut and applies cleanly. The layout fault was rerun by
`signoff run signoff/vco.toml --only faults` and is caught. runs/characterise and tests/cases were not regenerated.
