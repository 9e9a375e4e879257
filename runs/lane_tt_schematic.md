# Lane at tt, schematic, first pass

Run: `signoff sim signoff/incleva.toml lane --corner tt`, on the schematic of every block, with the clock mux at
1 mA into 400 ohm and an intermediate cut of the charge pump (switch drive under redesign). Command output:

    lane tt: bit_errors=0, bits_compared=128, eye_height_mv=593.92, eye_width_ui=0.82393,
    energy_pj_per_bit=20.574, start_phase_error_ui=0.064803, band=7, vctrl_v=0.95929,
    preload_error_ppm=-48.779, noise_in_nv_rthz=6.2963, cpu_seconds_per_bit=4.9047, cpu_seconds_total=1100.9

The eye plot doc/img/eye_tt.png was drawn from this run by tools/plot_eye.py.

# Earlier failed runs at tt

| Run | Result | Cause |
|---|---|---|
| 1 | no band chosen | the band search assumed frequency falls with the code; it rises |
| 2 | no figures: the words matched no alignment | the driver held the first bit before the start, so the board's AC-coupling capacitors charged to it and the data sat offset by most of a swing for microseconds |
| 3 | 32 errors in 128 bits; both demultiplexers carried the same bits | the detector latches followed their inputs in both clock phases, because the clock mux gave only about 380 mVppd |
