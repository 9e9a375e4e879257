* ==============================================================================
* lane.spice  -  Incleva receive lane, top level of the data path
* ==============================================================================

.subckt lane padp padn rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rclk fbclk
+ vctrl b0 b1 b2 b3 half en cp_en sel fll_up fll_dn park vlow vhigh vdd vss

* ------------------------------------------------------------------------------
* Bias and front end
* ------------------------------------------------------------------------------
xbias   en vbn vbp vcm vpark vdd vss                                  bias
xterm   padp padn vcm vdd vss                                         term
xctle   padp padn dp dn en vbn vdd vss                                ctle

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------
xpd     dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd vss   detector
xcp     errp errn refp refn fll_up fll_dn sel vctrl cp_en vbn vbp vdd vss cp
xlf     vctrl park vpark vss                                          loop_filter
xvwin   vctrl en vlow vhigh vbn vdd vss                               vwin

* ------------------------------------------------------------------------------
* Oscillator and clock selection
* ------------------------------------------------------------------------------
xvco    vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn en vbn vdd vss         vco
xdiv2   vcop vcon halfp halfn half vdd vss                            div2
xmux    vcop vcon halfp halfn half ckp ckn en vdd vss                 clk_mux

* ------------------------------------------------------------------------------
* CML to CMOS
* ------------------------------------------------------------------------------
xc2ceven evp evn even en vdd vss                                      cml2cmos
xc2codd  odp odn odd en vdd vss                                       cml2cmos
xc2cck   ckp ckn ckcmos en vdd vss                                    cml2cmos
xc2cckn  ckn ckp ckcmosn en vdd vss                                   cml2cmos
xc2cvco  vcop vcon vcocmos en vdd vss                                 cml2cmos

* ------------------------------------------------------------------------------
* Demultiplexers and dividers
* ------------------------------------------------------------------------------
* The odd stream leaves the detector on the rising clock edge and is captured on
* the falling one (ckcmosn), the even stream the other way round, so each is
* sampled near the middle of its bit even when a retiming latch lets a bit
* through early at ss_hot. The odd bit of each pair is captured half a clock
* period before the even one, so it takes the lower rdata bit and rdata0 is the
* oldest.
xdmodd  odd  ckcmosn load rdata0 rdata2 rdata4 rdata6 vdd vss         demux
xdmeven even ckcmos load rdata1 rdata3 rdata5 rdata7 vdd vss          demux
xwdiv   ckcmos en load rclk vdd vss                                   wdiv
xfbdiv  vcocmos en fbclk vdd vss                                      fbdiv

* ------------------------------------------------------------------------------
* Estimated wire loads on the converter outputs
* ------------------------------------------------------------------------------
* In the floorplan the five converters stand in a column on the detector's
* output side, the demultiplexers and wdiv in a row 60 to 100 um beyond them at
* the logic's edge, and fbdiv at the end of that row, 200 um from the VCO's
* converter beside the ring. Routes are met2 at 0.1 fF/um.
Cw_even     even     vss   6f                                         $ 60 um of met2 to the even demultiplexer
Cw_odd      odd      vss   6f                                         $ 60 um of met2 to the odd demultiplexer
Cw_ckcmos   ckcmos   vss   15f                                        $ 150 um of met2, branches to the even demultiplexer and wdiv
Cw_ckcmosn  ckcmosn  vss   10f                                        $ 100 um of met2 to the odd demultiplexer
Cw_vcocmos  vcocmos  vss   20f                                        $ 200 um of met2 to fbdiv

.ends lane
