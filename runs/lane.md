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
