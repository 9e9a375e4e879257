# Bias bench

Every figure here is from the schematic of the bias cell in ngspice. Sections 2 and 3 come from the bias bench,
one command per corner:

    signoff sim signoff/incleva.toml bias --corner CORNER -j 1 --out build/sim/vpark_bias_CORNER

Under --corner the command also runs the row vpark_supply's points, 1.71 and 1.89 V at that corner. The deck prints no
CPU time, so CPU is the user time of the whole command (all three runs), taken with the shell's time, on a machine
shared with other simulations. Sections 4 to 6 come from scratch decks under build/sim/vpark_explore, which are not
committed, on the corner headers that signoff writes.

## 1 Bench

The bench holds four copies of the cell: enabled on a steady supply, disabled, on a supply ramp with en tied to the
supply, and enabled at 0.1 us with a parked filter (4 kohm, 100 pF and 2 pF) on vpark. Its figures are defined in the
table below.

| Figure | Definition |
|---|---|
| iunit_ua, iunitp_ua | current of one vbn unit and one vbp unit, each with its drain at its own gate voltage |
| vbn_v, vbp_v, vcm_v, vpark_v | the cell's outputs at the operating point |
| swing_mv | drop across a CML load (265 ohm) carrying 16 units, the tail held at 0.4 V |
| idd_ua, idd_off_ua | supply current of the enabled cell less the units above, and of the disabled cell |
| startup_ok | 1 when IUNIT reaches 90 % within 2 us of the ramp and ends within 2 % |
| park_settle_us | time from en after which vpark stays within 1 % of its operating point, on either side |
| wake_us | time from en until IUNIT reaches 98 % for the last time |

Since commit 445f459 park_settle_us also counts the last sample above the 1 % band, because the new reference
overshoots on its way up. Before, only the last crossing into the band from below counted.

## 2 Figures before and after the park reference

The table below gives each corner's figures at commit 03979ef (before, the park buffer on vref) and at commit 445f459
(after, vpark from the bandgap). IUNIT, vbn, vbp, vcm, the swing and the disabled current are the same to every
printed digit, except idd_off_ua at ss_hot, which moved from 4.8988 to 4.8991 uA.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ss_cold before | ss_cold after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|---|
| iunit_ua | 49.979 | 49.979 | 37.705 | 37.705 | 42.202 | 42.202 | 65.005 | 65.005 |
| iunitp_ua | 50.038 | 50.038 | 38.060 | 38.060 | 41.138 | 41.138 | 64.724 | 64.724 |
| vbn_v | 0.84115 | 0.84115 | 0.80966 | 0.80966 | 0.86235 | 0.86235 | 0.86657 | 0.86657 |
| vbp_v | 0.53398 | 0.53398 | 0.57316 | 0.57316 | 0.36601 | 0.36601 | 0.51984 | 0.51984 |
| vcm_v | 1.1999 | 1.1999 | 1.1399 | 1.1399 | 1.1399 | 1.1399 | 1.2599 | 1.2599 |
| vpark_v | 0.84791 | 0.85126 | 0.80831 | 0.84695 | 0.79721 | 0.84793 | 0.88918 | 0.85006 |
| swing_mv | 200.52 | 200.52 | 196.84 | 196.84 | 192.80 | 192.80 | 200.80 | 200.80 |
| idd_ua | 411.51 | 454.05 | 313.78 | 348.17 | 340.08 | 378.10 | 531.58 | 583.36 |
| idd_off_ua | 6.0087 | 6.0087 | 4.8988 | 4.8991 | 5.2773 | 5.2773 | 7.4452 | 7.4452 |
| startup_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| park_settle_us | 0.253 | 0.170 | 0.320 | 0.326 | 0.245 | 0.221 | 0.197 | 0.125 |
| wake_us | 0.182 | 0.138 | 0.211 | 0.167 | 0.162 | 0.131 | 0.152 | 0.100 |
| CPU s (command) | 7.6 | 34.8 | 7.8 | 44.6 | 8.1 | 57.2 | 8.7 | 49.2 |

The before runs took one point each (build/sim/vpark_base_CORNER), the after runs three. The reference and its buffer
draw 34 to 52 uA more than the old buffer and its divider. wake_us is the IUNIT loop's, which now drives the
reference's mirrors from vbp as well.

## 3 Park level at both supply ends

