channel bench: differential loss, near-end crosstalk and pulse response
* ==============================================================================
* channel.sp  -  loss, crosstalk and pulse tables of the ladder
* ==============================================================================

.include benches/channel_ladder.spice

* ------------------------------------------------------------------------------
* Victim launch at the far end
* ------------------------------------------------------------------------------
* AC: 1 V EMF per side, so the incident differential wave is 1 V and the
* receiver voltage is Sdd21 itself. Transient: one 800 ps bit with 80 ps edges
* at 0.4 V EMF per side behind 50 ohm. Sums of this pulse weighted by +-1 give
* the lane's 800 mVppd stream into a matched load.
Vvp    svp  0    dc 0  ac 1      pulse(0  0.4 100p 80p 80p 720p 100n)
Vvn    svn  0    dc 0  ac 1 180  pulse(0 -0.4 100p 80p 80p 720p 100n)
Rvp    svp  vtp  50
Rvn    svn  vtn  50

Rrp    vrp  0    50
Rrn    vrn  0    50

* ------------------------------------------------------------------------------
* Aggressor launch beside the receiver
* ------------------------------------------------------------------------------
Vap    sap  0    dc 0  ac 0
Van    san  0    dc 0  ac 0 180
Rap    sap  arp  50
Ran    san  arn  50

Rtp    atp  0    50
Rtn    atn  0    50

Xch    vtp vtn vrp vrn atp atn arp arn  channel

.control
set wr_singlescale
set wr_vecnames

* victim Sdd21, 5 MHz grid to 20 GHz for the inverse FFT
ac lin 4000 5meg 20g
let sdd21 = v(vrp) - v(vrn)
wrdata channel_s21.txt sdd21

* near-end crosstalk, aggressor driven
alter @vvp[acmag] = 0
alter @vvn[acmag] = 0
alter @vap[acmag] = 1
alter @van[acmag] = 1
ac lin 1000 5meg 5g
let sdd_next = v(vrp) - v(vrn)
wrdata channel_next.txt sdd_next

* single-bit pulse
* Capped at 5 ps to keep the pulse check near 0.1 %. A 20 ps cap reads 1.3 %.
tran 2p 12n 0 5p
let emf  = v(svp) - v(svn)
let vout = v(vrp) - v(vrn)
wrdata channel_pulse.txt emf vout
.endc

.end
