==================================
Incleva receive lane: design notes
==================================

Each design failure met on the way is kept here with its cause and its fix,
block by block. Figures are from the schematic in ngspice unless a note says
otherwise.

1 Channel
=========

1.1 Ladder cutoff inside the band
---------------------------------

The first ladder had 24 sections over about 1.9 ns of board, which put the
section cutoff near 4 GHz. Its pulse response rang by 12 % against a
distributed line with the same per-metre values, and the loss fell off a cliff
above 3.5 GHz. The board was shortened to 1.1 ns with the same 24 sections,
which moves the cutoff to about 7 GHz and the difference to about 6 %.

1.2 Crosstalk in a null
-----------------------

With about 1.55 ns of board, 625 MHz fell in a null of the near-end crosstalk
ripple and the figure read -35.6 dB. The board delay was set so that 625 MHz
sits on a ripple peak, and the gap coupling was raised to reach -29 dB.

1.3 Complex tables read as real
-------------------------------

ngspice's wrdata writes a complex AC vector as two columns under one name, and
the waveform reader kept only the imaginary part without a complaint. The AC
tables now have their own reader, and the waveform reader refuses repeated
column names.

1.4 Transient step
------------------

With a 20 ps step cap the pulse check read 1.3 %, from the step alone. The
channel deck caps the step at 5 ps.

2 Front end and bias
====================

2.1 Bias current in idle
------------------------

Idle first drew 174 uA, because pulling each amplifier's output to vdd drove
its input PMOS backwards into the mirror load while vref stayed up. A foot
switch under each mirror load brings idle to 6 uA, which is the vcm divider.

2.2 Unit current low
--------------------

IUNIT came out 5.5 % low with a 4 kohm reference resistor, because the copy
into vbn runs at a lower Vds and the amplifier has a few millivolts of offset.
The resistor was trimmed to 3.77 kohm.

2.3 vbp unit below the vbn unit
-------------------------------

The NMOS that feeds the vbp diode runs at Vds equal to vbp, only 0.34 V at
ss_cold, and gave 3 to 6 % less current. It was made 3 % wider. 2.5 % remains at
ss_cold.

2.4 CTLE peaking at the wrong frequency
---------------------------------------

The first CTLE peaked at 2 to 4 GHz with -4 dB at DC. Its degeneration
capacitor was too small, it had no output pole, and a 40 um pair gave gm/Id of
only about 9. A 240 um lvt pair, 7.2 pF of degeneration and 0.3 pF across the
outputs put the peak near 650 MHz at tt.

2.5 Park level followed the supply
----------------------------------

The park buffer gained 4.25 on vref, which is a ninth of vdd, so vpark read
0.848, 0.808, 0.797 and 0.889 V at tt, ss_hot, ss_cold and ff_cold. The model,
the VCO's reach and step rows and the end-band cases all assume 0.85 V, and
vwin's thresholds do not move with the supply. vref itself must stay a fraction
of vdd, because IUNIT, the CML swing and vcm are built on it.

vpark now has a reference of its own, a current-mode bandgap on the kit's
parasitic pnp (one unit against eight). Each branch carries VBE/R1 plus
dVBE/R0, and a resistor of the same poly turns that current into 0.85 V. A
unity-gain follower drives vpark from it. The bias bench reads 0.8470 to
0.8528 V at the four corners and at 1.71 and 1.89 V, and swept from -40 to
105 C over the three processes and both supply ends the level stays within
0.8467 to 0.8528 V (runs/bias.md sections 3 and 4). IUNIT, vbn, vbp, vcm and the
swing did not move, and the cell draws 34 to 52 uA more. A copy of vwin's
reference was the other candidate. It was not chosen, because that level rests
on vbn, which follows IUNIT and so the supply, and vwin needs a correction
current that still leaves about 9 mV on its lower taps.

The amplifier's inputs sit at a quarter of VBE on taps of R1, because a PMOS
pair at VBE has no headroom at ss_cold, where pfet_01v8 needs about 1.2 V of
Vsg.

2.6 Amplifier tail taken from the reference
-------------------------------------------

The first cut copied the reference amplifier's tail from the reference's own
mirror, so that the amplifier's current followed the branch current rather
than the supply. ngspice's gmin and source stepping then failed at several
temperatures, and the transient operating point that followed returned
unsettled levels (0.13 V for vpark at tt and 105 C). The tail now comes from
vbp, and every operating point converges. The cost is 2.5 to 4 mV of vpark
from 1.71 to 1.89 V, since the amplifier's load then follows IUNIT while its
output device follows the reference.

2.7 Reference stalled with both pnps off
----------------------------------------

Below about VBE/R1 in a branch both pnps are off, ta equals tb, and the
amplifier has nothing to correct. A standing kick of about 1 uA on the mirror
gate, with tb's tap 0.5 % low to break the tie, took about 2.5 us to start at
ss_cold, because out3 had to climb 0.65 V on the amplifier's small imbalance. A
comparator of ta against a copy of the branch current (sb, on 0.87 of the tap
resistor) now feeds about 5 uA into out3 until Q1 takes an eighth of branch A,
and en lifts out3 by about 0.45 V through 0.2 pF. On the bench's filter vpark
is within 2 mV of its level 0.13 to 0.41 us after en, after an overshoot to at
most 1.12 V (runs/bias.md section 6).

2.8 Kick leakage into out3 at 105 C
-----------------------------------

The comparator's own output only reaches its tail node, about 0.45 V below vdd,
so a short kick device held off there, and the short pull-down on out3, leaked
about 9 nA into out3 at 105 C. vpark then read 7 mV high at tt and 18 mV high
at the fast process at 105 C. An inverter now takes the kick's gate to vdd, and
both devices on out3 are 1 um long, which keeps their leakage below 10 pA.

2.9 Follower margin at unity gain
---------------------------------

The follower has no divider, so its loop gain is 4.25 times that of the old
buffer, and with park low it had only 21 to 27 degrees of phase margin. A
7.4 kohm resistor in series with the Miller capacitor gives 71 to 79 degrees
unloaded and 52 to 83 degrees on the filter with park high (runs/bias.md
section 5).

3 Detector
==========

3.1 Stacked clock pair without Vds
----------------------------------

With the clock at the data's common mode, the clock pair's drain sat at or
below its source, since Vgs is 0.9 to 1.0 V at these currents. Each clock line
is now shifted down 0.45 V by a res_high_po resistor carrying 25 uA, bypassed by
a MIM capacitor for the edges. The XOR's lower pairs use the same shifter.

3.2 Latch lost its state in hold
--------------------------------

At 400 mVppd the hold loop gain at balance was only 1.1 to 1.4, and the
shifted clock let 10 to 20 % of the tail leak into the tracking pair. A data
change during hold collapsed or flipped the held value. Wider hold and clock
pairs, larger shift capacitors and 300 ohm loads fixed it.

3.3 XOR too slow at ss_hot
--------------------------

With W = 16 upper devices the XOR's falling edge took 62.7 ps at ss_hot,
against the 60 ps target. W = 12 gives 57.6 ps, at the cost of some swing at tt.

3.4 Latch offset over target
----------------------------

A 3 um2 tracking pair gave a 3 sigma offset of 15.7 mV in 30 kit mismatch
samples, more than a 5 mV um estimate predicts. A 4.8 um2 pair gives 12.8 mV,
and the data input capacitance rose from 30 to 46 fF.

3.5 Bench clock read as phase offset
------------------------------------

The detector bench's 250 ohm clock source, driving the loaded clock line,
delayed the clock 31 ps more than the data, which read as static phase offset.
Phase is now referred to the crossings at the detector's pins.

3.6 Retiming latches lost their hold at 105 C
---------------------------------------------

At the typical process and 105 C, bench pdgain put the zero of the detector
and pump at -0.25, -0.22 and -0.12 UI at 1.71, 1.80 and 1.89 V. The detector
bench kept its zero within 0.02 UI at the same point, so the Error and Reference
widths were not at fault. In the pdgain run the Reference input of the pump was
high for 17 % of the time instead of 50 %, because the retiming latches L2 and
L4 did not hold: whenever their input changed during hold, the held output
drifted to the other level before the next clock edge. With the bias block at
105 C and 1.71 V the latch tails carry about 12 % less than at 27 C, and the
hold loop gain at balance (gm of the hold pair times the load) is lowest there,
1.65 even with an ideal bias against 1.9 at ss_hot, where the loads are high.
The hold pair was widened from 48 to 96 um, which lifts that gain to 1.84. The
Reference duty is back to 50 %, it stays at 46 % with the latch tails cut by a
further 19 %, and the zero is within 0.03 UI over the typical process at both
temperature ends and every supply. The wider pair slows the latch, whose
clock-to-output delay rises from 63 to 90 ps at tt, and the Error pulses widen
by 9 ps, which moves the zero of the detector alone from -0.028 to -0.039 UI at
tt.

3.7 Gain bench clock weaker than the lane's
-------------------------------------------

Bench pdgain ran its nine phase points in one session with alterparam and
reset, and on the 48 um latch its zero at tt depended on the order of the
points (8.5). The bench now runs one transient whose data delay steps through
the nine phases, from breakpoint-free sources. Inside 0.3 UI of the pins the
order, a 5 ps step and separate sessions agree within 0.4 uA (runs/pdgain.md,
section 4).

Rerun at the crossed corners, that bench still put the zero at -0.165 UI at
ff, 1.71 V, 105 C with low passives, while the detector bench there gave
-0.025 UI. Its clock was an ideal 400 mVppd source behind 500 ohm, standing
for the clock mux, and fed one clock converter. In the lane the mux gives 544
to 806 mVppd into the latches (clocking bench, swing_mux_mvppd), and two
converters load the clock line. The retiming latch's hold at 105 C with low
passives depends on that swing (8.1). The ideal source also stood in for an
analog block of the lane, which a bench must not do. The bench now clocks the
detector through the real clock mux, driven by the same ring stand-in as the
clocking bench, with both clock converters as loads. The zero at that corner moved to
+0.016 UI and at tt from +0.017 to -0.008 UI, and a run costs about 75 CPU s
instead of 55. The latch still needs a clock of about 500 mVppd or more at
105 C with low passives, which the mux gives at every recorded corner.

4 Charge pump
=============

4.1 Steering pair stole the source's current
--------------------------------------------

Stealing the up source's current with a steering pair let the stolen node fall
below the cascode's other side, so the fixed-gate cascode conducted backwards
and drained the keep-alive. At ss_cold the extra device left no headroom. The
up switch was moved into the source path of the current source.

4.2 Cascode amplifiers ran to the rail
--------------------------------------

With no current in a cascode, its amplifier drove to the supply and took
nanoseconds to recover. A matched 12.5 uA keep-alive now flows through both
cascodes at all times and cancels on vctrl.

4.3 Mirror error from unequal drain voltages
--------------------------------------------

The reference diode sat at 1.3 V of Vds against 0.25 V for the up source, which
gave about 10 % of ratio error. Cascoded references now hold each reference
drain at the level of the regulated node.

4.4 Amplifier offset
--------------------

The cascode amplifiers first had 40 to 75 mV of offset, because their load
levels did not match the next stage. A second stage sized at the load diode's
current density removed it.

4.5 Current with the pump disabled
----------------------------------

With en low the pump drew 35 uA, which ran backwards through a floating tail
node into the comparator pull-downs. The pull-downs now return to vss.

4.6 Bench compared two pump instances
-------------------------------------

The first cp bench measured the up and down currents on different instances,
which added about 4 % sigma of reference mismatch. Both are now measured on one
instance, one DC sweep per switch state.

4.7 Park switch too slow at ss_cold
-----------------------------------

A W = 20 park switch took 664 ns to settle vctrl at ss_cold. A W = 40 lvt
device takes 298 ns.

4.8 No response to real pulses
------------------------------

The first pump converted each CML input to rail levels through a current
comparator whose node slewed at about 1 V/ns, so a 400 ps Error pulse never
tripped it and delivered almost no charge. The static rows passed. The
detector-and-pump bench (pdgain) showed it: the net current stayed flat and
negative until the clock was 0.17 to 0.37 UI late, and at ss_hot it never
crossed zero. With an ideal pump the same bench gave 49 to 50 uA/UI. The
switch drive was redesigned (see below).

4.9 Second cut: no room under the mirror diode
----------------------------------------------

The second cut steers each tail with a CML pair. At ss_cold a PMOS diode sits at
0.34 to 0.41 V while the steering pair's source sits at 0.73 V or more, so a pair
cannot feed the diode directly. An lvt level shift with a standing 12.5 uA sits
between the pair's drain and the mirror gate.

4.10 Mirror drains apart
------------------------

The mirror cascode at low Vds needed more gate drive than its bias device, so
the mirror drains sat 60 mV apart and gave 2.5 to 7 % of systematic mismatch.
Wider cascodes in the mirror fixed it.

4.11 Steering too weak at ss_hot
--------------------------------

At ss_hot the XOR outputs reach only 80 to 130 mV of differential, so the pairs
steered 60 to 75 % of their tails and the gain fell to 32 uA/UI. Limiting
amplifiers on the Error and Reference inputs restore full steering (45 uA/UI at
ss_hot).

4.12 Slow mirror fall
---------------------

The level shift can only pull the mirror gate up, so falling steps slewed at
12.5 uA into about 400 fF, spreading each pulse over 4 ns and losing 15 % of its
charge. Coupling capacitors across the shift carry the falling steps.

4.13 Mismatch of the fast mirrors
---------------------------------

The second cut meets the static rows at nominal process (0.37 % at tt, 0.72 %
at ss_cold), but its worst of 30 mismatch samples at ss_cold is 15.9 %, with 13
of 30 over 5 %. The fast mirrors run at low overdrive with small gates for
speed. Larger, longer mirror devices are the fix, and they cost speed, which the
pulse charge tolerates. It stands in signoff/pending.

4.14 Operating point held by leakage
------------------------------------

