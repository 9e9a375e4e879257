# Capture bench records

The capture bench (incleva/capture.py, bench `capture`) drives the detector's latches with 60 mVppd at the
specification's eye floor and judges both demultiplexers' capture flops. Every figure below comes from the schematic
of the blocks it holds: cml_latch, cml_xor, cp, loop_filter, div2, clk_mux, cml2cmos, demux, wdiv and bias, with their
estimated wire loads. No drawn block is simulated, because the ring is replaced by its measured output (section 1).
CPU is the bench's own cpu_seconds, measured while other engineers' simulations kept the machine's load average
between 3.4 and 5. Corners are given in the order tt, ss_hot, ss_cold, ff_cold.

## 1 Stimulus

The ring's output was measured on the extracted ring in the lane's clock path (incleva.clock.clock_deck, every load
of the lane's clock path, a 16 ns run from the kick, figures after 8 ns). The band and vctrl are those nearest
625 MHz in the recorded characterisation of each corner. The run was a scratch command bench through `signoff sim`
at commit 03979ef, which was not committed. The table below gives its figures.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band, vctrl | 8, 0.755 V | 14, 0.775 V | 11, 0.875 V | 1, 0.860 V |
| ring frequency (MHz) | 625.41 | 625.42 | 624.89 | 624.89 |
| ring output, differential swing (mVppd) | 373.1 | 336.1 | 366.4 | 392.4 |
| ring output, 20 to 80 % (ps) | 332.6 | 328.3 | 329.8 | 337.1 |
| ring output, common mode below vdd (mV) | 170 | 165 | 160 | 181 |
| clock mux output swing (mVppd) and 20 to 80 % (ps) | 612, 312 | 484, 321 | 571, 299 | 707, 310 |
| ring crossing to detector clock crossing (ps) | 99.8 | 126.6 | 111.3 | 76.5 |
| CPU (s) | 30.8 | 41.1 | 51.7 | 66.3 |

A sine at 625 MHz takes 328 ps from 20 to 80 %, so the bench drives the clock mux from a sine at each corner's swing
and common mode behind the ring's 446 ohm loads.

The CTLE's output edges were measured in the same way on the front end of the characterisation
(incleva.frontend.data_run: the driver, channel, termination and CTLE loaded by the detector, PRBS7). The time from
-60 to +60 % of the peak on transitions between runs was 225 ps (214 to 246) at tt, 317 ps (294 to 345) at ss_hot,
267 ps (253 to 280) at ss_cold and 177 ps (166 to 190) at ff_cold. The bench's source is a 400 ps ramp behind the
CTLE's 170 ohm loads with its 0.3 pF across, which gives 278 ps from 20 to 80 % at the latches at tt (273 to 284 ps).
Its 63.4 mVppd EMF leaves the isolated bits at 60 mVppd at the sampling instants.

## 2 First runs

Command: `signoff sim signoff/incleva.toml capture --corner C -j 1 --out build/sim/capture_a_C` at commit 08397bc,
whose transient was capped at a 50 ps step. The table below gives the figures.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| capture_slack_ps (capture_slack_floor, at least 25) | 162.8 | **-103.8** | 75.9 | 325.5 |
| capture_hold_slack_ps | 1164.5 | 1165.6 | 1126.5 | 1034.8 |
| capture_setup_ps, capture_hold_ps (the flop's own) | 217.0, -14.0 | 293.8, 6.6 | 271.2, 11.9 | 157.6, -12.3 |
| bits_checked | 72 | 72 | 72 | 80 |
| latch_eye_mv | 59.98 | 60.88 | 60.32 | 59.06 |
| data_phase_ui | 0.016 | 0.047 | 0.029 | -0.014 |
| cpu_seconds (flop sweep, floor run) | 190.8 (99.0, 91.2) | 191.0 (110.8, 79.5) | 153.7 (83.7, 69.5) | 248.8 (55.9, 192.2) |
| floor deck Newton iterations | 13,362 | 11,019 | 13,321 | 29,338 |

Every captured word matched the bits sent. The slack misses at ss_hot, where it is set by setup in both
demultiplexers.

The floor deck alone was then run at ff_cold on the same cells at three step caps. The slack was 338.6 ps at 20 ps
(20,294 iterations), 335.2 ps at 30 ps (29,832) and 325.5 ps at 50 ps (29,338). Commit 6b3b3ca caps the step at
20 ps, as the lane does. At ss_hot on that commit (`--out build/sim/capture_b_ss_hot`) the slack was -101.7 ps,
the hold slack 1169.7 ps, and the bench took 189.6 CPU s (83.6 and 105.4).

## 3 Where the time goes at ss_hot

The floor deck was run again at ss_hot with the retimed bits, the converter outputs and the clock converters saved,
once at 60 mVppd and once with a 472.5 mVppd EMF (457.5 mVppd at the latches, near the lane's 447 mVppd). Times
below run from the detector clock crossing that launches a bit.

| Path | 457.5 mVppd | 60 mVppd |
|---|---|---|
| clock crossing to retimed bit crossing (ps) | 105 to 111 | 197 to 215 |
| retimed bit to converter output (ps) | 274 to 381 | 268 to 461 |
| converter output to dd, the data delay (ps) | 493 to 502 | 496 to 507 |
| clock crossing to ckcmos, ckcmos to ckd (ps) | 407, 171 to 183 | 406, 171 to 183 |
| least time from a change at dd to the capture edge, odd and even (ps) | 374, 401 | 192, 212 |

At the floor the latches hand over each bit about 100 ps later and the converters take up to 80 ps longer on the
latches' slower edge, so the data reaches the flop about 180 ps later. The lane has 379 ps at ss_hot at the same
point (Lane bench records, section 8).

## 4 Attempts

Each attempt changed only the data delay at the input of cells/demux.spice. Attempts 1 to 3 were run on the cells of
commit 6b3b3ca with the change in the working tree, through short scripts that write the lane's capture deck
(incleva.decks.capture_deck) and the bench's floor deck (incleva.capture.floor_deck) under signoff's corner header,
and read them with incleva.lane_analysis.flop_timing and incleva.capture.judge.

The lane's capture sweep steps the data from 900 ps before to 100 ps after the clock at the sources. flop_timing
needs at least three settled points 200 ps or more beyond the flop's sampling point on the hold side. On the
original cells the ff_cold sweep had four such points for a falling output, one more than it needs, so the data can
move only about 20 ps earlier against the clock at ff_cold before the lane's sweep stops measuring the flop.

| Attempt | Data delay | Delay, ff_cold and ss_hot (ps) | Flop setup, ss_hot | Floor slack, ss_hot | Lane's sweep |
|---|---|---|---|---|---|
| before | two inverters, l = 0.57 um | 274, 461 to 483 | 293.8 ps | -101.7 ps | 4 settled hold points at ff_cold |
| 1 | two minimum inverters | 52 to 54, 94 to 99 | 211.3 ps | 380.3 ps (ff_cold 604.4 ps) | fails at ss_hot and ff_cold |
| 2 | two inverters at l = 0.65 um, then two minimum ones | 289 to 361, 569 to 617 | 185.9 ps | -73.3 ps | measures at both corners |
| 3 | as 2 at l = 0.57 um, pfets three times the nfets | 255 to 296, 511 to 513 | 182.3 ps | -12.6 ps | 4 settled hold points at ff_cold |
| 4 | as 3 at l = 0.52 um (commit b2dead7) | 232 to 264, 461 to 462 | 186.1 ps | 32.9 ps | 3 settled hold points at ff_cold |

Attempt 1 puts the capture near the middle of the bit at every corner. The bench's own run at ss_hot
(`--out build/sim/capture_att1_ss_hot`) stopped in the lane's sweep with "2 data changes within half a period of
the clock edge", so its flop figures come from a sweep from 500 ps before to 500 ps after the clock (ss_hot 211.3
and -30.5 ps, ff_cold 121.7 and -23.7 ps). Its hold slack at the floor was 804.9 ps at ss_hot and 835.9 ps at
ff_cold. It was not kept, because the lane's sweep cannot measure it.

Attempts 2 to 4 keep the delay and give dd a sharp edge, which cuts the flop's measured setup by about 110 ps at
ss_hot (design notes, section 6.16). Three other tries failed in the lane's sweep or made the setup worse: two
inverters at l = 0.5 um followed by two short ones (ff_cold, fewer than three settled points), one minimum
inverter after one at l = 0.57, 0.9 or 1.1 um (rising and falling delays 137 to 153 against 284 ps at ff_cold, two
data changes within half a period), and a master inverter three times as wide in the first flop (setup 358.4 ps at
ss_hot). Attempt 4 was kept.

## 5 Final runs

Command: `signoff sim signoff/incleva.toml capture --corner C -j 1 --out build/sim/capture_c_C` at commit b2dead7.
The table below gives the figures.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| capture_slack_ps (capture_slack_floor, at least 25) | 249.2 | 32.9 | 221.0 | 364.1 |
| capture_setup_slack_ps | 249.2 | 32.9 | 221.0 | 364.1 |
| capture_hold_slack_ps | 1166.9 | 1182.2 | 1179.9 | 1005.7 |
| capture_setup_ps, capture_hold_ps (the flop's own) | 160.1, -42.0 | 186.1, -39.4 | 183.6, -54.2 | 145.1, -10.4 |
| bits_checked | 72 | 72 | 72 | 80 |
| latch_eye_mv | 59.99 | 60.88 | 60.31 | 59.07 |
| data_phase_ui | 0.016 | 0.047 | 0.029 | -0.014 |
| cpu_seconds (flop sweep, floor run) | 241.9 (97.6, 143.7) | 181.8 (52.4, 128.6) | 229.3 (109.0, 119.6) | 217.3 (68.1, 148.5) |
| floor deck Newton iterations, time points | 19,276, 4,162 | 17,909, 4,161 | 19,680, 4,161 | 20,731, 4,386 |

The row is met at every corner, by 7.9 ps at ss_hot. Every captured word matched the bits sent. The bench takes
3.0 to 4.0 CPU minutes a corner on a loaded machine, against the one or two that were aimed at. The lane's flop sweep
(its capture deck, 163 ns with a 10 ps step cap, 64,562 iterations at tt on the original cells) takes a third to a half of it, and the
floor deck's time points are bound by the 20 ps cap.

## 6 Lane at ss_hot on the new data delay

Command: `signoff sim signoff/incleva.toml lane --corner ss_hot -j 1 --out build/sim/capture_lane_ss_hot` at commit
b2dead7. The lane holds the extracted VCO and every other block as its schematic, and the model's figures come from
the same run. Every lane row is met at ss_hot. The table below gives the figures.

| Figure | Value |
|---|---|
| bit_errors, bits_compared | 0 of 128 |
| eye_height_mv, eye_width_ui | 447.4, 0.634 |
| capture_slack_ps (review_capture_slack) | 214.6, against 77.0 before (Lane bench records, section 9) |
| capture_hold_slack_ps | 1074.0 |
| capture_setup_ps, capture_hold_ps | 186.1, -39.4 |
| phase_error_end_ui | 0.070 |
| model_eye_error_pct | 19.94 |
| band, vctrl_v | 14, 0.773 |
| cpu_seconds (characterise, capture, lane) | 1114 (645, 39, 358) |

The other three corners of the lane were not run. The bench's capture deck, which is the lane's, was run at all four
corners in section 5 and measured the flop at each.
