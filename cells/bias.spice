* ==============================================================================
* bias.spice  -  unit current, mirror gates, VCM and park voltage
* ==============================================================================

.subckt bias en vbn vbp vcm vpark vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XM1   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ static, no DC current
XM2   enb   en    vss   vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15               ad=0.145 as=0.145 pd=1.58   ps=1.58   $ static, no DC current

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------
* The divider is left running while en is low. The board's coupling capacitors
* hang on vcm through the termination, and a 6 uA divider could not recharge
* them within the wake time if vcm were allowed to fall.
XR1   vdd   vcm   vss   sky130_fd_pr__res_high_po  w=0.5  l=148.6                  $ 100 kohm, vcm = 2/3 vdd
XR2   vcm   vref  vss   sky130_fd_pr__res_high_po  w=0.5  l=248.3                  $ 166.7 kohm
XR3   vref  vss   vss   sky130_fd_pr__res_high_po  w=0.5  l=48.81                  $ 33.3 kohm, vref = vdd/9
XC1   vcm   vss   sky130_fd_pr__cap_mim_m3_1  w=44.6  l=44.6                        $ 4 pF, 0.27 us with the divider
XC2   vref  vss   sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5                        $ 2 pF, keeps supply ripple out of IUNIT

* ------------------------------------------------------------------------------
* IUNIT loop
* ------------------------------------------------------------------------------
* The amplifier holds vref (vdd/9) across rset, so a CML load of the same poly
* sees the ratio of two resistors rather than their value. rset is 3.77 kohm
* and not 4 kohm because XM9 copies at a lower Vds than XM8 and the amplifier
* has a few mV of systematic offset. Together these cost about 5 % of IUNIT.
XM3   tail1 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5                ad=2.32  as=2.32  pd=16.58  ps=16.58  $ unit, 50 uA
XM4   da1   fb1   tail1 tail1 sky130_fd_pr__pfet_01v8 w=20    l=1     nf=2         ad=5.8   as=5.8   pd=41.16  ps=41.16  $ near threshold, inputs sit at 0.2 V
XM5   gate1 vref  tail1 tail1 sky130_fd_pr__pfet_01v8 w=20    l=1     nf=2         ad=5.8   as=5.8   pd=41.16  ps=41.16  $ matched to XM4
XM6   da1   da1   foot1 vss  sky130_fd_pr__nfet_01v8  w=4     l=1                  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ mirror load
XM7   gate1 da1   foot1 vss  sky130_fd_pr__nfet_01v8  w=4     l=1                  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to XM6
XC3   gate1 vdd   sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7                        $ 0.5 pF, dominant pole of the loop

XM8   fb1   gate1 vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5                ad=2.32  as=2.32  pd=16.58  ps=16.58  $ unit, drives rset
XR4   fb1   rs1   sky130_fd_pr__res_generic_po  w=4  l=74.82  r={0.2*sw_rcp1}      $ 943 ohm, heads of 10 contacts included
XR5   rs1   rs2   sky130_fd_pr__res_generic_po  w=4  l=74.82  r={0.2*sw_rcp1}      $ 943 ohm
XR6   rs2   rs3   sky130_fd_pr__res_generic_po  w=4  l=74.82  r={0.2*sw_rcp1}      $ 943 ohm
XR7   rs3   vss   sky130_fd_pr__res_generic_po  w=4  l=74.82  r={0.2*sw_rcp1}      $ rset = 3.77 kohm

* ------------------------------------------------------------------------------
* Mirror gates
* ------------------------------------------------------------------------------
XM9   vbn   gate1 vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   m=2          ad=2.32  as=2.32  pd=16.58  ps=16.58  $ copies IUNIT twice
XM10  vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5   m=2          ad=1.16  as=1.16  pd=8.58   ps=8.58   $ two units, same vbn as one
XM11  vbp   vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=4.12  l=0.5   m=2          ad=1.19  as=1.19  pd=8.82   ps=8.82   $ 3 % over two units, runs at Vds = vbp
XM12  vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   m=2          ad=2.32  as=2.32  pd=16.58  ps=16.58  $ two units, same vbp as one
XC4   vbn   vss   sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5                        $ 2 pF against tail kickback
XC5   vbp   vdd   sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5                        $ 2 pF, follows vdd

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With no current anywhere the loop amplifier has no tail either. XM13 pulls
* the drive gate down until vbn rises and XM15 takes start1 away.
XM13  gate1 start1 vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5                ad=0.29  as=0.29  pd=2.58   ps=2.58   $ kick into the drive gate
XM14  start1 enb  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=10                 ad=0.122 as=0.122 pd=1.42   ps=1.42   $ weak pull-up, about 1 uA
XM15  start1 vbn  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5                ad=0.29  as=0.29  pd=2.58   ps=2.58   $ releases once vbn is up
XM16  start1 enb  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15               ad=0.122 as=0.122 pd=1.42   ps=1.42   $ start-up off while disabled

