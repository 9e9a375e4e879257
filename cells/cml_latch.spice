* ==============================================================================
* cml_latch.spice  -  CML D latch, transparent while ckp is high
* ==============================================================================

.subckt cml_latch dp dn ckp ckn qp qn en vbn vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
XR1   vdd   qn    sky130_fd_pr__res_generic_po  w=2  l=12.1                    $ 300 ohm, 400 mVppd at 0.8 mA less the clock leak
XR2   vdd   qp    sky130_fd_pr__res_generic_po  w=2  l=12.1                    $ matched to XR1

* ------------------------------------------------------------------------------
* Tracking pair
* ------------------------------------------------------------------------------
XM1   qn    dp    st    vss  sky130_fd_pr__nfet_01v8  w=32  l=0.15  nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64  $ 4.8 um2 per side for 3 sigma offset under 15 mV
XM2   qp    dn    st    vss  sky130_fd_pr__nfet_01v8  w=32  l=0.15  nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64  $ matched to XM1

* ------------------------------------------------------------------------------
* Hold pair
* ------------------------------------------------------------------------------
XM3   qn    qp    sh    vss  sky130_fd_pr__nfet_01v8  w=96  l=0.15  nf=8  ad=27.84 as=27.84 pd=196.64 ps=196.64  $ 4 uA/um, hold loop gain 1.8 at tt and 105 C
XM4   qp    qn    sh    vss  sky130_fd_pr__nfet_01v8  w=96  l=0.15  nf=8  ad=27.84 as=27.84 pd=196.64 ps=196.64  $ matched to XM3

* ------------------------------------------------------------------------------
* Clock pair and tail
* ------------------------------------------------------------------------------
XM5   st    gp    tail  vss  sky130_fd_pr__nfet_01v8  w=48  l=0.15  nf=8  ad=13.92 as=13.92 pd=100.64 ps=100.64  $ low current density to steer with 140 mV
XM6   sh    gn    tail  vss  sky130_fd_pr__nfet_01v8  w=48  l=0.15  nf=8  ad=13.92 as=13.92 pd=100.64 ps=100.64  $ matched to XM5
XM7   tail  bias  vss   vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5   m=16  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 16 units of 50 uA

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
* The clock arrives at the data's common mode, which leaves the stacked clock
* pair no drain-source voltage at ss_cold. Each clock line is therefore shifted
* down 0.45 V by 25 uA in a high-po resistor, and a MIM capacitor across the
* resistor carries the edges. An lvt pair gains only about 0.1 V and a source
* follower shifts by a whole Vgs with body effect, which starves the tail.
* The shift settles with an 8 ns time constant after the clock starts, so
* the latch is trusted only some 40 ns later.
XR3   ckp   gp    vss  sky130_fd_pr__res_high_po  w=0.5  l=27                   $ 18 kohm, 0.45 V at 25 uA
XR4   ckn   gn    vss  sky130_fd_pr__res_high_po  w=0.5  l=27                   $ matched to XR3
XC1   ckp   gp    sky130_fd_pr__cap_mim_m3_1  w=14   l=14                       $ 390 fF, so the clock pair sees 0.7 of the swing
XC2   ckn   gn    sky130_fd_pr__cap_mim_m3_1  w=14   l=14                       $ matched to XC1
XM8   gp    bias  vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5          ad=0.58  as=0.58  pd=4.58   ps=4.58   $ half unit, 25 uA
XM9   gn    bias  vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5          ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM8

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XM10  enb   en    vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15         ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter
XM11  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter
XM12  bias  en    vbn   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pass gate, no DC current
XM13  bias  enb   vbn   vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pass gate, no DC current
XM14  bias  enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds the tails off

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_qp   qp    vss   4f                                                           $ 40 um of met1 to the next latch and XOR
Cw_qn   qn    vss   4f                                                           $ 40 um of met1 to the next latch and XOR
.ends
