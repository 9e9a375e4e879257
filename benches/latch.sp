latch bench
* ==============================================================================
* latch.sp  -  CML latch swing, current, delay and setup
* ==============================================================================

.param tsetup_ps = 200
.param vlow      = {vdd - 0.2}
.param vmid      = {vdd - 0.1}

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
* CML clock and data from 250 ohm sources
* ------------------------------------------------------------------------------
* The clock starts from its common mode, so the level shifters inside the
* latch start settled. Clock crossings at 0.8 ns (close), 1.6 ns (open), 2.4 ns (close) and 3.2 ns
* (open). Data crosses at 1.0 ns inside a hold phase, at 2.1 ns while
* transparent, tsetup_ps ahead of the 2.4 ns close and again at 2.8 ns inside
* the next hold phase.
Vckp   ckps  0    pwl(0 {vmid} 20p {vmid} 80p {vdd}  0.77n {vdd}  0.83n {vlow} 1.57n {vlow} 1.63n {vdd}  2.37n {vdd})  r=0.77n
Vckn   ckns  0    pwl(0 {vmid} 20p {vmid} 80p {vlow} 0.77n {vlow} 0.83n {vdd}  1.57n {vdd}  1.63n {vlow} 2.37n {vlow}) r=0.77n
Rckp   ckps  ckp  250
Rckn   ckns  ckn  250
Vdp    dps   0    dc {vlow} ac 0.5
+      pwl(0 {vlow} 0.97n {vlow} 1.03n {vdd}  2.07n {vdd}  2.13n {vlow}
+          {2.37n - tsetup_ps * 1p} {vlow} {2.43n - tsetup_ps * 1p} {vdd}  2.77n {vdd}  2.83n {vlow})
Vdn    dns   0    dc {vdd}  ac 0.5 180
+      pwl(0 {vdd}  0.97n {vdd}  1.03n {vlow} 2.07n {vlow} 2.13n {vdd}
+          {2.37n - tsetup_ps * 1p} {vdd}  {2.43n - tsetup_ps * 1p} {vlow} 2.77n {vlow} 2.83n {vdd})
Rdp    dps   dp   250
Rdn    dns   dn   250

* ------------------------------------------------------------------------------
* Latch and its load
* ------------------------------------------------------------------------------
* A second latch on the opposite clock stands in for the next stage, and an
* XOR input is added as gate capacitance.
XDUT   dp   dn   ckp  ckn  qp   qn   en  vbn  vdd   vss  cml_latch
XLOAD  qp   qn   ckn  ckp  lqp  lqn  en  vbn  vsrc  vss  cml_latch
XGP    0    qp   0    0    sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=4  ad=4.64  as=4.64  pd=34.32  ps=34.32
XGN    0    qn   0    0    sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=4  ad=4.64  as=4.64  pd=34.32  ps=34.32

.control

* ------------------------------------------------------------------------------
* Input capacitance, transparent, differential drive
* ------------------------------------------------------------------------------
ac lin 1 625meg 625meg
let yin = (v(dps) - v(dp)) / 250 / v(dp)
let cin = 1e15 * imag(yin) / (2 * pi * 625e6)
echo "cin_ff = $&cin"

* ------------------------------------------------------------------------------
* Swing, current and delays
* ------------------------------------------------------------------------------
tran 1p 3.6n
let vq  = v(qp) - v(qn)
let vck = v(ckp) - v(ckn)
let vd  = v(dp) - v(dn)
meas tran qheld  find vq at=1.55n
meas tran qhigh  avg vq from=1.90n to=2.05n
meas tran qlow   avg vq from=0.50n to=0.75n
meas tran qkept  find vq at=3.15n
meas tran idd    avg i(vdd) from=0.4n to=3.6n
meas tran tck    when vck=0 rise=1 from=1.5n
meas tran tqck   when vq=0 rise=1 from=1.5n
meas tran tdata  when vd=0 fall=1
meas tran tqd    when vq=0 fall=1 from=2.0n
let swing = 1000 * (qhigh - qlow)
let held  = -1000 * qheld
let kept  = 1000 * qkept
let iddma = -1000 * idd
let ckq   = 1e12 * (tqck - tck)
let dq    = 1e12 * (tqd - tdata)
echo "swing_mvppd = $&swing"
echo "idd_ma = $&iddma"
echo "ckq_ps = $&ckq"
echo "dq_ps = $&dq"
echo "hold_mv = $&held"
echo "kept_mv = $&kept"

* ------------------------------------------------------------------------------
* Setup sweep at the 2.4 ns close
* ------------------------------------------------------------------------------
* Data is captured when the held output at 3.15 ns has the new sign and at
* least half the swing. The smallest lead that captures is reported.
set setup = none
foreach lead 100 80 60 40 30 20 10 0 -10 -20 -30 -40 -60 -80
  alterparam tsetup_ps = $lead
  reset
  tran 1p 3.2n
  let vq = v(qp) - v(qn)
  meas tran qend find vq at=3.15n
  if qend > 0.1
    set setup = $lead
  end
end
echo "setup_ps = $setup"
.endc
.end
