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
