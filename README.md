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

## 2 Results

RESULTS

## 3 Use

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

## 4 Layout of the repository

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
