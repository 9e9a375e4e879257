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

## 5 Training logic repairs

The logic was changed in four ways, and the model was run before (commit 22ef7c5) and after on the four
recorded characterisations and on the logic bench.

- Neighbour step. During the FLL the sequencer moves to the neighbouring band and restarts the FLL from
  the park point and the nominal gain when a count taken with vlow (vhigh) held for 64 cycles still asks
  for a lower (higher) frequency, or finds it already within 0.2 %. The lock check takes the same step
  when it fails on vctrl outside the window. The held count restarts on every FLL pulse, because a burst
  lifts vctrl by its current through R. After a search the steps go one way only. At code 0 or 15 there
  is no step, and F5's no-band rule is unchanged.
- Band pick. The fifth count of the search keeps the band above the target only when its distance is
  under 3/4 of the band below's, because a band reaches about a fifth less below its park point than
  above it.
- FLL gain. A burst that takes off less than half the error it was sized for, with the error keeping its
  sign, doubles the gain. Before, only a burst sized for 8 or more counts could raise it, so below the
  knee bursts sized for 4 counts moved the count by about 1 and crept to the time-out (the cause of
  lock_ff_cold's 0.11 % miss at 0.700 V).
- Wake before calibration. A wake while cal_done is low restarts the band search instead of running the
  FLL on a half-searched band.

The train figures came from `make model && build/model/incleva_model train runs/characterise/CORNER.params`
for each corner. Each target's lock time is given below in us, with 150 for no lock.

| Corner | Commit | 0.6 V | 0.85 V | 1.1 V | Midway above | Midway below | lock_us | relock_us |
|---|---|---|---|---|---|---|---|---|
| tt | before | 40.22 | 30.52 | 39.83 | 34.04 | 40.24 | 40.24 | 1.70 |
| tt | after | 40.22 | 30.52 | 39.83 | 34.04 | 40.24 | 40.24 | 1.70 |
| ss_hot | before | 42.45 | 32.00 | 39.08 | 39.89 | 42.35 | 42.45 | 1.70 |
| ss_hot | after | 42.45 | 32.00 | 39.08 | 39.89 | 42.55 | 42.55 | 1.70 |
| ss_cold | before | 150 | 30.91 | 37.42 | 38.24 | 150 | 150 | 1.70 |
| ss_cold | after | 41.00 | 30.91 | 37.42 | 38.24 | 41.01 | 41.01 | 1.70 |
| ff_cold | before | 150 | 30.52 | 36.62 | 150 | 40.46 | 150 | 1.70 |
| ff_cold | after | 40.60 | 30.52 | 36.62 | 37.99 | 40.46 | 40.60 | 1.70 |

After the change the ss_cold targets at 0.6 V and midway below lock on band 10, and the ff_cold targets at
0.6 V and midway above lock on bands 1 and 2. Each train run took 14.6 to 18.4 CPU s.

The logic bench was run before with `python3 -m incleva.logic` and after with

    signoff sim signoff/incleva.toml logic --corner tt -j 1 --out build/logicfix/logic

Its figures are given below.

| Figure | Before | After |
|---|---|---|
| checks | 168 | 175 |
| failures | 5 | 3 |
| no_band_cases | 3 | 3 |
| missed_cases | 5 | 3 |
| cpu_seconds, model already built | 18.3 | 21.2 |

The cases whose figures changed are listed below (times in us).

| Case | Before | After |
|---|---|---|
| lock_ff_cold | no lock in 50 | lock 43.36 |
| drift_hot_to_cold | longest relock 68.43 | longest relock 38.91 |
| idle_in_training, wake from the search | 59.79 on the half-searched band | 68.24 after a new search, sticky time-out bit set |
| idle_in_training, wake from the FLL | 30.34 | 38.92 after a new search |

end_top_0p8, end_bottom_0p6 and end_bottom_0p8 still miss for the cause given in section 2, which no
change of the logic can mend because no band beyond an end band exists. They stay as misses for the VCO.

The wake from the search now restarts the search, but the FLL that follows on band 8 at tt times out. Its
target lies at 0.725 V, just above the knee, and the first burst overshoots below the knee. Two iterations
of two 256-cycle counts each then use the whole 20 us before the doubled gain can finish, so the second
search and FLL lock 68.24 us after the wake. The case's bound of 70 us (WAKE_TRAIN_US in
tools/make_cases.py) was left as it is, because it cannot come down to 50 us until this is mended. Sizing
the first burst at 3/4 of its estimate brought this wake to 34.82 us but left ss_hot's targets at 1.1 V and
midway unlocked within 150 us, so it was not kept.

