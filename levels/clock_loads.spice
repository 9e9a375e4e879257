* ==============================================================================
* clock_loads.spice  -  detector clock loads of the clock mux
* ==============================================================================

* ------------------------------------------------------------------------------
* Next stages of the clock mux, as in the lane
* ------------------------------------------------------------------------------
* The detector's four latches take the clock through their 18 kohm and 390 fF
* level shift onto nfet_01v8 W=48 clock pairs, on tails from the bias cell.
* Its data input is held at the CML levels through 500 ohm. Both clock
* converters carry the lane's wire loads and the demultiplexers' clock buffers.
.subckt mux_load ckp ckn ckcmos ckcmosn en vbn vdd vss
Vdp         dps      vss   {vdd}
Vdn         dns      vss   {vdd-0.2}
Rdp         dps      dp    500
Rdn         dns      dn    500
Xpd         dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd vss   detector
Xck         ckp ckn ckcmos en vdd vss                                         cml2cmos
Xckn        ckn ckp ckcmosn en vdd vss                                        cml2cmos
Cw_ckcmos   ckcmos   vss   15f                                     $ 150 um of met2, as in the lane
Cw_ckcmosn  ckcmosn  vss   10f                                     $ 100 um of met2, as in the lane
Xbufeven    ckcmos   vdd   vss   clock_buffer
Xbufodd     ckcmosn  vdd   vss   clock_buffer
.ends

* ------------------------------------------------------------------------------
* Clock input of demux, wdiv and fbdiv
* ------------------------------------------------------------------------------
.subckt clock_buffer ck vdd vss
XMCBn  ckb  ck   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCBp  ckb  ck   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMCDn  ckd  ckb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCDp  ckd  ckb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends
