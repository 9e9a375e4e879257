# Clocking bench records

The clocking bench (benches/clocking.sp) drives div2, the clock mux, the CML-to-CMOS converter, fbdiv and wdiv
from a 625 MHz CML clock behind 500 ohm with 60 ps edges, each block loaded with its next stage. It has no row
in the configuration; its figures are the blocks' own targets. Every figure is from the schematic in ngspice.

## 1 Final runs

Command: `signoff sim signoff/incleva.toml clocking --corner C -j 2 --out build/lane/z_clocking_C` at commit
b774ccd. CPU is the user and system time of the command.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| duty_pct (VCO clock converter) | 50.16 | 46.50 | 45.89 | 51.54 | 45 to 55 |
| duty_pd_pct (detector clock through the mux) | 50.49 | 48.14 | 47.30 | 50.98 | 45 to 55 |
| cml2cmos_delay_ps | 253 | 347 | 397 | 212 | |
| idd_cml2cmos_ua | 458 | 363 | 346 | 616 | |
| cin_cml2cmos_ff | 7.12 | 6.87 | 7.33 | 7.26 | |
| div2_ok (312.5 MHz through the mux) | 1 | 1 | 1 | 1 | 1 |
| swing_div2_mvppd | 487 | 363 | 348 | 564 | |
| idd_div2_ua | 310 | 219 | 213 | 422 | |
| swing_mux_mvppd | 673 | 594 | 614 | 743 | |
| delay_mismatch_ps (mux a and b paths) | 0.88 | 1.36 | 1.03 | 0.59 | |
| fbdiv_ok (156.25 MHz) | 1 | 1 | 1 | 1 | 1 |
| idd_fbdiv_ua | 39.2 | 37.5 | 35.3 | 41.1 | |
| wdiv_ok, ld_width_ns | 1, 1.631 | 1, 1.645 | 1, 1.637 | 1, 1.626 | 1, 1.6 +-0.2 |
| failed_measures | 0 | 0 | 0 | 0 | 0 |
| CPU, minutes | 2.9 | 3.6 | 3.6 | 3.8 | |

## 2 Before this work

The same bench on the cells of commit 806c4b1, run from an unpacked copy of that commit
(`signoff sim signoff/incleva.toml clocking --corner C -j 2 --out build/lane/clocking_C_old`):

| Figure | tt | ss_hot |
|---|---|---|
| duty_pct | 53.93 | **55.68** |
| duty_pd_pct | 53.94 | **55.72** |
| cml2cmos_delay_ps | 381 | 595 |
| idd_cml2cmos_ua | 506 | 403 |
| div2_ok | 1 | **0** (57.6 mVppd, no division) |
| CPU, minutes | 4.3 | 5.2 |

Both failures at ss_hot predate this work; the design notes (6.8 and 6.9) give their causes and fixes.

## 3 Runs on the way

| Folder | Corner | State | Result |
|---|---|---|---|
| clocking_tt_a | tt | pulse converter with one long delay inverter | duty 53.91 and 53.92 %, delay 394 ps, 3.5 CPU min |
| clocking_ss_cold_a | ss_cold | same | duty 54.25 and 54.37 %, div2_ok 1 |
| clocking_ss_hot | ss_hot | converter coupled at the first stage | duty 49.51 and 49.75 %, div2_ok 0 (div2 not yet changed) |
| clocking_ff_cold | ff_cold | same, div2 not yet changed | duty 51.56 and 51.34 %, div2_ok 1 |

## 4 Real mux loads and converter wire loads

The bench's stand-in for the detector latches was four lvt W=4 pairs on ideal 0.8 mA tails, which is neither the
latch's clock input (nfet_01v8 W=48 clock pairs behind an 18 kohm and 390 fF level shift) nor biased from the bias
cell. Each of the three muxes now drives the detector itself, on vbn from the bias cell, and both clock converters
of the lane with their wire loads (15 fF and 10 fF) and the demultiplexers' clock buffers. The VCO clock converter
carries the lane's 20 fF to fbdiv, and the AC copy of the converter carries 15 fF.

