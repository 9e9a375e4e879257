* ==============================================================================
* cp.spice  -  current-steered charge pump with active cascodes
* ==============================================================================

.subckt cp errp errn refp refn fup fdn sel vctrl en vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Mode logic
* ------------------------------------------------------------------------------
XMI1N    enb   en    vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static control
XMI1P    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMI2N    selb  sel   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMI2P    selb  sel   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG1N1   menb  en    g1x   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ menb = not(en and not sel)
XMG1N2   g1x   selb  vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG1P1   menb  en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG1P2   menb  selb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMI3N    men   menb  vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMI3P    men   menb  vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG2N1   fub   en    g2x   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58    $ fub = not(en and sel and fup)
XMG2N2   g2x   sel   g2y   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG2N3   g2y   fup   vss   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG2P1   fub   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG2P2   fub   sel   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG2P3   fub   fup   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG3N1   fdb   en    g3x   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58    $ fdo = en and sel and fdn
XMG3N2   g3x   sel   g3y   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG3N3   g3y   fdn   vss   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG3P1   fdb   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG3P2   fdb   sel   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG3P3   fdb   fdn   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMI4N    fdo   fdb   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMI4P    fdo   fdb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------------------
* Bias gating
* ------------------------------------------------------------------------------
XMBE1    pge   en    vbp   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ passes vbp while enabled
XMBE2    pge   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the gate at vdd when off
XMBEN    nt    en    vss   vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15 nf=4  ad=5.8    as=5.8    pd=42.32   ps=42.32   $ source switch of the bias legs
XMPNT    nt    en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the legs off with nt defined

* ------------------------------------------------------------------------------
* Cascode and reference bias
* ------------------------------------------------------------------------------
XRA      vdd   vru              sky130_fd_pr__res_generic_po w=0.5   l=136                                                 $ 14.8 kohm without heads, 0.31 V at 21 uA
XMPBU    vcu   vcu   vru   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=1.16   as=1.16   pd=9.16    ps=9.16    $ current density of MPRC, MPQC and MPQOC
XMNBU    vcu   vbn   nt    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ 10.2 uA
XMNRU    vru   vbn   nt    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ 11.0 uA
XMPBD    vcd   pge   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.6   l=0.5  nf=1  ad=0.464  as=0.464  pd=3.78    ps=3.78    $ 11.5 uA
XMNBD    vcd   vcd   vrd   vss  sky130_fd_pr__nfet_01v8     w=3.2   l=0.25 nf=1  ad=0.928  as=0.928  pd=6.98    ps=6.98    $ 3.6 uA/um, near the 3.0 uA/um of the NMOS cascodes
XRD      vrd   vss              sky130_fd_pr__res_generic_po w=0.5   l=214                                                 $ 23.2 kohm without heads, 0.27 V at 11.5 uA, target of the down amplifier

* ------------------------------------------------------------------------------
* Pump reference, 48 uA
* ------------------------------------------------------------------------------
XMNPR    pr    vbn   nm    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ one bias unit
XMNMS    nm    men   vss   vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16   $ main legs follow en and not sel
XMPRU    pr    men   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds MPQ, MPTD and MPKD off
XMPR     kr    pr    vdd   vdd  sky130_fd_pr__pfet_01v8     w=90    l=2.8  nf=4  ad=26.1   as=26.1   pd=182.32  ps=182.32  $ W/L 32 keeps Vdsat inside the drain budget at ss_cold, long for matching
XMPRC    pr    vcu   kr    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15 nf=8  ad=4.64   as=4.64   pd=36.64   ps=36.64   $ holds kr at the level of kq
XMPQ     kq    pr    vdd   vdd  sky130_fd_pr__pfet_01v8     w=90    l=2.8  nf=4  ad=26.1   as=26.1   pd=182.32  ps=182.32  $ matched to MPR
XMPQC    dg    vcu   kq    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15 nf=8  ad=4.64   as=4.64   pd=36.64   ps=36.64
XMNDC    dg    vcd   dd    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.25 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58   $ holds dd at the level of the tail cascode sources
XMND     dd    dg    vss   vss  sky130_fd_pr__nfet_01v8     w=32    l=4    nf=4  ad=9.28   as=9.28   pd=66.32   ps=66.32   $ 12 uA a finger, long for matching
XMNDO    dg    menb  vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ stops every tail with the main legs

