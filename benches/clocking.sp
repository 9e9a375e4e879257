Incleva clocking testbench
* ==============================================================================
* clocking.sp  -  divider, clock mux and CML-to-CMOS testbench
* ==============================================================================

.include levels/detector.spice
.include levels/clock_loads.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vvss    vss      0        0
Vsup    vdd      vss      {vdd}
Vdiv    vdd_div  vss      {vdd}
Vmuxa   vdd_mxa  vss      {vdd}
Vmuxb   vdd_mxb  vss      {vdd}
Vmuxh   vdd_mxh  vss      {vdd}
Vc2c    vdd_c2c  vss      {vdd}
Vfbd    vdd_fbd  vss      {vdd}
Ven     en       vss      {vdd}
Vsel1   sel1     vss      {vdd}

* ------------------------------------------------------------------------------
* 625 MHz CML clock, 500 ohm source with 60 ps edges
* ------------------------------------------------------------------------------
Vckp    srcp     vss      pulse({vdd} {vdd-0.2} 0 60p 60p 740p 1.6n)
Vckn    srcn     vss      pulse({vdd-0.2} {vdd} 0 60p 60p 740p 1.6n)
Rckp    srcp     ckp      500
Rckn    srcn     ckn      500

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------
Xbias   en vbn vbp vcm vpark vdd vss                    bias
Xdiv    ckp ckn d2p d2n en vdd_div vss                      div2
Xmuxa   ckp ckn d2p d2n vss ya_p ya_n en vdd_mxa vss        clk_mux
Xmuxb   ckn ckp ckp ckn sel1 yb_p yb_n en vdd_mxb vss       clk_mux
Xmuxh   ckp ckn d2p d2n sel1 yh_p yh_n en vdd_mxh vss       clk_mux
Xc2c    ckp ckn vco_ck en vdd_c2c vss                       cml2cmos
Xfbd    vco_ck en fbclk vdd_fbd vss                         fbdiv
Xwdv    pd_ck en wld wrclk vdd vss                          wdiv
Cfbclk  fbclk vss 10f
Cwrclk  wrclk vss 10f
Cwld    wld vss 30f

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
* Mux a's clock converter (pd_ck) drives the real wdiv, as ckcmos does in the
* lane; the b and h converters drive a copy of wdiv's clock buffer instead.
Xlda        ya_p ya_n pd_ck pd_ckn en vbn vdd vss           mux_load
Xldb        yb_p yb_n ck_b ck_bn en vbn vdd vss             mux_load
Xldh        yh_p yh_n ck_h ck_hn en vbn vdd vss             mux_load
Xbufb       ck_b  vdd vss                                   clock_buffer
Xbufh       ck_h  vdd vss                                   clock_buffer
Cw_vcocmos  vco_ck  vss  20f                                $ 200 um of met2 to fbdiv, as in the lane

* ------------------------------------------------------------------------------
* Input capacitance, AC on a copy of each block at the CML common mode
* ------------------------------------------------------------------------------
Vcap1p  cdp vss dc {vdd-0.1} ac 1
Vcap1n  cdn vss dc {vdd-0.1} ac -1
Vcap2p  cmp vss dc {vdd-0.1} ac 1
Vcap2n  cmn vss dc {vdd-0.1} ac -1
Vcap3p  ccp vss dc {vdd-0.1} ac 1
Vcap3n  ccn vss dc {vdd-0.1} ac -1
Xcdiv   cdp cdn cd_op cd_on en vdd vss                 div2
Xcmux   cmp cmn vss vss vss cm_yp cm_yn en vdd vss     clk_mux
Xcc2c   ccp ccn cc_out en vdd vss                      cml2cmos
Cw_cc_out  cc_out  vss  15f                            $ 150 um of met2, the longer lane clock route

* ------------------------------------------------------------------------------
* Analyses and figures
* ------------------------------------------------------------------------------
.control
set noaskquit

ac lin 1 625meg 625meg
let cin_div2_ff   = -imag(i(vcap1p)) / (2*pi*625e6) * 1e15
let cin_clk_mux_ff = -imag(i(vcap2p)) / (2*pi*625e6) * 1e15
let cin_cml2cmos_ff = -imag(i(vcap3p)) / (2*pi*625e6) * 1e15
echo "cin_div2_ff = $&cin_div2_ff"
echo "cin_clk_mux_ff = $&cin_clk_mux_ff"
echo "cin_cml2cmos_ff = $&cin_cml2cmos_ff"

tran 2p 30n
let failed = 0
let cin = v(ckp) - v(ckn)
let ya = v(ya_p) - v(ya_n)
let yb = v(yb_p) - v(yb_n)
let yh = v(yh_p) - v(yh_n)
let d2 = v(d2p) - v(d2n)
let half = {vdd}/2

* clock mux delays, both edges, a and b paths with the same source
let t_in_r = 0
let t_in_f = 0
meas tran t_in_r when cin=0 rise=1 td=20n
meas tran t_in_f when cin=0 fall=1 td=20n
let ta_r = 0
let ta_f = 0
let tb_r = 0
let tb_f = 0
meas tran ta_r when ya=0 rise=1 td=$&t_in_r
meas tran ta_f when ya=0 fall=1 td=$&t_in_f
meas tran tb_r when yb=0 rise=1 td=$&t_in_r
meas tran tb_f when yb=0 fall=1 td=$&t_in_f
let delay_a_ps = ((ta_r - t_in_r) + (ta_f - t_in_f)) / 2 * 1e12
let delay_b_ps = ((tb_r - t_in_r) + (tb_f - t_in_f)) / 2 * 1e12
let delay_mismatch_ps = abs(delay_a_ps - delay_b_ps)
if (ta_r = 0) | (ta_f = 0) | (tb_r = 0) | (tb_f = 0)
  let failed = failed + 1
