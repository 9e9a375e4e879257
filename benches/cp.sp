cp bench: charge-pump currents, pulse charge and park settling
* ==============================================================================
* cp.sp  -  charge-pump currents, pulse charge and park settling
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

* ------------------------------------------------------------------------------
* Single pulses into a held vctrl
* ------------------------------------------------------------------------------
* Edges of 40 ps through 1 kohm, the order of a CML output.
verp  erps  0     pwl(0 {vdd-0.2} 1n {vdd-0.2} 1.04n {vdd} 1.4n {vdd} 1.44n {vdd-0.2})
vern  erns  0     pwl(0 {vdd} 1n {vdd} 1.04n {vdd-0.2} 1.4n {vdd-0.2} 1.44n {vdd})
vrfp  rfps  0     pwl(0 {vdd-0.2} 5n {vdd-0.2} 5.04n {vdd} 5.8n {vdd} 5.84n {vdd-0.2})
vrfn  rfns  0     pwl(0 {vdd} 5n {vdd} 5.04n {vdd-0.2} 5.8n {vdd-0.2} 5.84n {vdd})
rerp  erps  erp   1k
rern  erns  ern   1k
rrfp  rfps  rfp   1k
rrfn  rfns  rfn   1k
vm6   vc6   0     0.85
x6    erp ern rfp rfn  off off off  vc6  en   vbn vbp vdd  0  cp

* ------------------------------------------------------------------------------
* Park settling from both ends of the range
* ------------------------------------------------------------------------------
vpark park  0     pwl(0 0 10n 0 10.1n {vdd})
xlf1  lfa   park  vpark 0  loop_filter
xlf2  lfb   park  vpark 0  loop_filter
.ic v(lfa)=0.4 v(xlf1.mid)=0.4 v(lfb)=1.3 v(xlf2.mid)=1.3

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

save i(vm1) i(vm3) i(vm4) i(vm5) i(vs1) i(vs5)
+ @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmpq.msky130_fd_pr__pfet_01v8[vds] @m.x1.xmpq.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xmno.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
dc vsw 0.5 1.2 0.05
let iup = i(vm1)
let ifup = i(vm3)
let ifdn = -i(vm4)
let ioff = i(vm5)
let idd = -i(vs1)
let iddoff = -i(vs5)
let mpt = abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let mpc = abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let mpq = abs(@m.x1.xmpq.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpq.msky130_fd_pr__pfet_01v8[vdsat])
set upplot = $curplot

alter vep dc=-0.2
alter ven dc=0
alter vrp dc=0
alter vrn dc=-0.2
dc vsw 0.5 1.2 0.05
let idn = -i(vm1)
let mno = @m.x1.xmno.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let mnc = @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let iup = {$upplot}.iup
let ifup = {$upplot}.ifup
let ifdn = {$upplot}.ifdn
let ioff = {$upplot}.ioff
let idd = {$upplot}.idd
let iddoff = {$upplot}.iddoff
let mpt = {$upplot}.mpt
let mpc = {$upplot}.mpc
let mpq = {$upplot}.mpq
wrdata cp_dc.txt iup idn ifup ifdn ioff idd iddoff mpt mpc mpq mno mnc

save i(vm6)
tran 2p 8n 0 5p
let ipump = i(vm6)
wrdata cp_pulse.txt ipump

save v(lfa) v(lfb)
tran 2n 0.8u 0 5n
wrdata cp_park.txt v(lfa) v(lfb)
.endc
.end