* ------------------------------------------------------------------------------
* Input amplifiers
* ------------------------------------------------------------------------------
* The detector pulses reach only 80 to 130 mV at ss_hot, too little to steer a tail
* completely, so each input is amplified to a limited swing first, 0.42 V for Error
* and 0.6 V for Reference.
XMNA1    an    errp  ta    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16   $ small-signal gain of 6 into 4.9 kohm
XMNA2    ap    errn  ta    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16
XRA1     vdd   ap               sky130_fd_pr__res_generic_po w=0.5   l=45                                                  $ 4.9 kohm without heads, 0.42 V swing from the 92 uA tail
XRA2     vdd   an               sky130_fd_pr__res_generic_po w=0.5   l=45
XMNAT    ta    vbn   na    vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=2.32   as=2.32   pd=17.16   ps=17.16   $ 92 uA, two bias units
XMNB1    bn    refp  tb    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16   $ copy of MNA1
XMNB2    bp    refn  tb    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16
XRB1     vdd   bp               sky130_fd_pr__res_generic_po w=0.5   l=70                                                  $ 7.6 kohm, 0.6 V swing, so the PMOS pair steers fully at 105 C
XRB2     vdd   bn               sky130_fd_pr__res_generic_po w=0.5   l=70
XMNBT    tb    vbn   na    vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=2.32   as=2.32   pd=17.16   ps=17.16   $ 92 uA, two bias units
XMNAS    na    men   vss   vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16   $ amplifiers follow the main legs

* Reference level shift
XMNFA    bpl   bp    vdd   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ long, so bpl and bnl sit low enough for the pair
XMNFB    bnl   bn    vdd   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMNFAT   bpl   vbn   na    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ one bias unit, for the falling edges into the pair
XMNFBT   bnl   vbn   na    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58
XMPFA    bpl   men   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ hold the pair off with the main legs
XMPFB    bnl   men   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Steered tails
* ------------------------------------------------------------------------------
* Both tails run at all times and only their destination changes, so the pulse edges
* are set by the amplified pulses alone. The up tail runs at three times the up
* current because the up mirror divides by three (see below).
XMNTU    tu    dg    vss   vss  sky130_fd_pr__nfet_01v8     w=192   l=4    nf=24 ad=55.68  as=55.68  pd=397.92  ps=397.92  $ 288 uA, six times MND
XMNTUC   eu    vcd   tu    vss  sky130_fd_pr__nfet_01v8     w=96    l=0.25 nf=6  ad=27.84  as=27.84  pd=195.48  ps=195.48
XMNE1    du    ap    eu    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16   $ switches fully on the 0.42 V swing, and no wider, since 24 um raised pd_gain at ff_cold to 68.7 uA/UI
XMNE2    vdd   an    eu    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16

* The down tail is a copy of MPR that a PMOS pair steers straight into the diode of
* the output mirror, so the down path holds a single mirror.
XMPTD    kt    pr    vdd   vdd  sky130_fd_pr__pfet_01v8     w=90    l=2.8  nf=4  ad=26.1   as=26.1   pd=182.32  ps=182.32  $ 48 uA, matched to MPR
XMPTDC   st    vcu   kt    vdd  sky130_fd_pr__pfet_01v8     w=20    l=0.15 nf=8  ad=5.8    as=5.8    pd=44.64   ps=44.64   $ wider than MPQC, because its Vds is smaller, so kt still sits at the level of kq
XMPS1    fg    bnl   st    st   sky130_fd_pr__pfet_01v8     w=24    l=0.25 nf=2  ad=6.96   as=6.96   pd=49.16   ps=49.16   $ source in its own well, so st stays low enough for MPTDC
XMPS2    dm    bpl   st    st   sky130_fd_pr__pfet_01v8     w=24    l=0.25 nf=2  ad=6.96   as=6.96   pd=49.16   ps=49.16
XMPST    st    men   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the pair off with the main legs
XMNDM    dm    dm    vss   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ dump diode near the level of fg, so both pair devices see the same Vds