At every point of the first dc sweep of bench cp, ngspice's dynamic gmin
stepping failed and true gmin stepping found the point, so one run cost about
84 CPU s. Two parts of the pump had nodes that only leakage held. With the main
legs off (FLL mode, or the pump disabled) the mirrors carry no current, so su and
bd, the nodes that the cascode amplifiers regulate, had no DC path, and each
amplifier drove its cascode gate to a rail through a loop closed only by
leakage. With the pump disabled, the source switch MBEN also left nt, the common
source of the bias legs and of the up amplifier's tail, floating. The cascode
gates are now held off (gcu at vdd, gcd at vss) whenever the main legs are off,
and nt is held at vdd while en is low, so every leg is off with its terminals
defined. Holding su and bd at the rails instead was tried first and rejected,
because it left each cascode at Vgs = 0 with 1 nA of leakage into vctrl at tt.
The disabled pump still leaks 1.9 pA into vctrl at tt.

With the main legs on, the operating point from ngspice's default start still
needs dynamic gmin stepping, which now completes. ngspice does not continue a dc
sweep from an operating point found by gmin stepping: every further point needed
gmin stepping again, even when the swept source was not connected to the pump.
Bench cp therefore steps vctrl through one transient from one operating point,
with Error on the way up and Reference on the way down, and takes the mean over
the last 24 ns of each 52 ns step, about one period of the up cascode loop's
ringing. Over the 30 mismatch samples of the second cut it agrees with the dc
sweep within 0.03 % of mismatch, so no sample settles in another state. The
disabled pumps are held at 0.5 V and 1.2 V rather than stepped, because their
floating nodes take microseconds to follow a step.

4.15 Mismatch of the fast mirrors, three attempts
-------------------------------------------------

