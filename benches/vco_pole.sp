vco control-stage pole, AC from vctrl to the aux tail gates on the bias cell
* ==============================================================================
* vco_pole.sp  -  control-stage pole of the ring over the window
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, control voltage and band 8
* ------------------------------------------------------------------------------
Vsup   vdd    0      {vdd}
Vctl   vctrl  0      dc 0.85  ac 1
Vb0    b0     0      0
Vb1    b1     0      0
Vb2    b2     0      0
Vb3    b3     0      {vdd}

* ------------------------------------------------------------------------------
* Bias and ring
* ------------------------------------------------------------------------------
* The ring's next stages are left out. With them on, no figure moved in its
* fifth digit.
Xbias  vdd    vbn    vbp    vcm    vpark  vdd  0  bias
Xvco   vctrl  b0 b1 b2 b3  vcop vcon vcoqp vcoqn  vdd vbn vdd 0  vco

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* vba is read rather than the aux tail current. Each tail is a saturated unit
* whose drain current follows vba to far above 1 GHz, so the two share every
* pole, and the extraction names vba where it has no tail to put an ammeter in.
.control
set wr_singlescale
set wr_vecnames
foreach level 0.6 0.725 0.85 0.975 1.1
  alter vctl dc = $level
  ac dec 40 1meg 10g
  let gain_re = real(v(xvco.vba))
  let gain_im = imag(v(xvco.vba))
  wrdata vco_pole_$level gain_re gain_im
end
shell python3 $ROOT/incleva/cputime.py ngspice_cpu
.endc
.end
