# Ring bench of the drawn VCO

The ring bench (benches/ring.sp) runs the vco cell alone at band 8 and vctrl 0.85 V with en high. A bias fixture
stands in for the bias cell, with one unit nfet of its vbn diode (w 4 um, l 0.5 um) fed by an ideal current equal
to the bias cell's unit current at that corner (runs/bias.md) and 2 pF on vbn as in the bias cell. The current is
held through the supply step, so the figure is the pushing of the ring alone. In the lane the bias cell's unit
current follows vdd/9, which adds to the pushing that the vco bench reports (runs/vco.md). The outputs outp and outn
each carry 41.5 fF to ground for the next stages (section 2), and qp and qn carry no load, as in the lane.

Each end of the 100 mV step is a transient of its own from its own operating point, with the ring started from a
snapshot through .ic. The step is chosen as in the vco bench: 1.75 to 1.85 V at tt, 1.71 to 1.81 V at the slow
corners and 1.79 to 1.89 V at ff_cold. The frequency is eight periods of outp-outn between rising zero crossings,
from the first crossing after 8 ns. Pushing is the magnitude of the shift over the step, divided by the mean of the
two frequencies and scaled to 100 mV. The deck stops with an error when either crossing is missing, so no figure is
printed from a failed measurement.

Every figure here is from the schematic of the vco cell (cells/vco.spice, transistors with estimated wire loads),
because signoff/vco.toml has no layout yet. CPU is the simulator's own user and system time, printed by the deck.

## 1 Pushing at the four corners

The runs were made one corner per simulator, two at a time, with

    signoff sim signoff/vco.toml ring --corner CORNER -j 1 --out build/sim/ring_CORNER

for CORNER in tt, ss_hot, ss_cold and ff_cold. The table below gives the figures. The limit of ring.pushing_pct is
2 %/100 mV.

| Corner  | Supply step (V) | Unit current (uA) | freq_low_mhz | freq_high_mhz | pushing_pct (%/100 mV) | CPU (s) |
|---------|-----------------|-------------------|--------------|---------------|------------------------|---------|
| tt      | 1.75 to 1.85    | 49.979            | 640.293      | 643.431       | 0.4888                 | 5.83    |
| ss_hot  | 1.71 to 1.81    | 37.705            | 431.989      | 433.948       | 0.4524                 | 5.73    |
| ss_cold | 1.71 to 1.81    | 42.202            | 500.374      | 502.953       | 0.5140                 | 5.81    |
| ff_cold | 1.79 to 1.89    | 65.005            | 968.634      | 973.305       | 0.4811                 | 7.58    |

The frequency rises with the supply at every corner. On the bias cell and the lane's stages the vco bench gives
0.717, 0.489, 0.989 and 0.827 %/100 mV on band 8 at the same four corners. The difference is the supply tracking
of the unit current, which the fixture leaves out. The mean of the two tt frequencies (641.86 MHz) lies within
0.1 % of the vco bench's band 8 at 0.85 V (641.3 MHz).

## 2 Next-stage input capacitance

The capacitance on outp and outn stands for div2, clk_mux and the VCO's cml2cmos, wired as in levels/lane.spice at
full rate. div2 is disabled (half low), the mux passes the ring to the detector's four cml_latch instances and to
the two clock converters, and the VCO's converter drives 20 fF of wire. The latches are biased from a fixture of
their own, so that only their clock inputs reach the ring. It was measured at tt on the same ring and fixture with

    python3 tools/ring_load.py build/sim/ring_tt/spec/ring/tt build/sim/ring_load

which takes the models from the tt run of the ring bench and runs ngspice four times in build/sim/ring_load. The
period is taken over eight periods from 8 ns, as in the ring bench. The equivalent capacitance is found on a
straight line between the ring with no load and the ring with 50 fF on each output, and a fourth run checks it. The
table below gives the periods.

| Run                                  | Period (ns) |
|--------------------------------------|-------------|
| No load                              | 1.538330    |
| 50 fF on each output                 | 1.561920    |
| Next stages as in the lane           | 1.557890    |
| 41.46 fF on each output (check)      | 1.557970    |

The stages load each output like 41.46 fF to ground, and the bench uses 41.5 fF. The check run is 0.005 % slower
than the lane's stages, and the tool fails beyond 0.1 %. An earlier pass of the tool with a 30 fF test capacitor
gave 41.03 fF. The four runs took 19.6 s of user time in all.

## 3 Checks of the measurement

The table below gives the ring bench at tt and ss_hot with a smaller time step and with a later window, run through
plain ngspice on copies of the run decks in build/sim/ring_scratch. These copies held 41 fF on each output, the
value of the first pass of section 2, so their frequencies sit about 0.01 % above those of section 1.

| Variant                       | Corner | freq_low_mhz | freq_high_mhz | pushing_pct |
|-------------------------------|--------|--------------|---------------|-------------|
| 10 ps step cap (20 ps in use) | tt     | 640.685      | 643.826       | 0.4890      |
| Window from 16 ns             | tt     | 640.378      | 643.509       | 0.4877      |
| 10 ps step cap (20 ps in use) | ss_hot | 432.128      | 434.088       | 0.4526      |
| Window from 16 ns             | ss_hot | 431.996      | 433.956       | 0.4526      |

The step cap moves both frequencies by about 0.06 % and the pushing by under 0.1 % of its value. The ring has
settled by 8 ns at both corners. A copy of the tt deck cut to 12 ns stopped with exit status 1 at the low end
("fewer than 8 periods after 8 ns") and printed no pushing.

## 4 Next-stage load on the extracted ring

tools/ring_load.py was run again on the ring bench's tt run of the extracted VCO
(`signoff sim signoff/vco.toml ring --corner tt -j 1 --out build/sim/ring_tt`, then
`python3 tools/ring_load.py build/sim/ring_tt/spec/ring/tt build/sim/ring_load`). It now runs its decks through
incleva.spice.run_deck. The bare ring gave 1.535740 ns, 50 fF a side 1.559390 ns and the lane's stages
1.555340 ns, so the equivalent load is 41.44 fF a side (check run 0.0058 % from the lane's period), against the
41.5 fF that the bench carries, which was measured on the schematic ring.
