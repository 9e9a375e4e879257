cp_pulse bench: charge-pump pulse charge and park settling
* ==============================================================================
* cp_pulse.sp  -  charge-pump pulse charge and park settling
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias cells
* ------------------------------------------------------------------------------
* Each loop filter parks from a bias cell of its own, as in the lane, because two
* filters on one vpark would trade their charge and hide the park buffer.
vsup  vdd   0     {vdd}
vena  en    0     {vdd}
voff  off   0     0
xbias en    vbn   vbp   vcm   vpark  vdd  0  bias
xbpa  en    vbna  vbpa  vcma  vparka vdd  0  bias
xbpb  en    vbnb  vbpb  vcmb  vparkb vdd  0  bias

* ------------------------------------------------------------------------------
* Single pulses into the loop filter
* ------------------------------------------------------------------------------
* Edges of 40 ps through 1 kohm, the order of a CML output. The pulses are 40 ns apart
* because at ss_hot the mirrors deliver the last percent of an Error pulse about 35 ns
* after its edge.
verp  erps  0     pwl(0 {vdd-0.2} 1n {vdd-0.2} 1.04n {vdd} 1.4n {vdd} 1.44n {vdd-0.2})
vern  erns  0     pwl(0 {vdd} 1n {vdd} 1.04n {vdd-0.2} 1.4n {vdd-0.2} 1.44n {vdd})
vrfp  rfps  0     pwl(0 {vdd-0.2} 41n {vdd-0.2} 41.04n {vdd} 41.8n {vdd} 41.84n {vdd-0.2})
vrfn  rfns  0     pwl(0 {vdd} 41n {vdd} 41.04n {vdd-0.2} 41.8n {vdd-0.2} 41.84n {vdd})
rerp  erps  erp   1k
rern  erns  ern   1k
rrfp  rfps  rfp   1k
rrfn  rfns  rfn   1k
x6    erp ern rfp rfn  off off off  vc6  en   vbn vbp vdd  0  cp
vm6   vc6   lfp   0
xlfp  lfp   off   vpark 0  loop_filter

* ------------------------------------------------------------------------------
* Park settling from both ends of the range
* ------------------------------------------------------------------------------
* Park is raised after the end of the pulse analysis, which then skips the filters'
* charging.
vpk   park  0     pwl(0 0 100n 0 100.1n {vdd})
xlf1  lfa   park  vparka 0  loop_filter
xlf2  lfb   park  vparkb 0  loop_filter
.ic v(lfp)=0.85 v(xlfp.mid)=0.85 v(lfa)=0.4 v(xlf1.mid)=0.4 v(lfb)=1.3 v(xlf2.mid)=1.3

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save i(vm6)
tran 2p 81n 0 20p
let ipump = i(vm6)
wrdata cp_pulse.txt ipump
save v(lfa) v(lfb) v(vparka) v(vparkb)
tran 2n 2.5u 0 5n
wrdata cp_park.txt v(lfa) v(lfb) v(vparka) v(vparkb)

shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc
.end
