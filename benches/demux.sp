Incleva demux testbench
* ==============================================================================
* demux.sp  -  demultiplexers and word divider testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvss    vss      0        0
Vsup    vdd      vss      {vdd}
Vdmx    vdd_dmx  vss      {vdd}
Vwdv    vdd_wdv  vss      {vdd}
Ven     en       vss      {vdd}

* ------------------------------------------------------------------------------
* Detector outputs, 500 ohm CML sources with 60 ps edges
* ------------------------------------------------------------------------------
* Rising clock crossings at 0.2 ns + k 1.6 ns. The even stream changes 60 ps after
* each falling crossing and the odd stream 60 ps after each rising one, which is
* when the detector's second latches change. Each stream sits at the other level
* before its first bit, so the converters' set-reset latches are set by a real
* edge rather than left in whichever state the operating point chose.
Vckp    ck_srcp  vss      pulse({vdd-0.2} {vdd} 0.17n 60p 60p 740p 1.6n)
Vckn    ck_srcn  vss      pulse({vdd} {vdd-0.2} 0.17n 60p 60p 740p 1.6n)
Vevp  ev_srcp  vss  pwl(
+ 0 {vdd-0.2}  2.630n {vdd-0.2}  2.690n {vdd}  4.230n {vdd}  4.290n {vdd}  5.830n {vdd}
+ 5.890n {vdd}  7.430n {vdd}  7.490n {vdd-0.2}  9.030n {vdd-0.2}  9.090n {vdd-0.2}  10.630n {vdd-0.2}
+ 10.690n {vdd-0.2}  12.230n {vdd-0.2}  12.290n {vdd-0.2}  13.830n {vdd-0.2}  13.890n {vdd-0.2}  15.430n {vdd-0.2}
+ 15.490n {vdd-0.2}  17.030n {vdd-0.2}  17.090n {vdd}  18.630n {vdd}  18.690n {vdd-0.2}  20.230n {vdd-0.2}
+ 20.290n {vdd-0.2}  21.830n {vdd-0.2}  21.890n {vdd-0.2}  23.430n {vdd-0.2}  23.490n {vdd-0.2}  25.030n {vdd-0.2}
+ 25.090n {vdd-0.2}  26.630n {vdd-0.2}  26.690n {vdd}  28.230n {vdd}  28.290n {vdd}  29.830n {vdd}
+ 29.890n {vdd-0.2}  31.430n {vdd-0.2}  31.490n {vdd-0.2}  33.030n {vdd-0.2}  33.090n {vdd-0.2}  34.630n {vdd-0.2}
+ 34.690n {vdd-0.2}  36.230n {vdd-0.2}  36.290n {vdd}  37.830n {vdd}  37.890n {vdd-0.2}  39.430n {vdd-0.2}
+ 39.490n {vdd}  41.030n {vdd}  41.090n {vdd-0.2}  42.630n {vdd-0.2}  42.690n {vdd-0.2}  44.230n {vdd-0.2}
+ 44.290n {vdd-0.2}  45.830n {vdd-0.2}  45.890n {vdd}  47.430n {vdd}  47.490n {vdd}  49.030n {vdd}
+ 49.090n {vdd}  50.630n {vdd}  50.690n {vdd}
+ )
Vevn  ev_srcn  vss  pwl(
+ 0 {vdd}  2.630n {vdd}  2.690n {vdd-0.2}  4.230n {vdd-0.2}  4.290n {vdd-0.2}  5.830n {vdd-0.2}
+ 5.890n {vdd-0.2}  7.430n {vdd-0.2}  7.490n {vdd}  9.030n {vdd}  9.090n {vdd}  10.630n {vdd}
+ 10.690n {vdd}  12.230n {vdd}  12.290n {vdd}  13.830n {vdd}  13.890n {vdd}  15.430n {vdd}
+ 15.490n {vdd}  17.030n {vdd}  17.090n {vdd-0.2}  18.630n {vdd-0.2}  18.690n {vdd}  20.230n {vdd}
+ 20.290n {vdd}  21.830n {vdd}  21.890n {vdd}  23.430n {vdd}  23.490n {vdd}  25.030n {vdd}
+ 25.090n {vdd}  26.630n {vdd}  26.690n {vdd-0.2}  28.230n {vdd-0.2}  28.290n {vdd-0.2}  29.830n {vdd-0.2}
+ 29.890n {vdd}  31.430n {vdd}  31.490n {vdd}  33.030n {vdd}  33.090n {vdd}  34.630n {vdd}
+ 34.690n {vdd}  36.230n {vdd}  36.290n {vdd-0.2}  37.830n {vdd-0.2}  37.890n {vdd}  39.430n {vdd}
+ 39.490n {vdd-0.2}  41.030n {vdd-0.2}  41.090n {vdd}  42.630n {vdd}  42.690n {vdd}  44.230n {vdd}
+ 44.290n {vdd}  45.830n {vdd}  45.890n {vdd-0.2}  47.430n {vdd-0.2}  47.490n {vdd-0.2}  49.030n {vdd-0.2}
+ 49.090n {vdd-0.2}  50.630n {vdd-0.2}  50.690n {vdd-0.2}
+ )
Vodp  od_srcp  vss  pwl(
+ 0 {vdd-0.2}  3.430n {vdd-0.2}  3.490n {vdd}  5.030n {vdd}  5.090n {vdd}  6.630n {vdd}
+ 6.690n {vdd-0.2}  8.230n {vdd-0.2}  8.290n {vdd-0.2}  9.830n {vdd-0.2}  9.890n {vdd-0.2}  11.430n {vdd-0.2}
+ 11.490n {vdd}  13.030n {vdd}  13.090n {vdd-0.2}  14.630n {vdd-0.2}  14.690n {vdd-0.2}  16.230n {vdd-0.2}
+ 16.290n {vdd}  17.830n {vdd}  17.890n {vdd-0.2}  19.430n {vdd-0.2}  19.490n {vdd-0.2}  21.030n {vdd-0.2}
+ 21.090n {vdd}  22.630n {vdd}  22.690n {vdd}  24.230n {vdd}  24.290n {vdd-0.2}  25.830n {vdd-0.2}
+ 25.890n {vdd}  27.430n {vdd}  27.490n {vdd}  29.030n {vdd}  29.090n {vdd-0.2}  30.630n {vdd-0.2}
+ 30.690n {vdd}  32.230n {vdd}  32.290n {vdd-0.2}  33.830n {vdd-0.2}  33.890n {vdd}  35.430n {vdd}
+ 35.490n {vdd}  37.030n {vdd}  37.090n {vdd-0.2}  38.630n {vdd-0.2}  38.690n {vdd}  40.230n {vdd}
+ 40.290n {vdd}  41.830n {vdd}  41.890n {vdd}  43.430n {vdd}  43.490n {vdd}  45.030n {vdd}
+ 45.090n {vdd-0.2}  46.630n {vdd-0.2}  46.690n {vdd}  48.230n {vdd}  48.290n {vdd}  49.830n {vdd}
+ 49.890n {vdd-0.2}  51.430n {vdd-0.2}  51.490n {vdd-0.2}
+ )
Vodn  od_srcn  vss  pwl(
+ 0 {vdd}  3.430n {vdd}  3.490n {vdd-0.2}  5.030n {vdd-0.2}  5.090n {vdd-0.2}  6.630n {vdd-0.2}
+ 6.690n {vdd}  8.230n {vdd}  8.290n {vdd}  9.830n {vdd}  9.890n {vdd}  11.430n {vdd}
+ 11.490n {vdd-0.2}  13.030n {vdd-0.2}  13.090n {vdd}  14.630n {vdd}  14.690n {vdd}  16.230n {vdd}
+ 16.290n {vdd-0.2}  17.830n {vdd-0.2}  17.890n {vdd}  19.430n {vdd}  19.490n {vdd}  21.030n {vdd}
+ 21.090n {vdd-0.2}  22.630n {vdd-0.2}  22.690n {vdd-0.2}  24.230n {vdd-0.2}  24.290n {vdd}  25.830n {vdd}
+ 25.890n {vdd-0.2}  27.430n {vdd-0.2}  27.490n {vdd-0.2}  29.030n {vdd-0.2}  29.090n {vdd}  30.630n {vdd}
+ 30.690n {vdd-0.2}  32.230n {vdd-0.2}  32.290n {vdd}  33.830n {vdd}  33.890n {vdd-0.2}  35.430n {vdd-0.2}
+ 35.490n {vdd-0.2}  37.030n {vdd-0.2}  37.090n {vdd}  38.630n {vdd}  38.690n {vdd-0.2}  40.230n {vdd-0.2}
+ 40.290n {vdd-0.2}  41.830n {vdd-0.2}  41.890n {vdd-0.2}  43.430n {vdd-0.2}  43.490n {vdd-0.2}  45.030n {vdd-0.2}
+ 45.090n {vdd}  46.630n {vdd}  46.690n {vdd-0.2}  48.230n {vdd-0.2}  48.290n {vdd-0.2}  49.830n {vdd-0.2}
+ 49.890n {vdd}  51.430n {vdd}  51.490n {vdd}
+ )