* ------------------------------------------------------------------------------
* Up mirror, 288 to 96 uA
* ------------------------------------------------------------------------------
* The mirror diode is level-shifted by MNLU so that its drain du sits above the pair
* source, while the gate gu stays low enough for a pfet at ss_cold. The 36 uA of MNKU
* flows through the diode at all times and keeps the mirror biased. MNLU can only pull gu
* up, so CCU carries the falling steps, which MNKU alone would slew far too slowly.
* The diode is three times MPT and carries three times its current. At the same
* matching a 1:1 mirror of twice the former area raised the pump's lag at ss_hot
* from 2.5 to 4.3 ns, while the 3:1 mirror drives gu with three times the current.
XMPD     ku    gu    vdd   vdd  sky130_fd_pr__pfet_01v8     w=264   l=1.08 nf=6  ad=76.56  as=76.56  pd=531.48  ps=531.48  $ 285 um2, three times MPT
XMPDC    du    vcu   ku    vdd  sky130_fd_pr__pfet_01v8     w=226   l=0.15 nf=113 ad=65.54  as=65.54  pd=517.54  ps=517.54  $ wide, so ku reaches the level of su at its low Vds
XMNLU    du    du    gu    vss  sky130_fd_pr__nfet_01v8_lvt w=48    l=0.15 nf=3  ad=13.92  as=13.92  pd=97.74   ps=97.74   $ level shift
XMNKU    ju    dg    vss   vss  sky130_fd_pr__nfet_01v8     w=24    l=4    nf=3  ad=6.96   as=6.96   pd=49.74   ps=49.74   $ 36 uA, three fingers of MND
XMNKUC   gu    vcd   ju    vss  sky130_fd_pr__nfet_01v8     w=12    l=0.25 nf=1  ad=3.48   as=3.48   pd=24.58   ps=24.58   $ holds ju at the level of dd, so MNKU matches MPKD three to one
XCCU     du    gu               sky130_fd_pr__cap_mim_m3_1  w=31    l=31                                                   $ carries fast steps across the level shift, 1.9 pF
XMPGU    gu    men   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the mirror off
XMPT     su    gu    vdd   vdd  sky130_fd_pr__pfet_01v8     w=88    l=1.08 nf=2  ad=25.52  as=25.52  pd=177.16  ps=177.16  $ 95 um2 for matching
XMPC     vctrl gcu   su    vdd  sky130_fd_pr__pfet_01v8     w=144   l=0.15 nf=3  ad=41.76  as=41.76  pd=289.74  ps=289.74  $ active cascode, wide for a low Vdsat at 1.2 V

* ------------------------------------------------------------------------------
* Up cascode amplifier
* ------------------------------------------------------------------------------
XMUA1    u1m   su    tu2   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ NMOS input near vdd - 0.31 V
XMUA2    u1    vru   tu2   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMUA3    u1m   u1m   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ wide and short, so the diode stays above tu2 at ss_cold
XMUA4    u1    u1m   vdd   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XMUAT    tu2   vbn   nt    vss  sky130_fd_pr__nfet_01v8     w=0.8   l=0.5  nf=1  ad=0.232  as=0.232  pd=2.18    ps=2.18    $ 8.3 uA
XMUA5    gcu   u1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58   $ density of MUA3, no systematic offset
XMUA6    gcu   vbn   nt    vss  sky130_fd_pr__nfet_01v8     w=0.8   l=0.5  nf=1  ad=0.232  as=0.232  pd=2.18    ps=2.18    $ 8.3 uA, pulls gcu down to 0.42 V at ss_cold and vctrl = 1.2 V
XCUC     gcu   u1               sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                                    $ Miller compensation, 53 fF
XMPGC    gcu   men   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the cascode off with the main legs

