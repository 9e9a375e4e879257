# Model characterisation records

The characterise bench (incleva/characterise.py) measures the blocks at one corner through the corner's own header
and netlist and writes the parameter file of the bit-level model. Every figure here is from the schematic of every
block (transistors with estimated wire loads, no layout), on the real bias cell and one board supply through the
package. The four files runs/characterise/CORNER.params were written by it, one corner at a time, with

    signoff sim signoff/incleva.toml characterise --corner CORNER -j 1 --out build/characterise/CORNER

at commit 150c0a2, and runs/characterise/CORNER.txt holds what each run printed. `make characterise` runs the
same four and copies the files. The bench has no rows, so `signoff run` does not run it.

## 1 Measurements

Each parameter comes from the run listed below. The VCO runs carry the lane's clock path (clock mux, detector with
its data held, the three clock converters and fbdiv) at a 20 ps step, as the lane does.

| Parameter | Run | Method |
|---|---|---|
| vco, 0.85 V points | vco_probe, vco_sweep | A probe on band 8 sizes the sweep. The sweep starts from the probe's steady ring and steps every band upwards at 0.85 V in one ring start. |
| vco, curves | vco_sweep, vco_curves | The two bands that bracket 625 MHz by the probe's estimate, and one more either side, are measured at 0.5 V from the sweep's operating point. The band nearest 625 MHz at 0.85 V and its two neighbours are measured at 0.7, 0.75, 0.95 and 1.2 V in one ring start, vctrl rising. |
| vco_pushing | vco_pushing | The same three bands at the curve level nearest the holding band's 625 MHz point, with the board supply 100 mV higher, from its own operating point. |
| clock_delay_s | vco_curves | Ring output crossing to detector clock crossing, on the holding band's plateau nearest 625 MHz. |
| pd_charge, pd_zero_ui | pdgain | The pdgain bench deck at source phases -0.5, -0.3, -0.1, 0.1 and 0.3 UI, its mean current over a 6.4 ns pattern times 1.6 ns. pd_zero_ui is pdgain_post's zero_phase. |
| fll_up_a, fll_dn_a | vctrl | Operating points with vctrl held at 0.85 V and each leg on in turn, every block on vctrl in place. |
| idle_droop_v_per_s | vctrl, filter | Current into the held vctrl with en and cp_en low, over C1 + C2. |
| filter_r_ohm, filter_c1_f, filter_c2_f | filter | AC admittance of the loop_filter cell from 1 kHz to 100 MHz, fitted to R in series with C1 beside C2 within 1 %. |
| pulse_v, xtalk_v | front_end | Lone bits through driver, channel, pads, termination and CTLE, the detector on the CTLE output with its clock held. The victim bit is a twentieth of the swing and is scaled up, so the response is the linear one. |
| limit_v | front_end | 32 bits of the lane's PRBS7 and aggressor pattern at full swing, fitted to limit_v tanh(linear / limit_v) on the superposed responses. |
| noise_v_rms | noise | The lane's front-end .noise, output spectrum integrated from 10 MHz to 20 GHz. |
| vwin_low_v, vwin_high_v | vwin | incleva.vwin.thresholds. |

## 2 Figures

The summary that each run printed is given below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band holding 625 MHz | 8 | 13 | 11 | 2 |
| vctrl at 625 MHz, V | 0.7272 | 0.9759 | 0.7954 | 0.7073 |
| Kvco there, MHz/V | 116.2 | 86.3 | 136.3 | 90.7 |
| band 0 and band 15 at 0.85 V, MHz | 372.8, 1015.6 | 267.2, 696.8 | 290.5, 841.0 | 556.9, 1482.1 |
| pushing of the holding band, %/100 mV | 1.085 | 1.011 | 1.412 | 0.965 |
| kpd, uA/UI | 54.89 | 48.63 | 49.56 | 65.29 |
| pd_zero_ui | -0.0082 | -0.0121 | -0.0176 | -0.0023 |
| FLL up, down, uA | 15.97, 16.12 | 12.34, 11.81 | 12.76, 13.04 | 20.45, 21.41 |
| idle droop, mV/ms | -0.620 | -7.814 | -0.0088 | -0.0218 |
| R, kohm | 3.997 | 4.713 | 4.391 | 3.346 |
| C1, C2, pF | 99.85, 2.053 | 112.08, 2.306 | 112.08, 2.306 | 88.26, 1.813 |
| pulse peak, mV | 466.3 | 536.5 | 607.2 | 357.0 |
| crosstalk peak, mV | -23.1 | -23.6 | -28.1 | -21.2 |
| limit_v, mV | 403.3 | 365.4 | 360.5 | 467.2 |
| noise, uV rms | 260.5 | 259.6 | 225.8 | 247.3 |
| clock delay, ps | 99.6 | 126.6 | 111.1 | 76.5 |
| vwin low assert, high assert, V | 0.5997, 1.0961 | 0.5945, 1.0934 | 0.6013, 1.1073 | 0.6055, 1.1007 |

