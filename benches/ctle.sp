ctle bench
* ==============================================================================
* ctle.sp  -  equalizer gain, peaking, current, noise and swing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vddc   vddc  0    {vdd}
Vss    vss   0    0
XB     vdd   vbn  vbp  vcm  vpark  vdd  vss  bias

* ------------------------------------------------------------------------------
* Source, 50 ohm a side, centred on vcm
* ------------------------------------------------------------------------------
* vin is the differential open-circuit voltage. Its common mode follows vcm,
* so no DC current flows in the termination, as with the board's coupling.
Ecm    cmb   0    vcm  0    1
Vin    vin   0    dc 0 ac 1
Ep     sp    cmb  vin  0    0.5
En     sn    cmb  vin  0    -0.5
Rsp    sp    inp  50
Rsn    sn    inn  50

* ------------------------------------------------------------------------------
* Termination, equalizer and latch loads
* ------------------------------------------------------------------------------
* The two latches track (ckp high) so their data pairs carry current.
XT     inp   inn  vcm  vdd  vss  term
XDUT   inp   inn  outp outn vdd  vbn  vddc vss  ctle
Vckp   ckp   0    {vdd}
Vckn   ckn   0    {vdd - 0.4}
XL1    outp  outn ckp  ckn  l1p  l1n  vdd  vbn  vdd  vss  cml_latch
XL2    outp  outn ckp  ckn  l2p  l2n  vdd  vbn  vdd  vss  cml_latch

* ------------------------------------------------------------------------------
* Termination check
* ------------------------------------------------------------------------------
XTT    tp    tn   tcm  vdd  vss  term
Vtcm   tcm   0    1.2
Itt    tn    tp   1m

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let idd_ma   = -i(vddc) * 1e3
let out_cm_v = (v(outp) + v(outn)) / 2
let term_ohm = v(tp, tn) / 2e-3
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&out_cm_v"
echo "term_ohm = $&term_ohm"

* ------------------------------------------------------------------------------
* Small-signal response from the pins
* ------------------------------------------------------------------------------
ac dec 100 1e6 10e9
let h = db(v(outp, outn) / v(inp, inn))
let dc_gain_db = h[0]
let peak_gain_db = vecmax(h)
let peaking_db = peak_gain_db - dc_gain_db

* The peak is flat, so its frequency is taken midway (in log) between the
* points 0.1 dB below it.
let hpk = peak_gain_db - 0.1
let frise = 1
let ffall = 1e12
meas ac frise when h = $&hpk rise=1
meas ac ffall when h = $&hpk fall=last
let peak_freq_mhz = sqrt(frise * ffall) / 1e6
let g625 = 100
meas ac g625 find h at=625e6
let gain_625m_db = g625
echo "dc_gain_db = $&dc_gain_db"
echo "peak_gain_db = $&peak_gain_db"
echo "peaking_db = $&peaking_db"
echo "peak_freq_mhz = $&peak_freq_mhz"
echo "gain_625m_db = $&gain_625m_db"
set dc_gain = "$&dc_gain_db"

* ------------------------------------------------------------------------------
* Noise, referred to the pins
* ------------------------------------------------------------------------------
* Output noise is divided by the pin-to-output gain of an AC run on the same
* frequency grid. The source resistors and termination are included.
ac dec 100 10e6 2.5e9
let hpins = mag(v(outp, outn) / v(inp, inn))
set acplot = $curplot
noise v(outp, outn) vin dec 100 10e6 2.5e9
setplot previous
let npins = onoise_spectrum / {$acplot}.hpins
let ipins = integ(npins * npins)
let iout = integ(onoise_spectrum * onoise_spectrum)
let noise_in_uv_rms = sqrt(ipins[length(ipins) - 1]) * 1e6
let noise_out_uv_rms = sqrt(iout[length(iout) - 1]) * 1e6
echo "noise_in_uv_rms = $&noise_in_uv_rms"
echo "noise_out_uv_rms = $&noise_out_uv_rms"

ac lin 3 624e6 626e6
let hpins = mag(v(outp, outn) / v(inp, inn))
set acplot = $curplot
noise v(outp, outn) vin lin 3 624e6 626e6
setplot previous
let h625 = {$acplot}.hpins
let noise_in_nv_rthz = onoise_spectrum[1] / h625[1] * 1e9
echo "noise_in_nv_rthz = $&noise_in_nv_rthz"

* ------------------------------------------------------------------------------
* Large-signal swing
* ------------------------------------------------------------------------------
* 400 mVppd at the pins, compared with the small-signal DC gain.
dc vin -1 1 0.005
let vid = v(inp, inn)
let vod = v(outp, outn)
let vodhi = 0
let vodlo = 0
meas dc vodhi find vod when vid = 0.2
meas dc vodlo find vod when vid = -0.2
let out_swing_mvppd = (vodhi - vodlo) * 1000
let compression_db = db((vodhi - vodlo) / 0.4) - $dc_gain
echo "out_swing_mvppd = $&out_swing_mvppd"
echo "compression_db = $&compression_db"
.endc

.end
