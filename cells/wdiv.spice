* ==============================================================================
* wdiv.spice  -  word divider, load strobe and rclk
* ==============================================================================

.subckt wdiv ck en ld rclk vdd vss

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
XMRBn     rst       en        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ reset while en is low
XMRBp     rst       en        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ reset while en is low
XMRRn     rstb      rst       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ reset, true polarity
XMRRp     rstb      rst       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ reset, true polarity

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
XMCBn     ckb       ck        vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ local inverted clock
XMCBp     ckb       ck        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ local inverted clock
XMCDn     ckd       ckb       vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ local true clock
XMCDp     ckd       ckb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ local true clock

* ------------------------------------------------------------------------------
* Johnson counter, states 00 10 11 01
* ------------------------------------------------------------------------------
* ck rests low while the clock is stopped, so each master is transparent at
* rest and holds for at most half a clock period; the masters carry no keeper
XMNBn     nb        b         vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ feedback inversion
XMNBp     nb        b         vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ feedback inversion
XMAIn     nb        ckb       a_m       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMAIp     nb        ckd       a_m       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMAMn1    a_mb      a_m       am_x      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMAMn2    am_x      rstb      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMAMp1    a_mb      a_m       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMAMp2    a_mb      rstb      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMASn     a_mb      ckd       a_s       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMASp     a_mb      ckb       a_s       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMAQn1    a         a_s       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave, forced low in reset
XMAQn2    a         rst       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave, forced low in reset
XMAQp1    aq_x      a_s       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, forced low in reset
XMAQp2    a         rst       aq_x      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, forced low in reset
XMASKn    a_sf      a         vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMASKp    a_sf      a         vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMASFn    a_sf      ckb       a_s       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMASFp    a_sf      ckd       a_s       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMBIn     a         ckb       b_m       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMBIp     a         ckd       b_m       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMBMn1    b_mb      b_m       bm_x      vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMBMn2    bm_x      rstb      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMBMp1    b_mb      b_m       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMBMp2    b_mb      rstb      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, forced high in reset
XMBSn     b_mb      ckd       b_s       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMBSp     b_mb      ckb       b_s       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMBQn1    b         b_s       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave, forced low in reset
XMBQn2    b         rst       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave, forced low in reset
XMBQp1    bq_x      b_s       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, forced low in reset
XMBQp2    b         rst       bq_x      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, forced low in reset
XMBSKn    b_sf      b         vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMBSKp    b_sf      b         vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMBSFn    b_sf      ckb       b_s       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMBSFp    b_sf      ckd       b_s       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

* ------------------------------------------------------------------------------
* Load strobe, high in state 10
* ------------------------------------------------------------------------------
* Only one counter bit changes per edge, so the decode cannot glitch
XMNAn     na        a         vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ decode input
XMNAp     na        a         vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ decode input
XMLDn1    ldi       na        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ a and not b
XMLDn2    ldi       b         vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ a and not b
XMLDp1    ld_x      na        vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ a and not b
XMLDp2    ldi       b         ld_x      vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ a and not b
XML1n     ldx       ldi       vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ strobe buffer
XML1p     ldx       ldi       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ strobe buffer
XML2n     ld        ldx       vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives eight mux selects and 150 um
XML2p     ld        ldx       vdd       vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives eight mux selects and 150 um

* ------------------------------------------------------------------------------
* Word clock
* ------------------------------------------------------------------------------
* rclk rises two ck periods after the load edge, half an rclk period from the
* even half's word change; the odd half, loaded on the falling crossing, changes
* 0.8 ns earlier
XMR1n     rclk      b         vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives the logic clock tree input
XMR1p     rclk      b         vdd       vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the logic clock tree input

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_ld      ld        vss       15f      $ 150 um of met2 to both demuxes
Cw_rclk    rclk      vss       10f      $ 100 um of met2 to the logic
.ends
