* ==============================================================================
* div2.spice  -  CML master-slave divide-by-two
* ==============================================================================

.subckt div2 ckp ckn op on en vdd vss

* ------------------------------------------------------------------------------
* Own bias, 50 uA set by a poly resistor
* ------------------------------------------------------------------------------
* I = (vdd - Vgs)/R tracks the poly loads, so the swing holds within about 15 %.
* The diode is two units, so every tail unit carries 25 uA and keeps a low Vdsat.
XMEIn     enb       en        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ enable inverter
XMEIp     enb       en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ enable inverter
XMSW      rtop      enb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ supply switch, about 80 mV drop
XRBIAS    rtop      nbias                    sky130_fd_pr__res_generic_po w=0.5   l=176   $ about 19 kohm, 0.95 V / 50 uA at tt
XMREF     nbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=2   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two units, 25 uA each
XMOFF     nbias     enb       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the tails off while en is low

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
* The followers load the ring, so they stay as sized for the full-rate rows
XMFP      vdd       ckp       cksp      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ follower, low Vgs at 25 uA
XMFN      vdd       ckn       cksn      vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to XMFP
XMTFP     cksp      nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one unit, 25 uA, lifts the limiter input
XMTFN     cksn      nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one unit, 25 uA

* ------------------------------------------------------------------------------
* Clock limiter
* ------------------------------------------------------------------------------
* The ring gives only 0.28 to 0.34 Vppd near a sine when hot, too little to
* steer the latch clock pairs. This stage squares it to about 0.6 V a side.
* XRLC drops the common mode by 0.35 V, which sets the latch tails near 0.5 V.
XMLA1     clkn      cksp      ltail     vss  sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15        ad=9.28   as=9.28   pd=64.58  ps=64.58  $ wide for gain at a small clock
XMLA2     clkp      cksn      ltail     vss  sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15        ad=9.28   as=9.28   pd=64.58  ps=64.58  $ matched to XMLA1
XMLT      ltail     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=8   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ eight units, 200 uA
XRLC      vdd       lcm                      sky130_fd_pr__res_generic_po w=1     l=34    $ 1.75 kohm, 0.35 V common drop
XRLP      lcm       clkp                     sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm, 0.6 V at 200 uA
XRLN      lcm       clkn                     sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm

* ------------------------------------------------------------------------------
* Master latch, transparent while ckp is high
* ------------------------------------------------------------------------------
XMMC1     mtrk      clkp      mtail     vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ clock pair, steered by the limiter
XMMC2     mhld      clkn      mtail     vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ clock pair
XMMD1     mn        on        mtrk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMMD2     mp        op        mtrk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMMX1     mn        mp        mhld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMMX2     mp        mn        mhld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMMT      mtail     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=6   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ six units, 150 uA
* One master load is 2 % long on purpose, because a perfectly symmetric divider never leaves its balanced point in simulation
XRMP      vdd       mp                       sky130_fd_pr__res_generic_po w=1     l=59.7  $ 3.06 kohm, start-up offset
XRMN      vdd       mn                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm
* master takes the slave's inverted output, so the pair divides by two

* ------------------------------------------------------------------------------
* Slave latch, transparent while ckn is high
* ------------------------------------------------------------------------------
XMSC1     strk      clkn      stail     vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ clock pair, steered by the limiter
XMSC2     shld      clkp      stail     vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ clock pair
XMSD1     on        mp        strk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMSD2     op        mn        strk      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ data pair
XMSX1     on        op        shld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMSX2     op        on        shld      vss  sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15        ad=1.74   as=1.74   pd=12.58  ps=12.58  $ regeneration
XMST      stail     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=6   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ six units, 150 uA
XRSP      vdd       op                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm, 450 mV at 150 uA, enough to steer the clock mux at ss_cold
XRSN      vdd       on                       sky130_fd_pr__res_generic_po w=1     l=58.5  $ 3 kohm

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_clkp    clkp      vss       2f       $ 20 um of met1 to the clock pairs
Cw_clkn    clkn      vss       2f       $ 20 um of met1 to the clock pairs
Cw_mp      mp        vss       2f       $ 20 um of met1 between latches
Cw_mn      mn        vss       2f       $ 20 um of met1 between latches
Cw_op      op        vss       5f       $ 50 um of met1 to the clock mux
Cw_on      on        vss       5f       $ 50 um of met1 to the clock mux
.ends
