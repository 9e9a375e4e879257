# Model characterisation records

The characterise bench (incleva/characterise.py) measures the blocks at one corner through the corner's own header
and netlist and writes the parameter file of the bit-level model. The train and lane benches call the same code in
their own runs. Every figure here is from the schematic of every block (transistors with estimated wire loads, no
layout), on the real bias cell and one board supply through the package. `make characterise` runs the bench at the
four corners and records runs/characterise/CORNER.params and CORNER.txt. The first line of each recorded file names
its generator, the corner and a SHA-256 digest of the circuit sources the characterisation reads (cells/*.spice,
levels/*.spice, layout/*.py, benches/channel_ladder.spice and incleva/pdgain_deck.py, which writes the detector's
sweep deck). The unit test
test_recorded_characterisations_match_the_circuits fails when a recorded file carries another digest or none.

The files now under runs/characterise are those of commit 150c0a2 (section 6). They carry no digest, measure only
three bands over vctrl, and the model refuses them, so that test and the logic bench fail until `make characterise`
is run again on the final circuits and tools/make_cases.py rewrites tests/cases from them. They were not
regenerated here, because the circuits are still changing.

## 1 Measurements

Each VCO parameter comes from the run listed below. Every VCO run carries the lane's clock path (clock mux,
detector with its data held, the three clock converters and fbdiv) at a 20 ps step, as the lane does, and starts
the ring from a kick about its own operating point (design notes, 11.9). The other parameters are measured as in
section 6.

| Parameter | Run | Method |
|---|---|---|
| vco, every band at 0.6, 0.85 and 1.1 V | vco_probe, vco_sweep | A probe on band 8 at 0.85 V sizes the plateaus. The sweep steps every band upwards in one ring start, 1.5 ns of wait and a half period measured, once at each level from its own operating point. |
| vco_pushing, every band | vco_sweep | The same plateaus at 0.85 V with the board supply 100 mV higher, from its own operating point, against the 0.85 V level. |
| vco, holding band | vco_holding | The band nearest 625 MHz at 0.85 V alone, 4.5 periods after a start from its operating point, one whole period measured, at 0.6, 0.85 and 1.1 V and at three finer levels 50 mV apart about its 625 MHz point on the swept curve. These points replace the sweep's. |
| vco_pushing, holding band | vco_holding | The same at 0.85 V with the supply 100 mV higher. |
| clock_delay_s | vco_holding | Ring output crossing to detector clock crossing, at the holding band's level nearest 625 MHz. |

## 2 Agreement with a steady ring

`python3 -m incleva.characterise check FOLDER BAND:VCTRL ...` runs a steady ring at each point from the run
folder's header, netlist and parameter file (the clock path without fbdiv, vctrl from a source, kicked about its
operating point, 24 ns, frequency from the rising crossings after 8 ns) and prints it beside the model's value,
interpolated as the model interpolates. The lane's snapshot run starts its ring the same way. A ring restarted from
such a snapshot, with the nodes behind open band switches at their operating point as the lane leaves them, ran at
627.70 MHz at tt band 8 and 0.75 V over 160 ns, and the kicked ring at 627.75 MHz.

The figures below are from `check` on the final characterisations at tt (build/sim/train_tt_v2) and ss_hot
(build/sim/char_ss_hot_v2), in ppm of the steady ring.

The table below gives the model's frequency, the steady ring's and their difference.

| Corner | Band | vctrl, V | Model, MHz | Steady ring, MHz | Difference, ppm | Source of the model's point |
|---|---|---|---|---|---|---|
| tt | 8 | 0.725 | 624.769 | 624.702 | +108 | holding band, between 0.705 and 0.755 V |
| tt | 8 | 0.6 | 613.660 | 613.660 | +0 | holding band |
| tt | 8 | 0.85 | 640.761 | 640.756 | +8 | holding band |
| tt | 8 | 1.1 | 671.718 | 671.722 | -5 | holding band |
| tt | 0 | 0.6 | 360.734 | 360.729 | +12 | sweep |
| tt | 12 | 0.85 | 834.894 | 835.549 | -784 | sweep |
| tt | 15 | 1.1 | 1059.865 | 1060.937 | -1011 | sweep |
| ss_hot | 13 | 0.9672 | 624.442 | 624.466 | -38 | holding band, between 0.93 and 0.98 V |
| ss_hot | 13 | 0.95 | 622.519 | 622.543 | -39 | holding band, between 0.93 and 0.98 V |
| ss_hot | 13 | 0.6 | 582.273 | 582.261 | +20 | holding band |
| ss_hot | 13 | 0.85 | 610.756 | 610.751 | +8 | holding band |
| ss_hot | 13 | 1.1 | 637.550 | 637.559 | -14 | holding band |
| ss_hot | 12 | 0.975 | 584.170 | 585.180 | -1726 | sweep, between 0.85 and 1.1 V |
| ss_hot | 14 | 0.925 | 661.244 | 661.860 | -931 | sweep, between 0.85 and 1.1 V |
| ss_hot | 0 | 0.6 | 242.455 | 242.485 | -123 | sweep |
| ss_hot | 8 | 0.85 | 436.144 | 436.259 | -262 | sweep |
| ss_hot | 15 | 1.1 | 726.359 | 725.892 | +644 | sweep |

Every point of the holding band lies within 40 ppm at ss_hot and 110 ppm at tt, the model's 625 MHz point
included. The other bands come from the sweep. Its segments opened on the way up leave the top bands at tt up to
0.1 % slow, its short waits leave up to 650 ppm at ss_hot, and between swept levels the model's chord adds up to
0.17 % there (band 12 at 0.975 V).

The former characterisation read 0.1 to 0.4 % fast against a steady ring that was started from a kick 70 mV above
the ring's common mode, which leaves the floating band-segment nodes 0.12 V low for microseconds (design notes,
11.9). That ring ran band 8 at tt and 0.75 V at 626.77 MHz, where the former characterisation gave 627.64 MHz
(+1390 ppm) and both the ring started the lane's way and the kicked ring of this change give 627.70 to 627.75 MHz.
At ss_hot band 13 at 0.85 V the first version of this change read +1475 ppm, because a band step settles in
4.5 ns there and the sweep waited 1.5 ns (section 5).

## 3 Figures

The summary that each final run printed is given below.

| Figure | tt (train_tt_v2) | ss_hot (char_ss_hot_v2) |
|---|---|---|
| band holding 625 MHz | 8 | 13 |
| vctrl at 625 MHz, V | 0.7269 | 0.9722 |
| Kvco there, MHz/V | 120.5 | 111.8 |
| levels of the holding band, V | 0.6, 0.655, 0.705, 0.755, 0.85, 1.1 | 0.6, 0.85, 0.93, 0.98, 1.03, 1.1 |
| band 0 at 0.6 V, band 15 at 1.1 V, MHz | 360.73, 1059.86 | 242.46, 726.36 |
| pushing of the holding band, largest of all bands, %/100 mV | 1.040, 1.360 | 1.129, 1.334 |
| clock delay, ps | 99.6 | 126.3 |

kpd, pd_zero_ui, the FLL legs, the droop, the filter, the pulse, crosstalk, limiting, noise and vwin come from
unchanged code and equal the figures of section 6.1 at both corners.

## 4 CPU

The table below gives each step's CPU seconds as the bench printed them. Other engineers' simulations shared the
machine, at a load average of 3.7 to 5.6 during the runs of this change and about 0.5 during the base run of the
former method (build/sim/char_tt_base, commit e82f244). The steps that did not change (pdgain to vwin) show the
load: they cost 49.4 s in the base run and 57.6 to 77.2 s in the runs of this change.

| Step | tt, former (char_tt_base) | tt (char_tt_new3) | tt (train_tt_v2) | ss_hot (char_ss_hot_v2) |
|---|---|---|---|---|
| vco_probe | 5.8 | 8.7 | 8.9 | 8.2 |
| vco_sweep (every band, three levels and the raised supply) | 25.9 (every band at 0.85 V) | 116.9 | 101.8 | 162.7 |
| vco_holding | | | 52.9 | 88.3 |
| vco_curves, three bands | 14.3 | 26.8 | | |
| vco_pushing, three bands | 7.6 | | | |
| pdgain | 28.5 | 34.8 | 34.6 | 50.8 |
| vctrl, filter, front_end, noise | 9.7 | 11.8 | 10.8 | 10.7 |
| vwin | 11.2 | 16.6 | 12.2 | 15.7 |
| total | 103.1 | 215.7 | 223.9 | 336.3 |

Scaled by the unchanged steps to the base run's conditions, the final characterisation costs about 190 CPU s at tt
and 215 CPU s at ss_hot, against 103 s for the former one at tt, so it misses the plan's 180 CPU s by about 6 % at
tt and 20 % at ss_hot, where the slower ring lengthens every plateau. Two cuts were not taken, because each costs the
holding band's accuracy: measuring the holding band only at its finer levels and 0.85 V (2 of its 7 runs, about
30 s at ss_hot), and shorter plateaus in the sweep.

## 5 Runs on the way

Every run below is `signoff sim signoff/incleva.toml BENCH --corner C -j 1 --out build/sim/FOLDER` on this branch.

| Folder | Code | Result |
|---|---|---|
| char_tt_base | commit e82f244, former method | figures of section 6 to the last digit at tt; 103.1 CPU s (VCO 53.7) |
| char_tt_new1 | every band at three levels and pushing, bands rising with 1.8 ns waits, finer levels fixed | band 8 at 0.75 V 627.74 MHz, lock point 0.7269 V; 266 CPU s (VCO 173), load 5.6 |
| char_tt_new2 | bands four at a time upwards, raised supply in the same session | 204 CPU s (VCO 149) |
| char_tt_new3, first try | plateaus paced by a deck parameter | ngspice refused speed without braces in the B source; fixed |
| char_tt_new3 | finer levels about the 625 MHz point, commit 70644df | 216 CPU s (VCO 152); check at tt within +180 ppm at 14 points, lock point +119 ppm |
| train_tt, train_ss_hot | commit 70644df | every row met at both (runs/train.md, section 7); check at ss_hot +553 to +2396 ppm at 11 points, at tt +93 ppm at the lock point |
| char_ss_hot_v2 | commit 6b9a5af | section 2 and 3 figures at ss_hot; 336 CPU s (VCO 259), load 3.8 |
| train_tt_v2 | commit 6b9a5af | section 2 and 3 figures at tt |

Scratch decks at tt and ss_hot, each one ngspice run at a time, located the causes: a 40 ns steady ring from the
former kick against one from a kick about the operating point and against a restart from the lane's snapshot; plateaus
of 6 periods after every band step up and down at 0.85 V at tt, which give the settling and the 55 ppm a segment;
and band steps at ss_hot with 12 ns plateaus, which give the 4.5 ns settling there.

## 6 Recorded characterisations of commit 150c0a2

The four files runs/characterise/CORNER.params were written by the former method, one corner at a time, with

    signoff sim signoff/incleva.toml characterise --corner CORNER -j 1 --out build/characterise/CORNER

at commit 150c0a2, and runs/characterise/CORNER.txt holds what each run printed. That method measured every band at
0.85 V, three bands over vctrl and their pushing at one level, and vctrl stepped inside one ring start.

### 6.1 Figures

The summary that each recorded run printed is given below.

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

### 6.2 CPU

The table below gives each recorded run's CPU seconds as the bench printed them. Other simulations shared the machine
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

### 6.3 Checks against other records

The characterised VCO was compared with ring runs started the way the lane starts its ring, from a snapshot of the
stage outputs of a steady run with every other node at its operating point. On the holding band the curve gives
625.70 MHz at 0.7331 V at tt, where such a run gave 625.63 to 625.67 MHz, and 622.77 MHz at 0.95 V on band 13 at
ss_hot against 622.46 MHz. Runs started instead from their own operating point with a kick ran 0.04 to 0.12 % slower,
which is why the lane's own search (runs/ci_run_2.md) found 0.733, 0.979, 0.798 and 0.711 V.

The pdgain run gives the same gain and zero as the nine-point pdgain bench in CI (54.7, 51.2, 49.5 and 65.0 uA/UI,
-0.008, -0.017, -0.018 and -0.002 UI) within 2.6 uA/UI and 0.005 UI. The FLL legs on the real bias differ from the cp
bench's fixed 50 uA bias (15.0 to 16.5 uA): they run 15 to 25 % low at the slow corners and 24 to 31 % high at
ff_cold. Pushing of the holding band lies within 0.16 %/100 mV of the vco bench's figure for that band at 0.85 V.

### 6.4 Lane after the split of incleva/lane.py

The lane was run once at tt after the split, with vwin in the lane from main:

    signoff sim signoff/incleva.toml lane --corner tt -j 1 --out build/characterise/lane_tt

It gave 0 errors in 128 bits, 578.39 mVppd and 0.810 UI, 20.665 pJ/bit, 0.105 UI of start phase error, band 8 at
0.733 V and 30.5 ppm of preload error, the figures of the vwin record's lane at tt (runs/vwin.md, section 6). Without
vwin, CI gave 578.6 mVppd and 0.810 UI (runs/ci_run_2.md). The run cost 334 CPU s, 47 s of it the lane's own VCO
search and 1.50 CPU s a bit. The command exits 1 because model_eye has no value yet, as before.

## 7 Records of the source tidy

The source tidy moved the pdgain deck into one writer (incleva/pdgain_deck.py, which also writes benches/pdgain.sp),
gave cells/vco.spice its reasons once per group of devices and let layout/vco.py read the schematic through
incleva.spice. The digest changed, so the four corners were characterised again at commit 7072721, in parallel, one
thread each:

    signoff sim signoff/incleva.toml characterise --corner CORNER -j 1 --out build/sim/characterise_CORNER
    python3 -m incleva.characterise record CORNER ... runs/characterise

Every line of the four parameter files after the first is the same as before, so every model parameter is
unchanged. The printed figures are the same apart from the CPU seconds, which now hold user and system time (they
held user time alone before). tools/make_cases.py then rewrote tests/cases with no change.

The review of that change then moved the pdgain deck's window and UI into the writer's constants and the driver rows'
heights into one function of layout/vco.py, with the same decks and the same GDS. Both files count in the digest, so
the four corners were characterised again the same way at commit 2d845bf, and again every parameter line is the same
and tests/cases did not change.