Rckp    ck_srcp  ckp      500
Rckn    ck_srcn  ckn      500
Revp    ev_srcp  evp      500
Revn    ev_srcn  evn      500
Rodp    od_srcp  odp      500
Rodn    od_srcn  odn      500

* ------------------------------------------------------------------------------
* Four copies, one for each starting state of the word divider
* ------------------------------------------------------------------------------
* Each copy has its own two clock converters, loaded as in the lane: the odd
* demultiplexer is clocked on the falling crossing, the even one and the divider
* on the rising one. One pair of data converters feeds all four copies. Four
* demultiplexer inputs (about 30 fF) and the lane's 6 fF of wire stay within the
* 40 fF their output stage is sized for and only slow the data edges.
Xck0   ckp ckn ck0 en vdd vss                      cml2cmos
Xckn0  ckn ckp ckn0 en vdd vss                     cml2cmos
Cw_ck0   ck0   vss  15f                            $ 150 um of met2, as ckcmos in the lane
Cw_ckn0  ckn0  vss  10f                            $ 100 um of met2, as ckcmosn in the lane
Xev0   evp evn de0 en vdd vss                      cml2cmos
Xod0   odp odn do0 en vdd vss                      cml2cmos
Cw_de0   de0   vss  6f                             $ 60 um of met2, as in the lane
Cw_do0   do0   vss  6f                             $ 60 um of met2, as in the lane
Xw0    ck0 en ld0 rclk0 vdd_wdv vss                 wdiv
Xde0   de0 ck0 ld0 e0q0 e0q1 e0q2 e0q3 vdd_dmx vss   demux
Xdo0   do0 ckn0 ld0 o0q0 o0q1 o0q2 o0q3 vdd_dmx vss   demux
Crclk0 rclk0 vss 10f

