* two loads and a long resistor with their head terms
.subckt other a b
XR9  a  b  sky130_fd_pr__res_generic_po  w=4  l=34.15  r=99
.ends other
.subckt ring vdd outp outn xs xe
XR1p  vdd  outp  sky130_fd_pr__res_generic_po  w=4  l=34.15  r={0.2*sw_rcp1}  $ load
XR1n  vdd  outn  sky130_fd_pr__res_generic_po  w=4
+ l=34.15  r={0.2*sw_rcp1}
XRvi  xs   xe    sky130_fd_pr__res_generic_po  w=1  l=156  r={sw_rcp1}
.ends ring
