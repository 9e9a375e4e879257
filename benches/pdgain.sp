pdgain bench: detector and charge pump net current against data phase
* ==============================================================================
* pdgain.sp  -  detector and pump net current against phase
* ==============================================================================
* Written by incleva/pdgain_deck.py, which also writes the characterisation's
* sweep; edit that and run python3 -m incleva.pdgain_deck.

.param ui       = 800p
.param vlow     = {vdd - 0.2}
.param vmid     = {vdd - 0.1}

.include levels/detector.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vss    vss   0    0
Ven    en    0    {vdd}
Voff   off   0    0
Xbias  en    vbn  vbp  vcm  vpark  vdd  vss  bias

* ------------------------------------------------------------------------------
* 625 MHz clock through the lane's clock mux
* ------------------------------------------------------------------------------
* The sources stand for the ring, as in the clocking bench, and the real clock
* mux drives the detector and both clock converters, so the latches see the
* lane's clock swing, edges and common mode at every corner. Both sources
* start at the common mode. Source crossings fall on every multiple of 0.8 ns
* from 0.8 ns on.
Vckp   ckps  0    pwl(0 {vmid} 20p {vmid} 80p {vdd}  0.77n {vdd}  0.83n {vlow} 1.57n {vlow} 1.63n {vdd}  2.37n {vdd})  r=0.77n
Vckn   ckns  0    pwl(0 {vmid} 20p {vmid} 80p {vlow} 0.77n {vlow} 0.83n {vdd}  1.57n {vdd}  1.63n {vlow} 2.37n {vlow}) r=0.77n
Rckp   ckps  ringp  500
Rckn   ckns  ringn  500
Xmux   ringp ringn ringp ringn off  ckp  ckn  en  vdd  vss  clk_mux

* ------------------------------------------------------------------------------
* CML data 1110 1000 repeated, 50 ohm sources, phase stepped in one transient
* ------------------------------------------------------------------------------
* Four transitions in eight bits (density 0.5), two on each clock phase. The
* pattern is a function of x = (time - delay) modulo 6.4 ns, with no
* breakpoints, so every phase step is timed by the 10 ps step limit alone and
* no step depends on breakpoints left by an earlier analysis. The delay steps
* through the source phases of the sweep, one every 17.4 ns, each step a 1 ns
* ramp at the start of its window so the data never jumps. At phase 0 the
* data crosses midway between clock crossings; a positive phase moves the
* data earlier, so the clock samples late.
* ngspice takes only literal points in a B-source pwl, so the delays are typed
* out: 0.4 ns - phase * 0.8 ns, with windows of 17.4 ns.
.func dly(t) {pwl(t, 0, 800p,
+                 17.4n, 800p, 18.4n, 720p,
+                 34.8n, 720p, 35.8n, 640p,
+                 52.2n, 640p, 53.2n, 560p,
+                 69.6n, 560p, 70.6n, 480p,
+                 87n, 480p, 88n, 400p,
+                 104.4n, 400p, 105.4n, 320p,
+                 121.8n, 320p, 122.8n, 240p,
+                 139.2n, 240p, 140.2n, 160p,
+                 156.6n, 160p)}
.func xpat(t) {(t - dly(t)) - 6.4n * floor((t - dly(t)) / 6.4n)}
.func pat(x)  {pwl(x, 0, 0, 0.03n, 1, 2.37n, 1, 2.43n, -1, 3.17n, -1, 3.23n, 1,
+                     3.97n, 1, 4.03n, -1, 6.37n, -1, 6.4n, 0)}
Bdp    dps   0    v = {vmid} + 0.1 * pat(xpat(time))
Bdn    dns   0    v = {vmid} - 0.1 * pat(xpat(time))
Rdp    dps   dp   50
Rdn    dns   dn   50

