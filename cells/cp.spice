* ==============================================================================
* cp.spice  -  glitch-free charge pump with active cascodes
* ==============================================================================

.subckt cp errp errn refp refn fup fdn sel vctrl en vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Mode logic
* ------------------------------------------------------------------------------
XMI1N    enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ static control
XMI1P    enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMI2N    selb  sel   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMI2P    selb  sel   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG1N1   menb  en    g1x   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58 $ menb = not(en and not sel)
XMG1N2   g1x   selb  vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG1P1   menb  en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG1P2   menb  selb  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMI3N    men   menb  vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMI3P    men   menb  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG2N1   fub   en    g2x   vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58 $ fub = not(en and sel and fup)
XMG2N2   g2x   sel   g2y   vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG2N3   g2y   fup   vss   vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG2P1   fub   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG2P2   fub   sel   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG2P3   fub   fup   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG3N1   fdb   en    g3x   vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58 $ fdo = en and sel and fdn
XMG3N2   g3x   sel   g3y   vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG3N3   g3y   fdn   vss   vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58    ps=6.58
XMG3P1   fdb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG3P2   fdb   sel   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMG3P3   fdb   fdn   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMI4N    fdo   fdb   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMI4P    fdo   fdb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------------------
* Bias gating
* ------------------------------------------------------------------------------
XMBE1    pge   en    vbp   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ passes vbp while enabled
XMBE2    pge   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ holds the gate at vdd when off
XMBM1    pgm   men   vbp   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ main legs follow en and not sel
XMBM2    pgm   men   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMBEN    nt    en    vss   vss  sky130_fd_pr__nfet_01v8      w=20    l=0.15 nf=4  ad=5.8    as=5.8    pd=42.32   ps=42.32 $ source switch of every NMOS tail, 20 mV at 300 uA

* ------------------------------------------------------------------------------
* Cascode and reference bias
* ------------------------------------------------------------------------------
XRA      vdd   vru              sky130_fd_pr__res_generic_po w=0.5   l=118                                             $ 10.4 k, 0.26 V at 25 uA
XMPBU    vcu   vcu   vru   vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15 nf=2  ad=1.16   as=1.16   pd=9.16    ps=9.16 $ finger density of MPRC, so kr and kq sit at vru
XMNBU    vcu   vbn   nt    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ 12.5 uA
XMNRU    vru   vbn   nt    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ 12.5 uA
XMPBD    vcd   pge   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.6   l=0.5  nf=1  ad=0.464  as=0.464  pd=3.78    ps=3.78 $ 10 uA
XMNBD    vcd   vcd   vrd   vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.25 nf=1  ad=0.928  as=0.928  pd=6.98    ps=6.98 $ density of MNDC and MNFC
XRD      vrd   vss              sky130_fd_pr__res_generic_po w=0.5   l=214                                             $ 26 k, down amplifier target 0.26 V

* ------------------------------------------------------------------------------
* Pump reference, 50 uA at a quarter of the unit density
* ------------------------------------------------------------------------------
XMNPR    pr    vbn   nm    vss  sky130_fd_pr__nfet_01v8      w=4.4   l=0.5  nf=1  ad=1.276  as=1.276  pd=9.38    ps=9.38 $ one bias unit, 10 % wider for its lower Vds
XMNMS    nm    men   vss   vss  sky130_fd_pr__nfet_01v8      w=16    l=0.15 nf=2  ad=4.64   as=4.64   pd=33.16   ps=33.16 $ main legs follow en and not sel
XMPRU    pr    men   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ holds MPT and MPQ off
XMPRS    sr    vss   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=2  ad=2.32   as=2.32   pd=17.16   ps=17.16 $ copy of MPTS
XMPR     kr    pr    sr    vdd  sky130_fd_pr__pfet_01v8      w=128   l=2    nf=4  ad=37.12  as=37.12  pd=258.32  ps=258.32 $ low density keeps Vdsat small at ss_cold, long for matching
XMPRC    pr    vcu   kr    vdd  sky130_fd_pr__pfet_01v8      w=16    l=0.15 nf=8  ad=4.64   as=4.64   pd=36.64   ps=36.64 $ holds kr near the level of su

