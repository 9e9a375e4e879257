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
       ifll_dn_ua. train.lock_us on the model is open (no model yet).
   * - R2
     - The band search keeps the bracketing band, not the nearer one, so a
       target 25 MHz from the kept band is out of reach about a third of the
       time.
     - high
     - A fifth count of the band on the other side; the nearer band is kept;
       no-band only at code 0 or 15 with a residual over half a step.
     - Open: logic bench cases (no logic yet).
   * - R3
     - Two free-running /4 dividers power up in one of four relative phases,
       and three of them pair even and odd bits from different words.
     - high
     - One divider (wdiv), reset while en is low, drives both demultiplexers
       and rclk; half may change only while en is low.
     - demux bench from each of the four wdiv states; the lane top has one
       wdiv. The logic case that changes half during lock is open.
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
       625 MHz band. Model jitter transfer is open.
   * - R6
     - A lane preloaded only with band and vctrl shows errors the design does
       not make, since 46 % of a start error remains after 32 bits.
     - medium
     - Start the ring from a snapshot of its steady oscillation and time the
       PRBS from that snapshot.
     - The lane bench characterises the VCO inside the lane, starts from the
       snapshot and prints start_phase_error_ui. The first passing tt run
       gave 0.065 UI, above the plan's 0.05 UI, because the PRBS is timed for
       crossings midway between clock edges and not yet for the detector's
       own zero (signoff/pending, lane_start_phase).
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
       case are open.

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
     - Open: the logic and model are not built. The rule is part of their
       description in signoff/pending.
   * - C3
     - A wake request that arrives just after an idle refresh has started
       waits for the 4 us correction to finish, so relock takes about 5.5 us
       against the 2 us limit.
     - medium
     - A wake request aborts the refresh at once and continues with the tails
       already on; the train bench requests wakes throughout a refresh and
       reports the longest relock.
     - Open: the logic and model are not built. The rule is part of their
       description in signoff/pending.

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
       redesigned. Handing the curve to the model, and a lane run that starts
       0.2 UI off, wait for the model and stand in signoff/pending.
   * - C2
     - None yet.
     - Waits for the logic and model (signoff/pending, case_band_drift).
   * - C3
     - None yet.
     - Waits for the logic and model (signoff/pending, case_wake_in_refresh).
