# VCO bench on the bias cell and the lane's loads

Every figure here is from the schematic (transistors with estimated wire loads, no layout), one run per corner with

    signoff sim signoff/incleva.toml vco --corner CORNER -j 2 --out build/bias/vco_CORNER

The bench (benches/vco.sp) runs the bias cell, the ring, div2 (disabled, as at full rate), the clock mux (input a,
with the four detector latch clock pairs on its output) and the CML-to-CMOS converter on vcop/vcon, all on one
supply. The quadrature outputs carry no load, as in the lane. Each supply value is a transient of its own from its
own operating point. The corner's supply runs every band at vctrl 0.6, 0.85 and 1.1 V, and the other end of the
100 mV step runs every band at 0.85 V. The step lies inside 1.71 to 1.89 V: 1.75 to 1.85 V at tt, 1.71 to 1.81 V at
the slow corners and 1.79 to 1.89 V at ff_cold. Pushing is the frequency change over the step divided by the
frequency at the corner's supply. CPU is the simulator's own user and system time, printed by the bench.

## 1 Final runs

The table below gives the cell as committed (band segments 4 % larger than the first cut).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| cover_low_mhz | 365.69 | 245.91 | 290.37 | 550.66 | at most 560 |
| cover_high_mhz | 1032.7 | 710.99 | 856.34 | 1501.8 | at least 700 |
| pushing_pct, worst band (%/100 mV) | 1.322 (band 15) | 1.199 (band 15) | 1.462 (band 15) | 1.323 (band 14) | at most 2 |
| kvco_mhz_per_v on the band holding 625 MHz | 114.88 (band 8) | 113.50 (band 14) | 104.39 (band 11) | 98.60 (band 1) | plan: 60 to 120 |
| min_overlap_steps | 1.361 | 1.370 | 1.181 | 1.236 | plan: 1.3 |
| supply_ma, ring alone, band 8 at 0.85 V | 3.255 | 2.469 | 2.682 | 4.216 | |
| cpu_seconds | 157.2 | 90.6 | 129.2 | 196.2 | plan: about 180 |

Each band's frequency at the ends of the tuning window is shown below (MHz, at the corner's supply). The run folder's
vco_table.txt also holds 0.85 V, Kvco and the step's two ends.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 365.7 to 400.2 | 245.9 to 270.3 | 290.4 to 315.7 | 550.7 to 596.9 |
| 1 | 390.0 to 426.9 | 262.4 to 288.5 | 310.1 to 337.1 | 586.8 to 636.1 |
| 2 | 415.9 to 455.3 | 280.0 to 307.9 | 331.1 to 360.1 | 625.2 to 677.8 |
| 3 | 443.6 to 485.6 | 298.9 to 328.7 | 353.7 to 384.7 | 666.2 to 722.3 |
| 4 | 473.1 to 517.9 | 319.0 to 350.8 | 378.0 to 411.1 | 709.9 to 769.8 |
| 5 | 504.6 to 552.3 | 340.6 to 374.6 | 404.0 to 439.4 | 756.4 to 820.1 |
| 6 | 538.1 to 588.9 | 363.6 to 399.9 | 431.8 to 469.7 | 805.6 to 873.4 |
| 7 | 573.9 to 627.9 | 388.3 to 426.9 | 461.8 to 502.2 | 857.8 to 929.8 |
| 8 | 611.9 to 669.3 | 414.5 to 455.5 | 493.8 to 536.9 | 912.9 to 989.1 |
| 9 | 652.3 to 713.2 | 442.4 to 486.0 | 528.2 to 574.2 | 971.0 to 1051.5 |
| 10 | 695.4 to 759.9 | 472.2 to 518.4 | 565.0 to 614.1 | 1032.8 to 1118.2 |
| 11 | 741.0 to 809.0 | 504.2 to 552.9 | 604.4 to 656.6 | 1097.6 to 1189.0 |
| 12 | 788.9 to 860.8 | 537.4 to 588.9 | 646.6 to 701.9 | 1166.4 to 1261.2 |
| 13 | 840.0 to 915.5 | 573.0 to 627.5 | 691.6 to 750.4 | 1238.3 to 1340.0 |
| 14 | 893.5 to 972.8 | 611.1 to 667.8 | 739.9 to 801.9 | 1315.7 to 1417.9 |
| 15 | 949.8 to 1032.7 | 650.8 to 711.0 | 791.0 to 856.3 | 1393.0 to 1501.8 |

Pushing per band at vctrl 0.85 V (%/100 mV, positive when the frequency rises with the supply) is given below.

| Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.895 | 0.649 | 1.094 | 0.967 |
| 1 | 0.905 | 0.665 | 1.101 | 0.973 |
| 2 | 0.916 | 0.673 | 1.107 | 0.990 |
| 3 | 0.927 | 0.694 | 1.121 | 0.991 |
| 4 | 0.945 | 0.708 | 1.128 | 0.997 |
| 5 | 0.961 | 0.723 | 1.133 | 1.023 |
| 6 | 0.981 | 0.749 | 1.163 | 1.022 |
| 7 | 0.999 | 0.769 | 1.174 | 1.054 |
| 8 | 1.024 | 0.817 | 1.202 | 1.074 |
| 9 | 1.051 | 0.889 | 1.232 | 1.075 |
| 10 | 1.092 | 0.935 | 1.260 | 1.116 |
| 11 | 1.149 | 0.923 | 1.276 | 1.150 |
| 12 | 1.179 | 0.999 | 1.329 | 1.185 |
| 13 | 1.262 | 1.050 | 1.365 | 1.161 |
| 14 | 1.280 | 1.131 | 1.387 | 1.323 |
| 15 | 1.322 | 1.198 | 1.462 | 1.307 |

## 2 Runs on the way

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

The first-cut cell misses vco_cover_low at ff_cold on the real bias (564.8 MHz). The serpentine sweep's pushing
figures are not valid, because the two ends of the step were measured after band steps in opposite directions (see
the design notes, VCO section). CPU times of runs made two at a time on a shared machine vary by about 20 %.
