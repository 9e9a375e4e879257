* ==============================================================================
* div2.spice  -  CML master-slave divide-by-two
* ==============================================================================

.subckt div2 ckp ckn op on en vdd vss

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
* Clock level shift
* ------------------------------------------------------------------------------
* Source followers drop the clock by one Vgs, so the clock pairs stay saturated under the data pairs at 1.71 V
XMFP      vdd       ckp       cksp      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ follower, low Vgs at 50 uA
XMFN      vdd       ckn       cksn      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XMFP
XMTFP     cksp      nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit tail, 50 uA
XMTFN     cksn      nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit tail, 50 uA

* ------------------------------------------------------------------------------
* Master latch, transparent while ckp is high
* ------------------------------------------------------------------------------
XMMC1     mtrk      cksp      mtail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ clock pair, full steering at 200 mV
XMMC2     mhld      cksn      mtail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ clock pair
XMMD1     mn        on        mtrk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMMD2     mp        op        mtrk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMMX1     mn        mp        mhld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMMX2     mp        mn        mhld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMMT      mtail     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=2   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two units, 100 uA
* One master load is 2 % long on purpose, because a perfectly symmetric divider never leaves its balanced point in simulation
XRMP      vdd       mp                       sky130_fd_pr__res_generic_po w=1     l=59.7  $ 3.06 kohm, start-up offset
XRMN      vdd       mn                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm
* master takes the slave's inverted output, so the pair divides by two

* ------------------------------------------------------------------------------
* Slave latch, transparent while ckn is high
* ------------------------------------------------------------------------------
XMSC1     strk      cksn      stail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ clock pair, full steering at 200 mV
XMSC2     shld      cksp      stail     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ clock pair
XMSD1     on        mp        strk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMSD2     op        mn        strk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMSX1     on        op        shld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMSX2     op        on        shld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMST      stail     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=2   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two units, 100 uA
XRSP      vdd       op                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm, 300 mV at 100 uA, loop gain enough at ss_hot
XRSN      vdd       on                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_mp      mp        vss       2f       $ 20 um of met1 between latches
Cw_mn      mn        vss       2f       $ 20 um of met1 between latches
Cw_op      op        vss       5f       $ 50 um of met1 to the clock mux
Cw_on      on        vss       5f       $ 50 um of met1 to the clock mux
.ends
