* ring, extracted by Magic
.subckt ring vdd outp outn xs xe
X0 vdd outp sky130_fd_pr__res_generic_po w=4 l=34.15
X1 xe xs sky130_fd_pr__res_generic_po w=1 l=156
X2 outn vdd sky130_fd_pr__res_generic_po w=4 l=34.149
Cw0 outp vss 2.2e-15
.ends ring