* ------------------------------------------------------------------------------
* Up leg, 100 uA
* ------------------------------------------------------------------------------
XMPTS    st    ge    vdd   vdd  sky130_fd_pr__pfet_01v8      w=16    l=0.15 nf=4  ad=4.64   as=4.64   pd=34.32   ps=34.32 $ switch in the source path
XMPT     su    pr    st    vdd  sky130_fd_pr__pfet_01v8      w=256   l=2    nf=8  ad=74.24  as=74.24  pd=516.64  ps=516.64 $ twice MPR
XMPC     vctrl gcu   su    vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.15 nf=1  ad=13.92  as=13.92  pd=96.58   ps=96.58 $ active cascode

* ------------------------------------------------------------------------------
* Up switch drive
* ------------------------------------------------------------------------------
XMPE     ke    pgm   vdd   vdd  sky130_fd_pr__pfet_01v8      w=9.6   l=0.5  nf=1  ad=2.784  as=2.784  pd=19.78   ps=19.78 $ 60 uA
XMPEC    ye    vcu   ke    vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XMNE1    ke    errn  te    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58 $ takes 40 of the 60 uA while Error is low
XMNE2    vdd   errp  te    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58
XMNET    te    vbn   nt    vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.5  nf=1  ad=0.928  as=0.928  pd=6.98    ps=6.98 $ 40 uA
XMNES    ye    vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.5  nf=1  ad=0.928  as=0.928  pd=6.98    ps=6.98 $ 40 uA pull-down, so the node slews at 20 uA both ways
XMNEO    ye    menb  vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ holds the switch off with the main legs
XMIE1N   yeb   ye    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ low trip point
XMIE1P   yeb   ye    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58
XMIE2N   ye2   yeb   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMIE2P   ye2   yeb   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMIE3N   ge    ye2   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMIE3P   ge    ye2   vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58

* ------------------------------------------------------------------------------
* Up cascode amplifier
* ------------------------------------------------------------------------------
XMUA1    u1m   su    tu    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58 $ NMOS input near vdd - 0.26 V
XMUA2    u1    vru   tu    vss  sky130_fd_pr__nfet_01v8      w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMUA3    u1m   u1m   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58 $ wide and short, so the diode stays above tu at ss_cold
XMUA4    u1    u1m   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XMUAT    tu    vbn   nt    vss  sky130_fd_pr__nfet_01v8      w=0.8   l=0.5  nf=1  ad=0.232  as=0.232  pd=2.18    ps=2.18 $ 10 uA
XMUA5    gcu   u1    vdd   vdd  sky130_fd_pr__pfet_01v8      w=16    l=0.15 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58 $ density of MUA3, no systematic offset
XMUA6    gcu   vbn   nt    vss  sky130_fd_pr__nfet_01v8      w=0.8   l=0.5  nf=1  ad=0.232  as=0.232  pd=2.18    ps=2.18 $ 10 uA, pulls the gate down to 0.25 V at ss_cold
XCUC     gcu   u1               sky130_fd_pr__cap_mim_m3_1   w=5     l=5                                               $ Miller compensation, 55 fF

* ------------------------------------------------------------------------------
* Down leg, 50 uA
* ------------------------------------------------------------------------------
XMPQS    sq    vss   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=2  ad=2.32   as=2.32   pd=17.16   ps=17.16 $ copy of MPTS
XMPQ     kq    pr    sq    vdd  sky130_fd_pr__pfet_01v8      w=128   l=2    nf=4  ad=37.12  as=37.12  pd=258.32  ps=258.32 $ matched to MPR
XMPQC    dg    vcu   kq    vdd  sky130_fd_pr__pfet_01v8      w=16    l=0.15 nf=8  ad=4.64   as=4.64   pd=36.64   ps=36.64 $ holds kq at the level of su
XMNDC    dg    vcd   dd    vss  sky130_fd_pr__nfet_01v8      w=16    l=0.25 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58 $ holds dd at the level of bd
XMND     dd    dg    cd    vss  sky130_fd_pr__nfet_01v8      w=32    l=4    nf=4  ad=9.28   as=9.28   pd=66.32   ps=66.32 $ large area for matching
XMNDS    cd    vdd   vss   vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58 $ copies the drop of MNS
XMNO     bd    dg    cn    vss  sky130_fd_pr__nfet_01v8      w=32    l=4    nf=4  ad=9.28   as=9.28   pd=66.32   ps=66.32 $ matched to MND
XMNS     cn    ys    vss   vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58 $ switch in the source path
XMNC     vctrl gcd   bd    vss  sky130_fd_pr__nfet_01v8      w=16    l=0.25 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58 $ active cascode