end

* output swing of the selected mux
let swing_mux_mvppd = 0
meas tran ya_max max ya from=20n to=30n
meas tran ya_min min ya from=20n to=30n
let swing_mux_mvppd = (ya_max - ya_min) * 1e3

* divider output frequency, through the mux in half-rate mode
let t_h1 = 0
let t_h2 = 0
meas tran t_h1 when yh=0 rise=1 td=15n
meas tran t_h2 when yh=0 rise=4 td=15n
let div2_mhz = 3 / (t_h2 - t_h1) / 1e6
let div2_ok = 0
if (t_h1 > 0) & (t_h2 > t_h1)
  if abs(div2_mhz - 312.5) < 3
    let div2_ok = 1
  end
end
meas tran d2_max max d2 from=20n to=30n
meas tran d2_min min d2 from=20n to=30n
let swing_div2_mvppd = (d2_max - d2_min) * 1e3

* CML to CMOS duty cycle and delay
let c_r1 = 0
let c_f1 = 0
let c_r2 = 0
meas tran c_r1 when v(vco_ck)=half rise=1 td=20n
meas tran c_f1 when v(vco_ck)=half fall=1 td=$&c_r1
meas tran c_r2 when v(vco_ck)=half rise=1 td=$&c_f1
let duty_pct = (c_f1 - c_r1) / (c_r2 - c_r1) * 100
let c_dr = 0
let c_df = 0
meas tran c_dr when v(vco_ck)=half rise=1 td=$&t_in_r
meas tran c_df when v(vco_ck)=half fall=1 td=$&t_in_f
let cml2cmos_delay_ps = ((c_dr - t_in_r) + (c_df - t_in_f)) / 2 * 1e12
if (c_r1 = 0) | (c_f1 = 0) | (c_r2 = 0) | (c_dr = 0) | (c_df = 0)
  let failed = failed + 1
end

* duty cycle of the PD clock, through the mux
let p_r1 = 0
let p_f1 = 0
let p_r2 = 0
meas tran p_r1 when v(pd_ck)=half rise=1 td=20n
meas tran p_f1 when v(pd_ck)=half fall=1 td=$&p_r1
meas tran p_r2 when v(pd_ck)=half rise=1 td=$&p_f1
let duty_pd_pct = (p_f1 - p_r1) / (p_r2 - p_r1) * 100
if (p_r1 = 0) | (p_f1 = 0) | (p_r2 = 0)
  let failed = failed + 1
end

* feedback and word dividers
let t_f1 = 0
let t_f2 = 0
meas tran t_f1 when v(fbclk)=half rise=1 td=8n
meas tran t_f2 when v(fbclk)=half rise=3 td=8n
let fbdiv_mhz = 2 / (t_f2 - t_f1) / 1e6
let fbdiv_ok = 0
if (t_f1 > 0) & (t_f2 > t_f1)
  if abs(fbdiv_mhz - 156.25) < 1.5
    let fbdiv_ok = 1
  end
end
let t_w1 = 0
let t_w2 = 0
meas tran t_w1 when v(wrclk)=half rise=1 td=8n
meas tran t_w2 when v(wrclk)=half rise=3 td=8n
let wdiv_mhz = 2 / (t_w2 - t_w1) / 1e6
let t_l1 = 0
let t_l2 = 0
meas tran t_l1 when v(wld)=half rise=1 td=$&t_w1
meas tran t_l2 when v(wld)=half fall=1 td=$&t_l1
let ld_width_ns = (t_l2 - t_l1) * 1e9
let wdiv_ok = 0
if (t_w1 > 0) & (t_w2 > t_w1) & (t_l1 > 0) & (t_l2 > t_l1)
  if (abs(wdiv_mhz - 156.25) < 1.5) & (abs(ld_width_ns - 1.6) < 0.2)
    let wdiv_ok = 1
  end
end

* supply current per block
meas tran i_div avg i(vdiv) from=20n to=30n
meas tran i_mux avg i(vmuxa) from=20n to=30n
meas tran i_c2c avg i(vc2c) from=20n to=30n
meas tran i_fbd avg i(vfbd) from=20n to=30n
let idd_fbdiv_ua = -i_fbd * 1e6
let idd_div2_ua = -i_div * 1e6
let idd_clk_mux_ua = -i_mux * 1e6
let idd_cml2cmos_ua = -i_c2c * 1e6

echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "delay_mismatch_ps = $&delay_mismatch_ps"
echo "swing_mux_mvppd = $&swing_mux_mvppd"
echo "div2_mhz = $&div2_mhz"
echo "div2_ok = $&div2_ok"
echo "swing_div2_mvppd = $&swing_div2_mvppd"
echo "duty_pct = $&duty_pct"
echo "duty_pd_pct = $&duty_pd_pct"
echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
echo "idd_div2_ua = $&idd_div2_ua"
echo "idd_clk_mux_ua = $&idd_clk_mux_ua"
echo "idd_cml2cmos_ua = $&idd_cml2cmos_ua"
echo "idd_fbdiv_ua = $&idd_fbdiv_ua"
echo "fbdiv_mhz = $&fbdiv_mhz"
echo "fbdiv_ok = $&fbdiv_ok"
echo "wdiv_mhz = $&wdiv_mhz"
echo "ld_width_ns = $&ld_width_ns"
echo "wdiv_ok = $&wdiv_ok"
echo "failed_measures = $&failed"
.endc

.end
