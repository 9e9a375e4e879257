# Bias bench

Every figure here is from the schematic of the bias cell, unchanged by this work, one run per corner with

    signoff sim signoff/incleva.toml bias --corner CORNER -j 2 --out build/bias/bias_CORNER

The bench has no rows of its own. It now also prints vbn and vbp. The deck prints no CPU time, so CPU is the user
and system time of the whole command, taken with the shell's time.

The table below gives the enabled cell on a steady supply, the disabled cell, and the start-up and enable transients.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| iunit_ua (vbn unit) | 49.979 | 37.705 | 42.202 | 65.005 |
| iunitp_ua (vbp unit) | 50.038 | 38.060 | 41.138 | 64.724 |
| vbn_v | 0.84115 | 0.80966 | 0.86235 | 0.86657 |
| vbp_v | 0.53398 | 0.57316 | 0.36601 | 0.51984 |
| vcm_v | 1.1999 | 1.1399 | 1.1399 | 1.2599 |
| vpark_v | 0.84791 | 0.80831 | 0.79721 | 0.88918 |
| swing_mv (265 ohm on 16 units) | 200.52 | 196.84 | 192.80 | 200.80 |
| idd_ua | 411.51 | 313.78 | 340.08 | 531.58 |
| idd_off_ua | 6.0087 | 4.8988 | 5.2773 | 7.4452 |
| startup_ok | 1 | 1 | 1 | 1 |
| park_settle_us | 0.253 | 0.320 | 0.245 | 0.197 |
| wake_us | 0.182 | 0.211 | 0.162 | 0.152 |
| CPU s (command) | 5.2 | 6.3 | 4.4 | 5.8 |

IUNIT is vref (vdd/9) over a poly resistor, so it follows the supply and the poly corner: 37.7 to 65.0 uA, while the
CML swing stays within 192.8 to 200.8 mV (4 %). This spread is what moved the ring's coverage on the new VCO bench
(runs/vco.md and the design notes, VCO section).
