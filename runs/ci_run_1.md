# Clean-clone CI run, 2026-12-20

Command: `HOME=<empty folder> CI=true bash .ci/run` in a fresh clone of main at commit f0e2cc7, 8 cores. It took
30.3 minutes of wall time and 180 CPU minutes. 77 unit tests passed. Verdict: SIGNOFF OPEN (every miss stands in
signoff/pending), exit 0. The fault check caught the planted pump fault in 89 s.

Lane bench output per corner (transistors, schematic of every block):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| bits_compared | 128 | 128 | 128 | 128 |
| eye_height_mv | 593.7 | 466.8 | 580.0 | 502.3 |
| eye_width_ui | 0.835 | 0.897 | 0.835 | 0.878 |
| energy_pj_per_bit | 20.52 | 14.86 | 15.84 | 27.92 |
| start_phase_error_ui | 0.062 | 0.119 | 0.073 | 0.039 |
| cpu_seconds_per_bit | 4.59 | 4.44 | 4.45 | 4.70 |

Other rows: channel_loss 6.153 dB, channel_xtalk -29.04 dB, channel_pulse 0.1067 %, cp_mismatch 1.788 % worst
(ff_cold), cp_mismatch_mc 12.86 % worst of 30 (pending), vco_cover_low 544.44 MHz (ff_cold), vco_cover_high
733.23 MHz (ss_hot), vco_pushing 1.133 %/100 mV (ss_cold), pd_gain 44.98 to 64.46 uA/UI, pd_zero_phase 0.0089 to
0.0387 UI, demux_order 1 (tt), energy 20.52 pJ/bit (tt).
