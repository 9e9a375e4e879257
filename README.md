# Incleva

Incleva is the 1.25 Gb/s receive end of a serial host link, sold as IP for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to
105 C). A fixed CTLE feeds a half-rate linear phase detector of four CML latches and two XORs, whose Error and
Reference pulses drive a glitch-free charge pump into a series-RC loop filter. The filter tunes a four-stage CML
ring VCO at 625 MHz with sixteen switched-capacitor bands. The detector's second latches give the retimed even and
odd bits, which CML-to-CMOS converters and two 1:4 demultiplexers hand to the logic as 8 bits at 156.25 MHz. The
even demultiplexer is clocked on the rising crossing of the 625 MHz clock and the odd one on the falling crossing,
each from its own converter, so five converters sit on the clock, data and VCO lines. A window monitor (vwin)
tells the logic when vctrl leaves 0.6 to 1.1 V. Every block of the data path is hand-written SPICE on the kit's
devices, and the VCO is drawn (layout/vco.py) and simulated everywhere as its extraction. The SystemVerilog logic trains the lane against the 78.125 MHz reference (a binary band search with a
fifth count, FLL bursts on the pump's own 16 uA legs to within 0.2 %, then the detector), keeps a lock that needs
both the count within 0.1 % and vctrl inside the window, runs idle and wake with a refresh every 0.5 ms, checks
PRBS7 and PRBS31, and hands out 16-bit words on a 78.125 MHz word clock with APB registers and sticky errors.
The band is held after training, so a die temperature change of some tens of degrees can carry vctrl out of the
window on that band; the lane then drops lock and rx_valid and trains again from the band search. CTRL's half bit
is taken only while the lane is disabled: write half with enable low, then set enable. A half written together
with enable, or while the lane is enabled, leaves the lane at its present rate until it is next disabled or idle,
while CTRL reads back the written value.

## 1 Block diagram

The diagram below follows levels/lane.spice. The far-end driver, the channel and the pads belong to the lane bench.

```
 PRBS7 -50R-[ RLGC ladder, 6 dB at 625 MHz ]-+-200fF- padp, padn -+->[term 2x50R]<-- vcm
 PRBS  -50R-[ aggressor pair, -30 dB       ]-+                    +->[CTLE]-- dp, dn -->[detector L1..L4, XOR x2]

 detector -- Error, Reference -->[pump]-- vctrl --+-->[filter R, C1, C2]<-- park, vpark
                                   ^              +-->[vwin]-------------------> vlow, vhigh
          fll_up, fll_dn, sel, cp_en              +-->[ring x4, 16 bands]<----- b0..b3

 ring ---- vco (625 MHz) ---+------------------------------->[clock mux]-- ckp, ckn --> detector
                            +-->[div2]-- 312.5 MHz -------------^   ^ half
                            +-->[CML->CMOS]-- vcocmos -->[fbdiv /4]--> fbclk

 detector even bits -->[CML->CMOS]-- even -->[demux 1:4]--> rdata1, 3, 5, 7
 detector odd bits  -->[CML->CMOS]-- odd  -->[demux 1:4]--> rdata0, 2, 4, 6
 ckp, ckn           -->[CML->CMOS]-- ckcmos  --> even demux, [wdiv /4]--> load (both demuxes), rclk
 ckn, ckp           -->[CML->CMOS]-- ckcmosn --> odd demux

 [bias] --> vbn, vbp, vcm, vpark          logic <-- rdata[7:0], rclk, fbclk, vlow, vhigh, ref_clk 78.125 MHz
```

## 2 Verification of the lane

The lane is verified in three layers. Block benches judge each block at the four corners. A bit-level C++ model
(model/) steps one bit at a time around the Verilated training logic (rtl/), on parameters that incleva/characterise.py
measures from the transistors at the same corner in the same build: the VCO's frequency over band and vctrl on the real
bias and loads with its pushing, the detector and pump as net charge per data transition against phase, the FLL
legs, the filter, vwin's thresholds, vctrl's leakage in idle, and the front end's pulse and crosstalk responses,
limiting and noise. The train bench trains the lane from reset on the model, wakes it from idle and tracks data
300 ppm off. `make characterised` runs the characterise bench under signoff at every corner of the two benches
before `signoff run`, and the train and lane benches read the parameter file whose inputs digest (the netlists and
models signoff hands the bench, the characterisation's code and ngspice's version) is their own, or characterise
afresh where none is, as under a planted fault. The lane bench trains again, takes the band and vctrl at which the logic locked on
the model, starts the transistor ring from a snapshot of its steady oscillation at those codes, and times the PRBS7
source so that the data starts 0.2 UI from the detector's zero. The loop must pull that phase in during 32 bits of
settling, and then 128 bits are compared at the demultiplexer outputs. The far-end driver, the aggressor pair,
40 mVpp of 50 MHz ripple through the package and seeded input-referred noise are the bench's only ideal sources. The
logic bench runs the Icarus reset test and 26 self-checking cases that close the logic's loops around the model on
the characterisations recorded at the four corners (runs/characterise/).

## 3 Results

Every figure below comes from the clean-clone CI run of 2026-12-23 at commit a8cb00a (`.ci/run`, whole
`signoff run` of both configurations, recorded in runs/ci_run_12.md), unless the row names another record. The VCO is
drawn, and every bench that holds it simulates Magic's C-only extraction of the drawing with the kit's poly head
terms put back (section 4); every other block is its schematic (transistors, with estimated wire loads). Source
"extracted VCO" marks a figure of a bench that holds the drawn ring; "model" marks a figure of the bit-level model,
whose parameters were characterised in the same build from the same circuits. signoff labels these rows "met on
the schematic", because the benches also hold schematic blocks. Limits are the specification's, in
signoff/incleva.limits.toml and signoff/vco.limits.toml, except the rows marked as the project's own. Error counts
from the model are estimates, with the model's stated random jitter (1.5 ps rms), the corner's measured noise at the
latch input and the lane's ripple assumed. Corners are given in the order tt, ss_hot, ss_cold, ff_cold.

| Row | Figure | Limit | Corners | Source | State |
|---|---|---|---|---|---|
| lane_prbs_tt, lane_prbs | 0 errors in 128 compared bits at every corner, on the model's codes, from a 0.2 UI start | 0 | all four | extracted VCO | met |
| lane_bits | 128 bits after 32 of settling | at least 127 | all four | extracted VCO | met |
| eye_height | 608, 465, 583 and 502 mVppd | at least 60 | all four | extracted VCO | met |
| eye_width | 0.896, 0.681, 0.888 and 0.790 UI | at least 0.55 | all four | extracted VCO | met |
| energy | 21.2 pJ/bit | at most 47 | tt | extracted VCO | met |
| model_eye | 5.2, 10.9, 11.8 and 9.4 % | at most 20 | all four | model and extracted VCO | met |
| lane_phase_end (own) | 0.059, 0.085, 0.046 and 0.063 UI | within 0.1 | all four | extracted VCO | met |
| review_capture_slack (own) | 332, 216, 275 and 406 ps | at least 25 | all four | extracted VCO | met |
| lock_time | 42.7, 40.9, 42.2 and 42.0 us | at most 50 | all four | model | met |
| lock_time_tt (own) | 42.7 us | at most 50 | tt | model | met |
| relock_time | 1.70 us after idles of 0.5 to 10 ms and wakes before, through and after a refresh | at most 2 | all four | model | met |
| relock_time_ff_hot_lowv (own) | 1.70 us | at most 2 | ff_cold's process and passives at 105 C, 1.71 V | model | met |
| idle_refresh_drift (own) | 0.009, 0.024, 0.002 and 0.003 % | at most 0.1 | all four | model | met |
| track_plus, track_minus | 0 errors in 1e6 bits at +300 and -300 ppm | 0 | all four | model estimate | met |
| track_bits | 1e6 | at least 1e6 | all four | model | met |
| jitter_tolerance (stretch) | 0.831, 0.759, 0.712 and 0.831 UIpp at 5 MHz | at least 0.4 | all four | model estimate | met |
| jtf_bandwidth (own) | 12.1, 11.3, 11.5 and 11.4 MHz | 4 to 13 | all four | model | met |
| jtf_peaking (own) | 0.37, 0.38, 0.37 and 0.49 dB | at most 1.1 | all four | model | met |
| logic_failures | 6 failed checks of 246 in 26 cases, all in the listed misses end_top_1p1 and end_bottom_1p1 (runs/ci_run_15.md) | 0 | tt | model | pending |
| logic_no_band | 4 cases raise no-band correctly | at least 1 | tt | model | met |
| logic_lock_cases (own) | 0 failed checks in the four lock cases | 0 | tt | model | met |
| reset_unknown, reset_checked | 0 unknown of 64 output bits checked | 0, at least 30 | tt | Icarus | met |
| vco_cover_low | 541.7 MHz worst (ff_cold), on the extraction with each MIM counted once | at most 560 | all four | extracted VCO | met |
| vco_cover_high | 722.7 MHz worst (ss_hot), on the extraction with each MIM counted once | at least 700 | all four | extracted VCO | met |
| vco_pushing | 1.32 %/100 mV worst band at vctrl 0.85 V (ss_cold), on the real bias and loads | at most 2 | all four | extracted VCO | met |
| ring_pushing | 0.472, 0.415, 0.495 and 0.506 %/100 mV, the ring alone on a bias fixture | at most 2 | all four | extracted VCO | met |
| vco_reach (own) | 1.09, 1.11, 0.98 and 1.08 steps, about the corner's measured vpark | at least 0.85 | all four | extracted VCO | met |
| vco_kvco_ratio (own) | 1.13, 1.12, 1.21 and 1.14 | at most 1.5 | all four | extracted VCO | met |
| vco_step (own) | 6.71, 6.81, 6.96 and 6.57 % | at most 7 | all four | extracted VCO | met |
| vco_start (own) | 21, 31, 31 and 14 ns from en, no initial condition | at most 300 | all four | extracted VCO | met |
| VCO drc, lvs | no violation in the KLayout deck or Magic's full rules; layout and schematic match | zero, match | | drawn VCO | met |
| idle_droop (own) | 0.025, 0.56, 0.009 and 0.008 mV/ms | at most 10 | all four | extracted VCO | met |
| idle_droop_ff_hot_lowv (own) | 0.14 mV/ms | at most 10 | ff_cold's process and passives at 105 C, 1.71 V | extracted VCO | met |
| vwin_low, vwin_high (own) | 0.601 to 0.608 V and 1.105 to 1.114 V | 0.575 to 0.625, 1.075 to 1.125 | all four | schematic | met |
| vwin hysteresis and supply (own) | 12.5 to 14.2 mV, at most 8.9 uA | 5 to 30 mV, at most 50 uA | all four | schematic | met |
| channel_loss | 6.153 dB at 625 MHz | 6.0 to 6.3 | tt | channel model | met |
| channel_xtalk | -29.04 dB | -30 to -28 | tt | channel model | met |
| channel_pulse | 0.107 % | at most 5 | tt | channel model | met |
| cp_mismatch | 1.19 % worst (ss_cold), pump on the bias cell | at most 5 | all four | schematic | met |
| cp_mismatch_mc | 3.86 % worst of 30 samples, and 4.17 % and 3.42 % in two draws of runs/cp.md section 8.3 | at most 5 | tt | schematic | met |
| pump_delay, pump_pole, pump_lag (own) | lag 1.58, 2.32, 1.58 and 1.11 ns (delay 0.69 to 1.49 ns, pole 0.41 to 0.84 ns) | 0 to 2.75 ns each | all four | schematic | met |
| vpark_level, vpark_supply (own) | 0.8470 to 0.8528 V at the corners and at 1.71 and 1.89 V | 0.84 to 0.86 | all four | schematic | met |
| capture_slack_floor (own) | 249, 33, 221 and 364 ps at 60 mVppd on the latch input | at least 25 | all four | schematic | met |
| vco_control_pole (own) | 134, 114, 84 and 155 MHz, the least over 0.6 to 1.1 V | at least 150 | all four | extracted VCO | pending |
| pd_gain (own) | 49.9 to 65.8 uA/UI | 35 to 70 | all four | schematic | met |
| pd_zero_phase (own) | -0.038 to -0.015 UI | -0.1 to 0.1 | all four | schematic | met |
| pd_gain_tt_range (own) | 48.8 to 60.0 uA/UI | 35 to 70 | tt at -40 and 105 C, 1.71 to 1.89 V | schematic | met |
| pd_zero_phase_tt_range (own) | -0.028 to -0.003 UI | -0.1 to 0.1 | as above | schematic | met |
| pd_gain_ff_hot_lowv (own) | 45.6 uA/UI | 35 to 70 | ff_cold's process and passives at 105 C, 1.71 V | schematic | met |
| pd_zero_phase_ff_hot_lowv (own) | +0.047 UI | -0.1 to 0.1 | as above | schematic | met |
| demux_order (own) | words in order from all four wdiv states | 1 | tt | schematic | met |
| demux_order_tt_hot_lowv (own) | words in order from all four wdiv states | 1 | tt at 105 C, 1.71 V | schematic | met |
| half_clock_ratio_tt_hot_lowv (own) | 2.000, detector clock period over the ring's in half-speed mode | 1.99 to 2.01 | tt at 105 C, 1.71 V | extracted VCO | met |
| half_clock_swing_tt_hot_lowv (own) | 706 mVppd on the smallest half cycle | at least 400 | tt at 105 C, 1.71 V | extracted VCO | met |

The six failed logic checks (runs/ci_run_15.md) are in the two cases that put the target 1.1 step beyond an end band
and expect no-band: on the extracted ring's characterisation the end bands reach the target inside vwin's window, so
the case's premise fails, and at the top band the logic locks on the reachable target. Both stay in unchanged as
listed misses (logic_failures in signoff/pending), and the cases 0.3 step beyond what an end band reaches at the
window's ends raise no-band. drift_hot_to_cold, which ended unlocked on the earlier characterisation, passes its 9
checks on the one re-recorded for the limiter div2; why its lane lost lock a third time there was not found
(design notes 10.21). On the
repaired circuits model_eye reads at most 11.8 % (ss_cold), against 19.9 % at ss_hot before the repairs.
The flow rows are not built. They stand in signoff/pending with every other open item. The four planted faults (a
pump cascode slip, a band-search comparison slip, a VCO band-capacitor slip that the layout redraws, and a slip in
the VCO's drawing) are each caught, the last by lvs.

In half-speed mode div2 divides the running ring by exactly two (period ratio 1.9999 to 2.0000) at tt, ss_cold,
ff_cold and all thirteen crossed corners of `make half_clock` (runs/half_clock.md section 2, extracted VCO). The
half-speed detector clock swings only 387 mVppd at ss_cold and 315 mVppd at ss, -40 C, 1.71 V with low passives,
below the 400 mVppd asked at the row's point, and the bench gives no figure at ss_hot, where its probe stops
before div2 runs. Both stand in signoff/pending.

Each block's shortest bench was also run at twelve crossed corners that mix process, passives, supply and
temperature beyond the locked four (runs/crossed.md, runs/vwin.md, runs/idle.md), on the schematic VCO before it
was drawn; those runs were not repeated on the extraction. The VCO with its linear control stage held every locked
row there, and its band step missed the project's 7 % by 0.018 % at one crossing; the earlier blocks' figures
there, vwin's thresholds at four crossings and the plan targets that miss are listed in signoff/pending.

The whole CI cost 129.1 CPU minutes and 1874 s of wall time on 8 cores (runs/ci_run_12.md), against the plan's
110 CPU minutes and the specification's aim of 30 minutes. The characterisation is made once a build by
`make characterised`, 315 to 599 CPU s a point at the five points of the train and lane benches, after which a
corner of the train bench costs 13 to 17 CPU s and of the lane 292 to 403 CPU s (1.3 to 1.8 CPU s a transistor
bit). The vco bench costs 210 to 259 CPU s a corner against 180, because it simulates the extraction's 2059
capacitors. Most of the characterisation's time is in operating points, which fall back to true gmin stepping on the
park bandgap (design notes 11.15); the lane holds the bandgap's mirror gate while its operating point is solved
(design notes 11.16). cpu_budget stays in signoff/pending.

## 4 VCO layout

layout/vco.py draws the VCO with gdstk on the kit's layers and writes build/gds/vco.gds (make gds). One stage cell is
placed four times, stacked around eight met4 ring tracks in phase order, with its 21 tail units interdigitated in one
row and its 15 band segments in a row on each side, each MIM over its own switch. The control stage and the decoder
with its fifteen band-line drivers sit below the stack. signoff/vco.toml judges the drawn ring alone: DRC in the
kit's KLayout deck and Magic's full rules, LVS in Magic and netgen, and the row ring_pushing on the bench `ring`.

The plot below is made by tools/plot_layout.py from build/gds/vco.gds.

![VCO layout](doc/img/vco_layout.png)

`make pex` corrects Magic's C-only extraction in two ways before any bench sees it. Magic gives every
res_generic_po only its w and l, so the kit's head term r (29 ohm of each 446 ohm load at tt) is put back from the
schematic (incleva/pex_heads.py). Magic also puts the met4-over-met3 area term (84.03 aF/um2, read from the kit's
Magic technology file) between the plates of every MIM, because capm lies on a plane of its own outside the metal
stack, while the kit's cap_mim_m3_1 model already holds that structure. incleva/pex_mim.py takes it off the
capacitor between each MIM's plates, which removes 419.5 fF from the cell and 49.3 fF from each ring node. Both
configurations simulate the corrected netlist (build/pex/vco.spice), and `-D vco_pex=build/pex_magic/{cell}.spice`
selects Magic's own, with its term kept. The area below is that of the re-centred cell, and the wiring and band
figures are from Magic's netlist of the cell before the MIM step and the re-centring (runs/ci_run_6.md and
runs/vco.md section 8). runs/extraction.md has the corrected netlist's.

| Figure | Value |
|---|---|
| area | 39,433 um2 |
| wiring added by extraction, whole cell | 3848 fF |
| wiring on each ring node | 107.0 to 110.3 fF (about 31 fF to vss, 42 fF to the node's own segment plates, 17 to 23 fF to other ring nodes, 15 to 16 fF to the tails), against the 6 fF wire loads that the schematic carried |
| wiring on each band line | 122 to 282 fF |
| band 0 at 0.85 V, extracted against schematic | -0.07, +0.40, +0.60 and -0.73 % |
| band 8 at 0.85 V, extracted against schematic | +0.15, +0.93, +1.27 and -0.86 % |
| band 15 at 0.85 V, extracted against schematic | +0.17, +1.36, +2.03 and -1.22 % |

The ring is centred on the corrected netlist (design notes section 5.19). Its 15 segments run from 6.835 down to
4.375 um, sized for an even step at ss_cold, the fixed caps are 12.53 um and XRvi 148 um. cover_low at ff_cold and
cover_high at ss_hot clear the 3 % margin on the specification's 560 and 700 MHz, and the worst step is 6.96 % at
ss_cold (runs/vco.md section 9). The band lines carry 122 to 282 fF each, so each is driven by its own inverter pair
(design notes section 14).

## 5 Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make lane` | the lane at tt on transistors, printing its figures and writing doc/img/eye_tt.png |
| `make test` | what CI runs: the unit tests, the drawn VCO and its extraction (make pex), the characterisations (make characterised), `signoff run` of signoff/vco.toml and signoff/incleva.toml whole, then signoff/pending |

`make model` builds the bit-level model (build/model/incleva_model) from rtl/ and model/ with Verilator and g++, and
`build/model/incleva_model train runs/characterise/tt.params` runs the train figures on a recorded characterisation
in about 15 CPU s. `make characterise` records the characterisation at the four corners under runs/characterise/, each file headed
with the digest of the circuits it was made from, and `python3 tools/make_cases.py` then writes the logic bench's
cases from it; a unit test fails while the records are older than the circuits.
Two files are generated and committed with their generators, and a unit test fails when either is stale:
model/registers.h from the register map in rtl/incleva_pkg.sv (`python3 tools/registers.py`), and benches/pdgain.sp
from incleva/pdgain_deck.py (`python3 -m incleva.pdgain_deck`), which also writes the characterisation's sweep.
`make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner, and `make corners BENCH=vco` records a bench at
every corner under runs/. `make crossed` runs each block's shortest bench at the twelve crossed corners of
corners/crossed.toml and records them under runs/crossed/ (about 2 CPU hours; runs/crossed.md), and `make interior`
runs the lane at the typical process at 105 C and 1.71 V and at 85 C and 1.80 V, recording each run, failures too,
under runs/.

The project needs `signoff`, the sign-off command of this machine, which judges every figure against the locked
limits in signoff/incleva.limits.toml and signoff/vco.limits.toml. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. The
project also needs ngspice and the SKY130 kit under PDK_ROOT, Magic, netgen and KLayout for the drawn VCO,
Verilator, Icarus Verilog, Yosys and g++ for the logic and the model, and Python 3 with the packages of
requirements.txt (gdstk draws the VCO).

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| levels/ | the detector and the lane top, levels above the cells |
| benches/ | ngspice decks of the block benches, and the channel fixture |
| rtl/ | the training logic, SystemVerilog, one module a file |
| model/ | the bit-level C++ model: its blocks, stimulus and lane core, and the drivers of the train, transistor-lane and logic benches |
| incleva/ | measurement code, the characterisation, and the train, lane, vwin and logic benches |
| layout/ | the VCO's layout generator (gdstk), run by make gds into build/gds |
| tests/ | unit tests, testbenches of the logic, generated logic-bench cases and planted faults |
| tools/ | plot generators, the logic cases' and register header's generators, and the crossed-corner sweep |
| corners/ | the crossed corners, a configuration that includes the sign-off one |
| doc/ | design review, design notes and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
| runs/ | recorded runs |
