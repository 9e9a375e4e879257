* ==============================================================================
* clk_mux.spice  -  CML 2:1 clock multiplexer
* ==============================================================================

.subckt clk_mux ap an bp bn sel yp yn en vdd vss

* ------------------------------------------------------------------------------
* Own bias, 50 uA set by a poly resistor
* ------------------------------------------------------------------------------
* I = (vdd - Vgs)/R tracks the poly loads, so the swing holds within about 15 %
XMEIn     enb       en        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ enable inverter
XMEIp     enb       en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ enable inverter
XMSW      rtop      enb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ supply switch, about 80 mV drop
XRBIAS    rtop      nbias                    sky130_fd_pr__res_generic_po w=0.5   l=176   $ about 19 kohm, 0.95 V / 50 uA at tt
XMREF     nbias     nbias     vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit diode, 50 uA
XMOFF     nbias     enb       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the tails off while en is low

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
XMSIn     selb      sel       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ select inverter
XMSIp     selb      sel       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ select inverter
XMAN1     ena       enb       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ nor
XMAN2     ena       sel       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ nor
XMAP1     anor      enb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ nor, series pair
XMAP2     ena       sel       anor      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ nor, series pair
XMBN1     enbsel    enb       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ nor
XMBN2     enbsel    selb      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ nor
XMBP1     bnor      enb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ nor, series pair
XMBP2     enbsel    selb      bnor      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ nor, series pair

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* Both pairs are the same size and share the loads, so both paths have the same delay
XMA1      yn        ap        sa        vss  sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.15        ad=6.96   as=6.96   pd=48.58  ps=48.58  $ steers 1 mA fully with the ring's swing
XMA2      yp        an        sa        vss  sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.15        ad=6.96   as=6.96   pd=48.58  ps=48.58  $ matched to XMA1
XMB1      yn        bp        sb        vss  sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.15        ad=6.96   as=6.96   pd=48.58  ps=48.58  $ same as the a pair
XMB2      yp        bn        sb        vss  sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.15        ad=6.96   as=6.96   pd=48.58  ps=48.58  $ same as the a pair

* ------------------------------------------------------------------------------
* Switched tails
* ------------------------------------------------------------------------------
* The tail gates are switched rather than the tail sources, so the selected tail carries its full mirror current
XMIAn     enab      ena       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ select inverter
XMIAp     enab      ena       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ select inverter
XMIBn     enbselb   enbsel    vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ select inverter
XMIBp     enbselb   enbsel    vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ select inverter
XMGAN     ga        ena       nbias     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ bias pass gate, static
XMGAP     ga        enab      nbias     vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ bias pass gate, static
XMGAO     ga        enab      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ tail a off
XMGBN     gb        enbsel    nbias     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ bias pass gate, static
XMGBP     gb        enbselb   nbias     vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ bias pass gate, static
XMGBO     gb        enbselb   vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ tail b off
XMTA      sa        ga        vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=20  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twenty units, 1 mA
XMTB      sb        gb        vss       vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   m=20  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twenty units, 1 mA

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
XRLP      vdd       yp                       sky130_fd_pr__res_generic_po w=2     l=16.2  $ 400 ohm, 400 mV at 1 mA, so the latch clock pairs steer fully
XRLN      vdd       yn                       sky130_fd_pr__res_generic_po w=2     l=16.2  $ 400 ohm

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_yp      yp        vss       15f      $ 100 um of met2 to the detector latches
Cw_yn      yn        vss       15f      $ 100 um of met2 to the detector latches
.ends