A first-order analysis of bench cp (the change of (I_up - 2 I_dn)/I_up for 1 mV
on each threshold, times the kit's Pelgrom sigma for that device) gives 4.3 %
sigma for the second cut. The six fast mirror devices make almost all of it:
MPDD and MPQO 2.2 % each, MPD and MPT 1.7 %, MNM and MNO 1.25 %. The 12.5 uA
keep-alive flows through the mirrors and multiplies their error by 1.375. At a
fixed overdrive a mirror's current error falls as the square root of its area
while its time constant grows with the area, so halving the error costs four
times the settling time of the pump's pulses. Fixed sample 13 draws the six
mirror thresholds with aligned signs, 3.6 sigma of their combined error, and sets
the worst figure in every attempt below. Meeting 5 % there needs about 1.4 %
sigma.

The attempts are listed in the table below, with the worst of the 30 fixed
mismatch samples at tt and the charge that a single 400 ps Error pulse
(100 uA) and 800 ps Reference pulse (50 uA) deliver within 6 ns at tt (bench
cp_pulse).

=========  ======================================  =====  =======  ======  ==========
Design     Change                                  Sigma  Worst    Over    Error/Ref
                                                          of 30    5 %     charge, fC
=========  ======================================  =====  =======  ======  ==========
second     none                                    4.3 %  12.86 %  10      33.2/34.0
1          PMOS mirrors at twice the area and the  3.1 %  11.27 %  5       31.5/27.9
           same W/L, NMOS output mirror 24/2
2          PMOS mirror drain budget 0.26 to        2.5 %  9.11 %   2       31.5/27.2
           0.30 V, PMOS mirrors at twice the area
           and half the W/L, up cascode 144 um,
           NMOS output mirror 24/2
3          as 2 with every mirror area doubled     n/a    6.43 %   1       22.0/5.5
           again
=========  ======================================  =====  =======  ======  ==========

Attempt 2 is kept. It meets cp_mismatch at every corner (0.47 to 0.98 %), keeps
every device in saturation from 0.5 to 1.2 V (the up cascode keeps 35 mV at
ss_hot and 1.2 V, against 40 mV before), and leaves the detector-and-pump gain
and zero unchanged, because a slower mirror spreads each pulse but still
delivers its charge: with the pulses 20 ns apart, a 400 ps Error pulse
delivers 34.0 fC and an 800 ps Reference pulse 36.4 fC at tt, as in the second
cut, and 33.7 and 36.9 fC at ss_hot. It costs pulse speed. The 90 % time of a
pulse rises from 2.9 to 4.8 ns at tt, at ss_hot the Error charge within 6 ns
falls from 30.0 to 23.3 fC, and the wider up cascode raises the disabled
leakage at ss_hot from 0.15 to 0.45 nA. Attempt 3 missed as well and delivered
most of each Reference pulse later than 6 ns. A drain budget of 0.35 V was also
tried and put the up cascode out of saturation at ss_hot. The row stays pending.
Meeting it needs a down path with one fast mirror instead of two, which is a
change of topology.

4.16 FLL up leg in triode
-------------------------

The FLL up leg gave 12.2 to 18.0 uA against 16 uA over the four locked and
twelve crossed corners, with 12.2 and 13.0 uA at ss_cold_rclow and
ss_hot_rclow. Its source MPF ran in triode at every corner (137 mV of Vds
against 254 mV of Vdsat at tt). The fixed cascode above it took its gate from
vcu, which sits one diode below the drop across XRA, so the source kept only
that drop less the amount by which the narrow cascode's Vgs exceeded the
diode's. With low passives and a fixed bias current the drop across XRA
shrinks and leaves the source less still.

Between vdd = 1.71 V and vctrl = 1.2 V the leg has 0.51 V for the switch, the
source and a cascode, while the source alone needs 250 to 320 mV of Vdsat. A
cascode bias of its own was tried first: a diode at four times the density of
MPF gave the source 30 to 70 mV and a 128 um cascode 35 mV at ss_hot. That
cascode, however, put an estimated 0.4 pF on the source node, which swings
about 0.36 V between the off and on states and would take some 0.14 pC of the
0.2 pC of a 12.8 ns pulse. With the leg off it also drew up to 0.14 uA from
vctrl in the cp bench and moved cp_mismatch at ss_hot from 0.98 to 1.04 %.

The cascode was removed. MPF drives vctrl directly at the L of the vbp unit, so
the mirror ratio holds over corners, and its current changes by about 3 % over
0.5 to 1.2 V. With the leg off, MPF is cut off for every vctrl in the range
because its gate sits at vbp. The drop across the switch degenerates MPF, but a
switch of 8 um instead of 2 um leaked through MPF into vctrl at 105 C and moved
cp_mismatch by up to 0.07 %, so the switch stays at 2 um and MPF is 3 um wide.
The main legs and their bias are unchanged. Results are in runs/cp.md.

4.17 Pump benches on an ideal bias
----------------------------------

Benches cp and cp_pulse fed the pump from an ideal 50 uA bias. The bias cell
sets its unit from vref over a poly resistor, so the unit is 37.7 uA at ss_hot
and 65.0 uA at ff_cold, and every current of the pump follows it. The fixture
hid that spread. On it the FLL legs read 15.0 to 16.9 uA over the sixteen
corners (4.16 and 8.3 were measured that way). From the bias cell they give
12.4 and 11.8 uA at ss_hot and 20.5 and 21.4 uA at ff_cold, the figures that
the characterisation had already found. Every leg stays within 6 % of 16 uA
per 50 uA of unit current, so the legs copy the unit correctly and the spread
is the unit's. With the characterisation's filter and Kvco, one 12.8 ns pulse
of the down leg at ff_cold moves vctrl by 3.0 mV (0.044 % of frequency) and
kicks it by 72 mV through R, against the plan's 2 mV, 0.04 % and 64 mV. That
is still far inside the FLL's 0.2 % window, and the model already ran with
these legs.

Both benches now take vbn and vbp from the bias cell. cp_pulse pulses into the
loop filter instead of a held vctrl, and parks each of its two filters from a
bias cell of its own, because two filters on one vpark trade their charge and
hide the park buffer. On the fixture at tt vctrl reached the park voltage
within 1 ns. From the bias cell it takes up to 0.90 us from 1.3 V at the slow
corners, where a single unit of the park buffer sinks the charge of C1. The
pump was not changed. cp_mismatch holds at every corner (0.10 to 1.20 %).

4.18 Pulse windows shorter than the mirror tail
-----------------------------------------------

Bench cp_pulse counted the charge of each pulse over 6 ns. From the bias cell
at ss_hot the mirrors deliver only 55 % of an Error pulse within 6 ns of its
edge, 90 % after 17.7 ns and the rest over about 35 ns, so the late Error
charge fell into the Reference window and the figures read 12.9 and 4.4 fC.
The pulses are now 40 ns apart and each is counted over 40 ns. The whole charge
follows the unit current (24.8 and 27.7 fC at ss_hot and 44.7 and 46.8 fC at
ff_cold, against 34.0 and 36.5 fC at tt). On the fixture at ss_hot 90 % of the
Error charge arrived after 13.2 ns, so the real bias lengthens the pump delay
by about 4.5 ns.

The mirrors delay the charge most at ss_hot. There half of a 400 ps Error
pulse arrives 5.6 ns after its edge and 90 % after 17.7 ns (bench cp_pulse,
runs/cp.md section 7.4). The model's jitter transfer is that of an undelayed
pump, so the delay stands open in signoff/pending (review_pump_delay).

4.19 Mismatch samples redrawn by the bias cell
----------------------------------------------

The mismatch draws of a sample depend on the order of the devices in the deck,
so putting the bias cell in place of the two fixture devices drew new values
for every device of the pump. The worst of the 30 samples at tt is now 6.32 %
(sample 8), and with the bias cell placed after the pumps in a scratch copy of
the deck it is 6.99 % (sample 3), each with one sample over 5 %, against
9.10 % (sample 13) before. The pump is the same in all three runs, and the RMS
of the 30 figures (2.4, 2.5 and 3.1 %) agrees with the first-order sigma of
2.5 % in 4.15. The lower worst comes from the new draws and not from the
design, and cp_mismatch_mc stays open. Seven of the 30 samples (ten on the ideal
bias) still need true gmin stepping for their operating point, although their
currents are in line with the other samples. The node that needs it was not
found. The row stands in signoff/pending with its 6.32 % after the three
recorded attempts of 4.15 (runs/cp.md section 7), and 5 % needs a down path
with one fast mirror instead of two.

4.20 Down path with one mirror
------------------------------

The down path had two fast mirrors in series, and its PMOS mirror carried half
of the pump's mismatch variance (4.15). The Reference amplifier now drives a
PMOS pair that steers a 48 uA PMOS tail, a copy of MPR on the pump's reference
gate pr, straight into the diode of the NMOS output mirror. Source followers
shift the amplifier's outputs down by one NMOS threshold so that the pair fits
under the tail and its cascode. A 12 uA copy of MPR keeps the diode biased
between pulses and cancels on vctrl against the up mirror's keep-alive. The up
and down mirrors are at about twice their former area, and the up mirror now
divides by three (4.21).

The first-order sum of 4.15 at tt and 0.85 V (bench cp's pump on the bias
cell, 1 mV on each threshold, times the kit's threshold coefficient over the
square root of the gate area: 3.356 mV um for nfet_01v8 and 5.856 mV um for
pfet_01v8) is given in the table below for the largest terms.

==================================  ====================  ===================
Devices                             Sigma, former cut     Sigma, now
==================================  ====================  ===================
up mirror MPD, MPT                  0.97, 0.99 % (64/1)   0.50, 0.88 %
down PMOS mirror MPDD, MPQO         1.20, 1.20 % (32/1)   removed
down NMOS mirror MNM, MNO           0.69, 0.70 % (24/2)   0.49, 0.50 % (34/2.8)
up tail MNTU                        0.18 %                0.11 %
down tail MNTD, now MPTD            0.26 %                0.32 %
MPQ and MND                         cancel                0.45, 0.36 %
keep-alives MNKU, MNKD, now MPKD    0.20, 0.20 %          0.11, 0.24 %
whole pump                          2.46 %                1.45 %
==================================  ====================  ===================

The down tail now comes from pr and the up tail from MND, so the tail copies MPQ
and MPTD no longer cancel, and they add about 0.6 % in quadrature. They run at
W/L 32 and 2.8 um long for a lower gm/I than the former 128/2. An NMOS mirror
of 48/4 instead of 34/2.8 gave 1.36 %, but it doubled the time of the
Reference charge (90 % after 18.9 ns at tt against 8.8 ns) and was not kept.
Both draws of 30 samples meet cp_mismatch_mc: 4.17 % worst at the default seed
and 3.42 % at seed 2 (runs/cp.md section 8.3).

4.21 Pump lag set by the up mirror
----------------------------------

The pdlag bench (runs/pdgain.md section 7.2) steps the data phase of one of two
identical detector and pump chains on pdgain's lock-like pattern and fits a
delay and one pole to the difference of their net currents. On the former cut
the lag was 1.70, 2.46, 1.68 and 1.20 ns at tt, ss_hot, ss_cold and ff_cold.
A step of phase moves only the Error pulses, because the Reference pulses run
from clock edge to clock edge, so the lag is that of the up path. The down
path's two mirrors set the Reference pulse's 5.6 ns half time of 4.18, which is
not the loop's lag.

The first cut with one down mirror kept the up mirror at 1:1 with twice the
area (90/1.4) and gave 4.34 ns at ss_hot, against the plan's 2.75 ns. At a
fixed overdrive the mirror's pole is its gate capacitance over the diode's gm,
and its variance falls as the area grows, so a 1:1 mirror cannot halve its
variance at the same lag. The diode MPD is now three times MPT and carries
three times the current (a 288 uA tail and 36 uA of keep-alive), which halves
the mirror's variance at about the former capacitance per unit of diode
current. The lag is now 1.58, 2.32, 1.58 and 1.11 ns at the four corners. The
pump draws 904 uA at tt against 640 uA. The larger up tail and keep-alive add
216 uA and the followers 86 uA, and the removed PMOS mirror saves about 60 uA. A wider Error steering pair (24 um) raised the
detector gain at ff_cold to 68.7 uA/UI, against 70, so the pair stays at 16 um
(65.8 uA/UI).

4.22 Systematic offset of the new down path
-------------------------------------------

The first cut of the down path had 4.1 % of systematic mismatch at tt and 2.2 %
at ss_cold. The off device of the PMOS pair still carried 1.5 uA at tt, because
its drain sat at vss and the swing at its gate was only 0.35 V, and at 105 C the
pair's subthreshold slope let 0.5 uA through even with the dump drain raised.
MPTDC also ran at a smaller Vds than MPQC, so its threshold was higher, which
put kt 36 mV above kq and MPTD 0.6 % below MPQ at ss_cold. The pair now dumps
into a diode near the level of fg, the Reference amplifier's loads are 7.6 kohm
for a 0.6 V swing, the pair is 0.25 um long, MPTDC is 20 um wide and MNMC
16 um. The systematic figure is 0.74, 0.99, 1.19 and 1.28 % at the four corners,
against 0.54, 1.21, 1.04 and 0.10 % before. The nominal run at tt now needs true
gmin stepping for its operating point, which completes, and so do 5 of the 30
samples of the default draw and 7 of seed 2.

4.23 Last window of the phase sweep ran fast
--------------------------------------------

ngspice carries a B-source pwl on past its last point along the last segment's
slope. The data delay of the pdgain deck ended with the ramp into its last
window, so in that window the delay kept falling at 80 ps/ns and the data ran
8 % faster than the clock. The characterisation's sweep of five phases ended
with a ramp of 160 ps/ns, 16 % fast. The last point was therefore not at a fixed
phase, which explains the 20 uA change between the last window's two periods in
runs/pdgain.md section 4. It lay outside the gain fit, which takes the points
within 0.2 UI of the zero. The writer now adds a point that holds the last
delay to the end of the run.

5 VCO
=====

5.1 Triode tuning load
----------------------

A PMOS triode load in parallel with the poly load tuned 10 % at tt but only 5 %
at ff_cold, because its diode-set overdrive was close to its own Vsd. Tuning is
now by current-steered auxiliary pairs, which tune 11 to 12.5 % at every
corner at a fixed current ratio.

5.2 Control transconductor at ss_cold
-------------------------------------

With the PMOS threshold at 1.1 to 1.37 V, a long PMOS diode pulled the drain of
the vctrl device below its source. A short, wide diode fixed it.

5.3 Corner spread wider than planned
------------------------------------

The passives alone move the frequency by 0.70 at ss_hot to 1.42 at ff_cold.
Binary-weighted bands gave steps from 4 to 10 %, so the top bands could not
overlap. The bands are now 15 thermometer-coded segments sized for equal steps
of 6.5 %, and the tt span is 376 to 1036 MHz.

5.4 Enable pass device
----------------------

An nfet_01v8 W = 2 passing vbn barely conducted at ss_cold, so the tails
reached only 1.56 mA and the ring barely oscillated 40 ns after en. An lvt W = 4
pass device fixed it and also cut pushing at tt from 1.01 to 0.89 %/100 mV.

5.5 Pushing measured on an ideal bias
-------------------------------------

The first vco bench fed the ring from an ideal 50 uA on a supply of its own
and loaded it with ideal current-source pairs. The bias cell holds vref at
vdd/9, so in the lane every tail current follows the supply by 5.6 % per
100 mV, and none of that was in the figure (1.13 %/100 mV worst, ss_cold). The
bench now runs the bias cell, the ring, div2, the clock mux and a CML-to-CMOS
converter on one supply, each supply value from its own operating point. The
worst band gives 1.28 to 1.46 %/100 mV over the corners, within the
specification's 2 % but above the plan's 1 %/100 mV. The ripple jitter of the
sampling budget grows from 0.016 to about 0.023 UIpp with it.

On the extracted ring the worst band's pushing is 1.21, 1.08, 1.36 and
1.19 %/100 mV at tt, ss_hot, ss_cold and ff_cold (runs/vco.md section 8.4),
and the schematic gave up to 1.27 %/100 mV at the crossed corners
(runs/crossed.md section 3.12). The row's 2 % holds, and the plan's 1 %
stands in signoff/pending (vco_plan_targets).

5.6 Coverage on the real bias
-----------------------------

IUNIT is vref over a poly resistor, so that the CML swings hold, and it runs
from 37.7 uA at ss_hot to 65.0 uA at ff_cold. At the same swing the ring runs
faster with more tail current. On the real bias the bottom of band 0 at
ff_cold rose from 544.4 to 564.8 MHz, over the 560 MHz limit, and the top of
band 15 at ss_hot fell from 733.2 to 713.7 MHz. Making every band segment 4 %
larger (switches scaled at 0.06 um per fF) gave 550.7 and 711.0 MHz, met with
less than 2 % of margin at both ends, which the capacitance of an extracted
layout could take at ss_hot.
The segments are now 7.7 % larger than the first cut and the fixed node
capacitors 3.2 % smaller, which gives 542.7 MHz at ff_cold and 723.4 MHz at
ss_hot, about 3 % inside both limits. The bands step by about 7 % instead of 6.5 %,
so the smallest ratio of a band's tuning span to its step is 1.12 at ss_cold,
against the plan's 1.3. The bands still overlap at every corner.

5.7 Slow settling after vctrl falls
-----------------------------------

In the first version of the new bench vctrl fell from 1.1 to 0.6 V at every
band change, and the period was still creeping by 0.1 % after 20 ns at 0.6 V,
because the aux bias diode carries little current there. The sweep now raises
vctrl only, once per pass of all 16 bands.

5.8 Band-step residue read as pushing
-------------------------------------

A serpentine sweep (bands up at 0.6 V, down at 0.85 V) measured the corner
supply's plateaus after a falling band step and the other supply's after a
rising one. The residue of each step, about 0.1 % of frequency, read as
pushing that jumped from band to band and was up to 0.6 %/100 mV low at
ss_hot. Every run now steps the bands upwards, with a 25 ns lead on band 0.

5.9 Bench run time
------------------

The first rebuilt bench cost 522 CPU s at tt with plateaus of 8 periods. A
100 ps step limit moved the frequencies by 1.3 % and saved only a fifth of
the time, and KLU saved nothing. Plateaus of 2.5 periods of 1.45 ns, timed
from frequencies of zero crossings in both directions, bring a corner to 90
to 190 CPU s, and to 270 CPU s when the machine is loaded.

5.10 Control pair balanced off centre
-------------------------------------

The first control stage compared vctrl with vbn on a degenerated lvt pair with
a tail unit under each side. At vctrl 0.6 V the source of the vctrl side sat
at 0.14 V at tt and 0.09 V at ss_cold, so its tail left saturation, and the
two drains saw a PMOS diode on one side and vdd on the other. In a DC sweep of
the stage on the bias cell the control current at tt was 3.7, 38 and 78 uA at
0.6, 0.85 and 1.1 V, and 0.4, 25 and 61 uA at ss_cold. The stage is now a
single lvt device with an 8.1 kohm generic poly resistor to ground and no
tail. Its current, (vctrl - Vgs)/R, is mirrored at 7/4 into each aux tail,
and the ring's frequency follows the aux current in a straight line, so the
Kvco ratio over the window is 1.12 to 1.21 at the four corners.

5.11 Standard device in the control stage
-----------------------------------------

A standard nfet_01v8 of the same size in place of the lvt device conducts
1.7 uA at vctrl 0.6 V at ss_cold against 6.6 uA, and the slope of its current
over the four segments of the window varies by 1.63 at ss_cold and 1.50 at
ff_cold (DC sweep of the stage, 8.3 kohm). The lvt device is kept for that
headroom.

5.12 Ring loads without their heads
-----------------------------------

The ring's poly loads carried no contact heads, so they simulated at 446 ohm
at tt, and would have been 504 ohm as drawn with five licons a head, not the
470 ohm of their comment. The loads are now 4 um wide with two heads of ten
licons in the netlist and sized for 446 ohm at tt. The heads spread far more
than the body over the passive corners (sw_rcp1 runs from 61 to 229 ohm), so
the wider loads keep them to 6.5 % of the resistance instead of 13 %. The
loads still move from 354 ohm at ff_cold to 570 ohm at ss_hot, against 364
and 560 ohm before, which widens the ring's corner spread by about 5 %.

5.13 Band steps over 7 % at the slow corners
--------------------------------------------

With the new control stage and the old band segments (run a1) the steps
reached 7.41 % at ss_cold between bands 14 and 15 and 7.08 % at ss_hot, and
band 15 at ss_cold reached only 0.91 step below its park point, while ff_cold
stepped 6.24 % at the top. The kit adds a fixed edge (0.15 um, 0.245 um at the
high corner) to every side of a MIM capacitor, so the small top segments grow
most against the fixed capacitor at the slow corners. The segments are now
sized from the steps measured at ss_cold for 6.8 % there, which gives largest
steps of 6.59 to 6.83 % at the four corners.

5.14 Coverage after the smaller steps
-------------------------------------

The smaller steps shortened the span by about 6 %, and cover_low at ff_cold
rose to 559.1 MHz (run a2), inside its limit by 0.2 %. Every MIM capacitor
was then enlarged so that every band fell by about 3 %, which gave 542.8 MHz
at ff_cold and 715.5 MHz at ss_hot (run a3). The control resistor was last
lengthened by 2.6 %, which moved Kvco at lock from 180 to 190 MHz/V down to
177 to 187 MHz/V, and the capacitors were trimmed back by 0.8 %. The committed cell
covers 547.8 MHz at ff_cold and 718.8 MHz at ss_hot, 2.2 and 2.7 % inside
the limits.

5.15 Bench time with five levels and the latches
------------------------------------------------

Five vctrl levels and the four detector latches on the clock mux took the
bench from 67 CPU s at tt to 137 CPU s, and to 215 CPU s at ff_cold on a
loaded machine (runs a1 to a3). The latches alone cost about 36 % of a pass.
Slots of two periods failed at ss_hot, where band 2 at 0.6 V left only two
zero crossings after the settling time. The bench now measures the period of
band 0 at 0.6 V on a probe run of one lead and sizes every slot for 2.5
periods of its band, so the fast corners no longer run the schedule of the
slowest one. A corner costs 77 to 137 CPU s in the runs with the probe,
ff_cold the most.

5.16 Start-up read at its first crossing of 90 %
------------------------------------------------

The first start-up figure was the time from en to the first half period at
90 % of the steady amplitude, 15 ns at ff_cold. The swing overshoots, then
falls to 84 % as the bias cell recovers from the charge that the tail gates
draw when en connects vbt to vbn, and holds 90 % only 63 ns after en. The
figure is now the time after which every half-period peak holds 90 %. It is
slowest at ss_hot (142 ns), which the plan did not name, so the row vco_start
holds at all four corners. The simulated ring starts from the numerical
imbalance of its loads, far below thermal noise, and grows by e in about
0.5 ns, so a real ring starts a few ns earlier.

5.17 CPU figure lost in the ring bench's shell line
---------------------------------------------------

The first ring bench printed its CPU figure with sed after the CPU script on
one shell line. ngspice passed the && to sh as a stray character, so the line
failed, and it also joins the words of a shell line with single spaces and
drops backslashes, so a sed pattern could not print "cpu_seconds = ". The
CPU script now runs on a line of its own, and a Python one-liner prints the
figure, with no space inside its quoted text.

5.18 Control-stage pole
-----------------------

The control path from vctrl to the aux tail gates lagged by 20.5 degrees at
12 MHz at ss_cold and vctrl 0.6 V, the lag of a single pole at
32 MHz (bench vco_pole on the extraction). At the bottom of the window the
control current is only 6.6 uA at ss_cold, and two nodes carry it. vba held
XCvba (0.4 pF) and the gates of 36 tail and diode units on the diode's 1/gm,
and pma held the gates of a PMOS mirror 120 um wide and the drain of XMvi.
Removing XCvba alone reached only 50 MHz, because pma's pole stayed near
100 MHz. XCvba is now gone, the mirror is 10 and 40 um wide at 0.2 um, and
XMda has 16 units at four times the control current, so each tail still
carries 7/4 of it. The tails' kickback needs no cap, because the four stages
sit 45 degrees apart and their ripple on vba at two and four times the ring
frequency cancels (0.22 mV peak to peak at tt, against 0.14 mV with the cap).
Every band moves by less than 0.4 %, and every vco row holds with about its
old margin.

The least pole over the window is 130, 111, 81 and 151 MHz at tt, ss_hot,
ss_cold and ff_cold, always at 0.6 V, and above 150 MHz from 0.725 V up at
every corner. A mirror at 0.15 um reached 98 MHz at ss_cold, but its
drain-induced barrier lowering raised the ring's pushing to 2.13 %/100 mV. A
standing current large enough for 150 MHz at ss_cold would lift every band's
low end by a large part of its span, and source-follower helpers on pma and
vba reached 190 MHz only with up to 14 dB of peaking near 1 GHz. The row
vco_control_pole therefore stands in signoff/pending, and runs/vco_pole.md
holds the attempts.

5.19 Span re-centred on the corrected extraction
-----------------------------------------------

With Magic's MIM plate term taken out of the extraction, the ring ran 2.4 to
3.6 % faster, most in the low bands, and band 0 at vctrl 0.6 V reached
565.5 MHz at ff_cold against the 543 MHz that leaves 3 % to the 560 MHz
limit. Moving every band down by the same 4 % would have left band 15 at
1.1 V at ss_hot near 712 MHz, under the 721 MHz that leaves 3 % to 700 MHz,
so the span had to widen by about 1.3 %. The band tables showed the steps at
ss_cold already even at 6.78 to 6.88 %, so a fitted model of the band
capacitances was used to size every segment for an even 6.94 % at ss_cold.
XRvi was shortened from 156 to 148 um, which raises Kvco by about 3 %, and
the fixed caps were then set to balance the two cover margins.

The first cut (12.595 um fixed caps) gave 539.0 MHz at ff_cold and
717.7 MHz at ss_hot, so the span was wide enough but sat 0.5 % low. Every
segment was then made 0.2 % smaller and the fixed caps 0.5 % smaller
(12.53 um). runs/vco.md section 9 has both attempts. The steps now stand
within about 0.05 % of the 7 % limit at ss_cold, so any later change to the
ring's wiring needs a new check of vco_step there.

6 Clocking and demultiplexers
=============================

6.1 div2 never divided
----------------------

A perfectly symmetric latch pair stayed at its balanced point in transient,
and W = 2 pairs had too little regeneration. One master load is now 2 % long,
with a comment saying why, and the pairs are W = 6.

6.2 Clock mux lost current in its tail switch
---------------------------------------------

A tail switch in the source path dropped 27 mV and degenerated the mirror. The
tail gate is now switched through a pass gate with a pull-down.

6.3 AC-coupled inverter as a CML-to-CMOS converter
--------------------------------------------------

A self-biased inverter forced its output's average to its threshold, which set
the duty cycle to 37 to 46 %, and gave 600 to 840 ps of delay at ss_cold. It
also needed 30 ns to settle after the operating point. It was replaced by a
DC-coupled preamplifier, followers and a pulse set-reset latch.

6.4 Converter dead at ss_cold
-----------------------------

The follower output sat at 0.63 V against a 0.79 V first-inverter threshold. An
lvt device in the first inverter and wider followers fixed it.

6.5 Load strobe stuck low
-------------------------

A NOR's internal node in wdiv had the same name as a buffer node. It was
renamed.

6.6 Demultiplexer delay line too long
-------------------------------------

A 650 ps delay on d put the even data 50 ps before the capture edge. About
370 ps centres both streams.

6.7 Detector latches transparent in both phases
-----------------------------------------------

In the first tt lane run both demultiplexers carried the same bits, the data
delayed by about 0.45 ns. Every detector latch followed its input in both clock
phases. The clock mux gave only about 380 mVppd, close to a sine, into the four
latch clocks, and after the latch's capacitive level shift the clock pairs saw
too little to steer the tail fully, so the tracking pair kept enough current to
override the hold pair. The mux now carries 1 mA into 400 ohm loads with wider
lvt pairs and gives about 620 mVppd at tt, and the second latches hold. Their
hold is still shallow (the held level dips from 230 to about 90 mV when the
input changes during hold), so the latch's hold gain is the next thing to
raise.

6.8 Converter duty cycle over its limit at ss_hot
-------------------------------------------------

The pulse set-reset latch of the converter set its output through one gate and
reset it through two, so its duty cycle sat 3 to 6 % high: 53.9 % at tt and
55.7 % at ss_hot in the clocking bench, over the 55 % limit. Two inverter chains
whose full-swing outputs are tied by weak cross-coupled inverters now switch
together near the differential crossing. They give 45.9 to 51.5 % in the
clocking bench (45.9 % at ss_cold, 0.9 % inside the limit) with 32 devices
instead of 56. Coupling the first-stage outputs instead gave
about 1 % better duty cycle but doubled the converter's Newton iterations at
ff_cold, since those nodes sit in the inverters' high-gain region.

6.9 div2 stuck at its balanced point at ss_hot
----------------------------------------------

At ss_hot the divider's outputs stayed within 10 mV of balance and the clock
mux passed 625 MHz in half-speed mode (clocking bench, div2_ok = 0, before and
after the changes above). The 2 kohm loads left the latches too little loop gain
at 105 C. 3 kohm loads (300 mV at 100 uA) divide at all four corners, with no
extra current.

6.10 Converter state before the first edge
------------------------------------------

After the first change to the converter, the demux bench's first word in three
of the four divider states had one wrong bit. The even stream opens with seven
ones, and its converter held the 0 that the operating point had chosen until
the stream's first rising edge at 17 ns, because the set-reset latch changed
only on edges. Each bench stream now sits at the other level before its first
bit. The cross-coupled converter follows its input level, so the case is gone,
and the bench keeps the edge.

6.11 Demux bench run time
-------------------------

The demux bench cost 14 CPU minutes at tt: 510 s of transient on the default
sparse solver, and about 330 s in the word check, whose script looked each
vector up by name among 11,900 saved vectors. It now uses KLU, saves only the
checked nodes, and feeds all four copies from one pair of data converters (four
demultiplexer inputs stay within the 40 fF their output stage is sized for).
Each copy keeps its own clock converters, loaded as in the lane. A 1 Tohm node
shunt spares its operating point the true gmin stepping it needed at ff_cold.
It costs 2.5 to 3.3 CPU minutes a corner, the most at ff_cold, whose CMOS edges
take about 20 % more Newton iterations than at tt.

6.12 Odd stream errors at ss_hot
--------------------------------

After the converter change the lane made 16 errors in 128 bits at ss_hot, all
in the odd stream (rdata0, 2, 4 and 6). Both demultiplexers were clocked on the
rising crossing, which sampled the odd stream 1.45 to 1.5 ns after the rising
crossing that launched it. At ss_hot the odd retiming latch lets the next bit
through during its hold phase, 1.19 to 1.53 ns after that crossing (see 6.7),
and the late samples caught it. The pulse converter had hidden this, because
its delay on the latches' small, slow edges was about 250 ps longer than on the
clock, which sampled near 1.2 ns. A longer delay line could not serve both the
lane and the demux bench, whose even stream changes exactly 60 ps after the
falling crossing: the window common to both was about 330 ps at ss_hot.

The odd demultiplexer is now clocked on the falling crossing by a fifth
converter with its inputs swapped, so each stream is captured on the edge
opposite the one that launched it. By the delays measured before the change,
both sampling points now sit about 0.5 ns into their bits at ss_hot, with about
0.5 ns to spare before the leaking latch's early bits. These delays and the
lane runs that led to the change were made on the 48 um hold pair. With the
96 um pair (3.6) the latch's clock-to-output at ss_hot rises from 82 to 116 ps,
which moves each sampling point about 34 ps earlier in its bit, and the lane
on the final cells makes no error at any corner (runs/ci_run_2.md).

6.13 Converter outputs without wire loads
-----------------------------------------

The five converters in the lane top drove their next stages with no wire
between them, although the two clock converters set the instants at which the
demultiplexers capture. In the floorplan the converters stand in a column on
the detector's output side, the demultiplexers and wdiv in a row 60 to 100 um
beyond them at the logic's edge, and fbdiv at the end of that row, 200 um from
the VCO's converter beside the ring. Routes are met2 at 0.1 fF/um. The table
below gives the loads, which the lane top, the clocking and demux benches and
the lane's capture sweep carry alike.

=========  ==========================================  =====
Net        Route                                       Load
=========  ==========================================  =====
even       60 um to the even demultiplexer             6 fF
odd        60 um to the odd demultiplexer              6 fF
ckcmos     150 um, branching to the even demux, wdiv   15 fF
ckcmosn    100 um to the odd demultiplexer             10 fF
vcocmos    200 um to fbdiv                             20 fF
=========  ==========================================  =====

6.14 Clock mux loaded by a stand-in in the clocking bench
---------------------------------------------------------

The clocking bench loaded each clock mux with four lvt W=4 pairs on ideal
0.8 mA tails and called them the detector latches' clock pairs. The latch
takes its clock through an 18 kohm and 390 fF level shift onto nfet_01v8 W=48
pairs whose tail comes from vbn. Each mux in the bench now drives the detector
itself, biased from the bias cell, and both clock converters with their wire
loads. The detector clock's duty cycle fell to 46.2 % at ss_hot and 46.4 % at
ss_cold, still inside 45 to 55 % (Clocking bench records, section 4).

6.15 Setup and hold of the capture flop
---------------------------------------

The first flop of each demultiplexer closes its master as ckb falls, one
inverter before ckd rises, so it samples 90 ps ahead of the ckd crossing at tt
and about 140 ps ahead at ss_hot. The lane bench measures the flop's setup and
hold at its corner on a copy of the demultiplexer fed through two converters
with the lane's wire loads. The data edge steps by 20 ps a clock period from
900 ps before to 100 ps after the clock at the sources, and back again. The
edge at which the capture changes sides leaves the output unchanged and shows
no delay, so each side is read on the pass that approaches it. Setup and hold
are taken where the clock-to-output delay has grown by 10 %, and the rising
and falling outputs are judged apart because their delays differ (84 and 51 ps
at tt).

The falling output's delay creeps by 2 to 5 ps as the data comes within 250 ps
of the edge, so the 10 % point lies well ahead of the sampling point. The
table below gives the figures of the capture sweep at each corner.

=========  ======  ======  ==================
Corner     Setup   Hold    Run
=========  ======  ======  ==================
tt         217 ps  -14 ps  lane bench at tt
ss_hot     294 ps  7 ps    lane bench at ss_hot
ss_cold    271 ps  12 ps   capture deck alone
ff_cold    158 ps  -12 ps  capture deck alone
=========  ======  ======  ==================

6.16 Capture slack at the eye floor
-----------------------------------

With 60 mVppd at the latch input, the specification's eye floor, the capture
bench found -102 ps of setup slack at ss_hot, where the lane at 447 mVppd has
77 ps. The retiming latches regenerate more slowly from a small sample, so
each bit leaves them about 100 ps later, and its slower edge costs the
converter up to 80 ps more. The data then reached the first flop only 192 ps
before its clock, against a setup of 294 ps, while more than 1.1 ns of hold
slack was left.

A plain buffer in place of the demultiplexer's delay line would centre the
capture in the bit (380 ps of setup slack at ss_hot and 805 ps of hold slack at
the floor), but the lane's capture sweep, which ends 100 ps after the clock at
the sources, then no longer reaches past the flop's sampling point. At ff_cold
the sweep left only about 20 ps for the data to move earlier. The delay was
therefore kept, and most of the gain came from the flop's setup instead. The
second long-channel inverter of the delay line drove dd with a slow edge. When
the data changed within 300 ps of the clock, dd was still some 70 mV from the
rail as the master closed, and the clock-to-output crept past its 10 % limit
about 100 ps ahead of the sampling point. The delay line is now two
long-channel inverters at l = 0.52 um, with pfets three times the nfets so both
edges match, followed by two short-channel inverters. The flop's setup at
ss_hot fell from 294 to 186 ps, and the slack at the floor is 249, 33, 221 and
364 ps at tt, ss_hot, ss_cold and ff_cold. The lane's sweep still measures the
flop at ff_cold, with three settled points on the hold side, which is the least
it accepts (Capture bench records, section 4).

6.17 div2 did not divide the running ring
-----------------------------------------

The half-speed bench (benches/half_clock.sp) runs div2 on the drawn ring's
extraction. At tt, 105 C, 1.71 V div2 settled at its balanced point (3.7 mVppd
at the detector clock, period ratio 1.000) after dividing for the first 60 ns,
while the ring's swing fell from its start-up peak. The ring then gives 0.28 to
0.30 Vppd near a sine, each side between 1.48 and 1.62 V. The followers passed
0.12 V a side to the w=4 lvt clock pairs, whose tails sat at 0.21 to 0.23 V and
carried only 70 to 80 uA of their 100 uA. The clock pairs never steered fully,
so both latches tracked and held at once, and the loop kept its balanced point
(or free-ran at ff, 105 C, 1.89 V). The ideal 400 mVppd square of the clocking
bench had hidden this.

The followers are unchanged, because they load the ring. They feed an lvt
limiter (W = 32 um, 200 uA, 3 kohm loads under a shared 1.75 kohm resistor) that
squares the clock to 0.6 V a side, with its high level 0.35 V below vdd. That
level puts the latch tails at 0.44 to 0.52 V on the running ring at tt, 105 C,
1.71 V. The clock pairs are W = 6 um and the latch tails 150 uA into 3 kohm. The
bias diode is two units, so every tail unit carries 25 uA, and the followers run
on one unit each to lift the limiter's input. At ss_cold the limiter's tail
still keeps only 0.11 V at the operating point, and div2 gives 751 mVppd there.
In the clocking bench div2 draws 419 to 773 uA (ss_hot to ff_cold), against 213
to 422 uA before, and with en low it leaks as before (164 nA at ff, 105 C, 1.89
V). In a scratch copy of the half-speed deck driven by an ideal sine, div2
divides down to 0.12 Vppd at the four locked corners and at eleven crossed ones,
while the old cell failed at 0.15 Vppd at every 105 C corner tried.

The half-speed figures with the new cell are given in the table below, from the
extracted ring with every other block as its schematic (Half-speed clock
records, section 2). The rows ask for a ratio of 1.99 to 2.01 and at least 400
mVppd of clock.

==============  ======  ============  ============
Corner          Ratio   Clock, mVppd  div2, mVppd
==============  ======  ============  ============
tt              2.0000  759           875
ss_hot          none    none          none
ss_cold         2.0000  387           751
ff_cold         2.0000  841           962
tt_hot_lowv     2.0000  706           761
tt_hot          2.0000  779           865
tt_hot_highv    2.0000  850           959
tt_cold_lowv    2.0000  653           772
tt_cold         2.0000  741           857
tt_cold_highv   2.0000  815           942
ff_hot_lowv     2.0000  719           779
ff_hot_highv    1.9999  872           956
ff_hot_rchigh   2.0000  771           793
ff_cold_rchigh  2.0000  889           1003
ss_hot_rclow    1.9999  638           724
ss_cold_rclow   2.0000  315           721
ss_cold_highv   2.0000  787           920
==============  ======  ============  ============

The detector clock misses 400 mVppd at ss_cold and ss_cold_rclow, where div2
gives more than 720 mVppd and the clock mux steers fully. The mux's b tail gate
charges through its pass gate, which is nearly off at ss, -40 C, and in a
scratch copy it rises from 0.77 V at 40 ns to 0.83 V at 360 ns against 0.848 V
on the mux's own diode. The clock swing rises with it through the bench's window
(391 to 479 mVppd at ss_cold). With the tail gate tied to the diode the same
copy gives 640 mVppd. The old div2 gave 284 mVppd at ss_cold and 48 mVppd at
ss_cold_rclow. The fix belongs to the clock mux, whose a tail is built the same
way.

At ss_hot the bench stops before the divider runs, because its probe finds the
ring at 617 MHz on band 13 at both 0.85 and 0.95 V, with the old cell as well. A
scratch copy of the deck on band 13 at 0.85 V (ring at 598 MHz) gives a period
ratio of 2.0001 and 686 mVppd there, but the bench has no figure.

7 Lane bench
============

7.1 Band search direction
-------------------------

The first lane bench assumed that frequency falls with the band code, and the
VCO's rises. The bench now compares bands 7 and 8 first and searches in
whichever direction the bands step.

7.2 Data offset from the coupling capacitors
--------------------------------------------

The driver held the first bit's level before the start, so the operating point
charged the board's AC-coupling capacitors to it. The data at the receiver then
sat offset by most of a swing, decaying over microseconds, and the words matched
no alignment. The driver now idles at mid-level before the first bit.

7.3 Run time
------------

A lane run first cost about 10 CPU seconds a bit against the plan's one. The
operating point alone takes about 75 s (gmin stepping through about 1,400
devices with the ring held at its snapshot), KLU halves the transient, and a
noise source with a breakpoint every 25 ps doubled it again. The noise is now
sampled every 100 ps, which keeps its power flat well past the CTLE's band, and
the transient step is capped at 10 ps. A tt run costs about 4.9 CPU seconds a
bit and 18 CPU minutes in all.

7.4 Run time over the budget
----------------------------

The lane still cost 4.5 CPU s a simulated bit and 17 CPU minutes a corner at
tt, against 1.5 s and 7 minutes in the budget. ngspice's resource report of
that run shows where the time went. The table below gives it beside the same
figures after the fixes, both at tt.

=============================== ===================== =====================
Item                            Before                After
=============================== ===================== =====================
Band and vctrl search           about 135 s, 10 runs  76 s, 3 runs
Lane operating point            70 s, 193 .ic nodes   16 s, 16 .ic nodes
Lane time points                20,667                7,527
Newton iterations               75,236                33,282
Circuit equations               7,980                 7,156
MOSFETs in the lane             1,203                 1,051
=============================== ===================== =====================

Each .ic makes ngspice scan every circuit node in each operating-point
iteration, so 193 of them cost 98 ms an iteration. Only the ring nodes that
swing by 20 mV or more, above 0.1 V, now get one. The nodes behind open band
switches ride on their own charge and the rest are static. A shunt of 1 Tohm
from every node gives the floating nodes a DC path, which halved the operating
point at ff_cold (1 pA/V moves no node measurably in 150 ns).

The noise PWL put a breakpoint every 100 ps and the data and aggressor PWLs one
at each edge corner, about 1,900 in all, and ngspice restarts with a tenth of
the step after each. The same waveforms now come from pwl() expressions in
behavioural sources, which set no breakpoints. The noise is still seeded and
sized from the CTLE's .noise.

With breakpoints gone, the 10 ps step cap bound every step. At 20 ps the ring
at band 7 and 0.85 V runs 0.04 % slower than at 5 ps (611.05 against 611.37
MHz), and the characterisation uses the same cap, so the preload keeps its
0.05 %. The same tt deck at 10 and 20 ps gave the same 128 error-free bits,
590 and 595 mVppd, 0.828 and 0.830 UI, and 0.075 and 0.066 UI of start phase
error. A 25 ps cap took more iterations at ff_cold than it saved.

Probes of 40 ns with blocks removed put 48 % of the transient in the
demultiplexers and dividers and 23 % in the four converters, because their
CMOS edges need more Newton iterations as well as more devices. The flip-flop
masters lost their keepers, the converter was redrawn on 32 devices (6.8), and
the lane deck keeps only the vectors it writes. The fifth converter of 6.12
adds 32 devices back.

A run now costs 1.53 CPU s a simulated bit and 6.2 CPU minutes in all at tt,
and 1.72 to 1.77 s and 6.6 to 7.6 minutes at the other three corners, measured
while other simulations kept the machine's load near 4.5. The 1.5 s of the
budget is not yet met under that load. Runs of like size took 5.6 to 7.4 ms of device
evaluation per Newton iteration as that load changed, so the iteration count is
the steadier measure of what changed.

The band search steps one ring start through all sixteen bands for 3 ns each,
then takes secant steps on vctrl from the nearer band's park frequency. It
usually needs two runs of 12 ns.

7.5 Capture slack
-----------------

The lane compared bits at the demultiplexers' outputs but printed no timing
margin at their capture flops, so a shrinking margin showed only once bits
were wrong. The bench now writes the data at each capture flop's D (dd) and
its local clock (ckd). Each rising ckd edge is tied to the bit it captures by
matching the captured levels with the sent pattern. For the edges that capture
a compared bit, setup slack is the time from the last change of dd to the edge
less the flop's setup, and hold slack the time from the edge to the next change
less its hold, both from the same corner's sweep (6.15). The least of the two
over both demultiplexers is lane.capture_slack_ps.

Its row, review_capture_slack, asks for at least 25 ps at every corner. A
transient run carries no random jitter, and 25 ps is the random-jitter share of
the plan's sampling budget (0.03 UI).

8 Crossed corners
=================

The corners of corners/crossed.toml cross process, passives, supply and
temperature in the ways the four locked corners leave out. The notes below
come from the first sweep (make crossed, runs/crossed.md), on the schematic
with the 48 um hold pair, the old clock converter and the earlier gain bench.
Each ends with what the second sweep, on the repaired design, shows.

8.1 Retiming latches follow their input at 105 C
------------------------------------------------

pdgain gave pd_zero_phase of -0.12 to -0.37 UI at every crossed corner at
105 C (tt at all three supplies, ff with either set of passives, ss with low
passives), while the detector bench alone stayed within 0.04 UI there. Copies
of the pdgain deck with the bias replaced by an ideal 50 uA fixture, first for
the detector and then for the pump, left the zero at -0.26 and -0.29 UI, and
the pump's single Error and Reference pulses (cp_pulse) agreed within 2 %. The
Reference output was high for only 11 % of the time at tt, 1.71 V, 105 C
(4 % at ff, 105 C) against 50 % at -40 C. The retiming latch L2 followed the
new bit of L1 during its own hold phase, because L1 changes at the edge where
L2 starts holding. Reference pulses were then shortened, and the net Error
charge left a positive current at the nominal lock phase.

In the latch bench the clock pair still passed 8 % of the tail to the
tracking pair during hold at tt and 10 to 12 % at 105 C, since the
level-shifted clock gives the clock pair only about 170 mV of differential.
At ff, 1.71 V, 105 C with low passives the held level fell to 180 mV and the
latch lost its state (hold_mv -35), and the detector bench there read
Reference pulses of 134 ps and 20 bit errors. A copy of the pdgain deck with
the clock raised from 400 to 600 mVppd restored 50 % Reference duty.

The hold pair is now 96 um (3.6) and the gain bench takes its clock from the
real clock mux (3.7). In the second sweep the latch holds at every corner
(84 mV held at ff, 1.71 V, 105 C, the lowest), the detector bench makes no
error anywhere, and the zero lies within -0.020 to +0.017 UI at all sixteen
corners. The point at ff, 105 C, 1.71 V with low passives is kept as the rows
pd_gain_ff_hot_lowv and pd_zero_phase_ff_hot_lowv.

8.2 CTLE gain and peaking low when hot with low passives
--------------------------------------------------------

At ff, 1.71 V, 105 C with low passives (ff_hot_lowv) the CTLE gives -0.39 dB
at DC and 4.66 dB of peaking, and with slow transistors at the same point
(ss_hot_rclow) 0.07 dB and 4.72 dB, against the plan's 0 to 2 dB and 5 to 7 dB
(runs/crossed.md section 3.2). Both follow gm of the
input pair, which falls at 105 C, while the low-passive load and degeneration
are not made up by the bias current. The cell was not changed. The lane at
ff, 105 C, 1.71 V carries 128 bits with no error, but with a 221 mVppd eye,
the smallest recorded. The miss is listed in signoff/pending.

8.3 FLL up leg low with slow transistors and low passives
---------------------------------------------------------

The FLL up leg gave 11.3 uA at ss, 1.71 V, -40 C with low passives against
16 uA. Its source device ran in triode under a fixed cascode whose gate vcu
hung from the reference resistor. With low passives vcu rose by about 70 mV,
and the source kept only 70 mV of Vds. The cascode is gone and the source
drives vctrl through its switch (4.16), so the up leg gives 15.0 to 16.5 uA
at all sixteen corners of the second sweep.

8.4 div2 does not divide at 1.71 V when hot or with low passives
----------------------------------------------------------------

The clocking bench showed div2 stuck near balance (53 to 70 mVppd, no
division) at tt, ff and ss at 1.71 V and 105 C, and at ss, 1.71 V, -40 C with
low passives, and at the locked ss_hot too, which no row covers. Its tails
carried 54 to 85 uA against 100 uA, so the latch swing was only 110 to
170 mV. With the 3 kohm loads of 6.9 it divides at all sixteen corners of the
second sweep, with 284 to 598 mVppd.

8.5 pdgain figure depends on the order of its phase points
----------------------------------------------------------

At tt the nine-point pdgain session gave pd_zero_phase of +0.039 UI, while
each point run in its own session gave -0.156 UI, steady over 42 ns and
within 0.4 uA from a 10 ps to a 0.5 ps step. The other locked corners agreed
within 0.02 UI. The earlier points left the marginal retiming latch of 8.1 in
a state that hid the offset. The bench now runs one transient with the data
phase stepped by breakpoint-free sources (3.7), and on the repaired latch its
figures agree with points run alone within 0.4 uA.

8.6 Converters start in the wrong state when hot or with low passives
---------------------------------------------------------------------

The demux bench failed demux_order at tt, 1.71 V, 105 C, at ff, 1.71 V, 105 C
and at ss, 1.71 V, -40 C with low passives. The first word of three divider
states read all zeros and the later words were right. The old converter's
pulse set-reset latch took its state from the operating point, which at these
corners was low, and waited for the first input edge. The rebuilt converter
(6.8, 6.10) follows its input level, and the demux bench gives every word in
order at all three corners. The tt point is kept as the row
demux_order_tt_hot_lowv.

8.7 Latch swing with low passives
---------------------------------

The latch swings 374 to 384 mVppd at the four corners with low passives
(ff_cold, ff_hot_lowv, ss_cold_rclow and ss_hot_rclow) against the plan's
400 mVppd (runs/crossed.md section 3.3). Its 0.8 mA tail is fixed while the
poly loads fall with the passives. The latch holds its state at every corner,
and the miss stands in signoff/pending (crossed_latch_swing).

8.8 VCO on the linear control stage
-----------------------------------

The VCO with its linear control stage holds every locked row at the twelve
crossed corners (runs/crossed.md section 3.12). vco_step misses at
ff_cold_rchigh by 0.018 % (7.018 % between bands 13 and 14), where the band
segments are largest against the fast transistors' small fixed capacitance.
Kvco on the band that holds 625 MHz reaches 211 MHz/V at ff_hot_rchigh and
225 MHz/V at ff_hot_lowv, above the 150 to 200 MHz/V for which the filter was
sized (13.2), and the jitter transfer was not run at the crossed corners.
These runs were made on the schematic before the VCO was drawn and were not
repeated on the extraction. Both misses stand in signoff/pending
(crossed_vco).

9 Window monitor
================

9.1 Comparator output stuck half-way
------------------------------------

With vctrl creeping at a few mV/us, the comparator output crossed the next
gate's threshold so slowly that the gate sat half on and left the hysteresis
switches half open. The reference input then floated and followed vctrl, so
the output never settled. A Schmitt trigger now follows each comparator.

9.2 False vhigh at wake
-----------------------

The threshold reference starts from 0 V when en rises, so vhigh read high for
about 0.5 us. An RC delay (400 kohm, 2.25 pF) into a Schmitt trigger holds
both outputs low until the reference has settled, 0.8 to 1.4 us after en.
Wake raises lock 1.6 us after en, so the logic reads a settled window there.

9.3 Slow, ringing reference
---------------------------

After the reference mirror was enlarged for matching, the reference took up to
1.55 us to settle with 100 mV of overshoot. A 7/1 string driver, a 2 uA tail
and a 0.4 pF Miller capacitor with a 60 kohm zero settle it in 0.46 to 0.98 us
with no overshoot on a small step, and the hold of 9.2 still ends at least
0.23 us later.

9.4 Comparator delay
--------------------

A 2 um by 2 um gain-stage PMOS gave 0.75 us of delay at 2 mV/us of vctrl,
which the bench read as a threshold error. A 1/1 device brings the error
under 0.5 mV an edge.

9.5 Bench read kickback as a change of direction
------------------------------------------------

At an output edge the kickback reversed vctrl's local slope, and the bench,
which took the sweep direction from vctrl, read the crossing backwards. The
bench now takes the direction from its drive source and leaves out the first
microsecond of each slow span, where the RC lag behind the fast ramps had
read as 0.4 mV of kickback.

9.6 One mismatch draw for a multiplied device
---------------------------------------------

ngspice's m= on a kit device draws one mismatch value for all its units with
the sigma of one unit, 3.1 % of current against 1.4 % for the same area
drawn as one device. The cell's matched devices are single wide devices with
nf. The other cells still use m= in places, so their mismatch runs overstate
the spread there.

9.7 lvt devices kept only for headroom
--------------------------------------

The vbn pass gate, the reference pair and the n halves of the vhigh threshold
switches were lvt for headroom alone. They are now standard devices. The vbn
pass gate carries no DC current, so vbn passes below threshold, and the
reference tail keeps 278 to 377 mV of Vds. Every threshold moved up by about
0.6 %, because a standard pair sets fb a little higher above vbn, and every
vwin row still holds at the four locked corners. A standard low comparator
pair also passed the rows, but at vctrl = 0.6 V and ss_cold its tail kept
14.5 mV of Vds and 91 nA of its 1 uA, so that pair stays lvt (65 mV and
361 nA).

9.8 Thresholds where the passives oppose the transistors
--------------------------------------------------------

Every threshold is a resistor ratio of vbn, and vbn follows the passives
against the transistors. vhigh asserts at 1.155, 1.157, 1.054 and 1.064 V at
ss_cold_rclow, ss_hot_rclow, ff_hot_rchigh and ff_cold_rchigh, outside the
row's 1.075 to 1.125 V (runs/vwin.md section 7). The VCO's tuning no longer
takes vbn as its reference (5.10), so the window does not move with the
tuning range there. The miss stands in signoff/pending (crossed_vwin).

10 Training logic
=================

10.1 Zero-delay loop in Icarus
------------------------------

The FLL and the sequencer each set an output to a default and then overrode
it inside always_comb, and at the FLL time-out the two blocks woke each other
forever. Their outputs are now continuous assignments from registers and
inputs only.

10.2 Slow-corner timing of the first cut
----------------------------------------

The first cut had a 20.6 ns ref_clk path at ss_100C_1v60: the meter's
subtraction, then the magnitude, then the FLL's and sequencer's decisions,
besides a 33-bit PRBS error sum and a popcount into an adder on rclk. The
meter's count, error and magnitude are registered, the FLL's count change has
its own cycle and its multiplication is shift-and-add over 7 cycles, and the
PRBS sum takes two cycles. A scratch synthesis to sky130hd then gave positive
setup slack in every domain with ideal clocks (not a flow run).

10.3 Stale count after idle entry
---------------------------------

A lock window still running at idle entry finished on a stopped fbclk and
posted -1423 counts as the frequency error. The meter now stops when no step
uses it, and a start or stop drops any result still in its pipeline.

10.4 FLL gain carried to a new band
-----------------------------------

On a pinned band the secant gain doubled to 8 pulses a count and made an
81-pulse overshoot on the next band. The gain returns to its nominal value at
every band search.

10.5 Icarus 13 differences
--------------------------

Icarus 13 returned 11 from $countones of a one-bit difference, so the meter
testbench counts bits itself. It also needs if and else in place of a
ternary on an enumerated type, and part-selects outside always_comb.

10.6 Targets at the bottom of a band's window
---------------------------------------------

The model showed that the VCO's curve is nearly flat below 0.7 V, where the
control transconductor turns on (28 MHz/V from 0.5 to 0.7 V against 90 to
136 MHz/V above). At ss_cold the train bench's targets at 0.6 V of band 11 and
midway to band 10 never locked: the band search kept band 11, the FLL drove
vctrl to the window's bottom and timed out, and the second search agreed,
while band 10 reaches those targets near 1.0 V. The sequencer now steps to
the neighbouring band and restarts the FLL when vlow (or vhigh) has been held
for 64 cycles and the next count still asks for a lower (higher) frequency or
already reads within 0.2 %. Steps after a search go one way only, and codes 0
and 15 never step, so the no-band rule is unchanged.

10.7 FLL creeping near the knee
-------------------------------

At ff_cold the target sits at 0.707 V on band 2, and the FLL timed out with
vctrl at 0.700 V, 0.11 % low, because its gain could rise only after a burst
sized for 8 counts or more. Below the knee, bursts sized for 4 counts moved
the count by about one. A burst that removes less than half of its error with
the sign unchanged now doubles the gain. Lock from reset at ff_cold went from
69 us to 40.6 us on the model.

10.8 False band steps from the burst kick
-----------------------------------------

During a burst the FLL leg's current through R lifts vctrl by up to 64 mV,
which tripped vwin and made the first neighbour step fire on a band that was
right. The held-cycle count now restarts on every pulse, and a step needs a
count taken after the burst.

10.9 Half-searched band after a wake
------------------------------------

An idle entered during the band search, and then woken, resumed the FLL on a
half-searched band, took 59.8 us and set the sticky time-out bit with no real
fault. A wake before calibration is done now restarts the band search. The
FLL that follows on band 8 at tt can still overshoot below the knee and time
out once (68.2 us, signoff/pending, wake_in_search).

10.10 Reach of the end bands
----------------------------

Inside vwin's window band 15 reaches only 0.70 of a step above its park point
and band 0 only 0.50 below it, against the 0.85 to 0.96 step that the plan
counted over 0.5 to 1.2 V. The logic bench's targets 0.6 and 0.8 step beyond
an end band therefore cannot lock, and the logic correctly gives no lock and
no false no-band there. More reach needs the VCO's end bands widened.

10.11 Lock raised by the wake of an unlocked lane
-------------------------------------------------

Idle was allowed in the handover and the lock check, and a wake skipped
training whenever the FLL had finished. A lane idled in its first lock check
with the data 1500 ppm off raised lock and rx_valid 1.7 us after a wake, and
its refresh at 0.5 ms ran too. A flag is now set on entering the locked
state, kept through idle and its wake, and cleared by every other state.
Only a lane with the flag set is refreshed or may skip the search and FLL
at its wake. The case idle_in_lock_check wakes such a lane at 20 us and at
505 us of idle, and lock stays low in both.

10.12 Loop on a gap between two interior bands
----------------------------------------------

With bands 0 to 7 scaled by 0.9 and 8 to 15 by 1.1 the search kept band 7,
the FLL stepped up to band 8, band 8 timed out, and the retry search kept
band 7 again, forever and with the pump on. The sequencer now records each
band whose FLL fails (a time-out, a third failed lock check, or a neighbour
step away from it) with the side where vctrl was held, judged through the
64-cycle counts. A search that returns a failed band runs the FLL on its
neighbour on that side. A failure there, or a third failure since reset,
lost lock or a passed lock check, parks vctrl, turns the pump off and sets
the sticky cal_fail bit. The no-band rule is the same test at code 0 or 15,
where that neighbour does not exist. The gap case stops 61.2 us after reset,
and the weak-FLL case stops after its third time-out.

10.13 Stopped reference
-----------------------

The sequencer, the lock monitor and the window synchronisers all run on
ref_clk, so a stopped reference froze lock and rx_valid high. A toggle at a
quarter of ref_clk is synchronised into rclk, and 32 rclk cycles without a
change clear rx_valid and hold it low until lock has fallen. Because rclk
reaches 365 MHz in the band search, the count leaves 3.4 toggle periods of
margin there. Each stop flips an event toggle, which ref_clk sees once it runs
again. The logic then sets ref_lost and checks lock again from the handover,
restarts training from power-up, or ends a refresh with the lane marked
unlocked. rx_valid falls within 40 rclk cycles of the reference's last edge
(33 in the model, 37 in the Icarus case). lock_o is a ref_clk register and
keeps its value while ref_clk is stopped.

10.14 One window sample ending a lock
-------------------------------------

The lock check passed only if vwin's output was inside at the last cycle of
its count, so pattern ripple across a threshold ended a lock on one sample.
The pass now uses only the 64-cycle excursion count. With 40 and 60 mVpp at
9.84 MHz about the middle of either hysteresis band, vwin changes about 790
times in 40 us and lock holds.

10.15 Reset count that could not fail
-------------------------------------

The reset testbench printed 64 checked bits whatever it sampled. It now
counts its samples and, for each output bit, the samples at 0 or 1. A bit is
checked when every sample saw it known. With lock forced unknown the test
gives 3 unknown bits (lock, rx_valid and STATUS bit 0) and 61 checked, and
with no sample it fails.

10.16 Refresh that could not see its drift
------------------------------------------

The refresh corrected vctrl from a 256-cycle count (0.2 % a count), coarser
than the 5 mV it corrects. It now counts 1024 cycles (0.05 %) and sizes its
burst for counts half as large. The refresh lasts 13.5 us, and the model holds
the frequency within 0.083 % over idles up to 10 ms (ss_hot, where one burst
is up to 3 pulses).

10.17 FLL after a wake from the search
--------------------------------------

A wake from an idle in the search retrains, and at tt the FLL on band 8
overshoots below the knee at 0.70 V, its doubled gain overshoots back, and
it times out (lock 68.2 us after the wake, against 50). From reset the same
FLL reads one count less after its first burst and finishes. Three logic
changes were tried. A first burst sized at 3/4 locked the wake in 34.8 us
but left the ss_hot targets at 1.1 V and midway above and below at 68 to
150 us, because the curve flattens there. Letting a running count finish
before the time-out changed no figure. Both together locked the wake in
34.8 us and the ss_hot targets in 70 to 77 us. None was kept, and the case
stays a listed miss until the VCO's knee is removed.

10.18 Status bits
-----------------

The STATUS register (address 0x04) holds the bits in the table below. The
sticky bits are cleared by writing 1 to them, and a new event wins over a
clear in the same cycle.

===  ===========  ======  ================================================
Bit  Name         Sticky  Set by
===  ===========  ======  ================================================
0    lock         no      a passed lock check, or a locked lane's wake
1    cal_done     no      an FLL that finished, cleared by a new search
2    no_band      yes     a failed end band returned again by the search
3    fll_timeout  yes     an FLL time-out or a third failed lock check
4    lost_lock    yes     a lock check failing while locked
5    prbs_sync    no      the selected PRBS checker in sync
6    cal_fail     yes     training stopped after repeated FLL failures
7    ref_lost     yes     ref_clk stopped for 32 rclk cycles
===  ===========  ======  ================================================

10.19 FLL time-out on a target inside the window
------------------------------------------------

At ss_cold the train bench's target at 1.1 V of band 11 (655.25 MHz) locked
61.49 us after reset, against 50 us. Band 12 reaches that frequency at
0.868 V, well inside vwin's window, and the band search kept band 12 at once.
vwin never asserted during the run, so neither the window nor its filtered
count had a part in the delay. The FLL on band 12 timed out although it had
reached the target.

Its first 256-cycle count read 2 low (0.39 %). A burst of 12 pulses moved
vctrl from 0.850 to 0.860 V, and the next count again read 2 low, which lies
within the one count that each reading can be off. The gain rule of note 10.7 took
this for a burst that had done less than half of its work and doubled the
gain, so the 24 pulses that followed overshot to 3 counts high on a 512-cycle
count. A third burst brought the next reading within one count, but the
time-out fell 1.1 us before the end of the 512-cycle count that would have
ended the FLL. The band was marked failed with no side held, so the retry search
returned band 12 again, and the second FLL, the handover and the lock check
ended at 61.49 us. Other targets inside the bands met the same sequence, and
two at ss_cold repeated it three times and stopped training with cal_fail.

Two changes were made in the FLL. A short step no longer doubles the gain.
Two 256-cycle readings can each be a count off, so their difference is known
only to within 4 counts of a 512-cycle window (0.39 %), and a burst sized for
fewer than 8 such counts cannot show a short step. A burst sized for 8 or more that moves the
count by less than 4 still doubles the gain, and the knee that the rule was
written for has gone with the linear control stage. The time-out also waits
for a 512-cycle count whose first half read within one count, so the FLL can
end up to one 256-cycle window (3.3 us) after its 20 us. The worst lock from
reset with an FLL that ends at its time-out becomes 47.6 us (1 us of power-up,
9.2 us of search, 23.3 us of FLL, 1 us of handover and 13.1 us of lock check).

The target now locks in 36.81 us on band 12 (model). Every other train figure
at the four recorded corners and every check of the logic bench are
unchanged. The FLL testbench checks both changes on set counts. When a third
burst is needed the lock still ends close to 50 us, and the worst target of
a sweep through the bands at ss_cold locked in 50.03 us (model, 587.80 MHz on
band 10, with the reference at an eighth of it). The runs are recorded in the
logic bench records, section 12.

10.20 End-band cases on the extracted ring
------------------------------------------

On the characterisations of the extracted VCO the logic bench fails 6 of its
246 checks in 26 cases, all in the listed misses end_top_1p1 (5) and
end_bottom_1p1 (1) (runs/logic.md section 13). At tt band 15 reaches
626.2 MHz and band 0 623.9 MHz inside vwin's window, so the premise of the
1.1-step cases fails, and at the top band the logic locks on the reachable
target. Targets 0.3 step beyond the window's ends raise no-band. The cases
stand in signoff/pending (logic_failures).

10.21 Drift case ending unlocked
--------------------------------

On the characterisations of the repaired circuits (the bandgap vpark, the
single-mirror pump, the re-centred ring) the case drift_hot_to_cold fails 2 of
its 9 checks (runs/ci_run_11.md). The lane follows the drift from band 14 to
band 11 with three lock falls, but the third comes after the 1000 us ramp has
ended, and the case stops 80 us after the ramp, before the lane has locked
again and held lock for 30 us. On a copy of the case with 400 us after the
ramp the lane locks again 1103.9 us into the drift, and no relock takes more
than 38.0 us. Why lock falls once the supply and the ring have stopped moving
is not yet found; the lock check's narrow window of 2 counts of 2048 (design
review N6) is the first suspect.
On the characterisation re-recorded for the limiter div2 (commit fc5aeea) the
case passes all 9 checks (runs/ci_run_15.md). The cause of the third lock fall
was not found, so nothing here shows that it cannot return.

