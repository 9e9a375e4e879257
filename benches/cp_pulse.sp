cp_pulse bench: charge-pump pulse charge and park settling
* ==============================================================================
* cp_pulse.sp  -  charge-pump pulse charge and park settling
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

* Up and down are read from the same pump, Error on and Reference off first, then the
* reverse, because a second instance would add its own reference mismatch to the figure.
* FLL legs
* disabled with both inputs on

* ------------------------------------------------------------------------------
* Single pulses into a held vctrl
* ------------------------------------------------------------------------------
* Edges of 40 ps through 1 kohm, the order of a CML output. Each pulse is followed by
* 5.4 ns, so the tail of the mirrors is counted in its charge.
verp  erps  0     pwl(0 {vdd-0.2} 1n {vdd-0.2} 1.04n {vdd} 1.4n {vdd} 1.44n {vdd-0.2})
vern  erns  0     pwl(0 {vdd} 1n {vdd} 1.04n {vdd-0.2} 1.4n {vdd-0.2} 1.44n {vdd})
vrfp  rfps  0     pwl(0 {vdd-0.2} 7n {vdd-0.2} 7.04n {vdd} 7.8n {vdd} 7.84n {vdd-0.2})
vrfn  rfns  0     pwl(0 {vdd} 7n {vdd} 7.04n {vdd-0.2} 7.8n {vdd-0.2} 7.84n {vdd})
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
save i(vm6)
tran 2p 13n 0 5p
let ipump = i(vm6)
wrdata cp_pulse.txt ipump
save v(lfa) v(lfb)
tran 2n 0.8u 0 5n
wrdata cp_park.txt v(lfa) v(lfb)
.endc
.end