* ------------------------------------------------------------------------------
* Park reference
* ------------------------------------------------------------------------------
* Current-mode bandgap. The amplifier holds ra and rb equal through the taps
* ta and tb, so each branch carries VBE/R1 plus dVBE/R0, and XR15 turns that
* sum into 0.85 V with the ratio of like resistors. The amplifier's inputs sit
* at a quarter of VBE because a PMOS pair has no headroom at VBE at ss_cold.
XM30  ra    pgr   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=2                  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ branch A, 4 to 5.5 uA
XM31  rb    pgr   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=2                  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM30
XM32  vbg   pgr   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=2                  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ output branch, 0.4 % below XM30 at 105 C from its Vds
XM33  pgr   pgr   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=2                  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ diode, small gates keep its pole out of the loop
XM34  sb    pgr   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2     l=2                  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ branch copy for the start-up
XQ1   vss   vss   ra    sky130_fd_pr__pnp_05v5_W3p40L3p40                          $ one unit
XQ2   vss   vss   re    sky130_fd_pr__pnp_05v5_W3p40L3p40  m=8                     $ eight units, dVBE = 55 mV at 27 C
XR10  rb    re    vss   sky130_fd_pr__res_high_po  w=0.5  l=40                     $ R0, 27.4 kohm, set for the flattest level from -40 to 105 C
XR11  ra    ta    vss   sky130_fd_pr__res_high_po  w=0.5  l=300                    $ R1 = 268 kohm with XR12
XR12  ta    vss   vss   sky130_fd_pr__res_high_po  w=0.5  l=100                    $ tap at a quarter
XR13  rb    tb    vss   sky130_fd_pr__res_high_po  w=0.5  l=300                    $ matched to XR11
XR14  tb    vss   vss   sky130_fd_pr__res_high_po  w=0.5  l=100                    $ matched to XR12
XR15  vbg   vss   vss   sky130_fd_pr__res_high_po  w=0.5  l=277                    $ 186 kohm, vbg = 0.85 V
XR16  sb    vss   vss   sky130_fd_pr__res_high_po  w=0.5  l=87                     $ 0.87 of XR12

* ------------------------------------------------------------------------------
* Reference amplifier
* ------------------------------------------------------------------------------
XM35  tail3 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5                ad=0.244 as=0.244 pd=2.26   ps=2.26   $ about 6 uA
XM36  da3   ta    tail3 tail3 sky130_fd_pr__pfet_01v8 w=8     l=1     nf=2         ad=2.32  as=2.32  pd=17.16  ps=17.16  $ weak inversion, 70 fF on the taps
XM37  out3  tb    tail3 tail3 sky130_fd_pr__pfet_01v8 w=8     l=1     nf=2         ad=2.32  as=2.32  pd=17.16  ps=17.16  $ matched to XM36
XM38  da3   da3   vss   vss  sky130_fd_pr__nfet_01v8  w=8     l=2                  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ mirror load
XM39  out3  da3   vss   vss  sky130_fd_pr__nfet_01v8  w=8     l=2                  ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matched to XM38
XM40  pgr   out3  vss   vss  sky130_fd_pr__nfet_01v8  w=12    l=2                  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ near the load's current density, so out3 sits at da3
XC8   out3  vss   sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7                        $ 0.5 pF, dominant pole, 57 to 77 degrees of margin
XC9   out3  en    sky130_fd_pr__cap_mim_m3_1  w=10    l=10                          $ 0.2 pF, lifts out3 about 0.45 V when en rises

* ------------------------------------------------------------------------------
* Reference start-up
* ------------------------------------------------------------------------------
* Below about VBE/R1 a branch both pnps are off and ta equals tb, so the
* amplifier has nothing to correct and the reference can stay there. The
* comparator sees that region as ta above sb and feeds out3 until Q1 takes an
* eighth of branch A. In regulation ta is 65 to 130 mV below sb.
XM41  tail4 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5                ad=0.244 as=0.244 pd=2.26   ps=2.26   $ about 6 uA
XM42  da4   ta    tail4 tail4 sky130_fd_pr__pfet_01v8 w=2     l=1                  ad=0.58  as=0.58  pd=4.58   ps=4.58
XM43  kk    sb    tail4 tail4 sky130_fd_pr__pfet_01v8 w=2.2   l=1                  ad=0.638 as=0.638 pd=4.98   ps=4.98   $ 10 % wider, so equal inputs at zero current ask for the kick
XM44  da4   da4   vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=1                  ad=0.29  as=0.29  pd=2.58   ps=2.58
XM45  kk    da4   vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=1                  ad=0.29  as=0.29  pd=2.58   ps=2.58
XM46  kkb   kk    vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5                ad=0.29  as=0.29  pd=2.58   ps=2.58   $ inverter, takes kkb to vdd in regulation
XM47  kkb   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5                ad=0.244 as=0.244 pd=2.26   ps=2.26   $ about 5 uA pull-up
XM48  out3  kkb   kick  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1                  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ long, so its leakage into out3 stays below 10 pA
XM49  kick  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5                ad=0.244 as=0.244 pd=2.26   ps=2.26   $ kick limited to about 5 uA