11 Characterisation for the model
=================================

11.1 Time step too small at PWL plateaus
----------------------------------------

PWL sources stepping every few nanoseconds stopped runs at 72 and 130 ns,
with a time point 2.5e-23 s short of a breakpoint. The band and vctrl
plateaus now come from B-source staircases, which set no breakpoints.

11.2 Slow vctrl settling below 0.8 V
------------------------------------

Below about 0.8 V the VCO's control transconductor settles slowly. After a
step of vctrl from 0.5 to 0.65 V the ring was still 0.6 % slow at 10 ns and
0.06 % slow at 20 ns. Each run now starts from its operating point at its
lowest vctrl and only steps upwards, and the 0.5 V points come from the band
sweep's own operating point.

11.3 Band-step transients
-------------------------

The first period after a band step up ran up to 0.3 % fast at ss_hot, and a
step down about 0.1 % fast for two periods. Bands now rise within each vctrl
level, with 1.8 ns of wait after each step.

11.4 Charge left on the band-segment nodes
------------------------------------------

The nodes behind open band switches keep the charge of the ring's start, so
band 13 at 0.95 V (ss_hot) measured 620.5 MHz after a gentle kick from the
operating point, 621.7 MHz after the lane search's harder kick and 622.5 MHz
when started from a snapshot. Every characterisation run now starts from the
probe's steady ring, carrying only the eight stage outputs, because carrying
the mirror nodes from 0.85 V into a 0.5 V run left it 0.4 % fast. A weak
leaker on those nodes would remove the start dependence; it is not fitted.

