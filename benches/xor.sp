xor bench
* ==============================================================================
* xor.sp  -  CML XOR edges, delays, swing and current
* ==============================================================================

.param vlow = {vdd - 0.2}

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
* CML inputs from 250 ohm sources
* ------------------------------------------------------------------------------
* Input a crosses at 1, 2, 5 and 7 ns, input b at 3, 4, 6 and 8 ns, so each
* input makes both output edges, with the other input low and high.
Vap    aps   0    pwl(0 {vlow} 0.97n {vlow} 1.03n {vdd}  1.97n {vdd}  2.03n {vlow} 4.97n {vlow} 5.03n {vdd}  6.97n {vdd}  7.03n {vlow})
Van    ans   0    pwl(0 {vdd}  0.97n {vdd}  1.03n {vlow} 1.97n {vlow} 2.03n {vdd}  4.97n {vdd}  5.03n {vlow} 6.97n {vlow} 7.03n {vdd})
Vbp    bps   0    pwl(0 {vlow} 2.97n {vlow} 3.03n {vdd}  3.97n {vdd}  4.03n {vlow} 5.97n {vlow} 6.03n {vdd}  7.97n {vdd}  8.03n {vlow})
Vbn    bns   0    pwl(0 {vdd}  2.97n {vdd}  3.03n {vlow} 3.97n {vlow} 4.03n {vdd}  5.97n {vdd}  6.03n {vlow} 7.97n {vlow} 8.03n {vdd})
Rap    aps   ap   250
Ran    ans   an   250
Rbp    bps   bp   250
Rbn    bns   bn   250

* ------------------------------------------------------------------------------
* XOR and the charge-pump input it drives
* ------------------------------------------------------------------------------
XDUT   ap  an  bp  bn  yp  yn  en  vbn  vdd  vss  cml_xor
XGP    0   yp  0   0   sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XGN    0   yn  0   0   sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cgp    yp  0   5f
Cgn    yn  0   5f

.control
tran 1p 9n
let vy = v(yp) - v(yn)
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
meas tran ylow  avg vy from=0.5n to=0.9n
meas tran yhigh avg vy from=1.5n to=1.9n
meas tran idd   avg i(vdd) from=0.5n to=9n
let lo = ylow + 0.2 * (yhigh - ylow)
let hi = ylow + 0.8 * (yhigh - ylow)
let swing = 1000 * (yhigh - ylow)
let iddma = -1000 * idd
echo "swing_mvppd = $&swing"
echo "idd_ma = $&iddma"

* ------------------------------------------------------------------------------
* Edges, 20 to 80 % of the differential output
* ------------------------------------------------------------------------------
let rises = vector(4)
let falls = vector(4)
let tplh  = vector(4)
let tphl  = vector(4)
let tin   = vector(8)
meas tran ta1 when va=0 rise=1
meas tran ta2 when va=0 fall=1
meas tran tb1 when vb=0 rise=1
meas tran tb2 when vb=0 fall=1
meas tran ta3 when va=0 rise=2
meas tran tb3 when vb=0 rise=2
meas tran ta4 when va=0 fall=2
meas tran tb4 when vb=0 fall=2
let tup = vector(4)
let tdn = vector(4)
let tup[0] = ta1
let tdn[0] = ta2
let tup[1] = tb1
let tdn[1] = tb2
let tup[2] = ta3
let tdn[2] = tb3
let tup[3] = ta4
let tdn[3] = tb4
let k = 0
while k < 4
  let n = k + 1
  meas tran r20 when vy=lo rise=$&n
  meas tran r80 when vy=hi rise=$&n
  meas tran r50 when vy=0  rise=$&n
  meas tran f80 when vy=hi fall=$&n
  meas tran f20 when vy=lo fall=$&n
  meas tran f50 when vy=0  fall=$&n
  let rises[k] = 1e12 * (r80 - r20)
  let falls[k] = 1e12 * (f20 - f80)
  let tplh[k]  = 1e12 * (r50 - tup[k])
  let tphl[k]  = 1e12 * (f50 - tdn[k])
  let k = k + 1
end
let rise = vecmax(rises)
let fall = vecmax(falls)
let edge_mismatch = abs(mean(rises) - mean(falls))
let delay_mismatch = abs(mean(tplh) - mean(tphl))
let delay = mean(tplh)
print rises falls tplh tphl
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "edge_mismatch_ps = $&edge_mismatch"
echo "delay_ps = $&delay"
echo "delay_mismatch_ps = $&delay_mismatch"
.endc
.end