## 3 CPU

The table below gives each run's CPU seconds as the bench printed them. Other simulations shared the machine
throughout, with a load average of 0.5 to 2.8, and the same deck cost up to 1.9 times as much from one run to the
next: the pdgain run took 30 to 59 s at ss_cold and ff_cold across the runs made while the bench was built.

| Run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vco_probe | 8.4 | 6.7 | 5.7 | 8.1 |
| vco_sweep | 43.5 | 34.1 | 37.7 | 39.9 |
| vco_curves | 31.0 | 22.3 | 29.2 | 55.0 |
| vco_pushing | 13.4 | 10.8 | 10.3 | 18.4 |
| pdgain | 49.1 | 32.5 | 55.9 | 52.0 |
| vctrl | 5.0 | 4.2 | 6.7 | 8.2 |
| filter | 0.3 | 0.3 | 0.3 | 0.2 |
| front_end | 6.7 | 7.5 | 8.9 | 7.9 |
| noise | 0.4 | 0.4 | 0.5 | 0.4 |
| vwin | 16.3 | 16.2 | 16.4 | 18.6 |
| total | 174.1 | 134.9 | 171.7 | 208.7 |

The architecture's budget is 180 CPU s a corner. These records meet it at three corners and miss it by 16 % at
ff_cold, where the pdgain deck cost 52 s against 30 s in a quieter earlier run of the same deck.

## 4 Checks against other records

The characterised VCO was compared with ring runs started the way the lane starts its ring, from a snapshot of the
stage outputs of a steady run with every other node at its operating point. On the holding band the curve gives
625.70 MHz at 0.7331 V at tt, where such a run gave 625.63 to 625.67 MHz, and 622.77 MHz at 0.95 V on band 13 at
ss_hot against 622.46 MHz. Runs started instead from their own operating point with a kick ran 0.04 to 0.12 % slower,
which is why the lane's own search (runs/ci_run_2.md) found 0.733, 0.979, 0.798 and 0.711 V.

The pdgain run gives the same gain and zero as the nine-point pdgain bench in CI (54.7, 51.2, 49.5 and 65.0 uA/UI,
-0.008, -0.017, -0.018 and -0.002 UI) within 2.6 uA/UI and 0.005 UI. The FLL legs on the real bias differ from the cp
bench's fixed 50 uA bias (15.0 to 16.5 uA): they run 15 to 25 % low at the slow corners and 24 to 31 % high at
ff_cold. Pushing of the holding band lies within 0.16 %/100 mV of the vco bench's figure for that band at 0.85 V.

## 5 Lane after the split of incleva/lane.py

The lane was run once at tt after the split, with vwin in the lane from main:

    signoff sim signoff/incleva.toml lane --corner tt -j 1 --out build/characterise/lane_tt

It gave 0 errors in 128 bits, 578.39 mVppd and 0.810 UI, 20.665 pJ/bit, 0.105 UI of start phase error, band 8 at
0.733 V and 30.5 ppm of preload error, the figures of the vwin record's lane at tt (runs/vwin.md, section 6). Without
vwin, CI gave 578.6 mVppd and 0.810 UI (runs/ci_run_2.md). The run cost 334 CPU s, 47 s of it the lane's own VCO
search and 1.50 CPU s a bit. The command exits 1 because model_eye has no value yet, as before.
