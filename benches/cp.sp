cp bench: charge-pump static currents and headroom
* ==============================================================================
* cp.sp  -  charge-pump static currents and headroom
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias fixture (stands in for the bias block)
* ------------------------------------------------------------------------------
vsup  vdd   0     {vdd}
ibn   vdd   vbn   50u
xbn   vbn   vbn   0     0     sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
ibp   vbp   0     50u
xbp   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
vpk   vpark 0     0.85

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
vsw   vc    0     0.85
vs1   vdd1  0     {vdd}
vm1   vc1   vc    0
vm3   vc3   vc    0
vm4   vc4   vc    0
vm5   vc5   vc    0

* Up and down are read from the same pump, Error on and Reference off first, then the
* reverse, because a second instance would add its own reference mismatch to the figure.
vep   ep    hi    0
ven   enn   hi    -0.2
vrp   rp    hi    -0.2
vrn   rn    hi    0
x1    ep enn rp rn  off off off  vc1  en   vbn vbp vdd1 0  cp
* FLL legs
x3    hi lo  hi lo  en  off en   vc3  en   vbn vbp vdd  0  cp
x4    hi lo  hi lo  off en  en   vc4  en   vbn vbp vdd  0  cp
* disabled with both inputs on
vs5   vdd5  0     {vdd}
x5    hi lo  hi lo  en  en  off  vc5  off  vbn vbp vdd5 0  cp

.control
set wr_singlescale
set wr_vecnames

save i(vm1) i(vm3) i(vm4) i(vm5) i(vs1) i(vs5)
+ @m.x1.xmpd.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmpqo.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpqo.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmno.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmntd.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmntd.msky130_fd_pr__nfet_01v8[vdsat]
dc vsw 0.5 1.2 0.05
let iup = i(vm1)
let ifup = i(vm3)
let ifdn = -i(vm4)
let ioff = i(vm5)
let idd = -i(vs1)
let iddoff = -i(vs5)
let mpd = abs(@m.x1.xmpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpd.msky130_fd_pr__pfet_01v8[vdsat])
let mpt = abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let mpc = abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let mntu = @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmntu.msky130_fd_pr__nfet_01v8[vdsat]
set upplot = $curplot

alter vep dc=-0.2
alter ven dc=0
alter vrp dc=0
alter vrn dc=-0.2
dc vsw 0.5 1.2 0.05
let idn = -i(vm1)
let mpqo = abs(@m.x1.xmpqo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpqo.msky130_fd_pr__pfet_01v8[vdsat])
let mno = @m.x1.xmno.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let mnc = @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let mntd = @m.x1.xmntd.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmntd.msky130_fd_pr__nfet_01v8[vdsat]
let iup = {$upplot}.iup
let ifup = {$upplot}.ifup
let ifdn = {$upplot}.ifdn
let ioff = {$upplot}.ioff
let idd = {$upplot}.idd
let iddoff = {$upplot}.iddoff
let mpd = {$upplot}.mpd
let mpt = {$upplot}.mpt
let mpc = {$upplot}.mpc
let mntu = {$upplot}.mntu
wrdata cp_dc.txt iup idn ifup ifdn ioff idd iddoff mpd mpt mpc mntu mpqo mno mnc mntd

.endc
.end
