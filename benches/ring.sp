vco ring alone on a bias fixture, supply pushing at band 8 and vctrl 0.85 V
* ==============================================================================
* ring.sp  -  supply pushing of the vco cell alone
* ==============================================================================

.param vsup   = {vdd}
.param vctl   = 0.85
.param cnext  = 41.5f

* ------------------------------------------------------------------------------
* Supply, control voltage and band 8
* ------------------------------------------------------------------------------
* The band bits and en are logic levels, so they follow the supply.
Vsup   vdd    0      {vsup}
Vctl   vctrl  0      {vctl}
Ven    en     0      {vsup}
Vb0    b0     0      0
Vb1    b1     0      0
Vb2    b2     0      0
Vb3    b3     0      {vsup}

* ------------------------------------------------------------------------------
* Bias fixture
* ------------------------------------------------------------------------------
* Stands in for the bias cell: one unit of its vbn diode (XM10) fed with the
* unit current that the bias cell gives at this corner (37.7 uA at ss_hot,
* 49.98 uA at tt, 42.2 uA at ss_cold, 65.0 uA at ff_cold). The corners are
* told apart by temperature and supply. The current is held through the supply
* step, so the figure is the pushing of the ring alone.
Bunit  vdd    vbn    i = temper > 60 ? 37.705e-6 : (temper > 0 ? 49.979e-6 : ({vdd} < 1.8 ? 42.202e-6 : 65.005e-6))
XMunit vbn    vbn    0     0    sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cunit  vbn    0      2p

* ------------------------------------------------------------------------------
* Ring and the input capacitance of its next stages
* ------------------------------------------------------------------------------
* cnext stands for div2, clk_mux and the VCO's cml2cmos as wired in the lane at
* full rate, measured at tt by tools/ring_load.py. The quadrature outputs have
* no load in the lane.
Xvco   vctrl  b0 b1 b2 b3  outp outn qp qn  en vbn vdd 0  vco
Cnextp outp   0      {cnext}
Cnextn outn   0      {cnext}

.option noinit

* rough snapshot of the running ring, 45 degrees a stage
.ic v(outp)={vsup-0.05} v(outn)={vsup-0.15} v(xvco.s2p)={vsup-0.065} v(xvco.s2n)={vsup-0.135}
+   v(qp)={vsup-0.1} v(qn)={vsup-0.1} v(xvco.s4p)={vsup-0.135} v(xvco.s4n)={vsup-0.065}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
let maxstep = 20e-12
let tstart  = 8e-9
let periods = 8
let tstop   = 32e-9
let last    = periods + 1

* Both ends lie inside 1.71 to 1.89 V as in the vco bench: centred on the
* corner's supply where that fits, otherwise starting from it towards 1.8 V.
let vnom = @vsup[dc]
let vlow = vnom - 0.05
if vlow lt 1.71
  let vlow = 1.71
end
if vlow gt 1.79
  let vlow = 1.79
end
let vhigh = vlow + 0.1

* Low end
alterparam vsup = $&vlow
reset
tran $&maxstep $&tstop
let vdiff = v(outp) - v(outn)
let first = -1
let final = -1
meas tran first when vdiff=0 rise=1 td=$&tstart
meas tran final when vdiff=0 rise=$&last td=$&tstart
if first le 0
  echo "ring: no rising crossing of outp-outn after $&tstart s at $&vlow V"
  quit 1
end
if final le first
  echo "ring: fewer than $&periods periods after $&tstart s at $&vlow V"
  quit 1
end
let low_mhz = 1e-6 * periods / (final - first)
* the next tran starts a new plot, so the value is carried as a variable
set low_mhz = "$&low_mhz"

* High end
alterparam vsup = $&vhigh
reset
tran $&maxstep $&tstop
let vdiff = v(outp) - v(outn)
let first = -1
let final = -1
meas tran first when vdiff=0 rise=1 td=$&tstart
meas tran final when vdiff=0 rise=$&last td=$&tstart
if first le 0
  echo "ring: no rising crossing of outp-outn after $&tstart s at $&vhigh V"
  quit 1
end
if final le first
  echo "ring: fewer than $&periods periods after $&tstart s at $&vhigh V"
  quit 1
end
let high_mhz = 1e-6 * periods / (final - first)

* Shift over the step, against the mean of its two ends
let low_mhz = $low_mhz
let pushing = 100 * abs(high_mhz - low_mhz) / (0.5 * (high_mhz + low_mhz)) * 0.1 / (vhigh - vlow)
let unit_ua = 1e6 * @bunit[i]
echo "unit_ua = $&unit_ua"
echo "supply_low_v = $&vlow"
echo "supply_high_v = $&vhigh"
echo "freq_low_mhz = $&low_mhz"
echo "freq_high_mhz = $&high_mhz"
echo "pushing_pct = $&pushing"

* ngspice joins the words of a shell line with single spaces, so the figure
* line is printed by Python.
shell python3 $ROOT/incleva/cputime.py ngspice_cpu
shell python3 -c "print('cpu_seconds','=',open('ngspice_cpu').read().strip())"
.endc
.end
