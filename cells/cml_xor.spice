* ==============================================================================
* cml_xor.spice  -  symmetric CML XOR of two Gilbert halves
* ==============================================================================

.subckt cml_xor ap an bp bn yp yn en vbn vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
XR1   vdd   yn    sky130_fd_pr__res_generic_po  w=2  l=12.1                    $ 300 ohm, as in the latch
XR2   vdd   yp    sky130_fd_pr__res_generic_po  w=2  l=12.1                    $ matched to XR1

* ------------------------------------------------------------------------------
* Half with a on top, b shifted below
* ------------------------------------------------------------------------------
* The two halves swap the inputs and share the loads, so either input and
* either output edge goes through one upper and one lower pair.
XM1   yp    ap    xa1   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ 17 uA/um at balance, small drains for fast edges
XM2   yn    an    xa1   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM3   yn    ap    xa2   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM4   yp    an    xa2   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM5   xa1   bsp   ta    vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=4  ad=6.96  as=6.96  pd=50.32  ps=50.32  $ steers 0.4 mA with the shifted input
XM6   xa2   bsn   ta    vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=4  ad=6.96  as=6.96  pd=50.32  ps=50.32  $ matched to XM5
XM7   ta    bias  vss   vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5   m=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 8 units of 50 uA

* ------------------------------------------------------------------------------
* Half with b on top, a shifted below
* ------------------------------------------------------------------------------
XM8   yp    bp    xb1   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM9   yn    bn    xb1   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM10  yn    bp    xb2   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM11  yp    bn    xb2   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32  $ matched to XM1
XM12  xb1   asp   tb    vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=4  ad=6.96  as=6.96  pd=50.32  ps=50.32  $ matched to XM5
XM13  xb2   asn   tb    vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=4  ad=6.96  as=6.96  pd=50.32  ps=50.32  $ matched to XM5
XM14  tb    bias  vss   vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5   m=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to XM7

* ------------------------------------------------------------------------------
* Level shift for the lower pairs
* ------------------------------------------------------------------------------
* The inputs sit at the CML common mode, which leaves a stacked lower pair no
* drain-source voltage at ss_cold. Each input is copied 0.45 V lower by 25 uA
* in a high-po resistor, with a MIM capacitor across it for the edges.
XR3   ap    asp   vss  sky130_fd_pr__res_high_po  w=0.5  l=27                   $ 18 kohm, 0.45 V at 25 uA
XR4   an    asn   vss  sky130_fd_pr__res_high_po  w=0.5  l=27                   $ matched to XR3
XR5   bp    bsp   vss  sky130_fd_pr__res_high_po  w=0.5  l=27                   $ matched to XR3
XR6   bn    bsn   vss  sky130_fd_pr__res_high_po  w=0.5  l=27                   $ matched to XR3
XC1   ap    asp   sky130_fd_pr__cap_mim_m3_1  w=10   l=10                       $ 200 fF, 0.8 of the swing reaches the lower pair
XC2   an    asn   sky130_fd_pr__cap_mim_m3_1  w=10   l=10                       $ matched to XC1
XC3   bp    bsp   sky130_fd_pr__cap_mim_m3_1  w=10   l=10                       $ matched to XC1
XC4   bn    bsn   sky130_fd_pr__cap_mim_m3_1  w=10   l=10                       $ matched to XC1
XM15  asp   bias  vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5          ad=0.58  as=0.58  pd=4.58   ps=4.58   $ half unit, 25 uA
XM16  asn   bias  vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5          ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM15
XM17  bsp   bias  vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5          ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM15
XM18  bsn   bias  vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5          ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM15

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XM19  enb   en    vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15         ad=0.145 as=0.145 pd=1.58   ps=1.58   $ inverter
XM20  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter
XM21  bias  en    vbn   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pass gate, no DC current
XM22  bias  enb   vbn   vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pass gate, no DC current
XM23  bias  enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15         ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds the tails off

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_yp   yp    vss   5f                                                           $ 50 um of met1 to the charge pump
Cw_yn   yn    vss   5f                                                           $ 50 um of met1 to the charge pump
.ends
