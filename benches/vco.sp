vco band sweep on the bias cell and the lane's loads, each supply from its own operating point
* ==============================================================================
* vco.sp  -  band, tuning and pushing sweep of the ring
* ==============================================================================

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* Each transient runs from its own operating point at one supply. A pass
* steps the band up from 0 to 15 at one vctrl, and the band bits repeat every
* pass. vctrl rises by one level at each new pass and never falls, because
* the ring's aux bias settles slowly after a fall. A band lasts tslot times
* ratio^(15 - band), so every band holds about the same number of periods.
* Band 0 gets tlead more, because the ring takes about 14 ns at ss_hot to
* settle from its start or from the step back to band 0. Every plateau of
* every run follows the same band step, so that a slow residue of that step
* cancels in the pushing. The control block sets these values.
.param vsup   = {vdd}
.param tslot  = 3.6n
.param tlead  = 25n
.param ratio  = 1.0646
.param tedge  = 50p
.param vpass1 = 0.6
.param vpass2 = 0.85
.param vpass3 = 1.1

.param a0  = {tlead}
.param a1  = {a0  + tslot*pow(ratio, 15)}
.param a2  = {a1  + tslot*pow(ratio, 14)}
.param a3  = {a2  + tslot*pow(ratio, 13)}
.param a4  = {a3  + tslot*pow(ratio, 12)}
.param a5  = {a4  + tslot*pow(ratio, 11)}
.param a6  = {a5  + tslot*pow(ratio, 10)}
.param a7  = {a6  + tslot*pow(ratio,  9)}
.param a8  = {a7  + tslot*pow(ratio,  8)}
.param a9  = {a8  + tslot*pow(ratio,  7)}
.param a10 = {a9  + tslot*pow(ratio,  6)}
.param a11 = {a10 + tslot*pow(ratio,  5)}
.param a12 = {a11 + tslot*pow(ratio,  4)}
.param a13 = {a12 + tslot*pow(ratio,  3)}
.param a14 = {a13 + tslot*pow(ratio,  2)}
.param a15 = {a14 + tslot*pow(ratio,  1)}
.param a16 = {a15 + tslot*pow(ratio,  0)}
.param tpass = {a16}

* ------------------------------------------------------------------------------
* Supply, control voltage and band bits
* ------------------------------------------------------------------------------
* The band bits are logic levels, so they follow the supply.
Vsup   vdd   0        {vsup}
Vring  vdd   vddring  0
Vctl   vctrl 0        pwl(0 {vpass1} {tpass-tedge} {vpass1} {tpass} {vpass2} {2*tpass-tedge} {vpass2} {2*tpass} {vpass3})

Vb0    b0    0    pwl(0 0
+ {a1-tedge} 0 {a1} {vsup}  {a2-tedge} {vsup} {a2} 0
+ {a3-tedge} 0 {a3} {vsup}  {a4-tedge} {vsup} {a4} 0
+ {a5-tedge} 0 {a5} {vsup}  {a6-tedge} {vsup} {a6} 0
+ {a7-tedge} 0 {a7} {vsup}  {a8-tedge} {vsup} {a8} 0
+ {a9-tedge} 0 {a9} {vsup}  {a10-tedge} {vsup} {a10} 0
+ {a11-tedge} 0 {a11} {vsup}  {a12-tedge} {vsup} {a12} 0
+ {a13-tedge} 0 {a13} {vsup}  {a14-tedge} {vsup} {a14} 0
+ {a15-tedge} 0 {a15} {vsup}  {a16-tedge} {vsup} {a16} 0
+ ) r=0
Vb1    b1    0    pwl(0 0
+ {a2-tedge} 0 {a2} {vsup}  {a4-tedge} {vsup} {a4} 0
+ {a6-tedge} 0 {a6} {vsup}  {a8-tedge} {vsup} {a8} 0
+ {a10-tedge} 0 {a10} {vsup}  {a12-tedge} {vsup} {a12} 0
+ {a14-tedge} 0 {a14} {vsup}  {a16-tedge} {vsup} {a16} 0
+ ) r=0
Vb2    b2    0    pwl(0 0
+ {a4-tedge} 0 {a4} {vsup}  {a8-tedge} {vsup} {a8} 0
+ {a12-tedge} 0 {a12} {vsup}  {a16-tedge} {vsup} {a16} 0
+ ) r=0
Vb3    b3    0    pwl(0 0
+ {a8-tedge} 0 {a8} {vsup}  {a16-tedge} {vsup} {a16} 0
+ ) r=0

