vco band sweep: every band at vctrl 0.6, 0.85 and 1.1 V, then vdd +-50 mV
* ==============================================================================
* vco.sp  -  band, tuning and pushing sweep of the ring
* ==============================================================================

* ------------------------------------------------------------------------------
* Sweep settings
* ------------------------------------------------------------------------------
* Plateau length and band are set per run from the control block.
.param code  = 0
.param tplat = 20n
.param tedge = 50p
.param dsup  = 0.05

* ------------------------------------------------------------------------------
* Bias fixture and supplies
* ------------------------------------------------------------------------------
* the bias fixture and the loads sit on vddl, so supply_ma is the ring alone
Ibias  vddl  vbn  50u
XMbias vbn   vbn  0    0  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

Vsup   vdd   0    pwl(0 {vdd} {3*tplat} {vdd} {3*tplat+tedge} {vdd+dsup}
+                     {4*tplat} {vdd+dsup} {4*tplat+tedge} {vdd-dsup})
Vload  vddl  0    {vdd}
Vctl   vctrl 0    pwl(0 0.6 {tplat} 0.6 {tplat+tedge} 0.85 {2*tplat} 0.85
+                     {2*tplat+tedge} 1.1 {3*tplat} 1.1 {3*tplat+tedge} 0.85)

* band bits follow the supply so that a logic high stays at vdd
Eb0    b0    0    vdd  0  {code-2*floor(code/2)}
Eb1    b1    0    vdd  0  {floor(code/2)-2*floor(code/4)}
Eb2    b2    0    vdd  0  {floor(code/4)-2*floor(code/8)}
Eb3    b3    0    vdd  0  {floor(code/8)}

* ------------------------------------------------------------------------------
* Ring and its lane loads
* ------------------------------------------------------------------------------
Xvco   vctrl b0 b1 b2 b3 outp outn qp qn vdd vbn vdd 0 vco

* clock mux input a, div2 clock input and one cml2cmos on outp/outn
XLmux  outp  outn  vddl  cml_load
XLdiv  outp  outn  vddl  cml_load
XLcvt  outp  outn  vddl  cml_load
XLq    qp    qn    vddl  cml_load

.subckt cml_load inp inn vddl
XMa    vddl  inp   tail  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMb    vddl  inn   tail  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Itail  tail  0     200u
Cw_a   inp   0     5f
Cw_b   inn   0     5f
.ends cml_load

.option noinit

* start from a rough snapshot of the running ring, 45 degrees a stage
.ic v(outp)={vdd-0.05} v(outn)={vdd-0.15} v(xvco.s2p)={vdd-0.065} v(xvco.s2n)={vdd-0.135}
+   v(qp)={vdd-0.1} v(qn)={vdd-0.1} v(xvco.s4p)={vdd-0.135} v(xvco.s4n)={vdd-0.065}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* Every plateau lasts 12 periods of the band's ss_hot frequency, so each corner
* keeps at least 8 periods after the 30 % settling that the post script drops.
let periods = 12
let period15 = 1.45e-9
let ratio = 1.0646

let band = 0
while band < 16
  let plateau = periods*period15*ratio^(15-band)
  let tstop = 5*plateau
  alterparam code = $&band
  alterparam tplat = $&plateau
  reset
  tran 40p $&tstop

  let vdiff = v(outp) - v(outn)
  let supply = v(vdd)
  let control = v(vctrl)
  if band < 10
    wrdata vco_band0$&band vdiff control supply
  else
    wrdata vco_band$&band vdiff control supply
  end

  if band = 8
    meas tran isup avg i(vsup) from=$&plateau/2 to=$&plateau
    let current = -1000*isup
    set supply_ma = "$&current"
  end
  let band = band + 1
end

echo "supply_ma = $supply_ma"
.endc
.end
