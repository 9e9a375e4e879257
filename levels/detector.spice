* ==============================================================================
* detector.spice  -  half-rate linear phase detector, four latches, two XORs
* ==============================================================================

.subckt detector dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd vss

* ------------------------------------------------------------------------------
* Sampling latches
* ------------------------------------------------------------------------------
XL1   dp    dn    ckp   ckn   q1p   q1n   en  vbn  vdd  vss  cml_latch
XL3   dp    dn    ckn   ckp   q3p   q3n   en  vbn  vdd  vss  cml_latch

* ------------------------------------------------------------------------------
* Retiming latches, even and odd bits
* ------------------------------------------------------------------------------
XL2   q1p   q1n   ckn   ckp   evp   evn   en  vbn  vdd  vss  cml_latch
XL4   q3p   q3n   ckp   ckn   odp   odn   en  vbn  vdd  vss  cml_latch

* ------------------------------------------------------------------------------
* Error and Reference
* ------------------------------------------------------------------------------
XERR  q1p   q1n   q3p   q3n   errp  errn  en  vbn  vdd  vss  cml_xor
XREF  evp   evn   odp   odn   refp  refn  en  vbn  vdd  vss  cml_xor

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_ckp  ckp   vss   8f                                                           $ 80 um of met1 to four latches
Cw_ckn  ckn   vss   8f                                                           $ 80 um of met1 to four latches
Cw_dp   dp    vss   3f                                                           $ 30 um of met1 to two latches
Cw_dn   dn    vss   3f                                                           $ 30 um of met1 to two latches
.ends
