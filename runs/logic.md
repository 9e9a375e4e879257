# Logic bench records

The logic bench (incleva/logic.py) runs the Icarus reset test and then every case listed in
tests/cases/logic_cases.list through `incleva_model case`, which closes the training logic's loops around
the model. tools/make_cases.py writes the cases and their parameter sets from the recorded
characterisations in runs/characterise. The reset figures are from Icarus and every other figure is from
the model around the Verilated logic, with 1.5 ps rms of random jitter, 40 mVpp of 50 MHz supply ripple,
the latch noise of each corner's characterisation and seed 20261219 in every case.

## 1 Run on the recorded characterisations

The cases were generated with `python3 tools/make_cases.py` and the bench ran at commit bedf542 with

    signoff sim signoff/incleva.toml logic -j 1 --out build/logicbench/run

The bench figures are given below.

| Figure | Value | Row |
|---|---|---|
| reset_unknown_bits | 0 | at most 0, met |
| reset_checked_bits | 64 | at least 30, met |
| cases | 20 | |
| checks | 168 | |
| failures | 5 | at most 0, missed |
| no_band_cases | 3 | at least 1, met |
| missed_cases | 5 | |
| cpu_seconds, model already built | 25.9 | |
| cpu_seconds, model built by the bench in a clean copy | 86.9 | plan: 180 |

Each case's result is listed in the table below (times in us, from the model).

| Case | Checks | Failed | Result |
|---|---|---|---|
| lock_tt | 10 | 0 | lock 39.65 on band 8 at 0.725 V, no sticky bit, 0 wrong words in 3140 |
| lock_ss_hot | 10 | 0 | lock 39.62 on band 13 at 0.976 V |
| lock_ss_cold | 10 | 0 | lock 35.24 on band 11 at 0.797 V |
| lock_ff_cold | 3 | 1 | no lock in 50 (see section 2) |
| no_band_far | 7 | 0 | no-band 36.32 after reset release, pump off, no lock |
| end_top_0p6 | 10 | 0 | lock 34.28 on band 15 at 1.058 V |
| end_top_0p8 | 3 | 1 | no lock in 50; band 15 reaches 621.2 MHz at vwin's upper level |
| end_top_1p1 | 7 | 0 | no-band 47.72 after reset release |
| end_bottom_0p6 | 3 | 1 | no lock in 50; band 0 comes down to 629.5 MHz at vwin's lower level |
| end_bottom_0p8 | 3 | 1 | no lock in 50; band 0 comes down to 639.1 MHz |
| end_bottom_1p1 | 7 | 0 | no-band 40.47 after reset release |
| fll_timeout | 7 | 0 | FLL time-out 31.14 after reset release, 7 band searches in 200, no lock, no no-band |
| drift_cold_to_hot | 9 | 0 | 3 lock falls, band 10 to 13, longest relock 34.65, 0 wrong in 78612 valid words |
| drift_hot_to_cold | 9 | 1 | 3 lock falls, band 13 to 10, longest relock 68.43 against 50, 0 wrong in 75321 valid words |
| pinned_high | 10 | 0 | lock cleared 0.85 after vctrl was held at 1.2 V (bound 1), count 1 off; 8 wrong valid words before it |
| pinned_low | 10 | 0 | the same at 0.5 V; 7 wrong valid words before it |
| wake_in_refresh | 11 | 0 | refresh 3.69 long, relock 1.38 to 1.47 from wakes at 5 to 95 % of it |
| idle_in_training | 21 | 0 | lock 59.79, 30.34 and 1.70 after wakes from idles in search, FLL and lock check (bound 70) |
| half_while_enabled | 9 | 0 | half_o held while en_o was high and followed in idle, relock 1.70 |
| idle_entry | 9 | 0 | rx_valid fell 0.04 after the request, cp_en 0.07, en 0.09, relock 1.70 |

The drift cases ramp the VCO table from one slow corner to the other over 1 ms while the supply crosses
1.71 to 1.89 V, so they stand for a temperature change far faster than any real one.

## 2 Misses

All five misses come from the shape of the VCO's tuning curve against vwin's window, and the logic
behaves as its rules say in each. The characterisation's curves are nearly flat below 0.7 V, where the
ring's transconductor turns on. On band 2 at ff_cold the gain is 28 MHz/V from 0.5 to 0.7 V and 91 MHz/V
from 0.7 to 0.75 V, and at tt a band comes down only 3.7 % from its park point at vwin's lower level
against 4.5 % up at the upper level.

- lock_ff_cold. The target lies at 0.707 V on band 2, at the knee. The FLL ends its 20 us at 0.700 V,
  0.11 % low, without a 512-cycle count inside 0.2 %, and sets the sticky time-out bit. The search reruns,
  picks band 2 again, and the lane locks 72.7 us after reset release (traced in a scratch run of the same
  parameters).
- end_top_0p8 and end_bottom_0p8. Between vwin's levels band 15 reaches 0.70 of its step above its park
  point and band 0 only 0.50 of its step below, so these targets need vctrl outside the window (1.135 V
  on band 15 for the top case). The lock check fails on vwin three times and the logic raises no-band, as its rule
  requires. The design review's cases assumed a reach of 0.85 to 0.96 step, which holds over the pump's
  0.5 to 1.2 V but not inside vwin's window.
- end_bottom_0p6. Band 0's step to band 1 is 7.9 % at tt, against 6.9 % between the bands near 625 MHz,
  so 0.6 step puts the target 4.4 % below its park point, which needs vctrl at 0.518 V.
- drift_hot_to_cold. The third lock fall comes on band 11 at the end of the ramp (ss_cold, 1.89 V). The
  search keeps band 11, whose park point is nearer the target, but band 11 does not reach 625 MHz even at
  0.5 V, because its curve is flat there. The FLL times out with vctrl at 0.505 V and a second search
  picks band 10, which reaches the target at 1.010 V. Had the second search agreed on band 11, the logic
  would have raised no-band while band 10 covers the target.

## 3 Planted fault

tests/faults/band_search_slip.patch was applied to a copy of commit bedf542 under build/logicbench/, the
model was rebuilt with `make model` (61.2 CPU s) and the same command was run in the copy. Its figures
are given below.

| Figure | Clean | Band-search slip |
|---|---|---|
| failures | 5 | 22 |
| missed_cases | 5 | 16 |
| no_band_cases | 3 | 3 |

With the slip every case that needs a lock misses, while the no-band cases still pass. The row
logic_failures already misses on the clean copy, so signoff's fault check cannot count this as a catch
until the clean bench passes.

## 4 Earlier run on the stand-in parameters

Before the characterisations were recorded, the cases were generated with `--stand-in
tests/cases/model_tt.params`, so every corner ran on the hand-written tt parameters. At commit 2699174 that
run gave failures = 5 and no_band_cases = 3, missing end_top_0p8, end_bottom_0p8 and drift_hot_to_cold
(the last only because both of its tables were the stand-in), in 11.3 CPU s with the model built.
