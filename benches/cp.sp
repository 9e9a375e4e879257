cp bench: charge-pump static currents and headroom
* ==============================================================================
* cp.sp  -  charge-pump static currents and headroom
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias cell
* ------------------------------------------------------------------------------
* One bias cell feeds all five pumps, which draw no DC current from vbn or vbp.
vsup  vdd   0     {vdd}
xbias en    vbn   vbp   vcm   vpark vdd   0     bias

* unit probe, drain held at its gate as in a diode
eun   unx   0     vbn   0     1
vun   unx   un    0
xun   un    vbn   0     0     sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Static levels
* ------------------------------------------------------------------------------
vhi   hi    0     {vdd}
vlo   lo    0     {vdd-0.2}
vena  en    0     {vdd}
voff  off   0     0

* ------------------------------------------------------------------------------
* Static pumps on one swept vctrl
* ------------------------------------------------------------------------------
vsw   vc    0     pwl(0n 0.5 40n 0.5 42n 0.55 92n 0.55 94n 0.6 144n 0.6 146n 0.65 196n 0.65 198n 0.7
+ 248n 0.7 250n 0.75 300n 0.75 302n 0.8 352n 0.8 354n 0.85 404n 0.85 406n 0.9
+ 456n 0.9 458n 0.95 508n 0.95 510n 1 560n 1 562n 1.05 612n 1.05 614n 1.1
+ 664n 1.1 666n 1.15 716n 1.15 718n 1.2 968n 1.2 970n 1.15 1020n 1.15 1022n 1.1
+ 1072n 1.1 1074n 1.05 1124n 1.05 1126n 1 1176n 1 1178n 0.95 1228n 0.95
+ 1230n 0.9 1280n 0.9 1282n 0.85 1332n 0.85 1334n 0.8 1384n 0.8 1386n 0.75
+ 1436n 0.75 1438n 0.7 1488n 0.7 1490n 0.65 1540n 0.65 1542n 0.6 1592n 0.6
+ 1594n 0.55 1644n 0.55 1646n 0.5)
vs1   vdd1  0     {vdd}
vm1   vc1   vc    0
vm3   vc3   vc    0
vm4   vc4   vc    0

* Up and down are read from the same pump, Error on and Reference off first, then the
* reverse, because a second instance would add its own reference mismatch to the figure.
vep   ep    hi    pwl(0 0    768n 0    769n -0.2)
ven   enn   hi    pwl(0 -0.2 768n -0.2 769n 0)
vrp   rp    hi    pwl(0 -0.2 768n -0.2 769n 0)
vrn   rn    hi    pwl(0 0    768n 0    769n -0.2)
x1    ep enn rp rn  off off off  vc1  en   vbn vbp vdd1 0  cp
* FLL legs
x3    hi lo  hi lo  en  off en   vc3  en   vbn vbp vdd  0  cp
x4    hi lo  hi lo  off en  en   vc4  en   vbn vbp vdd  0  cp
* disabled with both inputs on, held at each end of the range because its
* floating nodes take microseconds to follow a step
vs5   vdd5  0     {vdd}
vm5   vc5   0     0.5
x5    hi lo  hi lo  en  en  off  vc5  off  vbn vbp vdd5 0  cp
vs6   vdd6  0     {vdd}
vm6   vc6   0     1.2
x6    hi lo  hi lo  en  en  off  vc6  off  vbn vbp vdd6 0  cp

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Staircase in time
* ------------------------------------------------------------------------------
* vctrl steps through 0.5 to 1.2 V in one transient from one operating point,
* with the Error state on the way up and the Reference state on the way down.
* A dc sweep would cost a gmin-stepped operating point at every one of its 30
* points, because ngspice cannot continue a sweep from an operating point that
* needed gmin stepping. The 2 ns step cap keeps trapezoidal ringing off the
* cascode nodes. Steps of 20 ns left a numerical ring of 0.2 % on the currents.
save vc i(vm1) i(vm3) i(vm4) i(vm5) i(vm6) i(vs1) i(vs5) i(vs6) i(vun)
+ @m.x1.xmpd.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmptd.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmptd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmno.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmptdc.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmptdc.msky130_fd_pr__pfet_01v8[vdsat]
tran 1n 1696n 0 2n
let i1     = i(vm1)
let ifup1  = i(vm3)
let ifdn1  = -i(vm4)
let ioff1  = (vc lt 0.85) * i(vm5) + (vc ge 0.85) * i(vm6)
let idd1   = -i(vs1)
let iddoff1 = -(vc lt 0.85) * i(vs5) - (vc ge 0.85) * i(vs6)
let iunit1 = i(vun)
let mpd1  = abs(@m.x1.xmpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpd.msky130_fd_pr__pfet_01v8[vdsat])
let mpt1  = abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let mpc1  = abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let mntu1 = @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vdsat]
let mptd1 = abs(@m.x1.xmptd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmptd.msky130_fd_pr__pfet_01v8[vdsat])
let mno1  = @m.x1.xmno.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let mnc1  = @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let mptdc1 = abs(@m.x1.xmptdc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmptdc.msky130_fd_pr__pfet_01v8[vdsat])
linearize vc i1 ifup1 ifdn1 ioff1 idd1 iddoff1 iunit1 mpd1 mpt1 mpc1 mntu1 mptd1 mno1 mnc1 mptdc1

* ------------------------------------------------------------------------------
* Means over the last 24 ns of each step
* ------------------------------------------------------------------------------
* The up cascode loop rings at about 50 MHz after each step, so a mean over
* about one period stands for the settled value. Up-side figures come from the
* rising half, down-side figures from the falling half, listed here in rising
* vctrl.
let vctrl = vector(15)
foreach name iup ifup ifdn ioff idd iddoff iunit mpd mpt mpc mntu idn mptd mno mnc mptdc
  let $name = vector(15)
end
let k = 0
foreach n 39 91 143 195 247 299 351 403 455 507 559 611 663 715 767
  let m = $n - 23
  let vctrl[k]  = vc[$n]
  let iup[k]    = mean(i1[m, $n])
  let ifup[k]   = mean(ifup1[m, $n])
  let ifdn[k]   = mean(ifdn1[m, $n])
  let ioff[k]   = mean(ioff1[m, $n])
  let idd[k]    = mean(idd1[m, $n])
  let iddoff[k] = mean(iddoff1[m, $n])
  let iunit[k]  = mean(iunit1[m, $n])
  let mpd[k]    = mean(mpd1[m, $n])
  let mpt[k]    = mean(mpt1[m, $n])
  let mpc[k]    = mean(mpc1[m, $n])
  let mntu[k]   = mean(mntu1[m, $n])
  let k = k + 1
end
let k = 0
foreach n 1695 1643 1591 1539 1487 1435 1383 1331 1279 1227 1175 1123 1071 1019 967
  let m = $n - 23
  let idn[k]  = -mean(i1[m, $n])
  let mptd[k] = mean(mptd1[m, $n])
  let mno[k]  = mean(mno1[m, $n])
  let mnc[k]  = mean(mnc1[m, $n])
  let mptdc[k] = mean(mptdc1[m, $n])
  let k = k + 1
end
setscale vctrl
wrdata cp_dc.txt iup idn ifup ifdn ioff idd iddoff iunit mpd mpt mpc mntu mptd mno mnc mptdc

shell python3 $ROOT/incleva/cputime.py ngspice_cpu

.endc
.end
