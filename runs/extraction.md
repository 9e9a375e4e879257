# MIM plate term in the extracted VCO

Magic's SKY130 technology places capm on a plane of its own, outside the metal stack, so capm shields nothing in
extraction. Every cap_mim_m3_1 then gets the met4-over-met3 area term between its plates on top of the device,
although on silicon capm (on the top plate's net) lies between the two and the kit's model already holds the
structure. `make pex` now removes that term in incleva/pex_mim.py. For every MIM instance of the extraction it takes
w times l times the coefficient of Magic's default extraction style (the `defaultoverlap allm4 metal4 allm3 metal3`
rule of variant `()` in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, 84.03 aF/um2), sums it per pair of plate
nets, and subtracts the sum from the one capacitor that Magic wrote between that pair. No other capacitor changes.

The two netlists compared below are written by the same `make pex`:

| Netlist | Contents |
|---|---|
| build/pex/vco.spice | Magic's C-only extraction, poly heads restored, MIM plate term removed (simulated by every bench) |
| build/pex_magic/vco.spice | Magic's C-only extraction, poly heads restored, MIM plate term kept |

Every figure here is from the extracted VCO, at commit 0fa75c7, on a machine shared with other work (load average
about 3.5). CPU is the simulator's own user and system time, as printed by the bench. Commit 053841e changes only how
pex_mim.py reads trailing notes, and `make pex` there writes a build/pex/vco.spice byte-identical to 0fa75c7's.

## 1 Lone MIM

tests/test_pex_mim.py draws a 10 x 10 um MIM with `mim()` of layout/vco.py, labels its plates (top on met4, bottom
on the met3 tab), extracts it with `signoff extract` and simulates the kit's cap_mim_m3_1 at tt (area and perimeter
terms) in ngspice. The figures it gives are listed below.

| Figure | Value |
|---|---|
| Magic's capacitance between the plates | 8.837 fF (4.28 % of the kit's value) |
| Area term removed (84.03 aF/um2 x 100 um2) | 8.403 fF |
| Left between the plates after the step | 0.434 fF (0.21 % of the kit's value) |
| Kit's cap_mim_m3_1 at tt, w = l = 10 um | 206.58 fF |

The 0.43 fF that is left is Magic's fringe term from the edge of the met4 plate to the wider met3 plate and its tab.

## 2 Capacitance of the extraction

The step printed `84.03 aF/um2` and `419.53 fF taken off 130 plate pairs for 130 MIMs (4992.6 um2), 3.227 fF per
MIM`. Every ring node loses the same 49.29 fF: 36.66 fF from its fifteen band segments and 12.63 fF from its fixed
cap, whose bottom plate is vss. The sums per net below are from incleva.extracted, with each coupling capacitor
counted on both of its nets.

| Net | Magic (fF) | Corrected (fF) | Removed (fF) |
|---|---|---|---|
| outp | 107.1 | 57.8 | 49.29 |
| outn | 110.0 | 60.7 | 49.29 |
| qp | 110.3 | 61.0 | 49.29 |
| qn | 109.5 | 60.2 | 49.29 |
| s2p | 110.0 | 60.7 | 49.29 |
| s2n | 110.0 | 60.8 | 49.29 |
| s4p | 110.0 | 60.7 | 49.29 |
| s4n | 107.0 | 57.7 | 49.29 |
| vba | 88.7 | 71.9 | 16.80 |
| vbt | 74.9 | 66.5 | 8.40 |
| vss | 1502.6 | 1376.4 | 126.25 |
| whole cell, every capacitor once | 3848.4 | 3428.9 | 419.53 |

The corrected netlist holds 89.1 % of Magic's capacitance. `signoff run signoff/vco.toml --only pex` passed on it
(vco.wiring_fF = 3428.9, netlist matched to the schematic). layout/vco.py was not changed, so DRC and LVS were not
rerun.

## 3 vco bench at tt

The vco bench was run once on each netlist, one simulator at a time, with

    signoff sim signoff/incleva.toml vco --corner tt -j 1 --out build/sim/mim_vco_tt
    signoff sim signoff/incleva.toml vco --corner tt -j 1 -D 'vco_pex=build/pex_magic/{cell}.spice' --out build/sim/mim_vco_tt_magic

The figures are listed below. The run on Magic's netlist repeats the tt column of runs/vco.md section 8.4 to every
printed digit.

| Figure | Corrected (mim_vco_tt) | Magic (mim_vco_tt_magic) | Limit |
|---|---|---|---|
| cover_low_mhz | 369.81 | 357.02 | at most 560 |
| cover_high_mhz | 1083.1 | 1057.2 | at least 700 |
| reach_steps, least (band) | 1.0786 (0) | 1.0704 (0) | at least 0.85 |
| step_pct, largest (lower band) | 6.6371 (1) | 6.6951 (1) | at most 7 |
| kvco_ratio, worst (band) | 1.1245 (3) | 1.1282 (2) | at most 1.5 |
| pushing_pct, worst (band) | 1.2113 (15) | 1.2061 (15) | at most 2 |
| kvco_625_mhz_per_v (band) | 190.08 (7) | 189.63 (8) | |
| vctrl_625_v | 0.866 | 0.759 | |
| cpu_seconds | 523.9 | 553.9 | |

Every row holds at tt on both netlists. Bands 0, 8 and 15 at vctrl 0.85 V are compared below (MHz, from each run's
vco_table.txt).

| Band | Corrected | Magic | Change |
|---|---|---|---|
| 0 | 398.29 | 384.53 | +3.58 % |
| 8 | 662.00 | 642.24 | +3.08 % |
| 15 | 1009.60 | 986.16 | +2.38 % |

The corrected ring runs 2.4 to 3.6 % faster, most in the low bands, where the segments (and their plate term) are
the largest part of the load. The band that holds 625 MHz moves from 8 to 7. If band 0 at 0.6 V moves by the same
3.6 % at ff_cold, cover_low there goes from 543.28 MHz (Magic's netlist, runs/vco.md section 8.4) to about 563 MHz,
over its 560 MHz limit. That is an estimate, not a run, and the ring must be re-centred on the corrected netlist.

The CPU seconds are 3.6 to 3.8 times those of the same tt run in runs/vco.md section 8.4 (145.4 s), for the same deck and
figures. Both runs here were made one at a time on a loaded machine.

## 4 What was not run

The vco bench was run at tt only. The other corners, vco_start, the ring bench and the lane were not run on either
netlist, and runs/characterise was not regenerated.