* ------------------------------------------------------------------------------
* Bias, ring and the lane's loads at full rate
* ------------------------------------------------------------------------------
* half = 0: div2 is disabled and the clock mux passes the ring. The
* quadrature outputs have no load in the lane. The mux output carries the
* four latch clock pairs. The converter on the mux output is left out to save
* time, because it sits behind the mux's gain and does not reach the ring.
Xbias  vdd   vbn   vbp   vcm   vpark  vdd  0  bias
Xvco   vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn vdd vbn vddring 0  vco
Xdiv2  vcop  vcon  halfp halfn 0     vdd   0                  div2
Xmux   vcop  vcon  halfp halfn 0     ckp   ckn  vdd  vdd  0   clk_mux
Xcvco  vcop  vcon  vcocmos vdd vdd   0                        cml2cmos
Xlck   ckp   ckn   vdd   0   latch_clock_load
Cw_vcocmos vcocmos 0  10f                                     $ 100 um of met2 to fbdiv

* Clock pairs of the four detector latches, as in the clocking bench
.subckt latch_clock_load ckp ckn vdd vss
XL1p   vdd   ckp   s1    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL1n   vdd   ckn   s1    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL2p   vdd   ckp   s2    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL2n   vdd   ckn   s2    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL3p   vdd   ckp   s3    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL3n   vdd   ckn   s3    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL4p   vdd   ckp   s4    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XL4n   vdd   ckn   s4    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
I1     s1    vss   0.8m
I2     s2    vss   0.8m
I3     s3    vss   0.8m
I4     s4    vss   0.8m
.ends latch_clock_load

.option noinit

* rough snapshot of the running ring, 45 degrees a stage
.ic v(vcop)={vsup-0.05} v(vcon)={vsup-0.15} v(xvco.s2p)={vsup-0.065} v(xvco.s2n)={vsup-0.135}
+   v(vcoqp)={vsup-0.1} v(vcoqn)={vsup-0.1} v(xvco.s4p)={vsup-0.135} v(xvco.s4n)={vsup-0.065}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* A slot holds 2.5 periods of 1.45 ns (band 15 at ss_hot), and more periods at
* the faster corners. A band step settles within half a period.
let periods = 2.5
let period15 = 1.45e-9
let ratio = 1.0646
let tslot = periods*period15
let tlead = 25e-9
let tpass = tlead + tslot*(ratio^16 - 1)/(ratio - 1)
* 100 ps steps moved the frequencies by 1.3 %, so the step is held at 40 ps.
let maxstep = 40e-12

* The 100 mV step lies inside the specified 1.71 to 1.89 V: centred on the
* corner's supply where it fits, otherwise from the corner's supply towards
* 1.8 V (1.71 to 1.81 V at the slow corners, 1.79 to 1.89 V at ff_cold).
let vnom = @vsup[dc]
let vlow = vnom - 0.05
if vlow lt 1.71
  let vlow = 1.71
end
if vlow gt 1.79
  let vlow = 1.79
end
let vhigh = vlow + 0.1

* Corner supply: every band at vctrl 0.6, 0.85 and 1.1 V
alterparam tslot = $&tslot
alterparam tlead = $&tlead
alterparam ratio = $&ratio
reset
let tstop = 3*tpass
tran $&maxstep $&tstop
let vdiff = v(vcop) - v(vcon)
let control = v(vctrl)
let supply = v(vdd)
let band = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)) / v(vdd)
wrdata vco_sweep vdiff control band supply

* ring current on band 8 at vctrl 0.85 V
let start8 = tpass + tlead + tslot*(ratio^16 - ratio^8)/(ratio - 1)
let from8 = start8 + 0.4*tslot*ratio^7
let to8 = start8 + tslot*ratio^7
meas tran iring avg i(vring) from=$&from8 to=$&to8
let ring_ma = 1000*iring
echo "supply_ma = $&ring_ma"

* Each other end of the step from its own operating point: every band at 0.85 V
alterparam vpass1 = 0.85
let tstop = tpass
if abs(vlow - vnom) gt 1e-3
  alterparam vsup = $&vlow
  reset
  tran $&maxstep $&tstop
  let vdiff = v(vcop) - v(vcon)
  let control = v(vctrl)
  let supply = v(vdd)
  let band = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)) / v(vdd)
  wrdata vco_step_low vdiff control band supply
end
if abs(vhigh - vnom) gt 1e-3
  alterparam vsup = $&vhigh
  reset
  tran $&maxstep $&tstop
  let vdiff = v(vcop) - v(vcon)
  let control = v(vctrl)
  let supply = v(vdd)
  let band = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)) / v(vdd)
  wrdata vco_step_high vdiff control band supply
end

shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc
.end
