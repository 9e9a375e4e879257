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
* Park voltage buffer
* ------------------------------------------------------------------------------
* Non-inverting gain of 4.25 on vref, so vpark = 0.85 V at 1.8 V. The pmos
* output stage sources the charge of the loop filter at power-up.
XM17  tail2 vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5                ad=2.32  as=2.32  pd=16.58  ps=16.58  $ unit, 50 uA
XM18  da2   fb2   tail2 tail2 sky130_fd_pr__pfet_01v8 w=20    l=1     nf=2         ad=5.8   as=5.8   pd=41.16  ps=41.16  $ as XM4
XM19  gate2 vref  tail2 tail2 sky130_fd_pr__pfet_01v8 w=20    l=1     nf=2         ad=5.8   as=5.8   pd=41.16  ps=41.16  $ matched to XM18
XM20  da2   da2   foot2 vss  sky130_fd_pr__nfet_01v8  w=4     l=1                  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ mirror load
XM21  gate2 da2   foot2 vss  sky130_fd_pr__nfet_01v8  w=4     l=1                  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to XM20
XM22  vpark gate2 vdd   vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.5   m=4          ad=2.32  as=2.32  pd=16.58  ps=16.58  $ four units, charges the loop filter
XM23  vpark vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5                ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit sink
XC6   vpark gate2 sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2                        $ 1 pF Miller
XR8   vpark fb2   vss   sky130_fd_pr__res_high_po  w=0.5  l=97.02                  $ 65.6 kohm
XR9   fb2   vss   vss   sky130_fd_pr__res_high_po  w=0.5  l=28.87                  $ 20 kohm
XC7   vpark vss   sky130_fd_pr__cap_mim_m3_1  w=31.5  l=31.5                        $ 2 pF

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* Pulling an amplifier output to vdd drives its input pmos backwards into the
* mirror load, because vref stays up while idle. The foot switches break
* that path.
XM24  gate1 en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drive off
XM25  gate2 en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ park output off
XM26  vbp   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ pmos mirrors off
XM27  vbn   enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15               ad=0.29  as=0.29  pd=2.58   ps=2.58   $ nmos mirrors off
XM28  foot1 en    vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15               ad=0.58  as=0.58  pd=4.58   ps=4.58   $ amplifier foot
XM29  foot2 en    vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15               ad=0.58  as=0.58  pd=4.58   ps=4.58   $ amplifier foot

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_vbn   vbn   vss   20f                                                         $ 200 um of met2 along the lane
Cw_vbp   vbp   vss   10f                                                         $ 100 um of met2 to the pump
Cw_vcm   vcm   vss   5f                                                          $ 50 um of met2 to the termination
Cw_vpark vpark vss   10f                                                         $ 100 um of met2 to the loop filter
.ends
