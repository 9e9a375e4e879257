=====================================
Incleva receive lane: design review
=====================================

1 Findings on the plan
======================

The plan was reviewed before any design work, by reading and arithmetic
only, against the specification and the kit's model files. Each finding below
gives its failing case, its severity, the fix taken into the plan, and the
bench or run that covers it now. A row whose coverage belongs to the model or
the logic stays open until that part exists, and its key stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - FLL pulses on the shared 50 uA pump move vctrl 12 to 14 mV, twice the
       0.2 % window, so the FLL dithers to its time-out; a 256-cycle count
       cannot decide 0.1 %; each pulse kicks vctrl 250 mV through R.
     - high
     - Separate FLL legs of +-16 uA, secant burst sizing, a 512-cycle done
       count, five band-search counts, 20 us FLL time-out.
     - The pump's FLL legs exist and the cp bench prints ifll_up_ua and
       ifll_dn_ua. train.lock_us on the model: section 6.
   * - R2
     - The band search keeps the bracketing band, not the nearer one, so a
       target 25 MHz from the kept band is out of reach about a third of the
       time.
     - high
     - A fifth count of the band on the other side; the nearer band is kept;
       no-band only at code 0 or 15 with a residual over half a step.
     - Logic bench cases: section 6.
   * - R3
     - Two free-running /4 dividers power up in one of four relative phases,
       and three of them pair even and odd bits from different words.
     - high
     - One divider (wdiv), reset while en is low, drives both demultiplexers
       and rclk; half may change only while en is low.
     - demux bench from each of the four wdiv states; the lane top has one
       wdiv. The logic case that changes half while enabled: section 6.
   * - R4
     - The lowest band cannot reach 560 MHz at ff_cold once poly resistance
       and MIM fall.
     - high
     - Typical span about 400 to 960 MHz in equal-percent bands.
     - vco bench at all four corners on the schematic (vco_cover_low,
       vco_cover_high).
   * - R5
     - The stated loop bandwidth, phase margin and peaking do not follow from
       250 MHz/V.
     - medium
     - Kvco 60 to 120 MHz/V, R = 4 kohm, C1 = 100 pF, C2 = 2 pF.
     - loop_filter holds those values and the vco bench prints Kvco on the
       625 MHz band. Model jitter transfer: section 6.
   * - R6
     - A lane preloaded only with band and vctrl shows errors the design does
       not make, since 46 % of a start error remains after 32 bits.
     - medium
     - Start the ring from a snapshot of its steady oscillation and time the
       PRBS from that snapshot.
     - The lane starts the ring from a snapshot at the model's band and
       vctrl and times the PRBS from it. The second round replaced the
       plan's 0.05 UI at bits 28 to 32 by a start 0.2 UI from the detector's
       zero that must pull in (C1, section 6, row lane_phase_end).
   * - R7
     - The up source's active cascode cannot be biased at ss_cold, where
       pfet_01v8 has a threshold near 1.17 V.
     - medium
     - A second stage or an lvt cascode on the up side.
     - cp bench at every corner, printing each pump device's headroom beside
       cp.mismatch_pct.
   * - R8
     - At wake the pump conducts while the detector is unclocked; rx_valid can
       stay high on a stopped clock; a long idle forces an FLL rerun.
     - medium
     - A separate cp_en raised after a wake count; idle clears lock and
       rx_valid first; vctrl refreshed every 0.5 ms of idle.
     - The pump has its own enable. Model relock and the logic's rx_valid
       case: section 6.

2 Findings of the second reading
================================

Three more cases were found by reading the plan and the specification. Each
was worked through against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A detector or pump too slow for 400 ps Error pulses at ss_cold gives
       almost no net current at any phase. The cp rows compare only static
       currents and the model computes ideal widths, so every row passes on
       a lane that cannot follow data.
     - high
     - Measure the detector and pump together, net pump current against data
       phase at every corner, and give that gain to the model.
     - See section 3.
   * - C2
     - A lane trained at 1.71 V and then warmed and taken to 1.89 V can leave
       its band's tuning window. Only the FLL step reruns, on the same band,
       and times out although a neighbouring band reaches 625 MHz.
     - high
     - Rerun the band search after an FLL time-out; size each band's range for
       half a step plus full supply and temperature drift; test drift after
       lock.
     - Section 6.
   * - C3
     - A wake request that arrives just after an idle refresh has started
       waits for the 4 us correction to finish, so relock takes about 5.5 us
       against the 2 us limit.
     - medium
     - A wake request aborts the refresh at once and continues with the tails
       already on; the train bench requests wakes throughout a refresh and
       reports the longest relock.
     - Section 6.

3 Coverage added
================

The coverage added for the cases of the second reading is listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Case
     - Bench or row
     - State
   * - C1
     - Bench pdgain runs the real bias, detector and pump together with vctrl
       held, sweeps the data phase over +-0.4 UI and prints the net current's
       slope and zero. Rows pd_gain (35 to 70 uA/UI) and pd_zero_phase (within
       0.1 UI) hold it at every corner.
     - The case held: on the first pump the net current was flat and negative
       up to 0.17 to 0.37 UI of late clock, and never crossed zero at ss_hot,
       while the pump's static rows passed. The pump's switch drive was
       redesigned. The model takes the curve, and the lane starts 0.2 UI
       off (section 6).
   * - C2
     - Logic bench drift cases (section 6).
     - Covered.
   * - C3
     - Logic bench case wake_in_refresh and the train bench's wakes through
       a refresh (section 6).
     - Covered.

