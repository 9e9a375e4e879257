* ==============================================================================
* cml2cmos.spice  -  CML to rail-to-rail CMOS converter
* ==============================================================================

.subckt cml2cmos inp inn out en vdd vss

* ------------------------------------------------------------------------------
* Own bias, 50 uA set by a poly resistor
* ------------------------------------------------------------------------------
* I = (vdd - Vgs)/R tracks the poly loads, so the swing holds within about 15 %
XMEIn     enb       en        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ enable inverter
XMEIp     enb       en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ enable inverter
XMSW      rtop      enb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ supply switch, about 80 mV drop
XRBIAS    rtop      nbias                    sky130_fd_pr__res_generic_po w=0.5   l=176   $ about 19 kohm, 0.95 V / 50 uA at tt
XMREF     nbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit diode, 50 uA
XMOFF     nbias     enb       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the tails off while en is low

* ------------------------------------------------------------------------------
* CML preamplifier
* ------------------------------------------------------------------------------
XMAP      an        inp       atail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ gain about 3 into 3 kohm
XMAN      ap        inn       atail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XMAP
XMAT      atail     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 4 units, 200 uA
XRAP      vdd       ap                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm, 0.6 V swing
XRAN      vdd       an                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm

* ------------------------------------------------------------------------------
* Level shift to the inverter threshold
* ------------------------------------------------------------------------------
XMFP      vdd       ap        gp        vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ follower, about 0.7 V down
XMFN      vdd       an        gn        vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XMFP
XMTFP     gp        nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit tail, 50 uA
XMTFN     gn        nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit tail, 50 uA

* ------------------------------------------------------------------------------
* Inverters, one per side, cross-coupled after the second
* ------------------------------------------------------------------------------
* Weak cross-coupled inverters tie the two full-swing outputs together, so both
* sides switch together near the differential crossing. A common-mode offset
* against the first inverter's threshold then moves both edges alike and leaves
* the duty cycle.
XM1Pn     xp        gp        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ first gain stage, low threshold
XM1Pp     xp        gp        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ first gain stage, low threshold
XM1Nn     xn        gn        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XM1P
XM1Np     xn        gn        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XM1P
XM2Pn     yp        xp        vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ full swing
XM2Pp     yp        xp        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ full swing
XM2Nn     yn        xn        vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XM2P
XM2Np     yn        xn        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XM2P
XMKYPn    yn        yp        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross-coupling, weak
XMKYPp    yn        yp        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ cross-coupling, weak
XMKYNn    yp        yn        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross-coupling, weak
XMKYNp    yp        yn        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ cross-coupling, weak

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
* en gates the first output stage, so the output rests low while the block is off
XMO1n1    ob        yp        om        vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nand with en, two in series
XMO1n2    om        en        vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nand with en, two in series
XMO1p1    ob        yp        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nand with en
XMO1p2    ob        en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nand with en
XMO1Dn    obd       yn        vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ dummy, equal load on yn
XMO1Dp    obd       yn        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ dummy, equal load on yn
XMO2n     out       ob        vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sized for about 40 fF of clock load
XMO2p     out       ob        vdd       vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ sized for about 40 fF of clock load
.ends
