# Planted faults: checks by hand before the whole run

Each planted fault is a patch that signoff applies to a copy of the project. Before the whole run each new patch was
applied to a copy by hand and its row's bench run once, to see that the row fails there and that the bench does not
crash (a crash is no catch).

## 1 Band-capacitor slip in the VCO

`tests/faults/vco_band_cap_slip.patch` draws band segment 8 of every stage at the fixed capacitor's size (13.446 um
square for 5.323 um). Command, in a copy of main at commit 99b2144 with the patch applied:
`signoff sim signoff/incleva.toml train --corner tt -j 1 --out build/fault_tt` (model, on parameters that the
characterisation measured from the patched schematic).

| Figure | Value |
|---|---|
| band 8 and band 9 at 0.85 V | 531.7 and 685.4 MHz (a gap over 625 MHz) |
| lock_us | 150 us, the bound: the targets at 0.6 V of band 9 and midway to band 8 never lock |
| relock_us | 50 us, the bound: the lane never locks at 625 MHz itself |
| errors_plus300ppm, errors_minus300ppm | 119021 and 118844 over 1000000 bits |
| jtf rows | not measured (no lock at 625 MHz) |

Rows lock_time, relock_time, track_plus and track_minus miss at tt, and the bench exits 0. The first two tries of this
check crashed the characterisation (the probe's band prediction, then a band too slow for its sweep window), which
was mended in the characterisation, not in the patch (design notes 11.8).

## 2 Band-search comparison slip in the logic

`tests/faults/band_search_slip.patch` swaps the sign of the band search's comparison. With it the logic bench gave
29 failed checks and 19 missed cases of 20, the four lock cases among them, against 3 failed checks on the clean
logic (runs/logic.md section 5). Its row is logic_lock_cases, the failures of the four training-from-reset cases,
because the locked row logic_failures already misses on the clean logic and so cannot show the fault.