tests/faults/band_search_slip.patch still applies to these files. Applied with `patch -p1` to an export of
the branch under build/logicfix/slip, it gave failures = 29, missed_cases = 19 and no_band_cases = 0 (40.2
CPU s with the model already built), so the slip is still caught.

## 6 Lock, no-band, reference and refresh repairs

The training logic was changed in six ways, and the logic bench gained four cases. Lock now rises only
from a passed lock check, or from the wake count and pull-in of a lane that was locked when idle was
entered, and only such a lane is refreshed in idle. A search that returns a band whose FLL has failed
runs the FLL on its neighbour on the side where vctrl was held, and a failure there, or a third failed
FLL since reset or lost lock, stops training with the new sticky bit cal_fail and the pump off. A
reference monitor in the rclk domain clears rx_valid when ref_clk stops and sets the new sticky bit
ref_lost. The lock check judges vctrl only through the filtered 64-cycle count. The idle refresh counts
1024 cycles. The reset test counts its samples and the bits seen known in every sample.

The cases were generated with `python3 tools/make_cases.py` from the recorded characterisations, and the
bench ran at commit b46d2bf with

    signoff sim signoff/incleva.toml logic -j 1 --out build/sim/logic

The bench figures are given below. The reset figures are from Icarus, every other figure is from the
model around the Verilated logic.

| Figure | Value | Row |
|---|---|---|
| reset_samples | 6161 | |
| reset_unknown_bits | 0 | at most 0, met |
| reset_checked_bits | 64, counted | at least 30, met |
| cases | 24 | |
| checks | 211 | |
| failures | 4 | at most 0, missed |
| no_band_cases | 4 | at least 1, met |
| missed_cases | 4 | |
| lock_case_failures | 0 | at most 0, met |
| cpu_seconds, model already built | 25.8 (26.7 s of the process) | |

The new cases and those whose result changed are listed below (times in us, from the model). Every other
case gave the figures of section 5.

| Case | Checks | Failed | Result |
|---|---|---|---|
| fll_timeout | 8 | 0 | time-out 31.14 after reset release, cal_fail set after the third failed FLL, pump off, no lock, no no-band |
| gap_mid | 7 | 0 | cal_fail set 61.20 after reset release (bound 65), pump off, no lock; bands 7 and 8 span 519.1 to 563.6 and 678.1 to 736.3 MHz |
| idle_in_training | 21 | 1 | wakes from the FLL and from the lock check lock 38.92 after the request; the wake from the search misses its bound of 50 and locks at 68.24 |
| idle_in_lock_check | 10 | 0 | data +1500 ppm, idle from 27.48 after reset release, no refresh in 20 or 505 of idle, no lock rise in the 60 after either wake |
| ref_stop | 9 | 0 | rx_valid fell 33 rclk cycles after the reference's last edge (bound 40), ref_lost set, lock checked again and back 14.20 after the restart, 0 wrong in 4700 valid words |
| window_ripple | 9 | 0 | vctrl 40 and 60 mVpp at 9.84 MHz about 1.090 and 0.606 V for 40 each, 786 to 788 changes of vwin's outputs, no lock fall, 0 wrong in 17202 valid words |

