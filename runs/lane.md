# Lane bench records

Every figure below is from the schematic of every block (transistors with estimated wire loads, no layout) and
from ngspice through `signoff sim`. CPU figures are the bench's own (cpu_seconds_per_bit covers the lane deck over
the 188 simulated bits, cpu_seconds_total the whole bench). Other simulations shared the 8-core machine during
every run, at a load average between 3.5 and 6, and CPU time per Newton iteration moved with it by up to 30 %.

## 1 Four corners at commit b774ccd

Command: `signoff sim signoff/incleva.toml lane --corner C -j 2 --out build/lane/z_lane_C` at commit b774ccd
(the ss_hot run was `--out build/lane/f3_lane_ss_hot` with the same lane, cells and bench).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| bits_compared | 128 | 128 | 128 | 128 |
| eye_height_mv | 591.5 | 451.0 | 571.8 | 502.2 |
| eye_width_ui | 0.825 | 0.898 | 0.826 | 0.871 |
| energy_pj_per_bit | 20.87 | 15.25 | 16.08 | 28.61 |
| start_phase_error_ui | 0.075 | 0.147 | 0.094 | 0.045 |
| band | 7 | 13 | 11 | 1 |
| vctrl_v | 0.962 | 1.012 | 0.778 | 0.867 |
| preload_error_ppm | 20.8 | 19.5 | 25.2 | 50.4 |
| refine_runs | 2 | 2 | 3 | 2 |
| cpu_seconds_search | 75.5 | 72.8 | 66.6 | 124.4 |
| cpu_seconds_per_bit | 1.53 | 1.77 | 1.72 | 1.73 |
| cpu_seconds_total | 370 | 419 | 399 | 457 |
| lane deck: Newton iterations | 33,282 | 32,312 | 33,853 | 37,680 |
| lane deck: time points | 7,527 | 7,527 | 7,528 | 7,623 |

The rows lane_prbs_tt, lane_prbs, lane_bits, eye_height, eye_width and energy are met at every corner where
they apply. model_eye gives no value, as before (no model yet).

## 2 Before this work

Command: `signoff sim signoff/incleva.toml lane --corner tt -j 2 --out build/lane/lane_tt_base` at commit 806c4b1.
Output: bit_errors 0, bits_compared 128, eye_height_mv 593.75, eye_width_ui 0.835, energy_pj_per_bit 20.52,
start_phase_error_ui 0.062, band 7, vctrl_v 0.959, cpu_seconds_per_bit 4.51, cpu_seconds_total 1010. ngspice's
resource report of its lane deck: 855 s in all, 70 s of operating point (713 iterations, 193 .ic nodes), 20,667
time points, 75,236 Newton iterations, 7,980 circuit equations.

## 3 Runs on the way, failures included

All at commit-time states between 806c4b1 and b774ccd, same command form with the folder named.

| Folder | Corner | State | bit_errors | per bit | total | Note |
|---|---|---|---|---|---|---|
| lane_tt_a | tt | new bench code, old cells | 0 | 2.02 | 474 | 590.3 mVppd, 0.827 UI |
| lane_tt_b | tt | keeper-less flip-flops, pulse converter | 0 | 1.43 | 339 | 590.2 mVppd, 0.826 UI |
| lane_ff_cold | ff_cold | as lane_tt_b | 0 | 1.95 | 491 | operating point fell back to true gmin stepping, 44 s |
| varA_ff_cold | ff_cold | plus 1 Tohm shunt | 0 | 2.00 | 523 | operating point 21 s |
| varB_ff_cold | ff_cold | plus 25 ps step cap | 0 | 2.06 | 537 | 139 rejected points, more iterations than at 20 ps |
| lane_ff_cold_c | ff_cold | converter coupled at both stages | 0 | 2.61 | 633 | 46,216 iterations |
| lane_ff_cold_d | ff_cold | converter coupled at the first stage | 0 | 1.93 | 506 | 47,330 iterations |
| final_lane_tt | tt | converter coupled at the second stage | 0 | 1.77 | 416 | 32,569 iterations |
| final_lane_ff_cold | ff_cold | same | 0 | 2.05 | 497 | 37,231 iterations |
| final_lane_ss_cold | ss_cold | same | 0 | 1.68 | 407 | |
| final_lane_ss_hot | ss_hot | same | **16** | 1.66 | 385 | every error in the odd stream; see the design notes, 6.12 |

## 4 Inside the corners