* ------------------------------------------------------------------------------
* Down mirror, 48 uA
* ------------------------------------------------------------------------------
* MPKD keeps 12 uA in the diode between pulses, so that MNC always carries current.
* The up mirror passes a third of MNKU, and the two keep-alives cancel on vctrl.
XMPKD    kk    pr    vdd   vdd  sky130_fd_pr__pfet_01v8     w=22.5  l=2.8  nf=1  ad=6.525  as=6.525  pd=45.58   ps=45.58   $ 12 uA, one finger of MPR
XMPKDC   fg    vcu   kk    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=2  ad=1.16   as=1.16   pd=9.16    ps=9.16    $ density of MPRC
XMNMC    fg    vcd   fd    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.25 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58   $ density of MNBD at 60 uA, so fd sits at the level of bd
XMNM     fd    fg    vss   vss  sky130_fd_pr__nfet_01v8     w=34    l=2.8  nf=1  ad=9.86   as=9.86   pd=68.58   ps=68.58   $ 95 um2 at W/L 12 for matching
XMNGF    fg    menb  vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the mirror off
XMNO     bd    fg    vss   vss  sky130_fd_pr__nfet_01v8     w=34    l=2.8  nf=1  ad=9.86   as=9.86   pd=68.58   ps=68.58   $ matched to MNM
XMNC     vctrl gcd   bd    vss  sky130_fd_pr__nfet_01v8     w=16    l=0.25 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58   $ active cascode

* ------------------------------------------------------------------------------
* Down cascode amplifier
* ------------------------------------------------------------------------------
XMDA1    od    vrd   td2   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.3  nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58   $ PMOS input at 0.27 V
XMDA2    d1m   bd    td2   vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.3  nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XMDA3    d1m   d1m   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMDA4    od    d1m   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMDA5    gcd   od    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1    nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ density of MDA3, no systematic offset
XMDA6    gcd   pge   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.6   l=0.5  nf=1  ad=0.464  as=0.464  pd=3.78    ps=3.78    $ 11.6 uA
XMDAT    td2   pge   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.6   l=0.5  nf=1  ad=0.464  as=0.464  pd=3.78    ps=3.78    $ 11.1 uA
XCDC     gcd   od               sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                                    $ Miller compensation, 53 fF
XMNGC    gcd   menb  vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ holds the cascode off with the main legs

* ------------------------------------------------------------------------------
* FLL legs, 16 uA each
* ------------------------------------------------------------------------------
* Both legs are ratioed to the bias unit and follow it over corners, from 12 uA at
* ss_hot to 21 uA at ff_cold.
* The up leg has no cascode. A cascode gate from vcu left MPF in triode, and the
* 0.51 V between vctrl = 1.2 V and vdd = 1.71 V cannot hold the switch, MPF and a
* cascode all in saturation over process and temperature.
XMPFS    sf    fub   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ narrow, so the leak of the off leg into vctrl stays small at 105 C
XMPF     vctrl pge   sf    vdd  sky130_fd_pr__pfet_01v8     w=3     l=0.5  nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58    $ 16 uA, L of the vbp unit so the ratio holds over corners, narrow-width effect included
XMNFS    sfd   fdo   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMNF     afd   vbn   sfd   vss  sky130_fd_pr__nfet_01v8     w=1.8   l=0.5  nf=1  ad=0.522  as=0.522  pd=4.18    ps=4.18    $ 16 uA, narrow-width effect included
XMNFC    vctrl vcd   afd   vss  sky130_fd_pr__nfet_01v8     w=5.12  l=0.25 nf=1  ad=1.4848 as=1.4848 pd=10.82   ps=10.82

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_errp  errp  vss   2f                                                                                                    $ 20 um of met1 from the detector
Cw_errn  errn  vss   2f                                                                                                    $ 20 um of met1 from the detector
Cw_refp  refp  vss   2f                                                                                                    $ 20 um of met1 from the detector
Cw_refn  refn  vss   2f                                                                                                    $ 20 um of met1 from the detector
Cw_ap    ap    vss   2f                                                                                                    $ 20 um of met1
Cw_an    an    vss   2f                                                                                                    $ 20 um of met1
Cw_bp    bp    vss   2f                                                                                                    $ 20 um of met1
Cw_bn    bn    vss   2f                                                                                                    $ 20 um of met1
Cw_vctrl vctrl vss   5f                                                                                                    $ 50 um of met2 to the filter
Cw_gu    gu    vss   2f                                                                                                    $ 20 um of met1 between the mirror halves
Cw_bpl   bpl   vss   2f                                                                                                    $ 20 um of met1 to the steering pair
Cw_bnl   bnl   vss   2f                                                                                                    $ 20 um of met1 to the steering pair
Cw_fg    fg    vss   2f                                                                                                    $ 20 um of met1 between the mirror halves
.ends