idle_in_training's lock_check step now retrains after the wake (38.92 us) where it raised lock in 1.70 us
before, which was the fault of a lane that never passed its lock check. The misses are end_top_0p8,
end_bottom_0p6 and end_bottom_0p8 (section 2, the VCO's reach) and the wake from the search (section 8).
A missed lock is now printed with the time it came within 150 us of its start.

## 7 The new cases on the earlier logic

The four new cases were run on the logic of commit e82f244 (an export under build/scratch/old with the
new cases.cpp and case files, model rebuilt) to show that each catches the fault it was written for. Each
result is given below.

| Case | Failed checks | What happened |
|---|---|---|
| gap_mid | 3 | no sticky bit within 65 us, and the training was still running (band 6) at the end |
| idle_in_lock_check | 3 | lock and rx_valid rose after the wake at 20 us, and a refresh ran in the 505 us idle and the wake after it raised lock too |
| ref_stop | 5 | rx_valid still high 1 us after the reference stopped, and lock never checked again |
| window_ripple | 3 | lock fell once during 40 mVpp of ripple about vwin's upper levels |

## 8 Wake after an idle in the band search

A wake after an idle entered during the search trains again from the search (commit f73e8f7), as the new
lock rule requires. At tt the FLL on band 8 then starts from 0.85 V, its first burst of 78 pulses takes
vctrl to 0.692 V, below the curve's knee (the target is at 0.725 V), the doubled gain of the third burst
overshoots back above it, and the FLL times out at 20 us. The second search and FLL lock 68.24 us after
the wake. From reset the same FLL reads -3 counts after its first burst instead of -2 and finishes in
15 us, so the miss depends on one count of quantisation. Three changes of the logic were tried, each run
on the logic bench case and on `build/model/incleva_model train runs/characterise/CORNER.params` at the
four corners. None was kept. The results are given below (times in us from the model, 150 for no lock).

| Attempt | Wake from the search | tt lock_us | ss_hot 1.1 V | ss_hot midway above | ss_hot midway below |
|---|---|---|---|---|---|
| kept logic | 68.24 | 40.24 | 39.08 | 39.89 | 42.55 |
| first burst sized at 3/4 | 34.82 | 39.99 | 67.97 | 150 | 104.92 |
| time-out only at the end of a running count | 70.3 | 40.24 | 39.08 | 39.89 | 42.55 |
| both | 34.82 | 39.99 | 70.19 | 75.28 | 76.52 |

At ss_hot the curve flattens towards 1.1 V (86 MHz/V at lock), so a first burst sized short leaves three
small bursts, and the 20 us time-out falls during the second window of the last count. Under the new
failure rule the FLL then fails the same way three times and stops training, which is why the midway
target above gives no lock at all. Letting a running count finish costs at most 3.3 us and changed no
train target. The wake time of the third row was read from a traced run of the same case (a scratch
Verilator build with public signals), because the case then printed no late lock. The knee is a property of the VCO's control stage and its removal is planned. The best
figure of the kept logic is 68.24 us against 50.

## 9 Idle refresh on a 1024-cycle count

The refresh now corrects vctrl from one 1024-cycle count (0.05 % a count) and lasts 13.5 to 13.7 us
instead of 3.69 us. The train figures of the model, from `build/model/incleva_model train
runs/characterise/CORNER.params` on the logic of commit f73e8f7, are given below. idle_drift_mv is the
largest change of C1 from idle entry to a wake over idles of 0.5, 1.5 and 10 ms and wakes through a
refresh, and the frequency column is that change times Kvco at lock.

| Corner | idle_drift_mv before | idle_drift_mv after | Kvco at lock, MHz/V | Frequency held, % | relock_us | refresh_us | lock_us | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 3.85 | 0.98 | 116.2 | 0.018 | 1.70 | 13.52 | 40.24 | 12.2 |
| ss_hot | 3.96 | 6.00 | 86.3 | 0.083 | 1.70 | 13.72 | 42.55 | 12.3 |
| ss_cold | 0.13 | 0.13 | 136.3 | 0.003 | 1.70 | 13.52 | 41.01 | 14.2 |
| ff_cold | 0.24 | 0.21 | 90.7 | 0.003 | 1.70 | 13.52 | 43.36 | 15.1 |

The frequency is held within 0.1 % at every corner and relock_us stays at 1.70 us. At ss_hot the droop
(7.8 V/s) moves the ring by one to two counts each 0.5 ms, and the refresh burst, sized with the gain
that training ended with, is two or three pulses (4 to 6 mV). The lock times are those of section 5.

## 10 Planted fault and directed tests

tests/faults/band_search_slip.patch still applies. Applied with `patch -p1` to an export of commit b46d2bf
under build/scratch/slip, with the model rebuilt (42.4 CPU s), the bench gave failures = 33,
missed_cases = 22, no_band_cases = 1 and lock_case_failures = 4 (12.3 CPU s with the model built), so
logic_lock_cases catches the slip. The only case still passing a no-band check is gap_mid.

The Icarus directed cases (tests/test_rtl_directed.py) gained idle_in_check, ref_stop and gap on the
testbench's behavioural ring. All 23 cases pass, with rx_valid falling 37 rclk cycles after ref_clk
stopped. The reset test with lock forced unknown (`+unknown_output`) counts 3 unknown bits (lock, rx_valid
and bit 0 of STATUS) and 61 checked, on as many samples as the clean run.

## 11 Run on the characterisations of the repaired circuits

The recorded characterisations were made again on the merged circuits (linear VCO control stage, the re-sized
filter with its standard-threshold park path, the converters' wire loads, the front end on the clock mux), four
corners in parallel with `signoff sim signoff/incleva.toml characterise --corner CORNER -j 1` and recorded with
`python3 -m incleva.characterise record`; the cases were then written again by tools/make_cases.py. Command:
`signoff sim signoff/incleva.toml logic -j 1 --out build/sim/logic` (24.9 CPU s, model, reset figures from
Icarus).

| Figure | Value |
|---|---|
| cases, checks | 26, 246 |
| failures | 10 (end_top_1p1 and end_bottom_1p1, 5 each) |
| no_band_cases | 4 |
| lock_case_failures | 0 |
| reset_unknown_bits, reset_checked_bits | 0, 64 |

The end-band cases at 0.6 and 0.8 step, which missed on the earlier VCO, now lock with no sticky bit, and
idle_in_training's wake from the search now locks within its 50 us bound. The two 1.1-step cases are listed
misses of the case, not of the logic: the new control stage reaches more than 1.1 step beyond an end band
inside the window (at tt band 15 reaches 625 MHz at 1.088 V, under vwin's 1.10 V), so the premise check
no_band_covers_target fails and the logic locks, which is the right outcome for a reachable target. They stay in
as listed. Two cases were added whose targets lie 0.3 step beyond what the end band reaches at 0.6 or 1.1 V
(end_top_beyond, end_bottom_beyond); both raise no-band with the pump off and lock low.

## 12 FLL time-out at the top of band 11 at ss_cold

On the merged design the train bench's target at 1.1 V of band 11 at ss_cold (655.25 MHz, the reference at
81.9 MHz) locked 61.49 us after reset. The FLL was changed in two ways (commit a92f5a7): a burst sized for
fewer than 8 counts of a 512-cycle window no longer doubles the gain when the next reading seems short, and
the time-out waits for a 512-cycle count whose first half read within one count. The cause is given in
the design notes, section 10.19. Every figure below is from the model around the Verilated logic, with the
assumptions stated at the top of this record.

### 12.1 Sequence of the ss_cold target

The sequence was read from a scratch build of the model with the logic's signals made public (Verilator
`--public-flat-rw`) and a driver that prints each count, burst and state change of the train bench's
lock run. Neither is part of the project. Counts are the meter's error in its own window, so one count of a
256-cycle window is 0.195 %. The events of the logic of commit 5f079ca are listed below.

| Time, us | Event |
|---|---|
| 1.01 to 10.00 | band search: bands 8, 12, 14 and 13 read -60, -2, +35 and +16, the fifth count of band 12 reads -2, and band 12 is kept |
| 13.15 | first FLL count -2; burst of 12 pulses up, vctrl 0.850 to 0.860 V |
| 16.65 | count -2 again; gain doubled; burst of 24 pulses up, vctrl to 0.879 V |
| 20.28, 23.41 | counts +1 and +2, so the 512-cycle count is +3, outside 2; burst of 10 pulses down, vctrl to 0.871 V |
| 27.05 | count +1, within one count, and the second half begins |
| 29.10 | FLL time-out (1562 reference cycles), 1.1 us before the second half would have ended; band 12 marked failed with no side held |
| 29.12 to 38.10 | second band search, band 12 again |
| 38.10 to 47.97 | second FLL: count -3, burst of 18 pulses, counts 0 and -1, done |
| 48.95 to 61.49 | handover, then the lock check passes |

vctrl stayed between 0.850 and 0.880 V, and vwin's outputs never changed in the run (its high threshold is
1.114 V). With the changed logic the first two events are the same, but the second burst keeps the
nominal gain (12 pulses, vctrl to 0.870 V), the counts +1 and 0 end the FLL at 23.30 us, and the lock check
passes at 36.81 us.