* ------------------------------------------------------------------------------
* Cascode keep-alive, 12.5 uA each way
* ------------------------------------------------------------------------------
* The two cascodes carry a small matched current at all times, so their amplifiers stay
* in regulation between pulses. The two currents cancel on vctrl.
XMPBS    sb    vss   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58 $ copy of MPTS
XMPB     su    pr    sb    vdd  sky130_fd_pr__pfet_01v8      w=32    l=2    nf=1  ad=9.28   as=9.28   pd=64.58   ps=64.58 $ one finger of MPR
XMNB     bd    dg    cb    vss  sky130_fd_pr__nfet_01v8      w=8     l=4    nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58 $ one finger of MND
XMNBS    cb    vdd   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58 $ density of MNS

* ------------------------------------------------------------------------------
* Down switch drive
* ------------------------------------------------------------------------------
XMPY     ky    pgm   vdd   vdd  sky130_fd_pr__pfet_01v8      w=9.6   l=0.5  nf=1  ad=2.784  as=2.784  pd=19.78   ps=19.78 $ 60 uA
XMPYC    yd    vcu   ky    vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XMNR1    ky    refn  tr    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58 $ takes 40 of the 60 uA while Reference is low
XMNR2    vdd   refp  tr    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15 nf=1  ad=4.64   as=4.64   pd=32.58   ps=32.58
XMNRT    tr    vbn   nt    vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.5  nf=1  ad=0.928  as=0.928  pd=6.98    ps=6.98 $ 40 uA
XMNYS    yd    vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.5  nf=1  ad=0.928  as=0.928  pd=6.98    ps=6.98 $ 40 uA pull-down, so the node slews at 20 uA both ways
XMNYO    yd    menb  vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ holds the switch off with the main legs
XMIY1N   yb    yd    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58 $ low trip point
XMIY1P   yb    yd    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58    ps=1.58
XMIY2N   ys    yb    vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMIY2P   ys    yb    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58

* ------------------------------------------------------------------------------
* Down cascode amplifier
* ------------------------------------------------------------------------------
XMDA1    od    vrd   td    vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.3  nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58 $ PMOS input at 0.3 V
XMDA2    d1m   bd    td    vdd  sky130_fd_pr__pfet_01v8      w=8     l=0.3  nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XMDA3    d1m   d1m   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMDA4    od    d1m   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMDA5    gcd   od    vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=1    nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58 $ density of MDA3, no systematic offset
XMDA6    gcd   pge   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.6   l=0.5  nf=1  ad=0.464  as=0.464  pd=3.78    ps=3.78 $ 10 uA
XMDAT    td    pge   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.6   l=0.5  nf=1  ad=0.464  as=0.464  pd=3.78    ps=3.78 $ 10 uA
XCDC     gcd   od               sky130_fd_pr__cap_mim_m3_1   w=5     l=5                                               $ Miller compensation, 55 fF

* ------------------------------------------------------------------------------
* FLL legs, 16 uA each
* ------------------------------------------------------------------------------
XMPFS    sf    fub   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
XMPF     af    pge   sf    vdd  sky130_fd_pr__pfet_01v8      w=4.6   l=0.5  nf=1  ad=1.334  as=1.334  pd=9.78    ps=9.78 $ 16 uA, narrow-width effect included
XMPFC    vctrl vcu   af    vdd  sky130_fd_pr__pfet_01v8      w=1.28  l=0.15 nf=1  ad=0.3712 as=0.3712 pd=3.14    ps=3.14 $ fixed cascode, off the amplifier so it works with the main legs off
XMNFS    sfd   fdo   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMNF     afd   vbn   sfd   vss  sky130_fd_pr__nfet_01v8      w=1.8   l=0.5  nf=1  ad=0.522  as=0.522  pd=4.18    ps=4.18 $ 16 uA, narrow-width effect included
XMNFC    vctrl vcd   afd   vss  sky130_fd_pr__nfet_01v8      w=5.12  l=0.25 nf=1  ad=1.4848 as=1.4848 pd=10.82   ps=10.82

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwerrp   errp  vss   2f                                                                                                $ 20 um of met1 from the detector
Cwerrn   errn  vss   2f                                                                                                $ 20 um of met1 from the detector
Cwrefp   refp  vss   2f                                                                                                $ 20 um of met1 from the detector
Cwrefn   refn  vss   2f                                                                                                $ 20 um of met1 from the detector
Cwvctrl  vctrl vss   5f                                                                                                $ 50 um of met2 to the filter
Cwyd     yd    vss   1f                                                                                                $ 10 um of met1
Cwye     ye    vss   1f                                                                                                $ 10 um of met1
.ends