4 Review of the repairs
=======================

Since section 3 the design has taken repairs that the plan did not foresee. A
fifth CML-to-CMOS converter clocks the odd demultiplexer on the falling
crossing, the retiming latch hold pair is 96 um instead of 48 um, the pump's
fast mirrors are longer and slower, the VCO band segments are 7.7 % larger,
and the lane bench runs with shortcuts that cut its run time. They were
reviewed against the cells, the lane top and the recorded runs, together with
the CPU budget of the parts still to come. Figures quoted from the records are
from the schematic in ngspice and are marked so. Everything else in a row was
read or computed for this review, and one bench was run, in G4.

The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Capturing the two streams on two converters could move the odd capture
       edge by their duty-cycle error or their skew, or load the odd word on
       the wrong edge. Neither happens, by reading of the converter, the lane
       top and the demultiplexer. Each demultiplexer captures on its own
       converter's rising output, and both converters make that edge through
       the same chain (ap, gp, xp, yp, ob). The converter's duty error (45.9 to
       51.5 % in the Clocking bench records, section 1, schematic, up to 66 ps
       at ss_cold) therefore moves both capture edges alike. Scaled from the
       latch's measured offset (design notes 3.4, 5.2 mV sigma on 3 um2), the
       converter's 0.6 um2 input pair has about 12 mV sigma. At the slowest
       recorded clock (594 mVppd at ss_hot, 1.17 V/ns at the crossing if
       sinusoidal) that is 10 ps per converter and 14 ps sigma of skew between
       the two, against about 0.5 ns of capture margin. The odd output
       register samples ld 0.8 ns after the even edge that moves it and loads
       once a word. The pairing is unchanged, so rdata0 is still the oldest
       bit. What did change is that rdata0, 2, 4 and 6 now change 0.8 ns
       (1.6 ns at half speed) before rdata1, 3, 5 and 7, which leaves the odd
       half 4.0 ns of setup and 2.4 ns of hold at rclk instead of 3.2 ns each.
     - low
     - None needed in the circuit. The flow's input delay on rdata must cover
       both launch times. The word divider's comment that rclk rises half an
       rclk period from the word change holds for the even half only.
     - demux_order, with in_order_all = 1 from all four wdiv states at tt,
       ss_hot, ss_cold and ff_cold on real converters and wdiv (Demux bench
       records, section 1, schematic). The flow's rdata constraint is open.
   * - G2
     - The odd stream's capture margin is known at ss_hot only, and only for
       cells that are no longer on main. The lane runs at the four locked
       corners (Lane bench records, section 1) and the timing of design notes
       6.12 were made at commit b774ccd, which did not yet have the 96 um hold
       pair, the second pump attempt or the resized bands. These came in
       through other merges, and only the two typical-process points inside
       the corners have run as a lane on the merged cells (0 errors, 0.101 and
       0.106 UI of start phase error, schematic). At ss_hot the wider pair
       raises the latch's clock-to-output from 81.5 to 115.9 ps (Detector and
       latch, section 2, schematic), so each stream leaves the detector 34 ps
       later and its sampling point moves from about 0.50 to 0.47 ns into its
       1.6 ns bit, which is sound. At tt, ss_cold and ff_cold no margin is
       known. The demux bench feeds its data converters from ideal CML sources
       that change 60 ps after a crossing, not from a retiming latch with 70
       to 116 ps of clock-to-output and small, slow edges, and the lane only
       passes or fails 128 bits.
     - medium
     - Rerun and record the lane at the four locked corners on main. Have the
       lane bench print each demultiplexer's capture slack over the compared
       bits (the least time from the delayed data's last crossing at the
       first flop to its capturing edge, and from that edge to the next
       crossing), with a project row of at least 0.2 ns on both sides at every
       corner.
     - After this review the clean-clone CI of 2026-12-21 ran the lane at the
       four locked corners on the merged cells: 0 errors in 128 bits, eyes of
       0.796 to 0.865 UI (Clean-clone CI run, 2026-12-21, section 1,
       schematic). The printed capture slack and its row are open
       (signoff/pending, review_capture_slack).
   * - G3
     - The wider hold pair slows the latch (clock-to-output 62.8 to 89.7 ps at
       tt, data-to-output 42.3 to 63.3 ps, schematic). Error, the XOR of L1
       and L3, exceeds half a UI by about the difference of the two, so it
       grew from 422.1 to 431.4 ps at tt while Reference stayed at 800 ps
       (Detector and latch, section 1, schematic). The detector alone now has
       its zero at -0.039 UI at tt and -0.050 UI at ss_hot, which is the whole
       0.05 UI that the sampling budget (architecture, section 4) gives to
       offset from pulse widths. Detector and pump together stay within 0.024
       UI (Detector and pump gain, section 3, schematic) because the pump
       loses a similar part of each Error pulse. With pulses 20 ns apart an
       Error pulse delivers 34.0 fC against 400 ps x 95.58 uA = 38.2 fC at tt
       (44 ps lost) and a Reference pulse 36.4 fC against 38.0 fC (34 ps
       lost), and 46 and 18 ps are lost at ss_hot (Charge pump, sections 3 and
       4, schematic). Computed here, the two together leave 0.008 UI at tt and
       0.009 UI at ss_hot. Two unrelated delays cancel, so a change to the
       pump's switching, such as the down path of G6, can uncover up to
       0.05 UI.
     - low
     - None needed in the latch. Rerun detector and pdgain with any change to
       the pump's switches or mirrors, and judge the pair by pd_zero_phase
       only, as now.
     - pd_zero_phase and pd_zero_phase_tt_range (pdgain at the four locked
       corners and six typical-process points, schematic).
   * - G4
     - The hold pair was checked at tt over both temperature ends and every
       supply and at the locked corners, but not at the crossed 105 C corners
       where the 48 um latch failed. The crossed sweep ran before the repairs
       (Crossed corners, section 1). Run for this review: ``signoff sim
       corners/crossed.toml latch --corner ff_hot_lowv -j 1 --out
       build/review/latch_ff_hot_lowv`` (13 CPU s, schematic). The latch now
       keeps its state there (hold_mv 83.5 against -35.1 with 48 um, kept_mv
       107.5 against 44.7, setup_ps 40 against none, ckq_ps 57.0 against
       618.9). Its held level still falls to 84 mV of about 188 mV when the
       input changes during hold, half that of the weakest locked corner
       (161 mV at ff_cold), and the Reference XOR and the data converters see
       that dip. With the 48 um latch the same point gave Reference high for
       4 % of the time instead of 50 % (design notes 8.1).
     - medium
     - Rerun latch, detector and pdgain at the six 105 C crossed corners on
       main. If the Reference duty at ff_hot_lowv falls below 45 %, raise the
       clock at the latch pins toward the 600 mVppd that restored it on the
       old latch (design notes 8.1) rather than widen the hold pair again,
       which would slow the latch further.
     - The latch run above, and after this review the second crossed sweep
       (Crossed corners records, section 3): the latch holds at every corner,
       the detector makes no error, and pdgain, clocked through the real clock
       mux, gives -0.020 to +0.017 UI at all sixteen corners; its earlier
       400 mVppd clock still gave -0.165 UI at ff_hot_lowv (design notes 3.7).
       Rows pd_gain_ff_hot_lowv and pd_zero_phase_ff_hot_lowv keep that
       point in CI.
   * - G5
     - The slower mirrors keep the pump's charge but delay it. With pulses
       20 ns apart a pulse still delivers 33.7 and 36.9 fC at ss_hot, as on
       the second cut, so pd_gain (48.5 to 64.4 uA/UI) and the zero hold and
       vctrl ripple falls. But at ss_hot only 69 % of an Error pulse's charge
       and 44 % of a Reference pulse's arrive within 6 ns of its start,
       against 88 and 85 % on the second cut (Charge pump, section 4,
       schematic). Taking the early part at about 2 ns and the rest at about
       9 ns, the mean delay is about 4.2 ns for Error (2.8 ns before) and
       5.9 ns for Reference. The crossover is 2 Kpd Kvco R = 2 x 52.8 uA/UI x
       110 MHz/V x 4.8 kohm = 55.8 Mrad/s (8.9 MHz) at ss_hot, so the pump
       alone takes 13 to 19 degrees of phase margin there (9 on the second
       cut), and about 7 at tt (50 Mrad/s, 2.3 ns). The plan's 60 to 74
       degrees counted no pump delay. The model takes the pump as pdgain's
       static curve, so its jitter transfer, peaking and 5 MHz jitter
       tolerance would not show this. pdgain also averages from 10 ns after
       each point starts, which at ss_hot can still hold late Reference
       charge.
     - medium
     - Give the model the pump's measured pulse response at each corner
       (cp_pulse, as a lag on the net current). Check pdgain at ss_hot with
       the average also taken over 22.8 to 29.2 ns. If the margin at ss_hot
       then falls under the plan's 60 degrees, lower the loop bandwidth there
       or speed the down path (G6).
     - Open: model jitter transfer, train.jtol_5mhz_uipp and the pdgain window
       check.
   * - G6
     - cp_mismatch_mc stands at 9.11 % in sample 13, with 2 of 30 over 5 %
       (Charge pump, section 3, schematic). A mismatch m leaves m Iup Tb/2 of
       net charge per transition at the nominal phase, which the loop cancels
       by moving the Error pulse by m Tb/2, so sample 13 sits 0.046 UI off.
       The first-order sigma of 2.5 % puts 5 % at 2 sigma, about 4.6 % of
       lanes over the limit. Added to the pair's worst systematic zero (0.024
       UI at tt, 105 C), one side reaches 0.07 UI against the 0.05 UI of the
       sampling budget.
     - medium
     - The down path with one fast mirror named in design notes 4.15. The
       12.5 uA keep-alive multiplies the mirrors' error by 1.375, so its share
       should be cut in the same change. Until then, pdgain on sample 13 at tt
       shows whether the lane sees the 0.046 UI computed here.
     - cp_mismatch_mc, pending. pdgain on sample 13 is open.
   * - G7
     - At ss_cold the bands step by 6.9 to 7.4 % and each tunes 8.3 to 8.8 %
       over 0.6 to 1.1 V, least ratio 1.12 (VCO bench on the bias cell and the
       lane's loads, section 1, schematic). With linear tuning one step needs
       0.5 V / 1.12 = 0.446 V of vctrl, so every frequency can lock with vctrl
       inside vwin's window only if both thresholds sit within 27 mV of 0.6
       and 1.1 V, before offset, hysteresis or drift. With thresholds at 0.65
       and 1.05 V a band covers 0.90 step, and 10 % of each step (0.75 % of
       frequency, 7 to 9 C at 0.08 to 0.11 %/C) is a gap. A target there makes
       the FLL run vctrl past a threshold and time out, the band search picks
       the same band again, and the lane raises no-band instead of locking.
       With no gap, a lane trained with the target half a step from both park
       frequencies keeps 0.06 step (0.43 %) of reach, which is 30 to 34 mV of
       supply at 1.26 to 1.46 %/100 mV or 4 to 5 C. The plan's 1.3 kept 1.1 %
       (75 to 85 mV, or 10 to 13 C), so a locked lane retrains (second round,
       F1) after about 40 % of the drift the plan allowed. Whether 0.85 V sits mid-span in frequency
       is not recorded, so the nearer-band rule may also fall short.
     - high
     - Restore 1.3 steps at every corner between vwin's thresholds, not only
       between 0.6 and 1.1 V. Either widen the tuning at ss_cold, where a band
       spans 8.3 % against 9.1 to 10 % at ss_hot, or add a fifth band bit (31
       steps of about 3.3 %, about 2.5 steps of overlap) and keep the 3 %
       coverage margin. Thresholds outside 0.6 and 1.1 V, inside the pump's
       0.5 to 1.2 V compliance, help only if the bands are measured there.
     - vco.min_overlap_steps is printed (1.121 at ss_cold) but judged by no
       row. Open: a vco figure for the least overlap of neighbouring bands
       between vwin's thresholds, with a row at every corner, and the logic
       case of F1.
   * - G8
     - None of the shortcuts hides more than a few hundredths of a UI, but the
       lane's only phase figure cannot tell an offset from an unfinished
       pull-in. About 7,500 steps of 20 ps fill the 150 ns run, so the cap,
       not the error control, sets the accuracy. Trapezoidal integration slows
       a 625 MHz oscillation by about (2 pi x 625 MHz x 20 ps) squared / 12 =
       0.05 %, close to the ring's recorded 0.04 % (design notes 7.4), and the
       preload is found at the same cap. The single pdgain point run at
       several steps converges with the square of the step (6.00, 6.23, 6.29
       and 6.31 uA at 10, 5, 2 and 1 ps, Crossed corners: diagnostic runs,
       section 5), so 20 ps is at most about 1.2 uA or 0.025 UI off. The
       0.2 UI of that section needed nine points in one session after
       alterparam and reset, since at 2 ps the same session agreed. The lane
       runs each deck as its own ngspice run. An 80 ps source edge gets at
       least four points, and losing its corners moves it by at most
       h squared / (8 t_edge) = 0.6 ps. The 1 Tohm shunts draw 1 pA at 1 V,
       against 0.45 nA of disabled pump leakage at ss_hot, and move C2 by
       75 nV in 150 ns. The phase time constant is 1/(2 Kpd Kvco R) = 20 ns,
       25 bits, at tt, so about 30 % of a start error remains at bits 28 to 34
       where start_phase_error_ui is taken. The recorded 0.10 to 0.15 UI
       therefore does not show whether the loop settles at pdgain's zero.
     - medium
     - Print the phase error over the last 16 compared bits, which the plan
       (architecture, section 7) holds under 0.1 UI, from the waveform the
       lane already writes, and give it a row at every corner. Run the lane
       once at tt, 105 C and 1.71 V with a 5 ps cap and record both phase
       figures beside the 20 ps run.
     - The same tt deck at 10 and 20 ps gave 0 errors, 590 and 595 mVppd and
       0.828 and 0.830 UI (design notes 7.4, schematic). The settled phase
       figure is open.
   * - G9
     - pdgain still runs its nine phase points in one session with alterparam
       and reset at a 20 ps maximum step. On the 48 um latch this put the zero
       at +0.039 UI at tt against -0.156 UI with each point in its own session
       (Crossed corners: diagnostic runs, section 5), and the two have not
       been compared on the 96 um latch. The model is to take its
       detector-and-pump curve from this bench, so an order-dependent curve
       would train the model, and time the lane's data, against a zero 0.2 UI
       off.
     - medium
     - Run each phase point from its own operating point in its own ngspice
       run (design notes 8.5). Every point already solves a fresh operating
       point after reset, so the cost stays near the present 117 to 138 CPU s
       a corner.
     - Done after this review: the bench runs one transient with the phase
       stepped by breakpoint-free sources and agrees with single-point
       sessions within 0.4 uA at tt (Detector and pump gain records, section
       4, schematic).
   * - G10
     - CI now costs about 77 CPU minutes by the records: lane 27 (4 x 6.2 to
       7.6), pdgain 20 (10 runs of 117 to 138 s), cp 10 (31 runs of 18 s), vco
       10, demux 3, the pump fault 1 and about 6 for channel and tests. The
       characterisation planned at 3 CPU minutes a corner does not fit, since
       its pdgain curve alone takes 117 to 138 s and the lane's band and vctrl
       search 67 to 124 s, 3.1 to 4.4 minutes before front end, noise and pump
       legs. At 4 to 5.5 minutes, lane (4 x 10 to 12), train (4 x 5 to 6.5)
       and the band-cap fault, which reruns train at all four corners, come to
       about 80 to 100 minutes. With the drawn VCO's checks and ring bench
       (about 8), logic 3, flow 15, the two other faults 4 and lane_half 11,
       CI reaches about 170 to 190 CPU minutes, 85 to 96 minutes on two
       perfectly packed cores. The records were taken while load moved CPU
       per Newton iteration by up to 30 %, and 30 % more puts the upper end at
       124 minutes, over the limit.
     - medium
     - Have the characterisation print its own CPU seconds and hold it to 3
       minutes, with five pdgain points around the zero instead of nine
       (about 55 s a corner) and the VCO only on the bands either side of
       625 MHz. Move four of the six typical-process pdgain points to make
       crossed, keeping 105 C at 1.71 V and -40 C at 1.89 V (about 8
       minutes). Measure the extraction's cost on the vco and lane benches
       once the VCO is drawn.
     - Open: a clean-clone CI record on two cores. The last one predates all
       the repairs above.

5 Coverage of the second round and of the first lane's review
=============================================================

The second round of findings on the plan (F1 to F5) and the review of the
first transistor lane (L1 to L3) are listed in the table below with the runs
that now cover them. Every figure named there is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Case
     - Bench, row or run
     - State
   * - F1
     - None yet: the logic case that moves a locked lane to the VCO table of
       the other temperature needs the logic and the model.
     - Section 6.
   * - F2
     - None yet: vwin and the logic's lock rule come with the logic.
     - Section 6.
   * - F3
     - Every command bench prints its CPU seconds (lane, and the vco and
       pdgain decks through their post scripts). The records of each bench
       per corner are in the Lane, VCO, Charge pump, Detector and pump gain,
       Demux and Crossed corners records, and the whole clean-clone CI in
       Clean-clone CI run, 2026-12-21: 39 CPU minutes and 350 s on 8 cores,
       the lane at 0.99 to 1.17 CPU s a bit, and section 4 of that record for
       two cores.
     - Covered for the blocks that exist. The characterisation's 3 CPU
       minutes a corner is open with the model (G10).
   * - F4
     - The vco bench runs the ring from the real bias cell with the real
       clock mux, div2, clock converter and latch-clock loads, all on the
       stepped supply, each supply value from its own operating point (VCO
       bench on the bias cell and the lane's loads, section 1; Crossed
       corners, section 3.8). vco_pushing in CI: 1.28 to 1.45 %/100 mV at the
       four corners, 0.96 to 1.52 at the crossed ones, against 2.
     - Covered. ring_pushing of the drawn ring comes with the layout.
   * - F5
     - None yet: the end-band cases need the logic.
     - Section 6.
   * - L1
     - The retiming latches' hold pair is 96 um (design notes 3.6) and the
       gain bench runs in one transient with the detector clocked through the
       real clock mux (3.7). Rows pd_gain_tt_range and pd_zero_phase_tt_range
       hold the typical process at -40 and 105 C and 1.71, 1.80 and 1.89 V in
       CI (-0.013 to -0.003 UI); rows pd_gain_ff_hot_lowv and
       pd_zero_phase_ff_hot_lowv hold the worst crossed point (+0.016 UI). The
       crossed sweep gives -0.020 to +0.017 UI at all sixteen corners
       (Crossed corners, section 3.6). make interior ran the transistor lane
       at the typical process at 105 C, 1.71 V and at 85 C, 1.80 V with no
       error in 128 bits and 0.101 and 0.106 UI of start phase error (Lane
       bench records, section 4).
     - Covered.
   * - L2
     - The pump's nodes that only leakage held now have a path when the main
       legs are off, and the cp bench is one transient staircase (design
       notes 4.14; Charge pump, section 1). Its one operating point completes
       in dynamic gmin stepping with no true gmin stepping, a cp run takes
       about 7 CPU s, and cp_mismatch_mc was rerun on it (9.10 %, pending
       after three attempts, every sample within 0.03 % of the earlier dc
       sweep on the second cut).
     - Covered.
   * - L3
     - None yet: the model's ripple and eye agreement need the model.
     - Section 6.

6 Coverage by the logic, the model and the trained lane
=======================================================

The findings that waited for the logic and the model are listed in the table
below with the cases and rows that now cover them. Figures marked model come
from the bit-level model on parameters characterised from the schematic; the
logic bench runs on the characterisations recorded at the four corners
(Characterisation record), the train and lane benches characterise again in
their own runs. The figures are those of the clean-clone CI of 2026-12-21
(Clean-clone CI run 3), where the two agree.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Case
     - Bench, case or row
     - State
   * - R1
     - train.lock_us at every corner, the worst over the target at 0.6, 0.85
       and 1.1 V of the band that holds 625 MHz, midway to both neighbours'
       park points and at 625 MHz itself (row lock_time), with the FLL on its
       own 16 uA legs and secant bursts. The model showed targets at the
       window's bottom that never locked and an FLL that crept near the
       VCO's knee; both were mended in the logic (design notes 10.6, 10.7).
     - Covered: 40.2, 42.5, 41.0 and 43.4 us (tt, ss_hot, ss_cold, ff_cold,
       model) against 50.
   * - R2
     - The band search keeps the nearer band after a fifth count. Logic
       bench cases with the target 0.6, 0.8 and 1.1 step beyond band 15 and
       band 0, and far from every band.
     - The far target and both 1.1-step targets raise no-band with the pump
       off and lock low. The 0.8-step targets, and 0.6 step below band 0,
       cannot lock, because inside vwin's window the end bands reach only
       0.70 and 0.50 of a step (design notes 10.10). They stay as listed
       misses of logic_failures (signoff/pending).
   * - R3
     - One wdiv for both demultiplexers (demux bench from all four divider
       states, rows demux_order and demux_order_tt_hot_lowv). Logic bench
       case half_while_enabled: half_o never changes while en_o is high.
     - Covered. The flow's input delay on rdata comes with the flow.
   * - R5
     - train.jtf_bandwidth_mhz and train.jtf_peaking_db at every corner, from
       the corner's measured pump curve, filter and Kvco at lock (rows
       jtf_bandwidth, 4 to 13 MHz, and jtf_peaking, at most 1.1 dB, of the
       project's own).
     - Peaking 0.38 to 0.58 dB holds. The bandwidth is 7.8 to 11.9 MHz but
       13.5 MHz at ss_cold, where Kvco at lock is 136 MHz/V against the
       plan's 120 (signoff/pending).
   * - R8
     - train.relock_us, the longest over wakes after idles of 0.5, 1.5 and
       10 ms at each corner's measured leakage and wakes requested through a
       refresh (row relock_time). Logic bench case idle_entry: rx_valid falls
       0.04 us after the idle request, before cp_en (0.07 us) and en
       (0.09 us), so it is low before rclk stops.
     - Covered: 1.70 us at every corner (model) against 2. A transistor wake
       run printing vctrl across idle entry and wake is not built.
   * - C1
     - Rows pd_gain and pd_zero_phase; the model takes pdgain's measured net
       charge against phase at its own corner. The transistor lane starts
       0.2 UI from that curve's zero (early at tt and ss_cold, late at ss_hot
       and ff_cold) and prints phase_error_end_ui over its last 16 compared
       bits (row lane_phase_end, within 0.1 UI, of the project's own).
     - Covered. The lane pulls in to 0.06 to 0.08 UI and holds a standing
       phase there, whose cause is listed (design notes 12.1).
   * - C2
     - The logic reruns the band search after an FLL time-out and now steps
       to the neighbouring band at a window end. Logic bench cases
       drift_cold_to_hot and drift_hot_to_cold move a locked lane between
       the ss_cold and ss_hot VCO tables with the supply over 1.71 to 1.89 V.
     - Covered: lock falls, the lane retrains and relocks within 38.9 us.
   * - C3
     - A wake request aborts an idle refresh. Logic bench case
       wake_in_refresh, and the train bench's wakes requested at points
       throughout a refresh.
     - Covered: 1.38 to 1.70 us.
   * - F1
     - Logic bench drift cases (as C2): lock and rx_valid fall, the sticky
       lost-lock bit is set, the lane relocks within 50 us, and every rx_word
       marked valid is checked against the sent PRBS7.
     - Covered: no wrong word in 78,612 valid words, relock within 38.9 us.
   * - F2
     - vwin (rows vwin_low, vwin_high and their hysteresis at every corner).
       Lock needs the count within 0.1 % and vctrl inside the window. Logic
       bench cases pinned_high and pinned_low hold vctrl at 1.2 and 0.5 V
       with the data 0.05 % off.
     - Covered: lock clears 0.85 us after the pin (bound 1 us). With vctrl
       jumped straight to a rail, 7 to 8 wrong words pass as valid in that
       time, which a real drift through the window's level does not give.
   * - F5
     - At code 0 or 15 the FLL still runs, and no-band needs a time-out with
       vctrl outside the window and a second search that agrees. Logic bench
       end-band cases (as R2).
     - The no-band side is covered. The must-lock side misses for the VCO's
       end-band reach (as R2).
   * - L3
     - The model carries the pump's charge through R and C2 and the lane
       compares the model's latch-input eye width with the transistors' over
       the same bits (row model_eye, at most 20 %).
     - Covered: model_eye within 20 % at every corner.
   * - G7
     - vwin's thresholds sit within 25 mV of 0.6 and 1.1 V at every locked
       corner (rows vwin_low and vwin_high), and the neighbour step uses the
       bands' overlap at the window's ends.
     - Covered at the locked corners. Four crossed corners miss the rows
       (signoff/pending, crossed_vwin).
   * - G10
     - The characterisation prints its CPU seconds by step.
     - Open: in one clean-clone run the characterisation took 92 to 108 CPU s
       a corner against 180, the train bench 117 to 138 s and the lane 213 to
       248 s against 420, and in the next run the same benches took about
       twice that, the lane 439 to 594 s (Clean-clone CI run 3, sections 2 and
       6; signoff/pending, cpu_budget).

The plan's lock budget of 44.3 us with the FLL ending at its time-out holds
only if the FLL finishes just at 20 us: a real time-out reruns the band
search, which makes about 70 us. The neighbour step of design notes 10.6
keeps every train target out of that path, and the one case that still takes
it (a wake after an idle entered during the search, 68.2 us) is listed in
signoff/pending (wake_in_search).

7 Coverage of the review of the trained lane
============================================

The findings of the review of the trained lane (M1 to M12) and of its
repairs to the plan (P1 to P5) are listed in the table below with the bench,
case or row that now covers each. Figures are from the schematic unless
marked model, and come from Clean-clone CI run 4 unless another record is
named.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Case
     - Bench, case or row
     - State
   * - M1
     - The cp and cp_pulse benches run the pump from the bias cell and
       print the FLL legs; the vco bench loads the clock mux with four
       cml_latch instances on the bias cell; the characterisation's front
       end is clocked through clk_mux; bench vco_start starts the ring from
       en with no initial condition (row vco_start, own).
     - Covered. The legs follow the bias cell's unit current: 15.99/16.15,
       12.36/11.82, 12.78/13.06 and 20.48/21.45 uA (tt, ss_hot, ss_cold,
       ff_cold; Charge pump record, section 7). vco_start: 89, 142, 35 and 63
       ns from en with no initial condition (tt, ss_hot, ss_cold, ff_cold;
       limit 300 ns), and 27 to 166 ns at the twelve crossed corners (Crossed-
       corner record, section 3.12).
   * - M2
     - A standard-threshold park path (design notes 13.1 to 13.4); bench
       droop with rows idle_droop (every corner) and
       idle_droop_ff_hot_lowv (own); the characterisation measures the
       droop at every corner it runs; row relock_time_ff_hot_lowv (own,
       model) wakes at every refresh point after idles of 0.5 to 10 ms.
     - Covered: 0.025, 0.72, 0.009 and 0.008 mV/ms at the four corners and 0.36
       mV/ms with fast transistors and low passives at 105 C and 1.71 V,
       against 10 (the lvt switch gave 89 mV/ms there, Idle record, section 3);
       relock 1.70 us there (model).
   * - M3
     - Cw_* loads on every converter output in the lane top and in the
       clocking, demux and pdgain benches; the lane prints the
       demultiplexers' capture slack (row review_capture_slack, own, at
       least 25 ps).
     - Covered: 246, 77, 134 and 383 ps against 25 ps, limited by setup at
       every corner.
   * - M4
     - The VCO's control stage is one degenerated lvt device whose current
       is mirrored into the aux tails (design notes 5.10 to 5.16). Rows
       vco_reach, vco_kvco_ratio and vco_step (own) at every corner.
     - Covered: reach 1.06, 1.11, 0.96 and 1.04 steps, Kvco ratio 1.13 to 1.21,
       steps 6.59 to 6.83 %, Kvco at 625 MHz 176 to 187 MHz/V, with
       vco_cover_low 547.8 MHz and vco_cover_high 718.8 MHz worst and pushing
       1.26 %/100 mV worst. The crossed corners hold reach and linearity; the
       step misses at ff_cold_rchigh by 0.018 % (Crossed-corner record,
       section 3.12; signoff/pending, crossed_vco).
   * - M5
     - cp_mismatch_mc on the bias cell.
     - Open by plan until the specification is built: 6.32 % worst of 30
       samples (signoff/pending).
   * - M6
     - Lock is raised only by a passed lock check or by the wake of a lane
       that was locked at idle entry. Logic bench case
       idle_in_lock_check: data 1500 ppm off, woken before and inside a
       refresh.
     - Covered: lock and rx_valid stay low.
   * - M7
     - A retry search that returns a failed band runs the FLL on its
       neighbour; a failure there or a third failure stops training with
       the sticky cal_fail bit. Logic bench case gap_mid.
     - Covered: cal_fail set 61.2 us after reset release (bound 65 us), the
       pump off and lock low.
   * - M8
     - Reference-activity monitor in the rclk domain
       (rtl/incleva_ref_monitor.sv); logic bench case ref_stop.
     - Covered: rx_valid falls 33 rclk cycles after the reference's last edge
       (bound 40), ref_lost is set, and lock is checked again and returns 14.2
       us after the reference restarts.
   * - M9
     - The lock check judges vwin only through the 64-cycle filtered
       excursion count. Logic bench case window_ripple, 40 and 60 mVpp
       across both thresholds; pinned_high and pinned_low still clear lock.
     - Covered: lock holds through the ripple; the pinned cases clear lock
       in 0.85 us.
   * - M10
     - The characterisation measures every band at 0.6, 0.85 and 1.1 V
       with its pushing; the random jitter is stated once in the model
       (1.5 ps rms, the sampling budget's share); the recorded
       characterisations name their generator and circuit digest, and a
       unit test fails when they are stale.
     - Covered. The recorded characterisations were made again on the
       repaired circuits (Logic bench record, section 11).
   * - M11
     - The reset test counts its samples and the bits seen known; a unit
       test forces one output unknown.
     - Covered: 64 bits checked and none unknown on the clean logic; with one
       output forced unknown the count falls to 61 and 3 bits read unknown
       (Logic bench record, section 10).
   * - M12
     - The README marks every lane and VCO row met on the schematic and
       names each figure's run.
     - Covered.
   * - P1
     - As M4; the filter re-sized to 2.4 kohm, 166 pF and 3.3 pF for Kvco
       of 150 to 200 MHz/V; rows jtf_bandwidth and jtf_peaking (own,
       model).
     - Covered: jitter-transfer bandwidth 11.3, 11.6, 10.8 and 10.8 MHz and
       peaking 0.38 to 0.51 dB (model). Kvco reaches 211 to 225 MHz/V at two
       crossed corners, where the transfer was not run (signoff/pending,
       crossed_vco).
   * - P2
     - Only a lane locked at idle entry is refreshed; case
       idle_in_lock_check (as M6); relock_time unchanged.
     - Covered: relock_time 1.70 us at every corner (model), and a lane idled
       during its first lock check is never refreshed and never raises lock.
   * - P3
     - As M7.
     - Covered (case gap_mid).
   * - P4
     - The band-capacitor slip is aimed at row lock_time_tt (own, train at
       tt only).
     - Covered: the slip gives 150 us at tt and is caught for 246 CPU s of one
       corner; the faults took 248 s of wall time in all.
   * - P5
     - The refresh counts 1024 cycles; row idle_refresh_drift (own, model)
       prints the largest frequency error at a wake.
     - Covered: 0.008, 0.031, 0.002 and 0.003 % at the four corners and 0.022 %
       at 105 C and 1.71 V with fast transistors (model).

With the linear control stage the must-lock side of R2 and F5 is covered too:
the targets 0.6 and 0.8 step beyond an end band now lock with no sticky bit.
The two cases at 1.1 step expected no-band, but the end bands now reach more
than 1.1 step inside vwin's window, so those targets are reachable and the
logic locks on them. They stay in as listed misses of logic_failures
(signoff/pending), and two cases whose targets lie 0.3 step beyond what an
end band reaches at 0.6 or 1.1 V raise no-band with the pump off and lock
low. The wake after an idle entered during the band search, open since
section 6, now locks within 50 us (35.4 us on the model).

8 Coverage with the VCO drawn
=============================

The VCO is now drawn, and every bench that holds it simulates its C-only
extraction with the poly head terms put back. The findings whose coverage
moved to the extracted ring are listed in the table below, with figures from
Clean-clone CI run 6.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Case
     - Bench, case or row
     - State
   * - R4
     - vco bench at the four corners on the extracted ring (vco_cover_low,
       vco_cover_high).
     - Covered: 543.3 MHz at ff_cold against at most 560, and 728.8 MHz at
       ss_hot against at least 700, after the fixed caps were re-sized for
       the extraction (design notes 14.9 and 14.14).
   * - F4
     - vco_pushing on the real bias and loads, and ring_pushing of the drawn
       ring alone (signoff/vco.toml, bench ring).
     - Covered: vco_pushing 1.08 to 1.36 %/100 mV and ring_pushing 0.45 to
       0.52 %/100 mV at the four corners, against 2.
   * - G10
     - The extraction's cost on the vco and lane benches.
     - Measured: the vco bench costs 198 to 227 CPU s a corner against 115 to
       138 s on the schematic, and the transistor lane 0.85 to 1.12 CPU s a
       bit, no more than before. The whole CI took 112 CPU minutes and
       1336 s on 8 cores. cpu_budget stays in signoff/pending.
   * - M12
     - The README marks every VCO and lane row with the extracted VCO as its
       source and names each figure's run.
     - Covered.
   * - Layout fault
     - tests/faults/vco_port_row_slip.patch, a repeated number in the layout's
       table of port rows, run by signoff/vco.toml with `make gds`.
     - Covered: lvs finds two ring nets shorted in every stage.

Two faults of the drawing were found by the extracted benches and are not in
the reviews: the band lines' wiring (122 to 282 fF) was too heavy for the
minimum-size decoder, so the vco bench read bands while their segments still
switched (each line now has its own inverter pair), and Magic's netlist drops
the poly resistors' head terms (incleva/pex_heads.py puts them back). Both
are in design notes section 14.