The rows vpark_level (each corner) and vpark_supply (1.71 and 1.89 V at each corner) hold vpark within 0.84 to 0.86 V.
The table below gives vpark_v from the runs of section 2. At ss_hot and ss_cold 1.71 V is the corner's own supply, and
at ff_cold 1.89 V.

| Corner | 1.71 V | corner's supply | 1.89 V |
|---|---|---|---|
| tt | 0.84954 | 0.85126 | 0.85280 |
| ss_hot | 0.84695 | 0.84695 | 0.85096 |
| ss_cold | 0.84793 | 0.84793 | 0.85040 |
| ff_cold | 0.84710 | 0.85006 | 0.85006 |

Both rows are met at every corner, with at least 6.9 mV to spare.

## 4 Park level over temperature (scratch)

The cell alone on each corner header, its temperature swept from -40 to 105 C in steps of 14.5 C at each supply, at
commit f4a4419 (the cell as in 445f459), gave vpark as in the table below, in V. The ss and ff headers carry their
corners' passives.

| Process, passives | Supply | -40 C | -11 C | 18 C | 47 C | 76 C | 105 C |
|---|---|---|---|---|---|---|---|
| tt, typical | 1.71 | 0.8478 | 0.8490 | 0.8495 | 0.8493 | 0.8486 | 0.8473 |
| tt, typical | 1.80 | 0.8492 | 0.8506 | 0.8512 | 0.8512 | 0.8506 | 0.8495 |
| tt, typical | 1.89 | 0.8505 | 0.8519 | 0.8527 | 0.8528 | 0.8524 | 0.8516 |
| ss, high | 1.71 | 0.8479 | 0.8491 | 0.8496 | 0.8493 | 0.8484 | 0.8470 |
| ss, high | 1.80 | 0.8493 | 0.8506 | 0.8511 | 0.8510 | 0.8503 | 0.8491 |
| ss, high | 1.89 | 0.8504 | 0.8518 | 0.8525 | 0.8525 | 0.8520 | 0.8510 |
| ff, low | 1.71 | 0.8471 | 0.8484 | 0.8490 | 0.8488 | 0.8481 | 0.8467 |
| ff, low | 1.80 | 0.8487 | 0.8501 | 0.8508 | 0.8508 | 0.8502 | 0.8492 |
| ff, low | 1.89 | 0.8501 | 0.8516 | 0.8524 | 0.8526 | 0.8522 | 0.8514 |

Over the whole table vpark spans 0.8467 to 0.8528 V: about 2.5 mV of curvature over temperature, 2.5 to 4 mV from the
supply and under 1 mV from process and passives. Each sweep cost 2.7 to 4.5 CPU s. Mismatch was not run.

## 5 Loop margins (scratch)

Each loop was broken with 1 GH and 1 F around its operating point and driven at the break, at commit f4a4419's cell.
The reference loop was broken at XM40's gate, the buffer at XM19's gate, once with vpark unloaded (park low) and once on
the loop filter cell with park high. The results are given in the table below.

| Loop | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| reference: unity gain, MHz | 4.9 | 2.5 | 5.1 | 9.1 |
| reference: phase margin, degrees | 68.8 | 77.5 | 66.7 | 56.9 |
| reference: loop gain at 10 Hz, dB | 33.2 | 30.7 | 35.6 | 34.9 |
| buffer unloaded: unity gain, MHz | 39 | 22 | 39 | 69 |
| buffer unloaded: phase margin, degrees | 75.8 | 70.5 | 79.0 | 75.3 |
| buffer on the filter: unity gain, MHz | 6.8 | 6.2 | 15.1 | 7.1 |
| buffer on the filter: phase margin, degrees | 73.7 | 77.9 | 83.4 | 52.4 |

Without XR17 the buffer kept 21 to 27 degrees unloaded (design notes, section 2.9).

## 6 Start-up from en (scratch)

The enable copy of the bench (en at 0.1 us, 4 kohm, 100 pF and 2 pF on vpark), run alone on each corner header, puts
vpark within 2 mV of its final level 0.194, 0.406, 0.235 and 0.133 us after en at tt, ss_hot, ss_cold and ff_cold. On
the way vbg overshoots to 1.42 to 1.68 V and vpark to 0.98 to 1.12 V for about 0.1 us, while the start-up kick hands
over to the amplifier. On the
real filter the park settling is recorded in runs/idle.md section 9.

## 7 Not run

No mismatch run was made on the reference or the buffer, so the spread of vpark between instances is not known. The
crossed corners of runs/crossed.md were not rerun on the new cell.
