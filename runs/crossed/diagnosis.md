# Crossed corners: diagnostic runs

These runs looked for the causes of the first sweep's misses (runs/crossed.md,
section 4), on that sweep's cells: the 48 um hold pair, the old clock converter
and the earlier gain bench. Each one is a
copy of a bench's own run deck from build/crossed/BENCH_CORNER/spec (models,
corner and cells as signoff wrote them), with the control block replaced by
probes or one fixture line changed, run with `ngspice -b run.sp`. No cell or
bench deck of the project was changed. All figures are from the schematic. The
copies are not kept in the project. The two cp_pulse records beside this file
were made with `tools/crossed.sh cp_pulse CORNER`.

## 1 Detector and pump at 105 C

The first table compares pdgain sweeps at tt, 1.71 V, 105 C with the bias cell
replaced by the ideal 50 uA fixture of the cp bench, first for the detector
only (A) and then for the pump only (B). The figures are taken from the sweep
lines with the project's pdgain_post functions.

| Run | zero_phase_ui | kpd_ua_per_ui | i_lock_ua |
|---|---|---|---|
| pdgain as it stands | -0.253 | 45.6 | 12.0 |
| A: detector on the fixture | -0.264 | 45.4 | 13.0 |
| B: pump on the fixture | -0.294 | 46.2 | 14.9 |

The pump's single pulses (cp_pulse, 400 ps Error and 800 ps Reference from
1 kohm sources) are given below.

| Corner | error_charge_fc | reference_charge_fc | error_t90_ps | reference_t90_ps |
|---|---|---|---|---|
| tt | 33.2 | 34.0 | 2931 | 2944 |
| tt_hot_lowv | 30.8 | 31.4 | 4152 | 4034 |

The pdgain deck was then run at one point only (source phase -0.1 UI, which
is 0.00 UI at the pins), with a 2 ps step, and the Error and Reference
outputs of the detector (fraction of time with the differential above zero)
and the currents of the two output cascodes (XMPC, XMNC) averaged over
10 to 16.4 ns. At the pattern of the bench both duties should be 0.25 and
0.50.

| Corner, clock | Error duty | Reference duty | up mean uA | down mean uA | net uA |
|---|---|---|---|---|---|
| tt_cold_lowv, 400 mVppd at 500 ohm | 0.264 | 0.502 | 33.6 | 34.5 | -0.89 |
| tt, 400 mVppd at 500 ohm | 0.258 | 0.364 | 33.6 | 27.4 | 6.29 |
| tt_hot_lowv, 400 mVppd at 500 ohm | 0.246 | 0.114 | 27.0 | 14.3 | 12.79 |
| ff_hot_lowv, 400 mVppd at 500 ohm | 0.211 | 0.041 | 25.5 | 15.9 | 9.60 |
| tt_hot_lowv, 400 mVppd at 250 ohm | 0.229 | 0.333 | 25.8 | 22.0 | 3.85 |
| tt_hot_lowv, 600 mVppd at 500 ohm | 0.268 | 0.501 | 30.6 | 30.8 | -0.13 |

Waveforms of the tt_hot_lowv run show the retiming latch output (evp - evn)
swinging from +131 to -135 mV while its clock holds it (9.7 to 10.45 ns), as
the first latch takes the new bit at the same clock edge. At tt the same
output dips from +181 to 0 mV and recovers.

## 2 Latch in hold

The latch bench was run with the tracking and hold currents probed at 1.2 ns,
during hold and after the data input has changed.

| Corner | clock pair gate, mV | tail in tracking pair, uA | held vq at 0.95 ns, mV | vq at 1.55 ns, mV |
|---|---|---|---|---|
| tt_cold_lowv | -169 | 38 | -210 | -181 |
| tt | -169 | 62 | -216 | -157 |
| ss_hot | -173 | 66 | -258 | -211 |
| tt_hot_lowv | -170 | 79 | -220 | -120 |
| ff_hot_lowv | -166 | 96 | -178 | 83 |

## 3 FLL up leg

An operating point of the cp bench at vctrl 0.85 V shows the FLL up source
(XMPF) in triode at every corner, under the fixed cascode XMPFC.

| Corner | XMPF Vds, mV | XMPF Vdsat, mV | vcu, V | vru, V | leg current, uA |
|---|---|---|---|---|---|
| tt | 111 | 254 | 0.725 | 1.527 | 14.2 |
| ss_cold | 100 | 222 | 0.448 | 1.429 | 13.5 |
| ss_cold_rclow | 70 | 228 | 0.522 | 1.495 | 10.7 |

## 4 Divide-by-two

A deck with the divider, the clock mux in half-rate mode and its latch loads
(the clocking bench's own fixtures, 400 mVppd clock from 500 ohm) was run for
30 ns, once from the operating point and once with the outputs and master
nodes set 200 mV apart by .ic.

| Corner | start | output swing, mV | output frequency, MHz |
|---|---|---|---|
| tt_hot_lowv | operating point | -13 to 6 | 624 |
| tt_hot_lowv | 200 mV apart | -16 to 8 | 628 |
| ss_hot | operating point | -11 to 4 | 633 |
| ss_hot | 200 mV apart | -18 to 10 | 370 |

An operating point with the clock held static gives the master tail current
below.

| Corner | master tail, uA | divides in the clocking bench |
|---|---|---|
| tt | 85 | yes |
| ss_cold | 54 | yes |
| ss_cold_rclow | 61 | no |
| tt_hot_lowv | 74 | no |

## 5 pdgain phase order at tt

The pdgain run deck at tt was run with its phase list cut to one point, once
for each of the nine points, and with other changes as listed. The net current
is the bench's own (10 to 16.4 ns) unless stated.

| Run | net current at source phase -0.1 UI, uA | zero_phase_ui |
|---|---|---|
| bench, nine points in one session, 10 ps step | -1.87 | +0.039 |
| nine points in one session, 2 ps step | +6.29 | -0.166 |
| each point in its own session, 10 ps step | +5.99 | -0.156 |
| points -0.1 and 0 in one session | +5.99 | |
| points -0.5 and -0.1, 42 ns: 10 to 16.4, 22.8 to 29.2, 35.6 to 42 ns | +5.99, +6.06, +6.09 | |
| point -0.1 alone, step 10, 5, 2, 1, 0.5 ps (2 ps run: CPU 52 s) | +6.00, +6.23, +6.29, +6.31, +6.31 | |

Each point in its own session at the other locked corners gives the figures
below, beside the bench's.

| Corner | zero_phase_ui, own sessions | zero_phase_ui, bench | kpd_ua_per_ui, own sessions |
|---|---|---|---|
| ss_hot | 0.000 | 0.020 | 45.8 |
| ss_cold | 0.008 | 0.009 | 48.4 |
| ff_cold | 0.027 | 0.032 | 64.9 |

## 6 Converter start state

Three cml2cmos converters on the demux bench's own CML sources, whose data
inputs are held high from time 0, were run for 6 ns with the header of each
corner. The output at 2 ns is given below.

| Corner | even and odd outputs at 2 ns |
|---|---|
| tt, ss_hot, ss_cold, ff_cold, tt_cold, ss_cold_highv | vdd (right) |
| tt_hot, tt_hot_lowv, ff_hot_lowv, ss_cold_rclow, ff_hot_rchigh | 0 V (wrong) |

In the demux runs at tt_hot_lowv, ff_hot_lowv and ss_cold_rclow, the first
word of wdiv states 1, 2 and 3 reads 00000000 where the stream gives
11000000, 11110000 and 11111100, and the other four words of every state match
the stream in order.