11.5 Maximum time step
----------------------

A 40 ps maximum step ran the ring 0.18 % slower than 20 ps, so the lane's
20 ps is kept.

11.6 Interpolation across the transconductor's turn-on
------------------------------------------------------

Linear interpolation across the turn-on between 0.65 and 0.75 V put 625 MHz
15 mV low at ff_cold. The curve levels are now 0.7, 0.75, 0.95 and 1.2 V, with
0.5 and 0.85 V from the sweep.

11.7 Single-bit response runs
-----------------------------

With a toggling bench clock the detector latches sat metastable on the zero
input and kicked about 0.5 mV onto the latch input once a clock period, so
the clock is held in these runs. A lone bit at 0.1 of the swing came out
about 1 % compressed, so the linear response is taken at 0.05 of the swing.

11.8 A VCO with a gap stopped the characterisation
--------------------------------------------------

With the planted band-capacitor slip, bands 0 to 8 ran about 30 % slower than
equal steps from the probe band predict. The characterisation first stopped
because the bands near 625 MHz lay outside the probe's prediction, then
because such a band outran its sweep window, and then because no band's curve
passed through 625 MHz. A parameter file is the model's input even for a bad
VCO, so the characterisation now sweeps again with windows twice as wide when
a band outruns its window, measures missing low points in a run of their own,
and takes the curve end nearest 625 MHz where no band reaches it. The model
then shows the lane failing to train.