`make interior` runs the lane at the typical process at 105 C and 1.71 V and at 85 C and 1.80 V, writing each
command's output with its exit status to runs/lane_tt_105c_1v71.txt and runs/lane_tt_85c_1v80.txt. The records
there were made with `make -o deps interior` on commit d98e79f (the repaired design, with the pump's FLL leg
change), on an otherwise idle machine. Their figures:

| Figure | tt, 105 C, 1.71 V | tt, 85 C, 1.80 V |
|---|---|---|
| bit_errors | 0 | 0 |
| bits_compared | 128 | 128 |
| eye_height_mv | 525.0 | 560.3 |
| eye_width_ui | 0.812 | 0.801 |
| energy_pj_per_bit | 17.71 | 20.13 |
| start_phase_error_ui | 0.101 | 0.106 |
| band, vctrl_v | 9, 0.872 | 9, 0.732 |
| cpu_seconds_per_bit | 0.53 | 0.73 |
| cpu_seconds_total | 117 | 170 |

Each command exits 1 only because model_eye has no value yet (no model). The same target on commit 7bdc058, before
the FLL leg change, gave the same figures within their last digit, at 1.73 and 1.62 CPU s a bit on a loaded
machine. A run on commit b774ccd, before the hold pair was widened, gave no errors either, but 282.7 and 450.0
mVppd and a phase error of 0.18 UI at the two points.

## 5 tt on the merged design

Command: `make -o deps lane CORNER=tt` on commit 7bdc058, which also drew doc/img/eye_tt.png. Output:
bit_errors 0 of 128, eye_height_mv 578.6, eye_width_ui 0.810, energy_pj_per_bit 20.66, start_phase_error_ui
0.105, band 8, cpu_seconds_per_bit 1.82 and cpu_seconds_total 437 at a load average near 4.5. The four corners of
the merged design are run by CI, and their figures are in runs/ci_run_2.md.

## 6 Codes from the model's training

The lane bench now characterises the blocks at the corner, trains the model from reset (`incleva_model lane`) and
takes the band and vctrl that the logic holds at lock. No VCO search runs in the lane any more. The ring starts from
one clock-path run at those codes, and the PRBS source is timed so that the data starts 0.2 UI from pdgain's zero,
early at tt and ss_cold and late at ss_hot and ff_cold. The model runs the same pattern from the same offset, and
its latch-input eye is measured by the same code over the same bits.

Command: `signoff sim signoff/incleva.toml lane --corner C -j 1 --out build/lane/C` at commit 6c9624b, one corner
at a time, at a load average near 2.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| bits_compared | 128 | 128 | 128 | 128 |
| eye_height_mv | 609.2 | 444.4 | 575.5 | 501.2 |
| eye_width_ui | 0.902 | 0.641 | 0.865 | 0.721 |
| energy_pj_per_bit | 20.67 | 15.15 | 16.10 | 28.45 |
| phase_error_end_ui | 0.075 | 0.075 | 0.015 | **0.130** |
| phase_error_start_ui (bits 8 to 23) | 0.142 | -0.241 | 0.102 | -0.185 |
| model_eye_error_pct | 9.5 | 16.9 | 1.1 | 13.2 |
| model_eye_width_ui | 0.817 | 0.749 | 0.855 | 0.816 |
| model_eye_height_mv | 542.4 | 558.6 | 579.0 | 482.8 |
| model_phase_error_end_ui | -0.008 | 0.024 | -0.001 | 0.017 |
| model_lock_us | 39.6 | 39.6 | 35.2 | 69.0 |
| band | 8 | 13 | 11 | 2 |
| vctrl_v | 0.724 | 0.974 | 0.801 | 0.693 |
| start_phase_offset_ui | +0.2 | -0.2 | +0.2 | -0.2 |
| preload_error_ppm | -2299 | -2965 | -84 | -2230 |
| cpu_seconds_characterise | 181 | 144 | 185 | 224 |
| cpu_seconds_model | 0.4 | 0.4 | 0.2 | 0.5 |
| cpu_seconds_snapshot | 9.5 | 10.1 | 8.5 | 12.5 |
| cpu_seconds_lane | 337 | 250 | 268 | 297 |
| cpu_seconds | 528 | 405 | 463 | 534 |
| lane deck: Newton iterations, time points | 36,149, 7,520 | 34,254, 7,499 | 35,135, 7,522 | 37,975, 7,569 |

Every row of the lane is met at tt, ss_hot and ss_cold, model_eye and lane_phase_end included. At ff_cold every row
is met but lane_phase_end, which misses at 0.130 UI against its 0.1 UI. The model took 69.0 us to lock there, above
the 50 us of the specification, which is the train bench's figure and is only recorded here.

