* ==============================================================================
* term.spice  -  100 ohm differential input termination
* ==============================================================================

.subckt term inp inn vcm vdd vss

* ------------------------------------------------------------------------------
* Termination legs
* ------------------------------------------------------------------------------
* The kit's res_generic_po model holds the body only. The contact heads go in
* through its r parameter, two heads of 27 licons each (10.7 ohm at tt), and
* the body is shortened to keep each leg at 50 ohm.
XR1   inp   vcm   sky130_fd_pr__res_generic_po  w=10  l=8.10  r={2*sw_rcp1/27}     $ 50 ohm with heads
XR2   inn   vcm   sky130_fd_pr__res_generic_po  w=10  l=8.10  r={2*sw_rcp1/27}     $ matched to XR1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_inp  inp   vss   10f                                                          $ 100 um of met3 from the pad
Cw_inn  inn   vss   10f                                                          $ 100 um of met3 from the pad
.ends
