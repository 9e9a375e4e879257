# Incleva

Incleva is the 1.25 Gb/s receive end of a serial host link, sold as IP for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to
105 C). A fixed CTLE feeds a half-rate linear phase detector of four CML latches and two XORs, whose Error and
Reference pulses drive a glitch-free charge pump into a series-RC loop filter. The filter tunes a four-stage CML
ring VCO at 625 MHz with sixteen switched-capacitor bands. The detector's second latches give the retimed even and
odd bits, which CML-to-CMOS converters and two 1:4 demultiplexers hand to the logic as 8 bits at 156.25 MHz. Every
block of the data path is hand-written SPICE on the kit's devices.

## 1 Block diagram

```
 far end   coupled RLGC ladder   pads     term    CTLE      L1/L2,L3/L4 + XOR x2     pump   filter   VCO
 PRBS7 -50R-[ 6 dB @ 625 MHz ]-200fF-+-[2x50R]-[ RS||CS ]-+-[latches]-Error/Ref-->[CP]-->[R,C1,C2]-->[ring x4]-+
 PRBS  -50R-[ aggressor pair, -30 dB ]        VCM           |     ^ CK (625 / 312.5 MHz)                     |
                                                            |     +--[clock mux]<-[div2]<--------------------+
                              even, odd bits <--------------+                                                |
   [CML->CMOS x2]-[demux 1:4 x2]-- rdata[7:0], rclk --> logic <-- ref 78.125 MHz      fbclk = VCO/4 <-------+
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

Every figure below comes from the clean-clone CI run of 2026-12-20 (`.ci/run`, whole `signoff run`, recorded in
runs/ci_run_1.md), on the schematic of every block (transistors, with estimated wire loads, no layout). No figure comes from a model yet: the bit-level model is not built. Limits are the specification's, in
signoff/incleva.limits.toml, except the three rows marked as the project's own.

| Row | Figure | Limit | Corners | State |
|---|---|---|---|---|
| lane_prbs_tt | 0 bit errors in 128 compared bits | 0 | tt | met |
| lane_prbs | 0 errors in 128 bits at every corner | 0 | all four | met |
| lane_bits | 128 bits after 32 of settling | at least 127 | all four | met |
| eye_height | 594, 467, 580 and 502 mVppd (tt, ss_hot, ss_cold, ff_cold) | at least 60 | all four | met |
| eye_width | 0.835, 0.897, 0.835 and 0.878 UI | at least 0.55 | all four | met |
| energy | 20.5 pJ/bit | at most 47 | tt | met |
| channel_loss | 6.153 dB at 625 MHz | 6.0 to 6.3 | tt | met |
| channel_xtalk | -29.04 dB | -30 to -28 | tt | met |
| channel_pulse | 0.107 % | at most 5 | tt | met |
| cp_mismatch | 1.79 % worst (ff_cold) | at most 5 | all four | met |
| cp_mismatch_mc | 12.9 % worst of 30 samples | at most 5 | tt | pending |
| vco_cover_low | 544.4 MHz worst (ff_cold) | at most 560 | all four | met on the schematic |
| vco_cover_high | 733.2 MHz worst (ss_hot) | at least 700 | all four | met on the schematic |
| vco_pushing | 1.13 %/100 mV worst (ss_cold) | at most 2 | all four | met on the schematic |
| pd_gain (own) | 45.0 to 64.5 uA/UI | 35 to 70 | all four | met |
| pd_zero_phase (own) | 0.009 to 0.039 UI | -0.1 to 0.1 | all four | met |
| demux_order (own) | words in order from all four wdiv states | 1 | tt | met |

The training, tracking, model agreement, logic and flow rows wait for the model, the logic and the flow, and stand
in signoff/pending with every other open item. The VCO rows hold the schematic until the VCO is drawn.

## 4 Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make lane` | the lane at tt on transistors, printing its figures and writing doc/img/eye_tt.png |
| `make test` | what CI runs: the unit tests, `signoff run signoff/incleva.toml` whole, then signoff/pending |

`make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner, and `make corners BENCH=vco` records a bench at
every corner under runs/.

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
| tools/ | plot generators |
| doc/ | design review, design notes and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
| runs/ | recorded runs |