Xck1   ckp ckn ck1 en vdd vss                      cml2cmos
Xckn1  ckn ckp ckn1 en vdd vss                     cml2cmos
Cw_ck1   ck1   vss  15f                            $ 150 um of met2, as ckcmos in the lane
Cw_ckn1  ckn1  vss  10f                            $ 100 um of met2, as ckcmosn in the lane
Xw1    ck1 en ld1 rclk1 vdd vss                 wdiv
Xde1   de0 ck1 ld1 e1q0 e1q1 e1q2 e1q3 vdd vss   demux
Xdo1   do0 ckn1 ld1 o1q0 o1q1 o1q2 o1q3 vdd vss   demux
Crclk1 rclk1 vss 10f

Xck2   ckp ckn ck2 en vdd vss                      cml2cmos
Xckn2  ckn ckp ckn2 en vdd vss                     cml2cmos
Cw_ck2   ck2   vss  15f                            $ 150 um of met2, as ckcmos in the lane
Cw_ckn2  ckn2  vss  10f                            $ 100 um of met2, as ckcmosn in the lane
Xw2    ck2 en ld2 rclk2 vdd vss                 wdiv
Xde2   de0 ck2 ld2 e2q0 e2q1 e2q2 e2q3 vdd vss   demux
Xdo2   do0 ckn2 ld2 o2q0 o2q1 o2q2 o2q3 vdd vss   demux
Crclk2 rclk2 vss 10f