* ------------------------------------------------------------------------------
* Detector and its lane loads
* ------------------------------------------------------------------------------
Xpd    dp  dn  ckp  ckn  errp  errn  refp  refn  evp  evn  odp  odn  en  vbn  vdd  vss  detector
Xeven  evp   evn   even    en  vdd  vss  cml2cmos
Xodd   odp   odn   odd     en  vdd  vss  cml2cmos
Xck    ckp   ckn   ckcmos  en  vdd  vss  cml2cmos
Xckn   ckn   ckp   ckcmosn en  vdd  vss  cml2cmos
Cw_even     even     vss   6f                   $ 60 um of met2, as in the lane
Cw_odd      odd      vss   6f                   $ 60 um of met2, as in the lane
Cw_ckcmos   ckcmos   vss   15f                  $ 150 um of met2, as in the lane
Cw_ckcmosn  ckcmosn  vss   10f                  $ 100 um of met2, as in the lane

* ------------------------------------------------------------------------------
* Pump into a held vctrl
* ------------------------------------------------------------------------------
* Vctl stands for the loop filter. Its current is the pump's net current into
* vctrl, positive when the pump pushes vctrl up.
Xcp    errp  errn  refp  refn  off  off  off  vctrl  en  vbn  vbp  vdd  vss  cp
Vctl   vctrl 0    0.85

.option klu
.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Phase sweep
* ------------------------------------------------------------------------------
* One transient of a 17.4 ns window for each phase. In window k the data phase
* ramps to its step over the first 1 ns; the current is then averaged over one
* pattern period (6.4 ns, four transitions) after 10 ns of settling, and over
* the period before, whose difference shows what settling is left. The phase
* is then referred to the detector pins. The clock reaches its pins about 0.12
* UI later than the data, so the source phases from -0.5 to 0.3 UI cover about
* -0.38 to 0.42 UI at the pins.
set phases = ( -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 )
save i(vctl) ckps ckns ckp ckn dps dns dp dn
tran 10p 156.6n 0 10p

let vcks     = v(ckps) - v(ckns)
let vckp     = v(ckp) - v(ckn)
let vds      = v(dps) - v(dns)
let vdp      = v(dp) - v(dn)
let phase_ui = vector(9)
let i_net_ua = vector(9)
let failed   = 0
let k        = 0
foreach value $phases
  let t0     = k * 17.4n
  let tmeas  = t0 + 8n
  let tavg0  = t0 + 4.6n
  let tavg1  = t0 + 11n
  let tavg2  = t0 + 17.4n
  let tcksrc = -1
  let tckpin = -1
  let tdsrc  = -1
  let tdpin  = -1
  let iavg   = 1
  let iprev  = 1

  * clock and data delays, source to pin
  meas tran tcksrc when vcks=0 rise=1 from=$&tmeas
  let ckfrom = tcksrc - 200p
  meas tran tckpin when vckp=0 rise=1 from=$&ckfrom
  meas tran tdsrc  when vds=0  rise=1 from=$&tmeas
  let dfrom  = tdsrc - 200p
  meas tran tdpin  when vdp=0  rise=1 from=$&dfrom
  meas tran iavg   avg i(vctl) from=$&tavg1 to=$&tavg2
  meas tran iprev  avg i(vctl) from=$&tavg0 to=$&tavg1
  let missing = (tcksrc lt 0) + (tckpin lt 0) + (tdsrc lt 0) + (tdpin lt 0) + (iavg eq 1) + (iprev eq 1)
  let failed  = failed + missing

  let pinphase = $value + ((tckpin - tcksrc) - (tdpin - tdsrc)) / 800p
  let inet     = iavg * 1e6
  let drift    = (iavg - iprev) * 1e6
  let phase_ui[k] = pinphase
  let i_net_ua[k] = inet
  echo "phase $value UI at the sources, $&pinphase UI at the pins, net current $&inet uA, change over the last period $&drift uA"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Table for the post script
* ------------------------------------------------------------------------------
* A point whose measurement failed leaves no table, so the post script fails
* rather than fitting a stale value.
set tranplot = $curplot
setplot new
let phase_ui = {$tranplot}.phase_ui
let i_net_ua = {$tranplot}.i_net_ua
let failed   = {$tranplot}.failed
if failed > 0
  echo "pdgain: $&failed measurements failed, no table written"
else
  setscale phase_ui
  wrdata pdgain.txt i_net_ua
end

shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc
.end
