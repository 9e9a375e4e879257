half-speed detector clock from the running ring, its bias and the lane's loads
* ==============================================================================
* half_clock.sp  -  divide-by-two on the running ring
* ==============================================================================

.include levels/detector.spice
.include levels/clock_loads.spice

* ------------------------------------------------------------------------------
* Supply, control voltage, band, half and enable
* ------------------------------------------------------------------------------
* half is high before en rises, as the sequencer sets it, and en rises through
* the logic's two inverters. The band bits are logic levels.
.param vsup  = {vdd}
.param edge  = 2n
.param vtune = 0.85
.param vstep = 0.85
.param tstep = 1
.param bit0  = 0
.param bit1  = 0
.param bit2  = 0
.param bit3  = 1
Vsup   vdd    0      {vsup}
Vctl   vctrl  0      pwl(0 {vtune} {tstep} {vtune} {tstep+100p} {vstep})
Vb0    b0     0      {vsup*bit0}
Vb1    b1     0      {vsup*bit1}
Vb2    b2     0      {vsup*bit2}
Vb3    b3     0      {vsup*bit3}
Vhalf  half   0      {vsup}
Vreg   enreg  0      pwl(0 0 {edge} 0 {edge+100p} {vsup})
XIn1   enb    enreg  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XIp1   enb    enreg  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XIn2   en     enb    0    0    sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XIp2   en     enb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cw_en  en     0      20f                                      $ 200 um of met2 to the blocks

* ------------------------------------------------------------------------------
* Bias, ring, divider and clock mux, wired as in the lane
* ------------------------------------------------------------------------------
Xbias  en    vbn   vbp   vcm   vpark  vdd  0                   bias
Xvco   vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn en vbn vdd 0     vco
Xdiv2  vcop  vcon  halfp halfn half  vdd   0                   div2
Xmux   vcop  vcon  halfp halfn half  ckp   ckn  en   vdd  0    clk_mux
Xcvco  vcop  vcon  vcocmos en  vdd   0                         cml2cmos
Cw_vcocmos vcocmos 0  20f                                      $ 200 um of met2 to fbdiv
Xbufvco    vcocmos vdd 0  clock_buffer

* ------------------------------------------------------------------------------
* Detector clock loads
* ------------------------------------------------------------------------------
Xload  ckp   ckn   ckcmos ckcmosn en vbn vdd 0                 mux_load

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Two probes on the ring pick the band and vctrl that put it nearest 625 MHz,
* then the divider runs from the lane's start-up with half set. Every run
* starts from its own operating point with en low.
.control
set wr_singlescale
set wr_vecnames
let maxstep = 20e-12
let ratio = 1.068

* probe of band 8 at 0.85 V
tran $&maxstep 70n
let ring = v(vcop) - v(vcon)
let r1 = -1
let r2 = -1
meas tran r1 when ring=0 rise=1 td=40n
meas tran r2 when ring=0 rise=9 td=40n
if (r1 le 0) | (r2 le r1)
  echo "half_clock: the probe found no period of band 8"
  quit 1
end
let f8 = 8 / (r2 - r1)
let band = 8 + floor(ln(625e6/f8)/ln(ratio) + 0.5)

* probe of the chosen band at two levels, one band over when vctrl falls
* outside 0.6 to 1.1 V; shell variables carry the search from plot to plot
set band = "$&band"
set tries = 0
set vset = 0
while $tries lt 2
  let band = $band
  if band lt 0
    let band = 0
  end
  if band gt 15
    let band = 15
  end
  let bit3 = floor(band/8)
  let bit2 = floor((band - 8*bit3)/4)
  let bit1 = floor((band - 8*bit3 - 4*bit2)/2)
  let bit0 = band - 8*bit3 - 4*bit2 - 2*bit1
  set band = "$&band"
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam tstep = 70n
  alterparam vstep = 0.95
  reset
  tran $&maxstep 100n
  let ring = v(vcop) - v(vcon)
  let a1 = -1
  let a2 = -1
  let c1 = -1
  let c2 = -1
  meas tran a1 when ring=0 rise=1 td=40n
  meas tran a2 when ring=0 rise=9 td=40n
  meas tran c1 when ring=0 rise=1 td=82n
  meas tran c2 when ring=0 rise=9 td=82n
  if (a1 le 0) | (a2 le a1) | (c1 le 0) | (c2 le c1)
    echo "half_clock: the probe of band $band found no period"
    quit 1
  end
  let fa = 8 / (a2 - a1)
  let fc = 8 / (c2 - c1)
  if fc le fa
    echo "half_clock: the ring did not speed up with vctrl on band $band"
    quit 1
  end
  let vset = 0.85 + 0.1*(625e6 - fa)/(fc - fa)
  let tries = $tries + 1
  if (vset ge 0.6) & (vset le 1.1)
    let tries = 2
  end
  let band = $band
  if (tries lt 2) & (vset lt 0.6)
    let band = band - 1
  end
  if (tries lt 2) & (vset gt 1.1)
    let band = band + 1
  end
  set band = "$&band"
  set tries = "$&tries"
  set vset = "$&vset"
end
let vset = $vset
if vset lt 0.6
  let vset = 0.6
end
if vset gt 1.1
  let vset = 1.1
end
set vset = "$&vset"

* the divider on the ring held near 625 MHz
alterparam vtune = $vset
alterparam vstep = $vset
reset
tran $&maxstep 250n
let ring = v(vcop) - v(vcon)
let clock = v(ckp) - v(ckn)
let divider = v(halfp) - v(halfn)
wrdata half_clock ring clock divider
echo "band = $band"
echo "vctrl_v = $vset"
shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc

.end
