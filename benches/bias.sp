bias bench
* ==============================================================================
* bias.sp  -  unit currents, reference voltages, swing and start-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Enabled block on a steady supply
* ------------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vss    vss   0    0
X1     vdd   vbn  vbp  vcm  vpark  vdd  vss  bias

* Unit mirrors with their drains held at their own gate voltage, as a diode
End    ndx   0    vbn  0    1
Vnd    ndx   nd   0
XMN    nd    vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
Epd    pdx   0    vbp  0    1
Vpd    pd    pdx  0
XMP    pd    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58

* 265 ohm load of the CML blocks on 16 units, heads counted as in the cells.
* The tail is held at 0.4 V and its current copied into the load, so the swing
* is read at a tail's own drain voltage.
XML    tail  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  m=16  ad=1.16  as=1.16  pd=8.58  ps=8.58
Vtail  tail  0    0.4
Vld    vdd   ldtop 0
XRL    ldtop load sky130_fd_pr__res_generic_po  w=4  l=19.31  r={0.2*sw_rcp1}
Fld    load  0    Vtail  -1

* ------------------------------------------------------------------------------
* Disabled block
* ------------------------------------------------------------------------------
Vddoff vddoff 0   {vdd}
X2     vss   vbnoff vbpoff vcmoff vparkoff vddoff vss bias

* ------------------------------------------------------------------------------
* Supply ramp, en tied to the supply
* ------------------------------------------------------------------------------
Vramp  vramp 0    pwl(0 0 1u {vdd})
X3     vramp vbnr vbpr vcmr vparkr vramp vss bias
Endr   ndrx  0    vbnr 0    1
Vndr   ndrx  ndr  0
XMNR   ndr   vbnr vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Enable at 0.1 us with the loop filter parked
* ------------------------------------------------------------------------------
Vddp   vddp  0    {vdd}
Venp   enp   0    pwl(0 0 0.1u 0 0.101u {vdd})
X4     enp   vbnp vbpp vcmp vparkp vddp vss bias
Endp   ndpx  0    vbnp 0    1
Vndp   ndpx  ndp  0
XMNP   ndp   vbnp vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
Cfil2  vparkp vss 2p
Rfil   vparkp fil 4k
Cfil1  fil   vss  100p

.control
op
let iunit_ua    = i(vnd) * 1e6
let iunitp_ua   = i(vpd) * 1e6
let vbn_v       = v(vbn)
let vbp_v       = v(vbp)
let vcm_v       = v(vcm)
let vpark_v     = v(vpark)
let swing_mv    = (v(vdd) - v(load)) * 1000
let idd_ua      = (-i(vdd) - i(vld)) * 1e6 - iunitp_ua
let idd_off_ua  = -i(vddoff) * 1e6
echo "iunit_ua = $&iunit_ua"
echo "iunitp_ua = $&iunitp_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcm_v = $&vcm_v"
echo "vpark_v = $&vpark_v"
echo "swing_mv = $&swing_mv"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
set iunit_ref = "$&iunit_ua"
set vpark_ref = "$&vpark_v"

tran 2n 4u
let iramp = i(vndr) * 1e6

* Presets fail the figure if a measurement finds no crossing
let t90 = 1
let i90 = 0.9 * $iunit_ref
meas tran t90 when iramp = $&i90 cross=1
let iend = 0
meas tran iend find iramp at=3.9u
let startup_ok = (t90 lt 2e-6) and (abs(iend / $iunit_ref - 1) lt 0.02)
echo "startup_ok = $&startup_ok"

* The reference overshoots on the way up, so the last sample above the 1 %
* band counts as well as the last crossing into it from below.
let tpark = 1
let v99 = 0.99 * $vpark_ref
meas tran tpark when v(vparkp) = $&v99 cross=last
let v101 = 1.01 * $vpark_ref
let tparkhi = vecmax(time * (v(vparkp) gt v101))
if tparkhi gt tpark
  let tpark = tparkhi
end
let vpend = 0
meas tran vpend find v(vparkp) at=3.9u
if abs(vpend / $vpark_ref - 1) gt 0.01
  let tpark = 1
end
let park_settle_us = (tpark - 0.1e-6) * 1e6
echo "park_settle_us = $&park_settle_us"

let twake = 1
let i98 = 0.98e-6 * $iunit_ref
meas tran twake when i(vndp) = $&i98 cross=last
let wake_us = (twake - 0.1e-6) * 1e6
echo "wake_us = $&wake_us"
.endc

.end
