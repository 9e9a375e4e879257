* ==============================================================================
* loop_filter.spice  -  series-RC loop filter with park switches
* ==============================================================================

.subckt loop_filter vctrl park vpark vss

* ------------------------------------------------------------------------------
* Series RC and shunt capacitor
* ------------------------------------------------------------------------------
XR1      vctrl mid   vss        sky130_fd_pr__res_high_po    w=1.41  l=9.21                                            $ 2.4 kohm with its head
XC1      mid   vss              sky130_fd_pr__cap_mim_m3_1   w=28    l=28    m=105                                     $ 105 units of 1.58 pF, 166 pF
XC2      vctrl vss              sky130_fd_pr__cap_mim_m3_1   w=40.5  l=40.5                                            $ 3.3 pF

* ------------------------------------------------------------------------------
* Park switches
* ------------------------------------------------------------------------------
* XMPK1 holds vctrl and XMPK2 charges C1 beside R. One switch on C1 made the
* bias cell's park buffer ring, and one on vctrl left C1 to charge through R.
* Fingers stay at 10 um, because the kit's models give fingers under 7 um about
* ten times the leakage per micron.
XMPK1    vctrl park  vpark vss  sky130_fd_pr__nfet_01v8      w=80    l=0.15 nf=8  ad=23.2   as=23.2   pd=164.64  ps=164.64 $ wide for vctrl above vpark, 0.17 kohm at ss_cold, 0.4 nA off at ff and 105 C
XMPK2    mid   park  vpark vss  sky130_fd_pr__nfet_01v8      w=10    l=0.15 nf=1  ad=2.9    as=2.9    pd=20.58   ps=20.58  $ 1.4 kohm at ss_cold, charges C1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_vctrl vctrl vss   10f                                                                                                     $ 100 um of met2 to the VCO
.ends