The phase over the run, in 16-bit windows from the start of the pattern, shows the pull-in on both sides. The table
below gives it for the transistors and the model, from the same waveforms as the figures above.

| Bits | tt | tt model | ss_hot | ss_hot model | ss_cold | ss_cold model | ff_cold | ff_cold model |
|---|---|---|---|---|---|---|---|---|
| 0 to 15 | 0.165 | 0.196 | -0.244 | -0.185 | 0.135 | 0.181 | -0.199 | -0.187 |
| 32 to 47 | 0.058 | 0.062 | -0.127 | -0.092 | -0.017 | 0.013 | -0.082 | -0.101 |
| 64 to 79 | 0.046 | -0.004 | 0.127 | -0.008 | -0.031 | -0.028 | 0.068 | -0.031 |
| 96 to 111 | 0.055 | -0.009 | 0.115 | 0.014 | 0.000 | 0.002 | 0.109 | -0.005 |
| 144 to 159 | 0.075 | -0.008 | 0.075 | 0.024 | 0.015 | -0.001 | 0.130 | 0.017 |

At tt and ss_hot the transistor lane settles near 0.075 UI, at ff_cold near 0.13 UI, and the model near zero. The
cause is the ring's frequency at the model's codes. The snapshot run at the model's band and vctrl gives 623.56 MHz
at tt, 623.17 MHz at ss_hot and 623.61 MHz at ff_cold, 0.22 to 0.30 % below 625 MHz, and the loop must raise vctrl
to make that up. Its integral path (R C1 = 400 ns, 500 bits) is far slower than the run, so the proportional path
carries the difference as a standing phase error of about 0.07 UI, and more at ff_cold, where vctrl sits at 0.69 V
and the ring's gain is lower. At ss_cold, where the model's vctrl sits at 0.80 V, the snapshot is 84 ppm low and the
lane ends at 0.015 UI. The same offset also bends the transistors' phase away from the model's over the compared
bits, which widens the gap between the two eye widths at ss_hot.

Runs of the clock-path deck at fixed band and vctrl from a steady ring (24 ns, frequency over 4 to 12, 8 to 16 and
16 to 24 ns, which agree within 0.01 %) set beside the model's parameter file of the same run show where the
difference comes from. The characterisation's points near 625 MHz read fast against a steady ring, by more at
lower vctrl.

| Corner, band | vctrl | Characterised | Steady ring | Difference |
|---|---|---|---|---|
| tt, 8 | 0.65 V | 617.91 MHz | 615.97 MHz | +3150 ppm |
| tt, 8 | 0.75 V | 627.51 MHz | 626.77 MHz | +1180 ppm |
| ss_hot, 13 | 0.95 V | 622.94 MHz | 620.51 MHz | +3900 ppm |

At tt the model's straight line between the 0.65 and 0.75 V points adds about +530 ppm at 0.724 V, since the curve
is convex there. The steady-ring runs were also made with the lane's 1 Tohm shunts and gave the same frequency
within 10 ppm.

The bench cost 405 to 528 CPU s a corner against the 420 s of architecture section 4. The lane deck made as many
Newton iterations as the tt run with vwin in runs/vwin.md (35,027), which took 1.30 CPU s a bit against 1.79 here,
so the excess at tt is the machine's load and not the deck.

## 7 Codes from the merged characterisation

Main's characterisation, which starts the VCO curves at 0.7 V and carries only the ring's stage outputs into the
later runs, was merged at commit 72e7db5. The lane code did not change. Command as in section 6, with the folders
named below.

| Figure | tt (build/lane/tt_merged) | ss_hot (build/lane/ss_hot_merged) | ff_cold (build/lane/ff_cold_merged) |
|---|---|---|---|
| bit_errors, bits_compared | 0 of 128 | 0 of 128 | 0 of 128 |
| eye_height_mv | 607.4 | 432.5 | 502.3 |
| eye_width_ui | 0.896 | 0.634 | 0.718 |
| energy_pj_per_bit | 20.67 | 15.16 | 28.45 |
| phase_error_end_ui | 0.062 | 0.068 | 0.078 |
| phase_error_start_ui | 0.128 | -0.248 | -0.220 |
| model_eye_error_pct | 6.7 | 17.8 | 9.5 |
| model_eye_width_ui | 0.836 | 0.747 | 0.786 |
| model_phase_error_end_ui | -0.010 | 0.024 | 0.024 |
| model_lock_us | 39.6 | 39.6 | 72.7 |
| band, vctrl_v | 8, 0.727 | 13, 0.976 | 2, 0.707 |
| preload_error_ppm | -1646 | -2607 | -444 |
| cpu_seconds (characterise, model, snapshot, lane) | 476 (187, 0.3, 9.5, 279) | 509 (198, 0.4, 10.0, 301) | 582 (236, 0.4, 15.0, 330) |
| lane deck: Newton iterations, time points | 35,590, 7,520 | 32,999, 7,498 | 37,916, 7,555 |

