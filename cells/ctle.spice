* ==============================================================================
* ctle.spice  -  source-degenerated CML equalizer stage
* ==============================================================================

.subckt ctle inp inn outp outn en vbn vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
XR1   vdd   outn  sky130_fd_pr__res_generic_po  w=4  l=11.54  r={0.2*sw_rcp1}    $ 170 ohm with heads, DC gain near 1 dB
XR2   vdd   outp  sky130_fd_pr__res_generic_po  w=4  l=11.54  r={0.2*sw_rcp1}    $ matched to XR1
XC1   outp  outn  sky130_fd_pr__cap_mim_m3_1  w=12  l=12                          $ 0.3 pF across, output pole near 1.4 GHz

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
XM1   outn  inp   s1    vss  sky130_fd_pr__nfet_01v8_lvt  w=240  l=0.15  nf=24  ad=69.6  as=69.6  pd=493.92  ps=493.92  $ gm/Id about 20 at 1 mA
XM2   outp  inn   s2    vss  sky130_fd_pr__nfet_01v8_lvt  w=240  l=0.15  nf=24  ad=69.6  as=69.6  pd=493.92  ps=493.92  $ matched to XM1

* ------------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------------
XR3   s1    s2    sky130_fd_pr__res_generic_po  w=4  l=10.72  r={0.2*sw_rcp1}    $ 160 ohm, gm*RS/2 about 1.7
XC2   s1    s2    sky130_fd_pr__cap_mim_m3_1  w=60  l=60                          $ 7.2 pF, zero near 140 MHz

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
XM3   s1    bias  vss   vss  sky130_fd_pr__nfet_01v8  w=4    l=0.5   m=21  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ 21 units, 1 mA a side
XM4   s2    bias  vss   vss  sky130_fd_pr__nfet_01v8  w=4    l=0.5   m=21  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ matched to XM3

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XM5   enb   en    vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15         ad=0.145  as=0.145  pd=1.58    ps=1.58    $ inverter
XM6   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ inverter
XM7   bias  en    vbn   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ pass gate, no DC current
XM8   bias  enb   vbn   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ pass gate, no DC current
XM9   bias  enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the tails off

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_outp  outp  vss   8f                                                          $ 80 um of met1 to two latches
Cw_outn  outn  vss   8f                                                          $ 80 um of met1 to two latches
.ends