### 12.2 Train figures

Command, for each corner, before (commit 5f079ca) and after (commit a92f5a7):

    make model && build/model/incleva_model train runs/characterise/CORNER.params

The lock time of each target is given below in us.

| Corner | Logic | 625 MHz | 0.6 V | 0.85 V | 1.1 V | Midway above | Midway below | lock_us | relock_us | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 39.98 | 36.90 | 30.42 | 31.84 | 33.93 | 39.96 | 39.98 | 1.70 | 17.2 |
| tt | after | 39.98 | 36.90 | 30.42 | 31.84 | 33.93 | 39.96 | 39.98 | 1.70 | 16.8 |
| ss_hot | before | 39.07 | 41.78 | 30.99 | 30.74 | 38.50 | 40.88 | 41.78 | 1.70 | 16.2 |
| ss_hot | after | 39.07 | 41.78 | 30.99 | 30.74 | 38.50 | 40.88 | 41.78 | 1.70 | 13.1 |
| ss_cold | before | 39.69 | 34.27 | 32.02 | 61.49 | 39.92 | 42.35 | 61.49 | 1.70 | 17.3 |
| ss_cold | after | 39.69 | 34.27 | 32.02 | 36.81 | 39.92 | 42.35 | 42.35 | 1.70 | 12.8 |
| ff_cold | before | 34.94 | 41.57 | 31.13 | 39.03 | 38.60 | 41.35 | 41.57 | 1.70 | 15.5 |
| ff_cold | after | 34.94 | 41.57 | 31.13 | 39.03 | 38.60 | 41.35 | 41.57 | 1.70 | 13.9 |

