vco start-up from en on the bias cell and the lane's loads, no initial condition
* ==============================================================================
* vco_start.sp  -  ring start-up from en
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, control voltage, band and enable
* ------------------------------------------------------------------------------
* Band 0 at vctrl 0.6 V is the slowest point of the ring.
* en comes from a register of the logic, so it rises through two inverters.
.param edge = 10n
Vsup   vdd    0   {vdd}
Vctl   vctrl  0   0.6
Vb0    b0     0   0
Vb1    b1     0   0
Vb2    b2     0   0
Vb3    b3     0   0
Vreg   enreg  0   pwl(0 0 {edge} 0 {edge+100p} {vdd})
XIn1   enb    enreg  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XIp1   enb    enreg  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XIn2   en     enb    0    0    sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XIp2   en     enb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cw_en  en     0   20f                                        $ 200 um of met2 to the blocks

* ------------------------------------------------------------------------------
* Bias, ring and the lane's loads at full rate
* ------------------------------------------------------------------------------
* The same loads as the vco bench, all enabled by en.
Xbias  en    vbn   vbp   vcm   vpark  vdd  0  bias
Xvco   vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn en vbn vdd 0   vco
Xdiv2  vcop  vcon  halfp halfn 0     vdd   0                  div2
Xmux   vcop  vcon  halfp halfn 0     ckp   ckn  en   vdd  0   clk_mux
Xcvco  vcop  vcon  vcocmos en  vdd   0                        cml2cmos
Cw_vcocmos vcocmos 0  10f                                     $ 100 um of met2 to fbdiv

Vdp    dp    0    {vdd-0.1}
Vdn    dn    0    {vdd-0.3}
XL1    dp    dn    ckp   ckn   q1p   q1n   en  vbn  vdd  0  cml_latch
XL3    dp    dn    ckn   ckp   q3p   q3n   en  vbn  vdd  0  cml_latch
XL2    q1p   q1n   ckn   ckp   evp   evn   en  vbn  vdd  0  cml_latch
XL4    q3p   q3n   ckp   ckn   odp   odn   en  vbn  vdd  0  cml_latch
Cw_ckp ckp   0    8f                                          $ 80 um of met1 to four latches
Cw_ckn ckn   0    8f                                          $ 80 um of met1 to four latches

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The operating point has en low and every tail off. The run goes on well
* past the 300 ns budget, so that the steady amplitude is measured late.
.control
set wr_singlescale
set wr_vecnames
tran 40p 420n
let vdiff = v(vcop) - v(vcon)
let enable = v(en)
wrdata vco_start vdiff enable
shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc
.end
