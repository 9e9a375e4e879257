# Train, lane and logic benches before and after the source tidy

The source tidy moved the model's stimulus out of its blocks, renamed its drivers, put the lock-from-reset sequence
in one place, gave the Python one writer of .control blocks and one CPU helper, wrote the pdgain deck from one
generator, defined the target frequency, park level and band count once, and moved the register map into
incleva_pkg.sv. It was meant to change no figure. The three benches were run at tt on the extracted VCO, one thread
each, first at commit 8ff3553 (before) and then at commit cee5046 (after, with the characterisations re-recorded for
the new circuit digest):

    signoff sim signoff/incleva.toml train --corner tt -j 1 --out build/sim/BEFORE_OR_AFTER/train
    signoff sim signoff/incleva.toml lane --corner tt -j 1 --out build/sim/BEFORE_OR_AFTER/lane
    signoff sim signoff/incleva.toml logic -j 1 --out build/sim/BEFORE_OR_AFTER/logic

## 1 Rows

Each table gives the row's value from the bench's values.csv on both runs. Every value is the same, to every digit
printed. The logic bench exits 1 on both runs because logic_failures misses (6 failed checks, in the listed misses
end_top_1p1 and end_bottom_1p1, which stand in signoff/pending).

### 1.1 Train (model on the tt characterisation)

| row | before | after | unit |
|---|---|---|---|
| lock_time | 43.176 | 43.176 | us |
| relock_time | 1.7024 | 1.7024 | us |
| track_plus | 0.0 | 0.0 |  |
| track_minus | 0.0 | 0.0 |  |
| track_bits | 1000000.0 | 1000000.0 |  |
| jitter_tolerance | 0.648633 | 0.648633 | UIpp |
| jtf_bandwidth | 11.6876 | 11.6876 | MHz |
| jtf_peaking | 0.440875 | 0.440875 | dB |
| lock_time_tt | 43.176 | 43.176 | us |
| relock_time_ff_hot_lowv | 1.7024 | 1.7024 | us |
| idle_refresh_drift | 0.00637499 | 0.00637499 | % |

### 1.2 Lane (transistor lane, extracted VCO)

| row | before | after | unit |
|---|---|---|---|
| lane_prbs_tt | 0.0 | 0.0 |  |
| lane_prbs | 0.0 | 0.0 |  |
| lane_bits | 128.0 | 128.0 |  |
| eye_height | 608.342 | 608.342 | mVppd |
| eye_width | 0.8968 | 0.8968 | UI |
| energy | 20.9189 | 20.9189 | pJ/bit |
| model_eye | 5.0387 | 5.0387 | % |
| lane_phase_end | 0.0513807 | 0.0513807 | UI |
| review_capture_slack | 251.225 | 251.225 | ps |

### 1.3 Logic (model cases and Icarus reset test)

| row | before | after | unit |
|---|---|---|---|
| logic_failures | 6.0 | 6.0 |  |
| logic_no_band | 4.0 | 4.0 |  |
| reset_unknown | 0.0 | 0.0 |  |
| reset_checked | 64.0 | 64.0 |  |
| logic_lock_cases | 0.0 | 0.0 |  |

## 2 Printed figures and decks

Every line that the three benches print (command.log) is the same before and after, apart from the CPU seconds and
the run folder. The decks that the benches wrote differ only in these ways:

- Every deck includes header.spice and cells.spice from its own run folder.
- In capture.sp the `.option klu rshunt=1e12` line now follows the `.save` line, because one writer builds every
  .control block.
- pdgain.sp is now written by incleva/pdgain_deck.py. Its comments, indentation and `.options` (now `.option`)
  changed, and its devices, sources and analysis did not.

## 3 CPU

| Bench | Before, CPU s | After, CPU s | Before, wall s | After, wall s |
|---|---|---|---|---|
| train | 338.2 | 249.0 | 628.7 | 489.8 |
| lane | 628.0 | 458.5 | 635.1 | 463.0 |
| logic | 20.0 | 20.5 | 20.9 | 21.4 |

The CPU seconds are those each bench prints for its tt run, characterisation included, and the wall seconds are from
/usr/bin/time over the whole command. The train command also runs the train point at 105 C and 1.71 V
(relock_time_ff_hot_lowv), which is why its wall time is about twice its printed CPU. The before runs shared the
machine with four other jobs and the after runs with two, which accounts for most of the difference.
