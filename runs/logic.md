# Logic bench records

The logic bench (incleva/logic.py) runs the Icarus reset test and then every case listed in
tests/cases/logic_cases.list through `incleva_model case`, which closes the training logic's loops around
the model. tools/make_cases.py writes the cases and their parameter sets. The reset figures are from Icarus
and every other figure is from the model around the Verilated logic, with 1.5 ps rms of random jitter,
40 mVpp of 50 MHz supply ripple and seed 20261219 in every case.

## 1 Run on the stand-in parameters

No characterisation was recorded on this branch, so the cases were generated with

    python3 tools/make_cases.py --stand-in tests/cases/model_tt.params

and every corner's case runs on the hand-written tt parameters. The four lock cases are therefore one case
four times, and the two drift cases move between two copies of one VCO table, with only the supply
moving. The bench ran at commit 2699174 with

    signoff sim signoff/incleva.toml logic -j 1 --out build/logicbench/run

The bench figures are given below.

| Figure | Value | Row |
|---|---|---|
| reset_unknown_bits | 0 | at most 0, met |
| reset_checked_bits | 64 | at least 30, met |
| cases | 20 | |
| checks | 182 | |
| failures | 5 | at most 0, missed |
| no_band_cases | 3 | at least 1, met |
| missed_cases | 3 (end_top_0p8, end_bottom_0p8, drift_hot_to_cold) | |
| cpu_seconds, model already built | 11.3 | |
| cpu_seconds, model built by the bench | 71.7 | plan: 180 |

Each case's result is listed in the table below (times from the model, us).

| Case | Checks | Failed | Result |
|---|---|---|---|
| lock_tt, lock_ss_hot, lock_ss_cold, lock_ff_cold | 10 each | 0 | lock 35.71 after reset release, no sticky bit, 0 wrong words |
| no_band_far | 7 | 0 | no-band 36.32 after reset release, pump off, no lock |
| end_top_0p6 | 10 | 0 | lock 38.25 on band 15 |
| end_top_0p8 | 3 | 1 | no lock in 50; band 15 reaches 620.6 MHz at vwin's 1.1 V level |
| end_top_1p1 | 7 | 0 | no-band 47.72 after reset release |
| end_bottom_0p6 | 10 | 0 | lock 40.33 on band 0 |
| end_bottom_0p8 | 3 | 1 | no lock in 50; band 0 reaches down to 628.9 MHz at vwin's 0.6 V level |
| end_bottom_1p1 | 7 | 0 | no-band 57.06 after reset release |
| fll_timeout | 7 | 0 | FLL time-out 31.14 after reset release, 7 band searches in 200, no lock, no no-band |
| drift_cold_to_hot | 9 | 0 | 1 lock fall, relock 38.45, no wrong word in 1.44 million bits |
| drift_hot_to_cold | 9 | 3 | no lock fall, since both tables are the stand-in |
| pinned_high, pinned_low | 10 each | 0 | lock cleared 0.85 after vctrl was held (bound 1), 5 wrong valid words before it |
| wake_in_refresh | 11 | 0 | refresh 3.69 long, relock 1.38 to 1.47 from wakes at 5 to 95 % of it |
| idle_in_training | 21 | 0 | lock 59.72, 30.27 and 1.70 after wakes from idles in search, FLL and lock check (bound 70) |
| half_while_enabled | 9 | 0 | half_o held while en_o was high, followed in idle, relock 1.70 |
| idle_entry | 9 | 0 | rx_valid fell 0.04 after the request, en 0.09, relock 1.70 |

The two 0.8-step misses are the design's, not the stand-in's. A band tunes about 0.66 of a step from
its park point to either of vwin's levels, so a target 0.8 step beyond an end band can only be reached
with vctrl outside the window. The FLL settles there (1.145 V on band 15), the lock check fails
three times on vwin, and the logic raises no-band, as its rule requires. The design review expected a
reach of 0.85 to 0.96 step, which holds over the pump's whole 0.5 to 1.2 V range but not inside
vwin's window.

## 2 Planted fault

tests/faults/band_search_slip.patch was applied to a copy of the same commit under build/logicbench/, the
model was rebuilt with `make model` (49.0 CPU s) and the same command was run in the copy. Its figures are
given below.

| Figure | Clean | Band-search slip |
|---|---|---|
| failures | 5 | 22 |
| missed_cases | 3 | 16 |
| no_band_cases | 3 | 3 |

With the slip every case that needs a lock misses, while the no-band cases still pass. The row
logic_failures already misses on the clean copy, so signoff's fault check cannot count this as a catch
until the clean bench passes.