Only the ss_cold target at 1.1 V changed. Every other printed figure (relock, refresh, idle drift, tracking
with 0 errors in 1000000 bits either way, jitter tolerance and jitter transfer) is the same before and after
at every corner, apart from the count of bits simulated.

### 12.3 Sweep through the bands

To see whether the fault was one target's alone, a scratch driver linked with the model ran the train
bench's lock from reset for 241 targets spaced evenly from the park frequency of the band below the one
holding 625 MHz to that of the band above, with the reference at an eighth of each target as in the train
bench. The results are given below (times in us, 150 for no lock).

| Corner | Before: worst | Before: over 50 us | After: worst | After: over 50 us | CPU s, before and after |
|---|---|---|---|---|---|
| tt | 43.32 | 0 | 43.32 | 0 | 58.1, 76.6 |
| ss_hot | 66.68 | 4 | 45.53 | 0 | 66.4, 82.3 |
| ss_cold | 150 | 8, of which 2 never locked | 50.03 | 1 | 77.9, 82.3 |
| ff_cold | 42.12 | 0 | 42.12 | 0 | 70.8, 84.1 |

Before, each of the twelve targets over 50 us had its first FLL time out during a 512-cycle count whose
first half had read within one count (traced as in 12.1). In eleven of them the second burst was sized
with a gain raised to 1.4 to 2 times the nominal from two readings a few counts apart, and overshot. At
605.91 and 615.97 MHz (ss_cold, band 11) the same FLL failed three times and training stopped with
cal_fail. After the change the one target over 50 us is 587.80 MHz at
ss_cold (band 10 at 0.95 V), which needs three bursts and ends its FLL on the deferred time-out's count.
Its reference runs 6 % slow, and scaled to a 78.125 MHz reference the same sequence would take about
47 us.

Other changes were tried on the sweep at ss_hot and ss_cold (their CPU time was not recorded). They are
listed below as worst lock time and targets over 50 us.

