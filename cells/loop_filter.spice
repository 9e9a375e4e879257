* ==============================================================================
* loop_filter.spice  -  series-RC loop filter with park switch
* ==============================================================================

.subckt loop_filter vctrl park vpark vss

* ------------------------------------------------------------------------------
* Series RC and shunt capacitor
* ------------------------------------------------------------------------------
XR1      vctrl mid   vss        sky130_fd_pr__res_high_po    w=1.41  l=16.15                                           $ 4 kohm with its heads
XC1      mid   vss              sky130_fd_pr__cap_mim_m3_1   w=28    l=28    m=63                                      $ 63 units of 1.58 pF, 100 pF
XC2      vctrl vss              sky130_fd_pr__cap_mim_m3_1   w=22.3  l=22.3  m=2                                       $ 2 pF

* ------------------------------------------------------------------------------
* Park switch
* ------------------------------------------------------------------------------
* An lvt device is used because a standard nfet at ss_cold has almost no overdrive at 0.85 V,
* and the block has no supply for a PMOS half.
XMPK     vctrl park  vpark vss  sky130_fd_pr__nfet_01v8_lvt  w=40    l=0.15 nf=8  ad=11.6   as=11.6   pd=84.64   ps=84.64 $ about 100 ohm at ss_cold

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwvctrl  vctrl vss   10f                                                                                                     $ 100 um of met2 to the VCO
.ends
