# Incleva

Incleva is the 1.25 Gb/s receive end of a serial host link, sold as IP for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to
105 C). A fixed CTLE feeds a half-rate linear phase detector of four CML latches and two XORs, whose Error and
Reference pulses drive a glitch-free charge pump into a series-RC loop filter. The filter tunes a four-stage CML
ring VCO at 625 MHz with sixteen switched-capacitor bands. The detector's second latches give the retimed even and
odd bits, which CML-to-CMOS converters and two 1:4 demultiplexers hand to the logic as 8 bits at 156.25 MHz. The
even demultiplexer is clocked on the rising crossing of the 625 MHz clock and the odd one on the falling crossing,
each from its own converter, so five converters sit on the clock, data and VCO lines. Every
block of the data path is hand-written SPICE on the kit's devices.

## 1 Block diagram

```
 far end   coupled RLGC ladder   pads     term    CTLE      L1/L2,L3/L4 + XOR x2     pump   filter   VCO
 PRBS7 -50R-[ 6 dB @ 625 MHz ]-200fF-+-[2x50R]-[ RS||CS ]-+-[latches]-Error/Ref-->[CP]-->[R,C1,C2]-->[ring x4]-+
 PRBS  -50R-[ aggressor pair, -30 dB ]        VCM           |     ^ CK (625 / 312.5 MHz)                     |
                                                            |     +--[clock mux]<-[div2]<--------------------+
                              even, odd bits <--------------+                                                |
   [CML->CMOS x4]-[demux 1:4 x2]-- rdata[7:0], rclk --> logic <-- ref 78.125 MHz      fbclk = VCO/4 <-------+
```

## 2 Verification of the lane

The lane bench (incleva/lane.py) runs the whole data path on transistors at each corner. It first characterises
the VCO inside the lane's own clock path, with vctrl forced, to find the band and vctrl for 625 MHz within 0.05 %.
The ring then starts from a snapshot of that steady oscillation, and the PRBS7 source is timed from the
snapshot's clock edges and the front end's measured data delay, so 32 bits of settling are enough before 128 bits
are compared at the demultiplexer outputs. The far-end driver, the aggressor pair, 40 mVpp of 50 MHz ripple
through the package and seeded input-referred noise sized from the CTLE's .noise run are the bench's only ideal
sources.

## 3 Results

Every figure below comes from the clean-clone CI run of 2026-12-21 (`.ci/run`, whole `signoff run`, recorded in
runs/ci_run_2.md), on the schematic of every block (transistors, with estimated wire loads, no layout). No figure
comes from a model yet: the bit-level model is not built. Limits are the specification's, in
signoff/incleva.limits.toml, except the rows marked as the project's own.

| Row | Figure | Limit | Corners | State |
|---|---|---|---|---|
| lane_prbs_tt | 0 bit errors in 128 compared bits | 0 | tt | met |
| lane_prbs | 0 errors in 128 bits at every corner | 0 | all four | met |
| lane_bits | 128 bits after 32 of settling | at least 127 | all four | met |
| eye_height | 579, 514, 562 and 503 mVppd (tt, ss_hot, ss_cold, ff_cold) | at least 60 | all four | met |
| eye_width | 0.810, 0.796, 0.822 and 0.865 UI | at least 0.55 | all four | met |
| energy | 20.7 pJ/bit | at most 47 | tt | met |
| channel_loss | 6.153 dB at 625 MHz | 6.0 to 6.3 | tt | met |
| channel_xtalk | -29.04 dB | -30 to -28 | tt | met |
| channel_pulse | 0.107 % | at most 5 | tt | met |
| cp_mismatch | 0.98 % worst (ss_hot) | at most 5 | all four | met |
| cp_mismatch_mc | 9.10 % worst of 30 samples, after three recorded attempts | at most 5 | tt | pending |
| vco_cover_low | 542.6 MHz worst (ff_cold) | at most 560 | all four | met on the schematic |
| vco_cover_high | 723.3 MHz worst (ss_hot) | at least 700 | all four | met on the schematic |
| vco_pushing | 1.45 %/100 mV worst (ss_cold), on the real bias and loads | at most 2 | all four | met on the schematic |
| pd_gain (own) | 49.5 to 65.0 uA/UI | 35 to 70 | all four | met |
| pd_zero_phase (own) | -0.018 to -0.002 UI | -0.1 to 0.1 | all four | met |
| pd_gain_tt_range (own) | 49.8 to 58.9 uA/UI | 35 to 70 | tt at -40 and 105 C, 1.71 to 1.89 V | met |
| pd_zero_phase_tt_range (own) | -0.013 to -0.003 UI | -0.1 to 0.1 | as above | met |
| pd_gain_ff_hot_lowv (own) | 47.9 uA/UI | 35 to 70 | ff_cold's process and passives at 105 C, 1.71 V | met |
| pd_zero_phase_ff_hot_lowv (own) | +0.016 UI | -0.1 to 0.1 | as above | met |
| demux_order (own) | words in order from all four wdiv states | 1 | tt | met |
| demux_order_tt_hot_lowv (own) | words in order from all four wdiv states | 1 | tt at 105 C, 1.71 V | met |

The training, tracking, model agreement, logic and flow rows wait for the model, the logic and the flow, and stand
in signoff/pending with every other open item. The VCO rows hold the schematic until the VCO is drawn.

Each block's shortest bench was also run at twelve crossed corners that mix process, passives, supply and
temperature beyond the locked four (runs/crossed.md). Every row holds there; the CTLE's peaking and the latch swing
with low passives, and the VCO's overlap, pushing and Kvco targets, miss the plan's block targets and are listed in
signoff/pending.

The whole CI costs 39 CPU minutes and 350 s of wall time on 8 cores, and 32 CPU minutes and 16 minutes of wall
time on two; the lane costs 0.73 to 1.17 CPU s a bit (runs/ci_run_2.md).

## 4 Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make lane` | the lane at tt on transistors, printing its figures and writing doc/img/eye_tt.png |
| `make test` | what CI runs: the unit tests, `signoff run signoff/incleva.toml` whole, then signoff/pending |

`make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner, and `make corners BENCH=vco` records a bench at
every corner under runs/. `make crossed` runs each block's shortest bench at the twelve crossed corners of
corners/crossed.toml and records them under runs/crossed/ (about 2 CPU hours; runs/crossed.md), and `make interior`
runs the lane at the typical process at 105 C and 1.71 V and at 85 C and 1.80 V, recording each run, failures too,
under runs/.

The project needs `signoff`, the sign-off command of this machine, which judges every figure against the locked
limits in signoff/incleva.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending with its reason. The project also needs ngspice
and the SKY130 kit under PDK_ROOT, and Python 3 with the packages of requirements.txt.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| levels/ | the detector and the lane top, levels above the cells |
| benches/ | ngspice decks of the block benches, and the channel fixture |
| incleva/ | measurement code and the lane bench |
| tests/ | unit tests of the measurement code, and planted faults |
| tools/ | plot generators and the crossed-corner sweep |
| corners/ | the crossed corners, a configuration that includes the sign-off one |
| doc/ | design review, design notes and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
| runs/ | recorded runs |
