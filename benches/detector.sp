detector bench
* ==============================================================================
* detector.sp  -  phase detector gain, pulse widths and offset
* ==============================================================================

.param lead_ps = 0
.param vlow    = {vdd - 0.2}
.param vmid    = {vdd - 0.1}

.include levels/detector.spice

* ------------------------------------------------------------------------------
* Supplies and bias fixture
* ------------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vsrc   vsrc  0    {vdd}
Vss    vss   0    0
Ven    en    0    {vdd}
Ibias  vsrc  vbn  50u
XMB    vbn   vbn  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* 625 MHz CML clock from 250 ohm sources
* ------------------------------------------------------------------------------
* The clock starts from its common mode, so the latches' level shifters start
* settled. Crossings fall on every multiple of 0.8 ns from 0.8 ns on.
Vckp   ckps  0    pwl(0 {vmid} 20p {vmid} 80p {vdd}  0.77n {vdd}  0.83n {vlow} 1.57n {vlow} 1.63n {vdd}  2.37n {vdd})  r=0.77n
Vckn   ckns  0    pwl(0 {vmid} 20p {vmid} 80p {vlow} 0.77n {vlow} 0.83n {vdd}  1.57n {vdd}  1.63n {vlow} 2.37n {vlow}) r=0.77n
Rckp   ckps  ckp  250
Rckn   ckns  ckn  250

* ------------------------------------------------------------------------------
* CML data 1100 1010 from 250 ohm sources
* ------------------------------------------------------------------------------
* At lead_ps = 0 the data crosses midway between clock crossings (0.4 ns after
* each). A positive lead moves the data earlier. The pattern repeats every
* 6.4 ns and has six transitions.
Vdp    dps   0    pwl(0 {vdd}
+          1.57n {vdd}  1.63n {vlow} 3.17n {vlow} 3.23n {vdd}  3.97n {vdd}  4.03n {vlow}
+          4.77n {vlow} 4.83n {vdd}  5.57n {vdd}  5.63n {vlow} 6.37n {vlow} 6.43n {vdd}  7.97n {vdd})
+          r=1.57n td={0.4n - lead_ps * 1p}
Vdn    dns   0    pwl(0 {vlow}
+          1.57n {vlow} 1.63n {vdd}  3.17n {vdd}  3.23n {vlow} 3.97n {vlow} 4.03n {vdd}
+          4.77n {vdd}  4.83n {vlow} 5.57n {vlow} 5.63n {vdd}  6.37n {vdd}  6.43n {vlow} 7.97n {vlow})
+          r=1.57n td={0.4n - lead_ps * 1p}
Rdp    dps   dp   250
Rdn    dns   dn   250

* ------------------------------------------------------------------------------
* Detector and its loads
* ------------------------------------------------------------------------------
* Charge-pump and CML-to-CMOS inputs are each taken as an nfet gate of
* 4/0.15 and 5 fF per side.
XDUT   dp  dn  ckp  ckn  errp  errn  refp  refn  evp  evn  odp  odn  en  vbn  vdd  vss  detector
XG1    0   errp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG2    0   errn  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG3    0   refp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG4    0   refn  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG5    0   evp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG6    0   evn   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG7    0   odp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XG8    0   odn   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
C1     errp  0  5f
C2     errn  0  5f
C3     refp  0  5f
C4     refn  0  5f
C5     evp   0  5f
C6     evn   0  5f
C7     odp   0  5f
C8     odn   0  5f

.control

* ------------------------------------------------------------------------------
* Phase sweep
* ------------------------------------------------------------------------------
* Each point settles for three pattern periods, then widths are integrated
* over the next two (12 transitions) from the zero crossings of the
* differential outputs. The phase lead is then referred to the detector pins, so
* the 250 ohm fixtures do not enter the offset.
set leads = ( -320 -240 -160 -80 0 80 160 240 320 )
setplot new
set sweep = $curplot
let npoints = 9
let lead   = vector(9)
let errw   = vector(9)
let refw   = vector(9)
let errors = 0
let pin    = 0
let bits   = 0 * vector(8)
let bits[0] = 1
let bits[1] = 1
let bits[4] = 1
let bits[6] = 1
let k = 0

