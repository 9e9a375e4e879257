* ==============================================================================
* vwin.spice  -  vctrl window monitor with hysteresis
* ==============================================================================

.subckt vwin vctrl en vlow vhigh vbn vdd vss

* ------------------------------------------------------------------------------
* Enable and tail bias
* ------------------------------------------------------------------------------
XMEIn   enb    en     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ enable inverter
XMEIp   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ enable inverter
XMPASS  vbn    en     vbl    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ no DC load, so vbn passes below threshold at ss_cold
XMOFF   vbl    enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds every tail off while en is low

* ------------------------------------------------------------------------------
* Output hold after enable
* ------------------------------------------------------------------------------
* The reference starts from 0 V, so vctrl would read as above the window for
* up to a microsecond after en rises. rdyb holds both outputs low for 1.0 us
* at tt (0.8 us at ff_cold, 1.4 us at ss_hot), at least 0.2 us longer than
* the reference takes to settle within 1 mV.
XMDC    rcs    enb    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ charges the delay only while enabled
XRDLY   rcs    rc     vss         sky130_fd_pr__res_high_po    w=0.5   l=597                                                 $ 400 kohm
XCDLY   rc     vss                sky130_fd_pr__cap_mim_m3_1   w=33.54 l=33.54                                               $ 2.25 pF, 0.9 us with XRDLY
XMDR    rc     enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ empties the delay within 40 ns of en falling
XMDS1   dp1    rc     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ Schmitt trigger on the slow ramp
XMDS2   rdyb   rc     dp1    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMDS3   rdyb   rc     dn1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMDS4   dn1    rc     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMDS5   dp1    rdyb   vss    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback sets the hysteresis
XMDS6   dn1    rdyb   vdd    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback sets the hysteresis

* ------------------------------------------------------------------------------
* Reference amplifier
* ------------------------------------------------------------------------------
* Both inputs run near weak inversion at current densities 24 apart (6 in
* width, 4 in the mirror), so fb settles about n kT/q ln 24 above vbn (124 mV
* at 27 C). That offset grows with temperature as fast as vbn falls, and every
* threshold below is a resistor ratio of fb.
XMR1    xo     vbn    so     vss  sky130_fd_pr__nfet_01v8      w=48    l=1     nf=12 ad=13.92  as=13.92  pd=102.96 ps=102.96 $ vbn side, six times XMR2
XMR2    d2     fb     so     vss  sky130_fd_pr__nfet_01v8      w=8     l=1     nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ feedback side
XMRT    so     vbl    vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=4           ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ about 2 uA, enough to slew XCC within the output hold
XMRD    d2     d2     vdd    vdd  sky130_fd_pr__pfet_01v8      w=12    l=3     nf=4  ad=3.48   as=3.48   pd=26.32  ps=26.32  $ four times XMRC, so XMR2 carries four times XMR1
XMRC    xo     d2     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=3           ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 9 um2 because its error adds straight to fb
XMRO    ha     xo     vdd    vdd  sky130_fd_pr__pfet_01v8      w=7     l=1           ad=2.03   as=2.03   pd=14.58  ps=14.58  $ string driver, near the mirror's density with a ninth of its gate
XMRU    xo     en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ string driver off while disabled
XCC     hz     xo                 sky130_fd_pr__cap_mim_m3_1   w=14.14 l=14.14                                               $ 0.4 pF Miller
XRZ     ha     hz     vss         sky130_fd_pr__res_high_po    w=0.5   l=88.78                                               $ 60 kohm zero, the mirror pole took the phase margin

* ------------------------------------------------------------------------------
* Threshold string
* ------------------------------------------------------------------------------
* vbn rises about 70 mV per volt of supply. XRI feeds a current that follows
* the supply into fb and takes that slope off the upper taps, which move about
* 3 mV from 1.71 to 1.89 V. The lower taps keep about 9 mV of it.
XRB     ha     hr     vss         sky130_fd_pr__res_high_po    w=0.5   l=12.9                                                $ 9.3 kohm, vhigh hysteresis
XRC     hr     fb     vss         sky130_fd_pr__res_high_po    w=0.5   l=135.6                                               $ 91.3 kohm
XRD     fb     lr     vss         sky130_fd_pr__res_high_po    w=0.5   l=262.4                                               $ 176 kohm
XRE     lr     la     vss         sky130_fd_pr__res_high_po    w=0.5   l=7.94                                                $ 6 kohm, vlow hysteresis
XRF     la     vss    vss         sky130_fd_pr__res_high_po    w=0.5   l=448.1                                               $ 300 kohm, 2 uA
XMI     vi     enb    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ no string current while disabled
XRI     vi     fb     vss         sky130_fd_pr__res_high_po    w=0.5   l=1780.4                                              $ 1.19 Mohm

