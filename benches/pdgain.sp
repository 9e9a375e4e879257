pdgain bench: detector and charge pump net current against data phase
* ==============================================================================
* pdgain.sp  -  detector and pump net current against phase
* ==============================================================================

.param phase_ui = 0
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
* 625 MHz CML clock behind the clock mux load
* ------------------------------------------------------------------------------
* The sources stand for the clock mux, whose 500 ohm loads set the impedance
* that drives the detector and the clock converter. Both start at the common
* mode, so the latch clock couplings start settled. Crossings fall on every
* multiple of 0.8 ns from 0.8 ns on.
Vckp   ckps  0    pwl(0 {vmid} 20p {vmid} 80p {vdd}  0.77n {vdd}  0.83n {vlow} 1.57n {vlow} 1.63n {vdd}  2.37n {vdd})  r=0.77n
Vckn   ckns  0    pwl(0 {vmid} 20p {vmid} 80p {vlow} 0.77n {vlow} 0.83n {vdd}  1.57n {vdd}  1.63n {vlow} 2.37n {vlow}) r=0.77n
Rckp   ckps  ckp  500
Rckn   ckns  ckn  500

* ------------------------------------------------------------------------------
* CML data 1110 1000 repeated, 50 ohm sources
* ------------------------------------------------------------------------------
* Four transitions in eight bits (density 0.5), two on each clock phase. At
* phase_ui = 0 the data crosses midway between clock crossings. A positive
* phase_ui moves the data earlier, so the clock samples late.
Vdp    dps   0    pwl(0 {vdd}  1.2n {vdd}  2.37n {vdd}  2.43n {vlow} 3.17n {vlow} 3.23n {vdd}
+                     3.97n {vdd}  4.03n {vlow} 6.37n {vlow} 6.43n {vdd}  7.6n {vdd})
+                     r=1.2n td={0.4n - phase_ui * ui}
Vdn    dns   0    pwl(0 {vlow} 1.2n {vlow} 2.37n {vlow} 2.43n {vdd}  3.17n {vdd}  3.23n {vlow}
+                     3.97n {vlow} 4.03n {vdd}  6.37n {vdd}  6.43n {vlow} 7.6n {vlow})
+                     r=1.2n td={0.4n - phase_ui * ui}
Rdp    dps   dp   50
Rdn    dns   dn   50

* ------------------------------------------------------------------------------
* Detector and its lane loads
* ------------------------------------------------------------------------------
Xpd    dp  dn  ckp  ckn  errp  errn  refp  refn  evp  evn  odp  odn  en  vbn  vdd  vss  detector
Xeven  evp   evn   even    en  vdd  vss  cml2cmos
Xodd   odp   odn   odd     en  vdd  vss  cml2cmos
Xck    ckp   ckn   ckcmos  en  vdd  vss  cml2cmos

* ------------------------------------------------------------------------------
* Pump into a held vctrl
* ------------------------------------------------------------------------------
* Vctl stands for the loop filter. Its current is the pump's net current into
* vctrl, positive when the pump pushes vctrl up.
Xcp    errp  errn  refp  refn  off  off  off  vctrl  en  vbn  vbp  vdd  vss  cp
Vctl   vctrl 0    0.85

.options klu

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Phase sweep
* ------------------------------------------------------------------------------
* Each point settles for 10 ns from the operating point, then the current is
* averaged over the next pattern period (6.4 ns, four transitions). The phase
* is then referred to the detector pins. The clock reaches its pins about
* 0.1 UI later than the data, so the source phases run from -0.5 to 0.3 UI to
* cover -0.4 to 0.4 UI at the pins.
set phases = ( -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 )
setplot new
set sweep = $curplot
let phase_ui = vector(9)
let i_net_ua = vector(9)
let failed   = 0
let k        = 0
save i(vctl) ckps ckns ckp ckn dps dns dp dn

foreach value $phases
  alterparam phase_ui = $value
  reset
  tran 10p 16.4n 0 20p

  * clock and data delays, source to pin
  let vcks   = v(ckps) - v(ckns)
  let vckp   = v(ckp) - v(ckn)
  let vds    = v(dps) - v(dns)
  let vdp    = v(dp) - v(dn)
  let tcksrc = -1
  let tckpin = -1
  let tdsrc  = -1
  let tdpin  = -1
  let iavg   = 1
  meas tran tcksrc when vcks=0 rise=1 from=8n
  let ckfrom = tcksrc - 200p
  meas tran tckpin when vckp=0 rise=1 from=$&ckfrom
  meas tran tdsrc  when vds=0  rise=1 from=8n
  let dfrom  = tdsrc - 200p
  meas tran tdpin  when vdp=0  rise=1 from=$&dfrom
  meas tran iavg   avg i(vctl) from=10n to=16.4n
  let missing = (tcksrc lt 0) + (tckpin lt 0) + (tdsrc lt 0) + (tdpin lt 0) + (iavg eq 1)
  let {$sweep}.failed = {$sweep}.failed + missing

  let pinphase = $value + ((tckpin - tcksrc) - (tdpin - tdsrc)) / 800p
  let inet     = iavg * 1e6
  let {$sweep}.phase_ui[{$sweep}.k] = pinphase
  let {$sweep}.i_net_ua[{$sweep}.k] = inet
  echo "phase $value UI at the sources, $&pinphase UI at the pins, net current $&inet uA"
  let {$sweep}.k = {$sweep}.k + 1
end

* ------------------------------------------------------------------------------
* Table for the post script
* ------------------------------------------------------------------------------
* A point whose measurement failed leaves no table, so the post script fails
* rather than fitting a stale value.
setplot $sweep
if failed > 0
  echo "pdgain: $&failed measurements failed, no table written"
else
  setscale phase_ui
  wrdata pdgain.txt i_net_ua
end
.endc
.end
