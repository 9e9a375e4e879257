pdlag bench: detector and charge pump response to a step of data phase
* ==============================================================================
* pdlag.sp  -  detector and pump response to a phase step
* ==============================================================================
* Written by incleva/pdgain_deck.py with the pdgain deck; edit that and run
* python3 -m incleva.pdgain_deck.

.param ui       = 800p
.param vlow     = {vdd - 0.2}
.param vmid     = {vdd - 0.1}

.include levels/detector.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vss    vss   0    0
Ven    en    0    {vdd}
Voff   off   0    0
Xbias  en    vbn  vbp  vcm  vpark  vdd  vss  bias

* ------------------------------------------------------------------------------
* 625 MHz clock through the lane's clock mux
* ------------------------------------------------------------------------------
* The sources stand for the ring, as in the clocking bench, and the real clock
* mux drives the detector and both clock converters, so the latches see the
* lane's clock swing, edges and common mode at every corner. Both sources
* start at the common mode. Source crossings fall on every multiple of 0.8 ns
* from 0.8 ns on.
Vckp_held   ckps_held  0    pwl(0 {vmid} 20p {vmid} 80p {vdd}  0.77n {vdd}  0.83n {vlow} 1.57n {vlow} 1.63n {vdd}  2.37n {vdd})  r=0.77n
Vckn_held   ckns_held  0    pwl(0 {vmid} 20p {vmid} 80p {vlow} 0.77n {vlow} 0.83n {vdd}  1.57n {vdd}  1.63n {vlow} 2.37n {vlow}) r=0.77n
Rckp_held   ckps_held  ringp_held  500
Rckn_held   ckns_held  ringn_held  500
Xmux_held   ringp_held ringn_held ringp_held ringn_held off  ckp_held  ckn_held  en  vdd  vss  clk_mux
Vckp_step   ckps_step  0    pwl(0 {vmid} 20p {vmid} 80p {vdd}  0.77n {vdd}  0.83n {vlow} 1.57n {vlow} 1.63n {vdd}  2.37n {vdd})  r=0.77n
Vckn_step   ckns_step  0    pwl(0 {vmid} 20p {vmid} 80p {vlow} 0.77n {vlow} 0.83n {vdd}  1.57n {vdd}  1.63n {vlow} 2.37n {vlow}) r=0.77n
Rckp_step   ckps_step  ringp_step  500
Rckn_step   ckns_step  ringn_step  500
Xmux_step   ringp_step ringn_step ringp_step ringn_step off  ckp_step  ckn_step  en  vdd  vss  clk_mux

* ------------------------------------------------------------------------------
* CML data 1110 1000 repeated, 50 ohm sources, one phase step
* ------------------------------------------------------------------------------
* Two copies of the detector and pump share the supply and bias, each with its
* own clock mux and data source. The held chain keeps its source phase, and the
* stepped chain jumps after two patterns, in 20 ps in the middle of the run of
* three ones, so the data never crosses during the jump. The difference of the
* two net currents is the response to the step alone, free of the pulse train
* and of any settling that both chains share. Delays are 0.4 ns - phase * 0.8 ns.
.func dly_held(t) {pwl(t, 0, 536p, 40136p, 536p)}
.func dly_step(t) {pwl(t, 0, 536p, 14536p, 536p, 14556p, 456p, 40136p, 456p)}
.func xpat_held(t) {(t - dly_held(t)) - 6.4n * floor((t - dly_held(t)) / 6.4n)}
.func xpat_step(t) {(t - dly_step(t)) - 6.4n * floor((t - dly_step(t)) / 6.4n)}
.func pat(x)  {pwl(x, 0, 0, 0.03n, 1, 2.37n, 1, 2.43n, -1, 3.17n, -1, 3.23n, 1,
+                     3.97n, 1, 4.03n, -1, 6.37n, -1, 6.4n, 0)}
Bdp_held    dps_held   0    v = {vmid} + 0.1 * pat(xpat_held(time))
Bdn_held    dns_held   0    v = {vmid} - 0.1 * pat(xpat_held(time))
Rdp_held    dps_held   dp_held   50
Rdn_held    dns_held   dn_held   50
Bdp_step    dps_step   0    v = {vmid} + 0.1 * pat(xpat_step(time))
Bdn_step    dns_step   0    v = {vmid} - 0.1 * pat(xpat_step(time))
Rdp_step    dps_step   dp_step   50
Rdn_step    dns_step   dn_step   50

