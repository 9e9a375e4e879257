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

The table below gives the cell as committed: band segments 7.7 % larger and fixed node capacitors 3.2 % smaller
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
| final bench, segments 4 % larger | tt | cover 365.7 to 1032.7 MHz, pushing 1.322 %/100 mV (band 15), Kvco 114.9 MHz/V (band 8) | 157 |
| final bench, segments 4 % larger | ss_hot | cover 245.9 to 711.0 MHz, pushing 1.199 %/100 mV (band 15), Kvco 113.5 MHz/V (band 14) | 91 |
| final bench, segments 4 % larger | ss_cold | cover 290.4 to 856.3 MHz, pushing 1.462 %/100 mV (band 15), Kvco 104.4 MHz/V (band 11) | 129 |
| final bench, segments 4 % larger | ff_cold | cover 550.7 to 1501.8 MHz, pushing 1.323 %/100 mV (band 14), Kvco 98.6 MHz/V (band 1) | 196 |

The first-cut cell misses vco_cover_low at ff_cold on the real bias (564.8 MHz). Segments 4 % larger meet both
coverage rows with less than 2 % of margin, and the committed cell widens that to about 3 %. The serpentine sweep's
pushing figures are not valid, because the two ends of the step were measured after band steps in opposite
directions (see the design notes, VCO section). CPU times of runs made two at a time on a shared machine vary by up to 40 %.