Xck3   ckp ckn ck3 en vdd vss                      cml2cmos
Xckn3  ckn ckp ckn3 en vdd vss                     cml2cmos
Cw_ck3   ck3   vss  15f                            $ 150 um of met2, as ckcmos in the lane
Cw_ckn3  ckn3  vss  10f                            $ 100 um of met2, as ckcmosn in the lane
Xw3    ck3 en ld3 rclk3 vdd vss                 wdiv
Xde3   de0 ck3 ld3 e3q0 e3q1 e3q2 e3q3 vdd vss   demux
Xdo3   do0 ckn3 ld3 o3q0 o3q1 o3q2 o3q3 vdd vss   demux
Crclk3 rclk3 vss 10f

* Divider states 00, 10, 11 and 01 (a b), set on the slave nodes
.ic v(xw0.a)=0 v(xw0.a_s)={vdd} v(xw0.b)=0 v(xw0.b_s)={vdd}
.ic v(xw1.a)={vdd} v(xw1.a_s)=0 v(xw1.b)=0 v(xw1.b_s)={vdd}
.ic v(xw2.a)={vdd} v(xw2.a_s)=0 v(xw2.b)={vdd} v(xw2.b_s)=0
.ic v(xw3.a)=0 v(xw3.a_s)={vdd} v(xw3.b)={vdd} v(xw3.b_s)=0

* ------------------------------------------------------------------------------
* Analysis and word check
* ------------------------------------------------------------------------------
* Only the checked nodes are kept, because the word check's script looks each
* vector up by name in the plot
* 1 Tohm from every node gives the keeper-less flip-flop masters a DC path, which
* spares the operating point its true gmin stepping at the cold corners
.option klu rshunt=1e12
.save v(vdd) i(vdmx) i(vwdv)
* The oldest bit of a word is sampled about 10.5 ns before its rclk edge, and the
* odd stream starts at 3.4 ns, so no word is checked before 15 ns; the fifth word
* comes by 47 ns.
.save v(rclk0) v(rclk1) v(rclk2) v(rclk3) v(o0q0) v(e0q0) v(o0q1) v(e0q1) v(o0q2)
.save v(e0q2) v(o0q3) v(e0q3) v(o1q0) v(e1q0) v(o1q1) v(e1q1) v(o1q2) v(e1q2)
.save v(o1q3) v(e1q3) v(o2q0) v(e2q0) v(o2q1) v(e2q1) v(o2q2) v(e2q2) v(o2q3)
.save v(e2q3) v(o3q0) v(e3q0) v(o3q1) v(e3q1) v(o3q2) v(e3q2) v(o3q3) v(e3q3)
.control
set noaskquit
tran 20p 48.5n
compose serial values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let nserial = length(serial)
let half = {vdd}/2
let words_checked = 0
let in_order_all = 1
let failed = 0

* state 0: five words on rclk rising after 15 ns, odd q0 first
let nword = 0
let word = vector(40) * 0
repeat 5
  let rise = nword + 1
  let tsample = 0
  meas tran tsample when v(rclk0)=half rise=$&rise td=15n
  let bit = 0
  foreach node o0q0 e0q0 o0q1 e0q1 o0q2 e0q2 o0q3 e0q3
    let level = 0
    meas tran level find v($node) at=$&tsample
    if level > half
      let word[nword*8 + bit] = 1
    end
    let bit = bit + 1
  end
  if tsample = 0
    let failed = failed + 1
  end
  let nword = nword + 1
end

let best = 1e9
let offset = 0
while offset <= nserial - 8*nword
  let errors = 0
  let k = 0
  while k < nword
    let bit = 0
    let wrong = 0
    while bit < 8
      if word[k*8 + bit] <> serial[offset + k*8 + bit]
        let wrong = 1
      end
      let bit = bit + 1
    end
    let errors = errors + wrong
    let k = k + 1
  end
  if errors < best
    let best = errors
  end
  let offset = offset + 1
end
let words_checked = words_checked + nword
if best > 0
  let in_order_all = 0
end
let word_errors_s0 = best
echo "word_errors_s0 = $&best"

