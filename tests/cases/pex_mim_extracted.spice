* ring, extracted by Magic
.subckt ring outp outn vss g0
X0 outp c1p0 sky130_fd_pr__cap_mim_m3_1 l=5 w=4
X1 outp vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 outp vss sky130_fd_pr__cap_mim_m3_1 l=3 w=2
X3 outn c1n0 sky130_fd_pr__cap_mim_m3_1 l=4 w=5
X4 c1p0 g0 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
Cw0 c1p0 outp 2.5e-15
Cw1 outp vss 3.1e-14
Cw2 outn c1n0 2.25f
Cw3 outn outp 1.2e-15
Cw4 g0 vss 4.4e-16 **FLOATING
.ends ring