* ------------------------------------------------------------------------------
* Park buffer
* ------------------------------------------------------------------------------
* Unity-gain follower of vbg. The NMOS pair at 0.85 V leaves its tail 0.13 V
* of Vds at ss_cold. XR17 puts a zero beside the Miller capacitor, without
* which the follower had only 21 to 27 degrees of margin with park low.
XM17  tail2 vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5                ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit, 50 uA
XM18  gate2 vbg   tail2 vss  sky130_fd_pr__nfet_01v8  w=24    l=1     nf=4         ad=6.96  as=6.96  pd=50.32  ps=50.32  $ wide for headroom
XM19  da2   vpark tail2 vss  sky130_fd_pr__nfet_01v8  w=24    l=1     nf=4         ad=6.96  as=6.96  pd=50.32  ps=50.32  $ matched to XM18
XM20  da2   da2   vdd   vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=2         ad=4.64  as=4.64  pd=33.16  ps=33.16  $ density of XM22, so gate2 sits at da2
XM21  gate2 da2   vdd   vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=2         ad=4.64  as=4.64  pd=33.16  ps=33.16  $ matched to XM20
XM22  vpark gate2 vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   m=4          ad=2.32  as=2.32  pd=16.58  ps=16.58  $ four units, charges the loop filter
XM23  vpark vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5                ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit sink, sets XM22's standing current
XC6   zc    gate2 sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2                        $ 1 pF Miller
XR17  vpark zc    vss   sky130_fd_pr__res_high_po  w=0.5  l=10                     $ 7.4 kohm, 71 to 79 degrees unloaded
XC7   vpark vss   sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5                        $ 2 pF

* ------------------------------------------------------------------------------
* Park pull-down
* ------------------------------------------------------------------------------
* XM50 copies a quarter of XM22's current into pdg against an eighth of a unit
* from XM53. In regulation the copy wins and pdg sits below 0.12 V. When the
* filter holds vpark above vbg, XM22 turns off and the difference flows into
* XM54, which XM55 multiplies by 80 onto vpark.
XM50  ncp   gate2 vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5                ad=2.32  as=2.32  pd=16.58  ps=16.58  $ one unit beside XM22's four
XM51  ncp   ncp   vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5                ad=0.58  as=0.58  pd=4.58   ps=4.58
XM52  pdg   ncp   vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5                ad=0.58  as=0.58  pd=4.58   ps=4.58   $ matched to XM51
XM53  pdg   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5                ad=0.29  as=0.29  pd=2.58   ps=2.58   $ an eighth of a unit, so the pull-down starts below half of XM23's current
XM54  pdg   pdg   vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58
XM55  vpark pdg   vss   vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  m=8          ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 80 times XM54, 0.5 mA at tt

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* Pulling the IUNIT amplifier's output to vdd drives its input pmos backwards
* into the mirror load, because vref stays up while idle. The foot switch
* breaks that path. The park amplifiers see vbg and the taps at 0 V in idle,
* so they need none.
XM24  gate1 en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drive off
XM25  gate2 en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ park output off
XM26  vbp   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pmos mirrors off
XM27  vbn   enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nmos mirrors off
XM28  foot1 en    vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15               ad=0.58  as=0.58  pd=4.58   ps=4.58   $ amplifier foot
XM29  vpark enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ vpark at 0 V, as the park switches expect in idle
XM56  pgr   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ reference off
XM57  out3  enb   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1                  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ long, so its leakage into out3 stays below 10 pA
XM58  kkb   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15               ad=0.122 as=0.122 pd=1.42   ps=1.42   $ kick off

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_vbn   vbn   vss   20f                                                         $ 200 um of met2 along the lane
Cw_vbp   vbp   vss   10f                                                         $ 100 um of met2 to the pump
Cw_vcm   vcm   vss   5f                                                          $ 50 um of met2 to the termination
Cw_vpark vpark vss   10f                                                         $ 100 um of met2 to the loop filter
.ends