foreach value $leads
  alterparam lead_ps = $value
  reset
  tran 1p 32.4n 19.2n

  * skew of clock against data, source to pin
  let vcks = v(ckps) - v(ckns)
  let vckp = v(ckp) - v(ckn)
  let vds  = v(dps) - v(dns)
  let vdp  = v(dp) - v(dn)
  meas tran tcksrc when vcks=0 rise=1 from=20n
  meas tran tckpin when vckp=0 rise=1 from=20n
  meas tran tdsrc  when vds=0 rise=1 from=20n
  meas tran tdpin  when vdp=0 rise=1 from=20n
  let skew = 1e12 * ((tckpin - tcksrc) - (tdpin - tdsrc))
  let pinlead = $value + skew
  let {$sweep}.pin = pinlead

  * recovered bits against the pattern
  let vev = v(evp) - v(evn)
  let vod = v(odp) - v(odn)
  let m = 13
  while m < 20
    let tev = 1.6e-9 * m
    let tod = 1.6e-9 * m + 0.8e-9
    meas tran sev find vev at=$&tev
    meas tran sod find vod at=$&tod
    let iev = 2 * m - 2 - 8 * floor((2 * m - 2) / 8)
    let iod = 2 * m - 1 - 8 * floor((2 * m - 1) / 8)
    let want = {$sweep}.bits[$&iev]
    let miss = abs((sev gt 0) - want)
    let want = {$sweep}.bits[$&iod]
    let miss = miss + abs((sod gt 0) - want)
    let {$sweep}.errors = {$sweep}.errors + miss
    let m = m + 1
  end

  * mean widths per transition
  linearize v(errp) v(errn) v(refp) v(refn)
  let errhigh = (v(errp) - v(errn)) gt 0
  let refhigh = (v(refp) - v(refn)) gt 0
  let last  = length(errhigh) - 1
  let first = last - 12800
  let errmean = 1e12 * mean(errhigh[first, last - 1]) * 12.8e-9 / 12
  let refmean = 1e12 * mean(refhigh[first, last - 1]) * 12.8e-9 / 12
  let {$sweep}.lead[{$sweep}.k] = {$sweep}.pin
  let {$sweep}.errw[{$sweep}.k] = errmean
  let {$sweep}.refw[{$sweep}.k] = refmean
  let pinlead = {$sweep}.pin
  echo "sweep lead $value ps, at pins $&pinlead ps: error $&errmean ps, reference $&refmean ps"
  let {$sweep}.k = {$sweep}.k + 1
end
setplot $sweep

* ------------------------------------------------------------------------------
* Widths at lock, slope and zero-current phase
* ------------------------------------------------------------------------------
* Widths at lock are interpolated to zero lead at the pins. The slope is a
* least-squares fit over the middle five points. The zero of errw - refw/2 is
* interpolated between the two points that bracket it.
let errlock = 0
let reflock = 0
let zero = 99
let net = errw - refw / 2
let k = 0
while k < npoints - 1
  let x0 = lead[k]
  let x1 = lead[k + 1]
  if x0 le 0
    if x1 gt 0
      let errlock = errw[k] - x0 * (errw[k + 1] - errw[k]) / (x1 - x0)
      let reflock = refw[k] - x0 * (refw[k + 1] - refw[k]) / (x1 - x0)
    end
  end
  let a = net[k]
  let b = net[k + 1]
  if a * b le 0
    if a ne b
      let zero = (x0 - a * (x1 - x0) / (b - a)) / 800
    end
  end
  let k = k + 1
end
let x = lead[2,6]
let y = errw[2,6]
let slope = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
echo "err_width_ps = $&errlock"
echo "ref_width_ps = $&reflock"
echo "err_slope = $&slope"
echo "phase_zero_ui = $&zero"
echo "bit_errors = $&errors"
.endc
.end