Every lane row is met at the three corners. At ff_cold the preload error fell from -2230 to -444 ppm and the end
phase from 0.130 to 0.078 UI, so lane_phase_end is now met there. The transistor phase still overshoots the model's
on the way in (0.008 against -0.067 UI over bits 64 to 79, 0.078 against 0.024 at the end), which the preload error
alone does not explain. At tt the characterised 0.75 V point on band 8 (627.64 MHz) still reads 1400 ppm above the
steady ring's 626.77 MHz, and the preload error is -1646 ppm. At ss_hot it is -2607 ppm, and model_eye stands at
17.8 % of its 20 %, because the transistors' phase swings through the compared bits while the model's settles.
ss_cold was not run again on the merged characterisation. doc/img/eye_tt.png is drawn from the tt run of this
section.

## 8 Wire loads, capture slack and the front end on the clock mux

The lane top now carries a wire load on each of its five converter outputs (6, 6, 15, 10 and 20 fF). The bench
measures the capture flop's setup and hold at its corner in a sweep of its own, writes the data and local clock of
both demultiplexers' capture flops, and prints their least slack. The characterisation clocks the detector on the
CTLE through the clock mux. Other blocks are those of commit e82f244, so these figures are for this change on that
day's VCO, loop filter and characterisation.

Command: `signoff sim signoff/incleva.toml lane --corner C -j 1 --out build/sim/lane_C` at commit 9a165d6, one
ngspice process at a time while other engineers' simulations shared the machine. Every figure is from the schematic
of every block, and the model's figures are from the bit-level model on the same run's parameters.

