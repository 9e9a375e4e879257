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
.param tslot  = 4n
.param tlead  = 20n
.param ratio  = 1.063
.param tedge  = 50p
.param vpass1 = 0.6
.param vpass2 = 0.725
.param vpass3 = 0.85
.param vpass4 = 0.975
.param vpass5 = 1.1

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
Vctl   vctrl 0        pwl(0 {vpass1} {tpass-tedge} {vpass1} {tpass} {vpass2} {2*tpass-tedge} {vpass2} {2*tpass} {vpass3}
+                         {3*tpass-tedge} {vpass3} {3*tpass} {vpass4} {4*tpass-tedge} {vpass4} {4*tpass} {vpass5})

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
* quadrature outputs have no load in the lane. The converter on the mux output
* is left out to save time, because it sits behind the mux's gain and does not
* reach the ring.
Xbias  vdd   vbn   vbp   vcm   vpark  vdd  0  bias
Xvco   vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn vdd vbn vddring 0  vco
Xdiv2  vcop  vcon  halfp halfn 0     vdd   0                  div2
Xmux   vcop  vcon  halfp halfn 0     ckp   ckn  vdd  vdd  0   clk_mux
Xcvco  vcop  vcon  vcocmos vdd vdd   0                        cml2cmos
Cw_vcocmos vcocmos 0  10f                                     $ 100 um of met2 to fbdiv

* The detector's four latches, wired as in the detector, on the bias cell's
* vbn. Their data inputs sit at a static level, so the clock sees the latches'
* real clock inputs and level shifts while they hold one state.
Vdp    dp    0    {vsup-0.1}
Vdn    dn    0    {vsup-0.3}
XL1    dp    dn    ckp   ckn   q1p   q1n   vdd  vbn  vdd  0  cml_latch
XL3    dp    dn    ckn   ckp   q3p   q3n   vdd  vbn  vdd  0  cml_latch
XL2    q1p   q1n   ckn   ckp   evp   evn   vdd  vbn  vdd  0  cml_latch
XL4    q3p   q3n   ckp   ckn   odp   odn   vdd  vbn  vdd  0  cml_latch
Cw_ckp ckp   0    8f                                          $ 80 um of met1 to four latches
Cw_ckn ckn   0    8f                                          $ 80 um of met1 to four latches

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

* A slot holds 2.5 periods of the band, sized from the period of band 0 at
* 0.6 V, the slowest plateau, measured on a probe run of one lead. A band step
* settles within half a period.
let periods = 2.5
let ratio = 1.063
let tlead = 20e-9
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

* Probe of band 0 at 0.6 V
alterparam tlead = $&tlead
alterparam ratio = $&ratio
reset
tran $&maxstep $&tlead
let vdiff = v(vcop) - v(vcon)
let rise1 = -1
let rise2 = -1
meas tran rise1 when vdiff=0 rise=1 td=8n
meas tran rise2 when vdiff=0 rise=2 td=8n
let period0 = rise2 - rise1
if rise1 lt 0
  let period0 = -1
end
let probe_ns = 1e9*period0
echo "probe_period_ns = $&probe_ns"
if period0 le 0
  echo "vco: the probe found no period of band 0, so no sweep is run"
  quit
end

* The schedule lives in the const plot, which every later run can read.
set period0 = $&period0
setplot const
let tslot = periods*$period0/ratio^15
let tpass = tlead + tslot*(ratio^16 - 1)/(ratio - 1)

* Corner supply: every band at the five vctrl levels
alterparam tslot = $&tslot
reset
let tstop = 5*tpass
tran $&maxstep $&tstop
let vdiff = v(vcop) - v(vcon)
let control = v(vctrl)
let supply = v(vdd)
let band = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)) / v(vdd)
let park = v(vpark)
wrdata vco_sweep vdiff control band supply park

* reach and step are taken about the bias cell's park level at this supply
let vpark_v = park[0]
echo "vpark_v = $&vpark_v"

* ring current on band 8 at vctrl 0.85 V, the third pass
let start8 = 2*tpass + tlead + tslot*(ratio^16 - ratio^8)/(ratio - 1)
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