* ------------------------------------------------------------------------------
* Low comparator
* ------------------------------------------------------------------------------
XMLP1   dl     vctrl  sl     vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=3           ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt leaves the tail 65 mV at 0.6 V at ss_cold (a standard pair 14 mV), 6 um2 for matching
XMLP2   xl     rl     sl     vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=3           ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMLP1
XMLT    sl     vbl    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=4           ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ about 1 uA
XMLD    dl     dl     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=3           ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 9 um2, its error refers to the input almost one for one in weak inversion
XMLC    xl     dl     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=3           ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matched to XMLD
XMLG    yl     xl     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58   $ small gate keeps xl fast, half a tail against a whole one
XMLK    yl     vbl    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=4           ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as the tail
XMLU    xl     en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ defined levels while disabled
XMLY    yl     enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* yl crosses the logic threshold slowly as vctrl creeps, so a Schmitt trigger
* follows it. A plain gate there sat half-on and held the threshold switches
* half-open, which let the reference input float.
XMLS1   lp1    yl     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ Schmitt trigger
XMLS2   ysl    yl     lp1    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLS3   ysl    yl     ln1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLS4   ln1    yl     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLS5   lp1    ysl    vss    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLS6   ln1    ysl    vdd    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLN1   lnx    rdyb   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ nor with rdyb
XMLN2   gl     ysl    lnx    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMLN3   gl     ysl    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLN4   gl     rdyb   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLI1   vlowb  gl     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMLI2   vlowb  gl     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMLI3   vlow   vlowb  vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ drives the logic input and 100 um
XMLI4   vlow   vlowb  vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* threshold switches, la while vlow is low and lr while it is high
XMLA    rl     vlowb  la     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1.1 V of Vgs at 0.6 V
XMLB    rl     vlow   lr     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* High comparator
* ------------------------------------------------------------------------------
XMHP1   xh     vctrl  sh     vss  sky130_fd_pr__nfet_01v8      w=2     l=3           ad=0.58   as=0.58   pd=4.58   ps=4.58   $ standard Vt leaves the tail 0.3 V at 1.1 V, 6 um2 for matching
XMHP2   dh     rh     sh     vss  sky130_fd_pr__nfet_01v8      w=2     l=3           ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMHP1
XMHT    sh     vbl    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=4           ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ about 1 uA
XMHD    dh     dh     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=3           ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 9 um2, its error refers to the input almost one for one in weak inversion
XMHC    xh     dh     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=3           ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matched to XMHD
XMHG    yh     xh     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=1           ad=0.29   as=0.29   pd=2.58   ps=2.58   $ small gate keeps xh fast, half a tail against a whole one
XMHK    yh     vbl    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=4           ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ same as the tail
XMHU    xh     en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ defined levels while disabled
XMHY    yh     enb    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XMHS1   hp1    yh     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ Schmitt trigger
XMHS2   ysh    yh     hp1    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHS3   ysh    yh     hn1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHS4   hn1    yh     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHS5   hp1    ysh    vss    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHS6   hn1    ysh    vdd    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHN1   hnx    rdyb   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ nor with rdyb
XMHN2   gh     ysh    hnx    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMHN3   gh     ysh    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHN4   gh     rdyb   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHI1   vhighb gh     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHI2   vhighb gh     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMHI3   vhigh  vhighb vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ drives the logic input and 100 um
XMHI4   vhigh  vhighb vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* Threshold switches, ha while vhigh is low and hr while it is high. Neither
* half of a gate conducts well at 1.1 V at ss_cold, so both halves are kept.
XMHAN   rh     vhighb ha     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHAP   rh     vhigh  ha     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHBN   rh     vhigh  hr     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMHBP   rh     vhighb hr     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_vctrl  vctrl  vss  3f                                                                                                         $ 30 um of met2 from the loop filter
Cw_vbn    vbn    vss  5f                                                                                                         $ 50 um of met2 from the bias
Cw_vlow   vlow   vss  10f                                                                                                        $ 100 um of met2 to the logic
Cw_vhigh  vhigh  vss  10f                                                                                                        $ 100 um of met2 to the logic
.ends