* state 1: five words on rclk rising after 15 ns, odd q0 first
let nword = 0
let word = vector(40) * 0
repeat 5
  let rise = nword + 1
  let tsample = 0
  meas tran tsample when v(rclk1)=half rise=$&rise td=15n
  let bit = 0
  foreach node o1q0 e1q0 o1q1 e1q1 o1q2 e1q2 o1q3 e1q3
    let level = 0
    meas tran level find v($node) at=$&tsample
    if level > half
      let word[nword*8 + bit] = 1
    end
    let bit = bit + 1
  end
  if tsample = 0
    let failed = failed + 1
  end
  let nword = nword + 1
end

let best = 1e9
let offset = 0
while offset <= nserial - 8*nword
  let errors = 0
  let k = 0
  while k < nword
    let bit = 0
    let wrong = 0
    while bit < 8
      if word[k*8 + bit] <> serial[offset + k*8 + bit]
        let wrong = 1
      end
      let bit = bit + 1
    end
    let errors = errors + wrong
    let k = k + 1
  end
  if errors < best
    let best = errors
  end
  let offset = offset + 1
end
let words_checked = words_checked + nword
if best > 0
  let in_order_all = 0
end
let word_errors_s1 = best
echo "word_errors_s1 = $&best"

* state 2: five words on rclk rising after 15 ns, odd q0 first
let nword = 0
let word = vector(40) * 0
repeat 5
  let rise = nword + 1
  let tsample = 0
  meas tran tsample when v(rclk2)=half rise=$&rise td=15n
  let bit = 0
  foreach node o2q0 e2q0 o2q1 e2q1 o2q2 e2q2 o2q3 e2q3
    let level = 0
    meas tran level find v($node) at=$&tsample
    if level > half
      let word[nword*8 + bit] = 1
    end
    let bit = bit + 1
  end
  if tsample = 0
    let failed = failed + 1
  end
  let nword = nword + 1
end

let best = 1e9
let offset = 0
while offset <= nserial - 8*nword
  let errors = 0
  let k = 0
  while k < nword
    let bit = 0
    let wrong = 0
    while bit < 8
      if word[k*8 + bit] <> serial[offset + k*8 + bit]
        let wrong = 1
      end
      let bit = bit + 1
    end
    let errors = errors + wrong
    let k = k + 1
  end
  if errors < best
    let best = errors
  end
  let offset = offset + 1
end
let words_checked = words_checked + nword
if best > 0
  let in_order_all = 0
end
let word_errors_s2 = best
echo "word_errors_s2 = $&best"

* state 3: five words on rclk rising after 15 ns, odd q0 first
let nword = 0
let word = vector(40) * 0
repeat 5
  let rise = nword + 1
  let tsample = 0
  meas tran tsample when v(rclk3)=half rise=$&rise td=15n
  let bit = 0
  foreach node o3q0 e3q0 o3q1 e3q1 o3q2 e3q2 o3q3 e3q3
    let level = 0
    meas tran level find v($node) at=$&tsample
    if level > half
      let word[nword*8 + bit] = 1
    end
    let bit = bit + 1
  end
  if tsample = 0
    let failed = failed + 1
  end
  let nword = nword + 1
end

let best = 1e9
let offset = 0
while offset <= nserial - 8*nword
  let errors = 0
  let k = 0
  while k < nword
    let bit = 0
    let wrong = 0
    while bit < 8
      if word[k*8 + bit] <> serial[offset + k*8 + bit]
        let wrong = 1
      end
      let bit = bit + 1
    end
    let errors = errors + wrong
    let k = k + 1
  end
  if errors < best
    let best = errors
  end
  let offset = offset + 1
end
let words_checked = words_checked + nword
if best > 0
  let in_order_all = 0
end
let word_errors_s3 = best
echo "word_errors_s3 = $&best"

if failed > 0
  let in_order_all = 0
end

meas tran i_dmx avg i(vdmx) from=20n to=46n
meas tran i_wdv avg i(vwdv) from=20n to=46n
let idd_demux_pair_ua = -i_dmx * 1e6
let idd_wdiv_ua = -i_wdv * 1e6
echo "words_checked = $&words_checked"
echo "in_order_all = $&in_order_all"
echo "idd_demux_pair_ua = $&idd_demux_pair_ua"
echo "idd_wdiv_ua = $&idd_wdiv_ua"
echo "failed_measures = $&failed"
rusage all
.endc

.end