| Figure | tt | ss_hot |
|---|---|---|
| bit_errors, bits_compared | 0 of 128 | 0 of 128 |
| eye_height_mv | 607.4 | 431.8 |
| eye_width_ui | 0.896 | 0.634 |
| energy_pj_per_bit | 20.75 | 15.23 |
| phase_error_end_ui | 0.062 | 0.068 |
| phase_error_start_ui | 0.127 | -0.249 |
| capture_slack_ps (review_capture_slack, at least 25) | 248.8 | 85.7 |
| capture_setup_slack_ps | 248.8 | 85.7 |
| capture_hold_slack_ps | 1089.6 | 1048.3 |
| capture_setup_ps, capture_hold_ps (the flop's own) | 217.0, -14.0 | 293.8, 6.6 |
| model_eye_error_pct | 4.3 | 17.7 |
| model_eye_width_ui, model_eye_height_mv | 0.858, 525.5 | 0.747, 555.6 |
| model_phase_error_end_ui | -0.009 | 0.023 |
| model_lock_us | 39.6 | 39.6 |
| band, vctrl_v | 8, 0.727 | 13, 0.976 |
| preload_error_ppm | -1646 | -2608 |
| noise_in_nv_rthz | 6.30 | 6.51 |
| pulse peak, limit (model.params) | 472.9 mV, 389.8 mV | 535.9 mV, 365.7 mV |
| cpu_seconds (characterise, model, snapshot, capture, lane) | 394 (131, 18.3, 5.6, 27.4, 212) | 383 (132, 0.4, 6.8, 30.9, 213) |
| cpu_seconds_per_bit | 1.13 | 1.14 |

Every lane row is met at both corners, review_capture_slack included. The margin is set by setup at both corners:
the last change of the data at D comes 466 ps (tt) and 379 ps (ss_hot) before the capture edge, against 1076 and
1055 ps from the edge to the next change, so the capture edge sits early in each 1.6 ns bit at D. At tt
cpu_seconds_model (18.3 s against 0.4 s at ss_hot) includes make model, which rebuilt the model's test program during
that run. ss_cold and ff_cold were not run on the lane.

The capture deck was also run alone at ss_cold and ff_cold, and at ss_hot as a check, through a short script that
writes the bench's capture deck (incleva.decks.capture_deck) under signoff's corner header from the clocking runs of
section 4 of the Clocking bench records, with the cells of commit e82f244, and reads it with
incleva.lane_analysis.flop_timing.

| Corner | Setup | Hold | CPU |
|---|---|---|---|
| ss_hot | 293.8 ps | 6.6 ps | 40.3 s |
| ss_cold | 271.2 ps | 11.9 ps | 31.3 s |
| ff_cold | 157.6 ps | -12.3 ps | 26.0 s |

The same script ran the characterisation's single-bit and data-delay runs at tt on the front end of commit e82f244
(ideal held and running clock sources on the detector) and of commit 180fc98 (through the clock mux). The front end's
single-bit runs cost 5.4 and 8.7 CPU s.

| Figure at tt | Ideal clock | Through clk_mux |
|---|---|---|
| pulse peak | 466.3 mV | 472.9 mV |
| crosstalk peak | 23.1 mV | 23.2 mV |
| limit | 403.3 mV | 389.8 mV |
| data delay modulo one UI | 599.9 ps | 598.9 ps |

A first version ran the single-bit runs on the running mux clock and took off a run with no data. Its aggressor
response ended at 0.95 mV against a 23 mV peak and failed the decay check, so those runs now hold the source (design
notes, section 12.2).

The first reading of the tt sweep took one settled delay for rising and falling outputs together (84 and 51 ps) and
stopped with "the farthest sweep point already exceeds the clock-to-output limit". The two directions are now judged
apart and the larger setup and hold kept.

## 9 ss_hot on the repaired circuits

One lane run at ss_hot on main after the VCO's linear control stage, the re-sized filter with its
standard-threshold park path, the characterisation of every band and the logic repairs were merged (commit
5f079ca): `signoff sim signoff/incleva.toml lane --corner ss_hot -j 1 --out build/sim/lane_ss_hot`. Figures are
from the schematic; model_eye and the codes come from the model in the same run.

| Figure | Value |
|---|---|
| bit errors, bits compared | 0 in 128 |
| band, vctrl from the model | 14, 0.819 V |
| preload error of the ring's snapshot | -15.6 ppm |
| eye height, eye width | 452.9 mVppd, 0.646 UI |
| energy | 15.06 pJ/bit (the row is judged at tt) |
| model_eye | 17.7 % |
| phase error at the start, at the end | -0.228 UI, 0.073 UI (the model ends at 0.010 UI) |
| capture slack (setup side), hold slack | 77.0 ps, 1062.8 ps |
| CPU | 588 s (characterisation 324 s, transistor lane 225 s, 1.21 s a bit, capture sweep 31 s) |

The ring now starts within 16 ppm of the model's point, where it started 1200 to 3900 ppm slow before, but the
lane still ends 0.073 UI from the detector's zero (design notes 12.3).

## 10 ss_hot on the re-centred ring, the bandgap vpark and the single-mirror pump

Command: `signoff sim signoff/incleva.toml lane --corner ss_hot -j 1 --out build/sim/final_lane_ss_hot` at commit
b2a394e. The lane characterises and trains in the same run, and every figure below comes from the transistor lane
with the extracted VCO, except model_eye, which compares it with the model.

| Figure | ss_hot |
|---|---|
| bit errors, bits compared | 0, 128 |
| eye height, eye width | 465.5 mVppd, 0.682 UI |
| phase at the start and end | -0.219 UI, 0.085 UI |
| model_eye | 10.80 % |
| capture slack (review_capture_slack) | 215.8 ps |
| energy | 15.44 pJ/bit |
| CPU | 1456.6 s, on a machine running seven other simulations |

Every row of the bench is met. model_eye falls from 19.94 % to 10.80 %.

## 11 ff_cold with the park reference held while the operating point is solved

Command: `make characterised CHARACTERISED=ff_cold:`, then `signoff sim signoff/incleva.toml lane --corner ff_cold -j 1
--out build/sim/lane_ff_cold`, on the working tree of commit 0278051 with the lane bench's hold on the bandgap's
mirror gate (design notes 11.16). The bench read build/characterised/ff_cold.params, made in the same build. The
lane's operating point solved by dynamic gmin stepping, with pgr held at 0.4548 V, the bias cell's own solution.

| Figure | ff_cold |
|---|---|
| band, vctrl | 1, 0.8646 V |
| preload error of the steady ring | -42 ppm |
| bit errors, bits compared | 0, 128 |
| eye height, eye width | 502.3 mVppd, 0.790 UI |
| phase at the start and end | -0.193 UI, 0.063 UI |
| model_eye | 9.40 % |
| capture slack (review_capture_slack) | 406.1 ps |
| energy | 29.33 pJ/bit |
| CPU | 341.9 s (transistor lane 288.1 s, 1.54 s a bit) |

Every row of the bench is met.