| Logic | ss_hot | ss_cold |
|---|---|---|
| before | 66.68, 4 | 150, 8 |
| short step judged only beyond 4 counts, time-out unchanged | 66.68, 1 | 150, 6 |
| time-out waits for the last count, short-step rule unchanged | 45.81, 0 | 50.03, 1 |
| both changes (kept, with the short-step rule removed) | 45.53, 0 | 50.03, 1 |
| kept, and a first count within 2 read as a 512-cycle count | 45.53, 0 | 74.49, 2 |
| kept, and the secant gain only from a change of 8 or more | 45.89, 0 | 50.03, 1 |

The last two rows were built on a first form of the kept change, in which a short step still doubled the
gain when it fell short by more than 4 counts. That form gave the same figures as the kept one at all four
corners, because any burst large enough to show such a step is already judged by the rule for bursts
sized for 8 or more, so the rule was removed. The time-out change alone left the ss_cold target at 1.1 V
at 43.72 us.

### 12.4 Logic bench

Command, before and after:

    signoff sim signoff/incleva.toml logic -j 1 --out build/sim/logic

Its figures are given below.

| Figure | Before | After |
|---|---|---|
| cases, checks | 26, 246 | 26, 246 |
| failures | 10 (end_top_1p1 and end_bottom_1p1, 5 each) | 10, the same checks |
| no_band_cases | 4 | 4 |
| lock_case_failures | 0 | 0 |
| reset_unknown_bits, reset_checked_bits | 0, 64 | 0, 64 |
| cpu_seconds, model already built | 21.0 | 22.9 |

Every check line of every case, with its printed times, is the same before and after.

### 12.5 FLL testbench and planted faults

tests/rtl/fll_tb.sv drives the FLL alone from a meter stand-in that gives set counts. Its four cases pass
in Icarus on the changed logic. On the FLL of commit 5f079ca, quantised_step fails (a second burst of 24
pulses after a count that read no change, against 12), last_count_passes fails three checks (time-out at
cycle 1563 during the last count, no done) and last_count_fails fails two, while resolved_step passes on
both (the gain still doubles, to a burst of 84 pulses, when a 48-pulse burst moves the count by 2).

tests/faults/band_search_slip.patch still applies. Applied with `patch -p1` to a copy of the branch under
build/scratch/slip, with the model rebuilt (46.9 CPU s), the logic bench gave failures = 41,
missed_cases = 24, no_band_cases = 1 and lock_case_failures = 4 (14.8 CPU s), so logic_lock_cases still
catches it. tests/faults/vco_band_cap_slip.patch was applied to another copy with the changed FLL, and
`signoff sim signoff/incleva.toml train --corner tt -j 1 --out build/sim/capslip_tt` (characterisation of
the patched schematic and the model, 470 CPU s) gave lock_us = 150 with three targets unlocked, so
lock_time_tt still misses there.

## 13 Run on the characterisations of the extracted VCO

The recorded characterisations were made again with the drawn VCO simulated as its extraction (build/pex/vco.spice,
`make pex`), four corners in parallel with `signoff sim signoff/incleva.toml characterise --corner CORNER -j 1` and
recorded with `python3 -m incleva.characterise record` (309 to 445 CPU s a corner of user and system time,
ff_cold the most); the cases were then written again by tools/make_cases.py. Command:
`signoff sim signoff/incleva.toml logic -j 1 --out build/sim/logic` (19.1 CPU s, model, reset figures from Icarus).

| Figure | Value |
|---|---|
| cases, checks | 26, 246 |
| failures | 6 (end_top_1p1 5, end_bottom_1p1 1) |
| no_band_cases | 4 |
| lock_case_failures | 0 |
| reset_unknown_bits, reset_checked_bits | 0, 64 |

Both misses are the premise check no_band_covers_target: on the tt characterisation band 15 spans 544.5 to
626.2 MHz and band 0 spans 623.9 to 723.1 MHz between vwin's assert levels, so the 1.1-step targets are reachable.
In end_top_1p1 the logic locks on the target, and in end_bottom_1p1, 1.1 MHz inside the band's reach, it still
times out and raises no-band, so only the premise fails there. Every other case passes.
