# Whole sign-off run, 2026-12-20

Command: `signoff run signoff/incleva.toml` in the working tree, 8 cores, on the schematic of every block. The spec
check took 1632 s and the fault check 117 s. Verdict: SIGNOFF FAIL, because the lane at ss_cold gave no figures
and cp_mismatch_mc was not yet in signoff/pending.

| Row | Result |
|---|---|
| channel_loss | 6.153 dB at tt |
| channel_xtalk | -29.04 dB at tt |
| channel_pulse | 0.1067 % at tt |
| cp_mismatch | 1.788 % worst at ff_cold; 0.372 % at tt |
| cp_mismatch_mc | 12.86 % worst of 30 samples at tt (sample 3), 10 of 30 over 5 % |
| vco_cover_low | 544.44 MHz worst at ff_cold |
| vco_cover_high | 733.23 MHz worst at ss_hot |
| vco_pushing | 1.133 %/100 mV worst at ss_cold |
| lane_prbs_tt | 0 at tt |
| lane_prbs, lane_bits, eye_height, eye_width | no value at ss_cold: the preload search stopped at 625.23 MHz, 375 ppm off after four fixed-slope steps |
| energy | 20.52 pJ/bit at tt |
| pd_gain | 44.98 to 64.46 uA/UI |
| pd_zero_phase | 0.0089 to 0.0387 UI |
| demux_order | 1 at tt |
| fault cp_cascode_slip | caught by cp_mismatch |

Lane bench output per corner (transistors, schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bit_errors | 0 | 0 | 0 |
| bits_compared | 128 | 128 | 128 |
| eye_height_mv | 593.7 | 466.8 | 502.3 |
| eye_width_ui | 0.835 | 0.897 | 0.878 |
| energy_pj_per_bit | 20.52 | 14.86 | 27.92 |
| start_phase_error_ui | 0.062 | 0.119 | 0.039 |
| band | 7 | 13 | 1 |
| vctrl_v | 0.959 | 1.010 | 0.864 |
| preload_error_ppm | -48.8 | 45.3 | -93.4 |
| cpu_seconds_per_bit | 4.77 | 4.62 | 4.95 |
| cpu_seconds_total | 1121 | 1100 | 1183 |

The preload search now takes secant steps from the second try on. The lane at ss_cold was then run alone with
`signoff sim signoff/incleva.toml lane --corner ss_cold`:

    lane ss_cold: bit_errors=0, bits_compared=128, eye_height_mv=580.05, eye_width_ui=0.83536,
    energy_pj_per_bit=15.844, start_phase_error_ui=0.073124, band=11, vctrl_v=0.77409,
    preload_error_ppm=-79.527, noise_in_nv_rthz=4.8578, cpu_seconds_per_bit=4.4845, cpu_seconds_total=1088.6

The lane costs 4.5 to 4.9 CPU seconds per simulated bit (190 bits) at the four corners, against the plan's one,
and 18 to 20 CPU minutes a corner in all.
