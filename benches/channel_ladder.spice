* ==============================================================================
* channel_ladder.spice  -  coupled board and package ladder with fixtures
* ==============================================================================

* ------------------------------------------------------------------------------
* One conductor: dc and skin resistance, capacitance and dielectric loss
* ------------------------------------------------------------------------------
* Values are per metre and scaled by length. With the board's values the three
* R-L pairs (corners 40 MHz, 380 MHz, 3.6 GHz) give sqrt(rdc^2 + rskin^2 f/1GHz)
* within 4 % from 50 MHz to 5 GHz. The three R-C branches (corners 50 MHz,
* 450 MHz, 4 GHz) hold the loss tangent within 5 % over the same span.
.subckt channel_wire a b length=1 rdc=79 rskin=508 cg=89p tand=0.025

Rdc    a    s1   {length*rdc}
Rsk1   s1   s2   {length*rskin*0.1892}
Lsk1   s1   s2   {length*rskin*0.1892*3.979e-9}
Rsk2   s2   s3   {length*rskin*0.5713}
Lsk2   s2   s3   {length*rskin*0.5713*4.188e-10}
Rsk3   s3   b    {length*rskin*2.0724}
Lsk3   s3   b    {length*rskin*2.0724*4.421e-11}

Cg     b    0    {length*cg}
Rdi1   b    d1   {3.183e-9/(length*cg*tand*1.6754)}
Cdi1   d1   0    {length*cg*tand*1.6754}
Rdi2   b    d2   {3.537e-10/(length*cg*tand*1.3302)}
Cdi2   d2   0    {length*cg*tand*1.3302}
Rdi3   b    d3   {3.979e-11/(length*cg*tand*1.6755)}
Cdi3   d3   0    {length*cg*tand*1.6755}
.ends channel_wire

* ------------------------------------------------------------------------------
* One section of four coupled conductors
* ------------------------------------------------------------------------------
* The conductors lie in a row (vp vn ap an), so only vn and ap see the other
* pair. Their ground capacitance is reduced by cgap to keep both pairs balanced.
* The defaults are the board trace, per metre. Its resistance is far above that
* of a common FR4 trace because 6 dB at 625 MHz must fit in about 1.3 ns.
.subckt channel_section vpa vna apa ana vpb vnb apb anb
+ length=6.8e-3 lext=417n kpair=0.20 kgap=0.145 cg=89p cpair=22.3p cgap=16p
+ rdc=79 rskin=508 tand=0.025

Lvp    vpa  vpx  {length*lext}
Lvn    vna  vnx  {length*lext}
Lap    apa  apx  {length*lext}
Lan    ana  anx  {length*lext}
Kv     Lvp  Lvn  {kpair}
Kx     Lvn  Lap  {kgap}
Ka     Lap  Lan  {kpair}

Xvp    vpx  vpb  channel_wire  length={length} rdc={rdc} rskin={rskin} cg={cg}      tand={tand}
Xvn    vnx  vnb  channel_wire  length={length} rdc={rdc} rskin={rskin} cg={cg-cgap} tand={tand}
Xap    apx  apb  channel_wire  length={length} rdc={rdc} rskin={rskin} cg={cg-cgap} tand={tand}
Xan    anx  anb  channel_wire  length={length} rdc={rdc} rskin={rskin} cg={cg}      tand={tand}

Cv     vpb  vnb  {length*cpair}
Cx     vnb  apb  {length*cgap}
Ca     apb  anb  {length*cpair}
.ends channel_section

* ------------------------------------------------------------------------------
* Channel: 163 mm of board trace, then 14 mm of package
* ------------------------------------------------------------------------------
* The board delay of 1.1 ns puts 625 MHz on a peak of the near-end crosstalk
* ripple, so the coupling figure does not sit on a null.
* The section count is set by the ladder's cutoff. Sections of 6.8 mm (45 ps)
* put it near 7 GHz, and the single-bit response then stays within 6 % of its
* peak from that of the distributed line with the same per-metre values (16
* sections give 9 %). The bench's pulse check compares the ladder with itself
* and cannot see this error. Transient cost grows in proportion to the count.
.subckt channel vtp vtn vrp vrn atp atn arp arn

* board, 24 x 6.8 mm
Xb01   vtp  vtn  atp  atn  v01p v01n a01p a01n channel_section
Xb02   v01p v01n a01p a01n v02p v02n a02p a02n channel_section
Xb03   v02p v02n a02p a02n v03p v03n a03p a03n channel_section
Xb04   v03p v03n a03p a03n v04p v04n a04p a04n channel_section
Xb05   v04p v04n a04p a04n v05p v05n a05p a05n channel_section
Xb06   v05p v05n a05p a05n v06p v06n a06p a06n channel_section
Xb07   v06p v06n a06p a06n v07p v07n a07p a07n channel_section
Xb08   v07p v07n a07p a07n v08p v08n a08p a08n channel_section
Xb09   v08p v08n a08p a08n v09p v09n a09p a09n channel_section
Xb10   v09p v09n a09p a09n v10p v10n a10p a10n channel_section
Xb11   v10p v10n a10p a10n v11p v11n a11p a11n channel_section
Xb12   v11p v11n a11p a11n v12p v12n a12p a12n channel_section
Xb13   v12p v12n a12p a12n v13p v13n a13p a13n channel_section
Xb14   v13p v13n a13p a13n v14p v14n a14p a14n channel_section
Xb15   v14p v14n a14p a14n v15p v15n a15p a15n channel_section
Xb16   v15p v15n a15p a15n v16p v16n a16p a16n channel_section
Xb17   v16p v16n a16p a16n v17p v17n a17p a17n channel_section
Xb18   v17p v17n a17p a17n v18p v18n a18p a18n channel_section
Xb19   v18p v18n a18p a18n v19p v19n a19p a19n channel_section
Xb20   v19p v19n a19p a19n v20p v20n a20p a20n channel_section
Xb21   v20p v20n a20p a20n v21p v21n a21p a21n channel_section
Xb22   v21p v21n a21p a21n v22p v22n a22p a22n channel_section
Xb23   v22p v22n a22p a22n v23p v23n a23p a23n channel_section
Xb24   v23p v23n a23p a23n v24p v24n a24p a24n channel_section

* package, 2 x 7 mm
Xp1    v24p v24n a24p a24n v25p v25n a25p a25n channel_section  length=7e-3
+      lext=394n kpair=0.20 kgap=0.02 cg=104p cpair=25.9p cgap=2p rdc=60 rskin=300 tand=0.025
Xp2    v25p v25n a25p a25n vrp  vrn  arp  arn  channel_section  length=7e-3
+      lext=394n kpair=0.20 kgap=0.02 cg=104p cpair=25.9p cgap=2p rdc=60 rskin=300 tand=0.025
.ends channel

* ------------------------------------------------------------------------------
* Board AC coupling at the receiver
* ------------------------------------------------------------------------------
* At 100 nF the capacitors are transparent above a few MHz, so they are placed
* behind the package model rather than in front of it.
.subckt rx_board vrp vrn padp padn
Cacp   vrp  padp  100n
Cacn   vrn  padn  100n
.ends rx_board

* ------------------------------------------------------------------------------
* Pad and ESD load per pin
* ------------------------------------------------------------------------------
.subckt rx_pad padp padn
Cpadp  padp  0  200f
Cpadn  padn  0  200f
.ends rx_pad