11.9 Steady-ring reference slowed by its kick
---------------------------------------------

The characterised points read 0.1 to 0.4 % fast against a steady ring at the
same band and vctrl (tt band 8 at 0.75 V: 627.64 against 626.77 MHz). The
steady ring was the one at fault. Its kick set the stage outputs about 70 mV
above the running ring's common mode, and as the common mode settled the
nodes behind open band switches followed it down through their capacitors to
about -0.12 V. With no DC path they stay there for microseconds, and the ring
ran 0.15 % slow for the whole of a 40 ns run. The lane starts its ring with
those nodes at their operating point, and a ring restarted that way from the
kicked snapshot ran at 627.70 MHz for 160 ns. The kick now sets only each
stage pair's difference, about the pair's own operating point, in every deck
that starts the ring (the lane's snapshot run included), and a ring started
this way ran at 627.75 MHz.

11.10 Band steps in one ring start
----------------------------------

A band step up opens a segment switch, whose channel charge leaves the
segment node about 90 mV low, and each segment opened in a run slowed the
ring by about 55 ppm: a sweep rising through all sixteen bands read band 8
430 ppm and band 15 980 ppm slow at 0.85 V at tt. A step down leaves no such
charge but needs three periods to settle. The ring settled in 1.5 ns after a
step up at tt but in 4.5 ns at ss_hot, where the minimum-size band decoder
switches the segment gates slowly, so the first sweep read band 13 at ss_hot
0.15 % fast. The sweep therefore keeps short waits and is good to about
0.2 %, and the band nearest 625 MHz is measured again at every level from
its own operating point, which its lead of 4.5 periods settles to 0.01 %.

11.11 vctrl steps inside one run
--------------------------------

After a step of vctrl from 0.7 to 0.75 V the ring needed 8 ns to settle to
0.01 %, and the plateau measured 3.5 ns after the step read band 7 940 ppm
slow. Every vctrl level, and the raised supply for the pushing, is now a
transient of its own from its own operating point, run in one ngspice
session with alterparam and reset.

11.12 Every band at three levels
--------------------------------

The model now takes every band's curve from its own points at 0.6, 0.85 and
1.1 V and its own pushing, where it used to scale the nearest of three
measured bands. The finer levels of the holding band sit 50 mV either side of
its 625 MHz point on its swept curve. A fixed set (0.7, 0.75 and 0.95 V) left
the ss_hot lock point (0.976 V) on a 150 mV chord, and the curve bends away
from such a chord by up to 860 ppm (tt band 8 from 0.85 to 1.1 V).

11.13 Relock at the fast process and 105 C
------------------------------------------

With fast transistors and low passives at 105 C and 1.71 V the characterisation
measures 89.4 mV/ms of droop on vctrl in idle, against the plan's 10 mV/ms.
Between two refreshes 0.5 ms apart the ring slows about 0.98 %, so a wake at
the edge of its 1 % count reruns the FLL, and the model relocks in up to
29.6 us against the 2 us of relock_time_ff_hot_lowv. The leakage belongs to the
park path of the loop filter, and no change of the refresh's count mends it.
With the standard-threshold park path of 13.1 the droop there is 0.36 mV/ms
and the model relocks in 1.70 us (Clean-clone CI run 4).

11.14 CPU time with every band and the extraction
-------------------------------------------------

The characterisation measures every band at three levels and the band that
holds 625 MHz at every level from its own operating point, and every bench
that holds the VCO simulates its extraction (2059 capacitors). In the
clean-clone CI of commit 67bf524 a corner of the train bench took 326 to
471 CPU s against the plan's 180, the lane 505 to 635 s against 420 and the
vco bench 198 to 227 s against 180. The whole CI took 112 CPU minutes and
1336 s on 8 cores (runs/ci_run_6.md section 3). The CPU of a bench also
varies by up to a factor of two between runs on this machine
(runs/ci_run_3.md). The budget stands open in signoff/pending (cpu_budget).

11.15 The train and lane benches out of time on the repaired circuits
------------------------------------------------------------------------

In the clean-clone CI of commit 34a8415 the train bench at tt ran past its
15 minutes and the lane at tt past its 30 (runs/ci_run_10.md). Both
characterised the blocks afresh before their own work, and a characterisation
at tt had grown from 561 to 890 CPU s between the commit of run 9 and 34a8415,
measured side by side on the same idle machine with one thread each. Most of
the growth is in operating points: with the bandgap park reference in the bias
cell, ngspice's dynamic gmin stepping fails on every deck that holds the whole
bias cell and falls back to true gmin stepping, about 5 CPU s more for each of
the 33 operating points of a characterisation. On the bias cell alone (with
the first Newton pass skipped) it fails too, and passes with the start-up's
kick device taken out, so the start-up comparator's switch is one cause, and
the park follower's loop another. Nodesets on the reference, finer gmin steps
and gmin stepping of the older kind did not help, or ended in a failed source
stepping; the operating point itself is the same to 1 uV either way. The
machine also ran slower than in run 9: the vco bench at tt on the commit of
run 9 took 367 CPU s against 199.

Fix: make characterised runs the characterise bench under signoff at every
corner of the train and lane benches once a build, before signoff run, all at
once with one thread each. Each parameter file names the digest of its inputs
(the netlists and models that signoff handed the bench, without comments, the
characterisation's code and ngspice's version); the train and lane benches
read the file whose digest is their own and characterise afresh where none
is. The planted band-capacitor slip makes its own file at tt in its build.
The block simulations stay those of the same build at the same corner, and a
build characterises each corner once instead of twice. The operating point's
convergence on the bias cell is not mended; cpu_budget stays in
signoff/pending.

11.16 The lane's operating point at ff_cold
-------------------------------------------

In the clean-clone CI of commit 0278051 the lane at ff_cold ran past its 30
minutes (runs/ci_run_11.md). On the whole lane at ff_cold ngspice's dynamic and
true gmin stepping and its source stepping all fail, and the transient
operating point that follows ran for more than half an hour without ending.
Copies of that deck were solved for their operating point alone (without
the ring's initial conditions) and then as the transient solves it. Alone,
the lane solves in 15 s by dynamic gmin stepping with the bias cell of the
first lane, with vbg from an ideal source in place of the bandgap, with vbg
forced and the pnps taken out, or with pgr, the bandgap's mirror gate,
forced. It fails as before with vbg alone forced, without the start-up
comparator or its kick device, without the park follower's input device or
the pull-down, with 1 or 10 Mohm from pgr to ground, with 100 Mohm from out3
to ground or between the taps, with nodesets on every bias net, with gmin at
1e-11, with 100 gmin steps, with 1000 first Newton iterations, with a 10 Gohm
shunt or without KLU. As the transient solves it, with the ring's initial
conditions, the lane fails as in CI, and solves in about 50 s with pgr or
all 16 nets of the bandgap held by initial conditions. With nodesets on the
same 16 nets dynamic gmin stepping still fails; that run was stopped in true
gmin stepping. The bias cell alone solves at ff_cold by true gmin
stepping.

Fix: the lane bench solves the bias cell alone at the corner first (0.6 s) and
holds pgr at that value by an initial condition while the lane's operating
point is solved; the hold is released at the first time point. The lane at
ff_cold then solves by dynamic gmin stepping in about 50 s. The bandgap's
output only feeds the park buffer, which is off while the lane runs, and pgr
is the circuit's own solution at the corner, so the run is that of the
circuit. The cell itself is unchanged.

12 Lane on the model's codes
============================

12.1 Standing phase at the end of the run
-----------------------------------------

Started 0.2 UI from the detector's zero, the transistor lane pulls in to
about 0.06 to 0.08 UI and stays there, while the model settles near zero. At
the model's band and vctrl the transistor ring runs 0.16 to 0.30 % below
625 MHz, and the loop's integral path (R C1 = 400 ns, about 500 bits) is far
slower than the 190-bit run, so the proportional path carries the frequency
difference as a standing phase. A steady ring at fixed codes reads 1200 to
3900 ppm below the characterised points (tt band 8 at 0.65 and 0.75 V, ss_hot
band 13 at 0.95 V), and the model's straight-line interpolation of the convex
curve adds about 530 ppm at tt. At ss_cold, where the preload error is only
84 ppm, the lane ends at 0.015 UI. The cure is in the characterisation
(settle each curve plateau from a steady ring) and is listed in
signoff/pending (model_vco_points).

12.2 Front end on the clock mux
-------------------------------

The characterisation clocked the detector that loads the CTLE from ideal
sources with 200 mV of swing per side, while the mux gives about 330 mV per
side into the latches at a lower common mode. The detector is now clocked
through the lane's clock mux from a source with 60 ps edges behind 500 ohm,
with div2 and both clock converters on it as in the lane.

With the clock running, the latch inputs carry a kick at every clock edge. A
second run with no data was taken off the response, but the aggressor's
single-bit response still ended at 0.95 mV against a peak of 23 mV and failed
its decay check. Once a bit has passed, each latch kicks its input by about
1 mV with the sign of its last decision, while with no data the latches sit
undecided, so the difference keeps a decision-dependent part that no linear
response can carry. A lone victim bit at a twentieth of the swing would scale
it twentyfold. The single-bit runs therefore hold the source, and the mux
holds its real output levels. The data-delay run keeps the running clock.

Both versions of the front end were run alone at tt. The pulse peak moved from
466.3 to 472.9 mV, the limit from 403.3 to 389.8 mV and the data delay from
599.9 to 598.9 ps, while the crosstalk peak stayed at 23.1 mV.

12.3 Standing phase with the ring's points mended
-------------------------------------------------

With the characterised VCO points mended (11.9), the lane's ring starts within
16 ppm of the model's point at ss_hot (it started 2607 ppm slow before), but
the lane still ends 0.073 UI from the detector's zero while the model ends at
0.010 UI (Lane bench record, section 9). The frequency error was therefore not
the cause of the standing phase. The remaining candidates are a difference
between the detector's zero in the pdgain bench and in the lane (clock edges
from the ring rather than from the bench's source, the data through the
channel rather than from a 50 ohm source), and the pump's delay at ss_hot
(review_pump_delay), which the model's static charge curve leaves out.

With the extracted VCO the lane's ring starts within 76 ppm of the model's
point (0.9 ppm at ss_hot). The transistor lane ends 0.039 to 0.070 UI from the
detector's zero over the four corners, where the model ends at -0.010 to
0.016 UI, and at ss_hot the two are 0.070 and 0.015 UI (runs/ci_run_6.md
section 4). The row lane_phase_end (within 0.1 UI) holds. The cause is not
found, and the difference stays open in signoff/pending (lane_standing_phase).

13 Loop filter and idle
=======================

13.1 lvt park switch drained vctrl in idle
------------------------------------------

The park switch was one nfet_01v8_lvt of 40 um in 5 um fingers at L = 0.15 um.
With the bias off, park low and vctrl held at 0.85 V it leaked 8.5 nA at ff,
105 C and 1.71 V, and the bench droop read 89 mV/ms on the 90 pF of that
corner (27 mV/ms at tt and 105 C, 7.8 mV/ms at ss_hot). The same device drawn
as one 40 um finger leaks 32 nA, because the kit's models are binned by finger
width. Both park switches are now standard-threshold devices in 10 um fingers,
which leak 5 pA/um at ff and 105 C. Fingers under 7 um leak about ten times as
much per micron in the kit's models, so the finger width is part of the design.

13.2 Filter for Kvco of 150 to 200 MHz/V
----------------------------------------

R is 2.4 kohm of res_high_po, C1 166 pF (105 units of 28 um by 28 um) and C2
3.3 pF of cap_mim_m3_1. The values at each corner are fitted to the filter's
admittance by the droop bench, and the jitter transfer is computed from them
with L(s) = 2 Kpd Kvco Z(s)/s and Kpd = 50 uA/UI. The results are listed in the
table below, at 150 MHz/V (first three figures) and 200 MHz/V (last three), from
the schematic values and the linear loop, not from the model.

=================  ======  ======  =====  ======  ======  ======  ======  ======  ======
Corner             R,      C1,     C2,    BW,     Peak,   PM,     BW,     Peak,   PM,
                   kohm    pF      pF     MHz     dB      deg     MHz     dB      deg
=================  ======  ======  =====  ======  ======  ======  ======  ======  ======
tt                 2.399   166.4   3.37   7.81    0.51    70.7    10.72   0.41    67.4
ss_hot             2.823   186.8   3.78   9.53    0.37    65.3    12.57   0.39    60.6
ss_cold            2.637   186.8   3.77   8.85    0.41    67.2    11.86   0.34    62.9
ff_cold            2.012   147.1   2.99   6.24    0.73    73.6    8.54    0.59    72.2
ff, 105 C, 1.71 V  2.154   147.1   2.99   6.75    0.66    73.1    9.29    0.53    71.1
=================  ======  ======  =====  ======  ======  ======  ======  ======  ======

Over the four locked corners the bandwidth spans 6.24 to 12.57 MHz, the
peaking is at most 0.73 dB and the phase margin is 60.6 to 73.6 degrees.
These figures leave out the pump's delay, and the rows jtf_bandwidth and
jtf_peaking are judged on the model.

13.3 Park switch on C1 let the park buffer ring
-----------------------------------------------

With one 80 um standard switch from C1 to vpark, C1 charged through about
160 ohm, and the bias cell's park buffer, which then drove 166 pF almost
directly, rang for 1.1 to 1.9 us before vctrl stayed within 2 mV. With the
same switch on vctrl, C1 charged through R and took 0.7 to 1.8 us. The filter
now has a switch on each node. XMPK1 holds vctrl and XMPK2 (1.4 kohm at
ss_cold) charges C1 beside R, and vctrl settles within 2 mV in 0.55 us at
ss_cold from an empty filter.

13.4 Standard switch weak above vpark
-------------------------------------

With vctrl above vpark the source of the switch is vpark, so a standard
device keeps only about 0.86 V of Vgs at ss_cold and carries 2.5 to 5 uA/um. A
20 um XMPK1 with an ideal vpark took 2.7 us to bring vctrl from 1.3 V to
within 10 mV at ss_cold. XMPK1 is now 80 um (0.17 kohm at ss_cold, 0.4 nA off
at ff and 105 C), which takes 1.1 us there. An lvt switch at L = 0.25 um leaks
a thirteenth of one at L = 0.15 um in 10 um fingers, but was no faster with the
real bias (13.5).

13.5 Park from above vpark limited by the park buffer
-----------------------------------------------------

The park buffer in the bias cell sources current through its PMOS output but
sinks only its unit current. From vctrl and C1 at 1.2 V the filter holds vpark
near 0.87 V for the first 0.4 us at ss_cold, and vctrl comes within 2 mV of the
final vpark after 1.65 us (the previous filter, 100 pF behind 4 kohm, took
0.62 us). The old lvt switch on the new filter takes 1.25 us there, so the
limit is the filter's 75 pC against the buffer's sink, not the switch.

Over the four corners and at ff, 105 C, 1.71 V, vctrl parked from 1.2 V takes
1.03 to 2.10 us to come within 2 mV of vpark, and at ss_hot it is still 35 mV
high 1.2 us after en. From 0 V it takes 0.55 to 0.96 us (runs/idle.md
section 5). A stronger sink in the park buffer is needed for a park from the
top of the range within the 1 us of power-up, and this stands open in
signoff/pending (park_from_above).

13.6 Pump leakage is now the largest idle current
-------------------------------------------------

At ff, 105 C and 1.71 V the disabled pump pushes 0.40 nA into vctrl and the
two park switches take 0.45 nA out, so the bench reads -0.05 nA (0.36 mV/ms).
The switches alone would give 3.0 mV/ms and the pump alone 2.6 mV/ms, both
inside the 10 mV/ms budget.

13.7 Park sink
--------------

The park buffer of 13.5 sank only its unit current. The new follower (2.5)
has a pull-down that stays off in regulation. A quarter of XM22's current is
copied against an eighth of a unit, and once XM22 carries less than half of its
standing current the difference drives XM54, which XM55 copies 80 times onto
vpark (up to about 0.5 mA at tt). In regulation pdg sits below 0.12 V and XM55
passes under 5 nA. vctrl parked from 1.2 V now comes within 2 mV of vpark in
0.14 to 0.62 us over the four corners and at ff, 105 C, 1.71 V, and from 0 V in
0.22 to 0.83 us (runs/idle.md section 9). Without the pull-down the same cell took
1.81 us at ss_cold and 1.82 us at ss_hot. Idle droop is unchanged (0.36 mV/ms
at ff, 105 C, 1.71 V), because vpark is held at 0 V with en low as before.
park_from_above has left signoff/pending.

Note that the switches, not the buffer, now limit a park from above. With an
ideal 0.85 V in place of vpark, vctrl from 1.2 V took 1.49 us at ss_cold,
because XMPK1 and XMPK2 keep only 0.86 V of Vgs there. The park meets 1 us only
because vpark starts from 0 V at en and follows the reference as it starts, so
the pull-down first drains the filter to 0.43 to 0.51 V and the park ends from
below. A reference that started faster would lose this. A four times wider
XMPK2 (40 um in 10 um fingers) brought the ideal case to 0.86 us at ss_cold, at
about 0.15 nA more leakage at ff and 105 C, and is the remedy if the reference
changes.

14 VCO layout
=============

14.1 Floorplan and sign-off figures
-----------------------------------

layout/vco.py draws cells/vco.spice with gdstk and writes build/gds/vco.gds
(make gds). One stage cell is placed four times, stacked at a 21.5 um pitch,
and eight met4 ring tracks run the height of the stack in a band at its centre.
Every stage has its 21 tail units in one interdigitated row under that band (13
main, 1 keep-alive and 7 aux units of W 4 um and L 0.5 um), and two mirrored
halves. A half holds the input pair next to the band, the load resistor, the
fixed cap over the load, and the 15 band segments, each MIM over its own switch.
The ring tracks are in phase order (outp, s2p, qp, s4p, outn, s2n, qn, s4n), so
neighbouring tracks are 45 degrees apart and no net runs beside its complement.
XMda is drawn under the first stage's tails in the same unit and orientation.
The control, bias and decoupling devices sit in one row below the stack, left of
the band, and the decoder sits to its right. Its outputs jog through a channel
of met2 tracks to a row of fifteen line drivers under it, and each driver's
output runs on a long met2 track that both edge columns of the stack reach. XRvi runs as one straight poly piece
under the supply rails, centred on the cell. The plot below is made by
tools/plot_layout.py from build/gds/vco.gds.

.. image:: img/vco_layout.png

The sign-off figures below come from `signoff run signoff/vco.toml --only
drc,lvs,pex` on the layout of this section's commit.

=======================  ==================================
Check                    Result
=======================  ==================================
KLayout deck DRC         no violation
Magic full DRC           no violation
LVS (Magic and netgen)   455 devices and 13 ports match
vco.area_um2             38794
vco.wiring_fF            3848.4
=======================  ==================================

The extracted wiring capacitance of each ring net is listed below in fF, from
build/extracted/vco.spice (Magic, C only). Segment nodes are the bottom plates
of the net's own band segments, and tail nodes are the t*m and t*a nets.

=====  =====  =====  ========  =========  =====  =====
Net    Total  vss    Segment   Other      Tail   Rest
                     nodes     ring nets  nodes
=====  =====  =====  ========  =========  =====  =====
outp   107.1  31.3   41.8      18.0       14.9   0.7
outn   110.0  29.5   41.8      20.8       16.4   1.0
s2p    110.0  29.3   41.8      22.7       14.5   1.2
s2n    110.0  30.0   41.8      20.8       16.1   0.8
qp     110.3  29.0   41.8      22.6       14.8   1.7
qn     109.5  30.3   41.8      20.9       15.5   0.5
s4p    110.0  29.0   41.8      21.6       16.4   0.9
s4n    107.0  32.5   41.8      17.2       14.7   0.4
=====  =====  =====  ========  =========  =====  =====

Magic adds about 0.085 fF/um2 between the plates of every MIM beside the device
itself (8.8 fF on a lone 10 um cap, and 8.3 fF with its met4 cut to a comb), so
most of the segment column is that term on the segments, and about 13 fF of the
vss column is that term on the fixed cap. The fixed caps (12.26 um) are sized
for this extraction and the band segments keep their schematic sizes, as 14.9
and 14.14 explain. runs/vco.md section 8 has the simulations of the extracted ring.
14.15 takes the plate term out of the netlist that the benches simulate.

14.2 Load resistors keep the schematic's length
-----------------------------------------------

The loads were first drawn 2.41 um longer (36.56 um) to stand for the head
term r = 0.2 sw_rcp1, about 29 ohm at tt, that Magic's C-only extraction drops.
LVS compares resistor length within 1 % and refused them. They are drawn at
34.15 um, so the extracted load is about 29 ohm (6 %) below the schematic's at
tt. XRvi loses its sw_rcp1 head term (about 145 ohm of 7.7 kohm) the same way.
make pex puts every head term back (incleva.pex_heads), so the benches see the
schematic's resistance.

14.3 Notches at vias on narrow lines
------------------------------------

A via2 pad (0.28 um) on the 0.26 um t_a line of the tails, and via1 pads
(0.32 um tall) on the 0.29 um met1 of a tap, left steps that met2.2 and met1.2
flagged against the neighbouring pads and source strips. The tail's t_m and t_a
lines are 0.3 um wide and cover the whole row, via1 on a tap uses the tap's own
met1 with no pad of its own, and source strips end inside the tap's met1.

14.4 Implants between minimum devices
-------------------------------------

The decoder's minimum devices at a 1 um pitch left 0.02 um between their nsdm
and psdm boxes (nsdm.1 and psdm.1). One implant box now covers each decoder row.

14.5 Latch-up reach of the 20 um pfets
--------------------------------------

XMpa and XMpb have 20 um fingers, and with one ntap row the far end of their
diffusion lay more than 15 um from a tap (LU.3 in Magic's full rules). Every
pfet of the control row now has a contacted ntap beside it.

14.6 Resistor segments shorted at a shared column
-------------------------------------------------

With XRvi in four segments the link from the last segment's end ran up through
the column of the joined heads and shorted xe to the middle joint. The link now
steps 1 um right of the heads before it rises.

14.7 Switch drain against its gate head
---------------------------------------

With the segment caps moved over their switches, the drain via under each cap's
tab came 0.06 um from the switch's gate head on met1. The caps sit 0.2 um higher,
which leaves 0.26 um.

14.8 Control resistor drawn in two pieces
-----------------------------------------

XRvi was drawn as two 78 um pieces, and each drawn piece carries its own two
heads, so the drawing had twice the schematic's head resistance and make pex
stopped at an extracted resistor of l 78 with no schematic counterpart. XRvi is
now one straight 156 um piece under the supply rails, with xs and xe brought
back to the control row on met2 below it and met1 links up beside the row.

14.9 Extracted ring 9 % slow
----------------------------

With the heads restored, band 8 at vctrl 0.85 V ran 9.2 % slow at tt and 8.4 %
slow at ss_hot on the ring bench, because Magic puts about 110 fF on each ring
node that the schematic did not have. The fixed caps were cut from 13.65 to
12.38 um for the 55 fF of real wiring and their own plate-to-plate term, and the
band segments were cut to 97.94 % of their side (4 % in area) for that term.
Band 8 then came within 0.11 % of the schematic at tt, +0.98 % at ss_hot,
+1.38 % at ss_cold and -1.03 % at ff_cold. The wiring does not follow the kit's
MIM corner, which sets that spread. Band 0 came out 1.66 % fast at tt, so the
segment cut was larger than the extraction needs.

14.10 Fixed cap left off the met4 bar
-------------------------------------

The smaller fixed cap, still placed from y = 1.5 um, ended below the met4 bar
that joins the top plates, and LVS found four ring nets without it. The fixed cap
is now placed from its top edge, 1.05 um above the bottom of the bar.

14.11 Band lines too heavy for the decoder
------------------------------------------

Every band line ran along the whole segment row of all eight halves, so each g
net carried 240 to 340 fF of extracted wiring against about 60 fF of switch
gates. The minimum-size decoder then took about 3.6 ns to pull a line to 10 %,
and the vco bench, which allows half a period after a band step, read bands 3,
5 to 7 and 9 to 13 while their segments were still switching. Each band line now
stops at its own switch, which leaves 120 to 250 fF. That is still too slow, and
the vco rows miss on the extraction. The decoder's output stage must be made
stronger (or buffered) for the extracted load, and the bench rerun.

14.12 Band line drivers
-----------------------

Every band line now has its own inverter pair (W 1.5 and 3 um, then 8 and
16 um in four fingers, L 0.15 um) in a row under the decoder. Behind the
minimum-size decoder the pair was still too slow: with all four bits stepped
at once at ss_hot on the extraction, g0 rose in 415 ps (10 to 90 %) and settled
1.12 ns after the bit edge, because its input is pulled up through four
0.84 um pfets in series, and g14 fell in 296 ps through four 0.42 um nfets.
The decoder devices are now twice the minimum width (0.84 and 1.68 um), which
gives 298 ps and 0.80 ns on g0 and 201 ps on g14. That step only occurs from
band 15 to band 0, which is followed by the longest plateau of the vco bench.
The decoder is still static and draws no DC current.

14.13 Driver input under its decoder output
-------------------------------------------

The first drawing of the driver row failed via.2 at two bands, where a
driver's input column fell 0.1 um from its own decoder output link and the two
via1 cuts on the channel track nearly touched. A column within 0.5 um of its
link is now joined to it on met1 with the decoder's via alone, and the
generator stops if an input column runs beside another band's output link.

14.14 Span re-centred with the drivers fitted
---------------------------------------------

With the bands settled, band 0 at vctrl 0.85 V ran 2.6 % fast at ss_hot and
1.5 % fast at ff_cold, while band 15 was 0.4 % fast and 2.0 % slow. The
segments had been cut for a plate-to-plate term that every band carries
anyway, so the span had become too narrow. The segments are back at their
schematic sizes and the fixed caps are cut from 12.38 to 12.26 um. Band 0 now
lies within 0.8 % of the schematic at every corner and band 15 within
-1.2 to +2.0 %, a spread set by the wiring, which does not follow the kit's
MIM corner. At ss_cold every band step is 6.88 to 6.97 %, so vco_step keeps
only 0.03 % of margin there, and a smaller fixed cap would take it over.

14.15 MIM plate term counted twice
----------------------------------

Magic's SKY130 technology puts capm on a plane of its own outside the metal
stack, so in extraction capm shields nothing, and the met4 top plate of every
MIM couples to its met3 bottom plate through the met4-over-met3 area rule
(84.03 aF/um2 in the default style). On silicon capm, on the top plate's net,
lies between the two, and the kit's cap_mim_m3_1 model already holds the
structure. The term was therefore counted twice: 49.3 fF of each ring node's
107 to 110 fF and 419.5 fF of the cell's 3848 fF. A lone 10 um MIM drawn by
``mim()`` of layout/vco.py carried 8.84 fF between its plates, 4.3 % of the
kit's 206.6 fF at tt.

make pex now runs incleva/pex_mim.py after the heads. It reads the coefficient
from Magic's technology file, sums w times l of the extracted MIMs per pair of
plate nets, and subtracts the term from the one capacitor between that pair.
It stops on an instance it cannot read, on a pair with no capacitor or two,
and on a capacitor smaller than the term. The lone MIM then keeps 0.43 fF
between its plates (tests/test_pex_mim.py). At tt the ring runs 2.4 to 3.6 %
faster on the corrected netlist than on Magic's (runs/extraction.md). The
fixed caps were cut from 13.65 to 12.26 um with the term in the load (14.9 and
14.14), so the bands must be re-centred on the corrected netlist. Magic's own
netlist stays available as build/pex_magic/vco.spice.

15 Sources
==========

15.1 Register words in the read block
-------------------------------------

When the register map moved into incleva_pkg.sv, the CTRL and STATUS read words
were first built as module-level signals in incleva_regs.sv. Yosys then mapped
4259 cells instead of 4237, and naming the old concatenation alone gave 4239.
The gates before ABC were the same, so only ABC's mapping had moved. The two
words are declared inside the read always_comb block, which gives the same
netlist as before, byte for byte.

15.2 Layout script outside the tree
-----------------------------------

layout/vco.py now reads the schematic through incleva.spice, so it imports the
package. tests/test_layout.py runs a copy of the script in a temporary tree,
which must therefore hold incleva/ beside layout/ and cells/.

15.3 Parameter errors named the file twice
-------------------------------------------

read_params wrapped its own errors a second time, so a bad line was reported
with the file's name twice. It now raises once, and tools/make_cases.py reads
through it instead of its own copy of the keys.