* ------------------------------------------------------------------------------
* Detector and its lane loads
* ------------------------------------------------------------------------------
Xpd_held    dp_held  dn_held  ckp_held  ckn_held  errp_held  errn_held  refp_held  refn_held  evp_held  evn_held  odp_held  odn_held  en  vbn  vdd  vss  detector
Xeven_held  evp_held   evn_held   even_held    en  vdd  vss  cml2cmos
Xodd_held   odp_held   odn_held   odd_held     en  vdd  vss  cml2cmos
Xck_held    ckp_held   ckn_held   ckcmos_held  en  vdd  vss  cml2cmos
Xckn_held   ckn_held   ckp_held   ckcmosn_held en  vdd  vss  cml2cmos
Cw_even_held     even_held     vss   6f                   $ 60 um of met2, as in the lane
Cw_odd_held      odd_held      vss   6f                   $ 60 um of met2, as in the lane
Cw_ckcmos_held   ckcmos_held   vss   15f                  $ 150 um of met2, as in the lane
Cw_ckcmosn_held  ckcmosn_held  vss   10f                  $ 100 um of met2, as in the lane
Xpd_step    dp_step  dn_step  ckp_step  ckn_step  errp_step  errn_step  refp_step  refn_step  evp_step  evn_step  odp_step  odn_step  en  vbn  vdd  vss  detector
Xeven_step  evp_step   evn_step   even_step    en  vdd  vss  cml2cmos
Xodd_step   odp_step   odn_step   odd_step     en  vdd  vss  cml2cmos
Xck_step    ckp_step   ckn_step   ckcmos_step  en  vdd  vss  cml2cmos
Xckn_step   ckn_step   ckp_step   ckcmosn_step en  vdd  vss  cml2cmos
Cw_even_step     even_step     vss   6f                   $ 60 um of met2, as in the lane
Cw_odd_step      odd_step      vss   6f                   $ 60 um of met2, as in the lane
Cw_ckcmos_step   ckcmos_step   vss   15f                  $ 150 um of met2, as in the lane
Cw_ckcmosn_step  ckcmosn_step  vss   10f                  $ 100 um of met2, as in the lane

* ------------------------------------------------------------------------------
* Pump into a held vctrl
* ------------------------------------------------------------------------------
* Vctl stands for the loop filter. Its current is the pump's net current into
* vctrl, positive when the pump pushes vctrl up.
Xcp_held    errp_held  errn_held  refp_held  refn_held  off  off  off  vctrl_held  en  vbn  vbp  vdd  vss  cp
Vctl_held   vctrl_held 0    0.85
Xcp_step    errp_step  errn_step  refp_step  refn_step  off  off  off  vctrl_step  en  vbn  vbp  vdd  vss  cp
Vctl_step   vctrl_step 0    0.85

.option klu
.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Phase step
* ------------------------------------------------------------------------------
* Both net currents and the data at both chains' detector pins go to one table
* on the simulator's own time points, for the post script to difference and fit.
save i(vctl_held) i(vctl_step) dp_held dn_held dp_step dn_step
tran 10p 40136p 0 10p
let i_held    = i(vctl_held)
let i_step    = i(vctl_step)
let data_held = v(dp_held) - v(dn_held)
let data_step = v(dp_step) - v(dn_step)
wrdata pdlag.txt i_held i_step data_held data_step

shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc
.end