Command: `signoff sim signoff/incleva.toml clocking --corner C -j 1 --out build/sim/clocking_C`, with
benches/clocking.sp as in commit 21b3ac9 and the cells of commit e82f244. CPU is the user time of the command, one
ngspice process at a time while other engineers' simulations shared the machine.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| duty_pct (VCO clock converter) | 50.38 | 46.69 | 46.29 | 51.78 | 45 to 55 |
| duty_pd_pct (detector clock through the mux) | 50.41 | 46.20 | 46.38 | 51.46 | 45 to 55 |
| cml2cmos_delay_ps | 244 | 336 | 387 | 204 | |
| idd_cml2cmos_ua | 449 | 355 | 339 | 605 | |
| cin_cml2cmos_ff | 7.12 | 6.87 | 7.33 | 7.26 | |
| div2_ok (312.5 MHz through the mux) | 1 | 1 | 1 | 1 | 1 |
| swing_div2_mvppd | 470 | 350 | 330 | 550 | |
| idd_div2_ua | 310 | 219 | 213 | 422 | |
| swing_mux_mvppd | 662 | 582 | 605 | 732 | |
| delay_a_ps (mux, both edges) | 82.3 | 104.2 | 89.4 | 64.0 | |
| delay_mismatch_ps (mux a and b paths) | 0.98 | 1.64 | 1.34 | 0.61 | |
| idd_clk_mux_ua | 1170 | 854 | 902 | 1573 | |
| fbdiv_ok (156.25 MHz) | 1 | 1 | 1 | 1 | 1 |
| idd_fbdiv_ua | 39.5 | 37.6 | 35.4 | 41.3 | |
| wdiv_ok, ld_width_ns | 1, 1.632 | 1, 1.647 | 1, 1.638 | 1, 1.626 | 1, 1.6 +-0.2 |
| failed_measures | 0 | 0 | 0 | 0 | 0 |
| CPU, s | 179 | 189 | 232 | 313 | |

Every target is met at the four corners. Against section 1 (commit b774ccd, lighter stand-in, no converter wire
loads) the mux's swing fell by 11 to 12 mVppd, and the detector clock's duty cycle moved towards 45 % by 1.9 % at
ss_hot (48.14 to 46.20 %) and by 0.9 % at ss_cold. The cells also changed between the two records (the latch's hold
pair, the mux), so the difference is not the loads' alone.

## 5 After the demultiplexer's data delay changed

The bench holds no demultiplexer, so the change to its data delay (design notes, section 6.16) cannot move these
figures. It was run again at every corner as a check. Command: `signoff sim signoff/incleva.toml clocking --corner C
-j 1 --out build/sim/capture_clocking_C` at commit b2dead7. Every figure equals that of section 4 to the digits
printed there, and every target is met. The table below gives the main figures and the CPU, which is the user time
of the command while the machine's load average was near 2.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| duty_pct, duty_pd_pct | 50.38, 50.41 | 46.69, 46.20 | 46.29, 46.38 | 51.78, 51.46 |
| cml2cmos_delay_ps | 244 | 336 | 387 | 204 |
| div2_ok, fbdiv_ok, wdiv_ok | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| ld_width_ns | 1.632 | 1.647 | 1.638 | 1.626 |
| failed_measures | 0 | 0 | 0 | 0 |
| CPU, s | 538 | 359 | 367 | 431 |

## 6 div2 with its clock limiter

The clocking bench drives div2 from an ideal square, which hid that div2 could not divide the running ring's
0.3 Vppd near-sine when hot (design notes 6.17). With the limiter div2 of commit aa67b4a the bench gives div2_ok 1
at the four locked corners, 761 to 975 mVppd out of div2 and 419 to 773 uA of div2 supply current (schematic,
Half-speed clock records, section 3). div2 on the running ring is judged by the half_clock bench and recorded in
runs/half_clock.md.
