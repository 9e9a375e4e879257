# ==============================================================================
# test_decks.py  -  shared deck pieces
# ==============================================================================

from pathlib import Path

import pytest

from incleva.decks import (UI, controls, driver, initial_conditions, lane_deck, read_reference, reference_deck,
                           source_points, staircase, supply)


def test_initial_conditions_one_line_in_order():
    line = initial_conditions({"vcop": 1.8, "xlane.xvco.s2p": 1.65})
    assert line == ".ic v(vcop)=1.800000 v(xlane.xvco.s2p)=1.650000\n"
    assert initial_conditions({}) == ""
    assert initial_conditions(None) == ""


def test_staircase_holds_each_level_one_plateau():
    body = staircase(["0", "{vdd}", "0"], 3e-9, edge=50e-12)
    assert body == "0.0000e+00 0 3.0000e-09 0 3.0500e-09 {vdd} 6.0000e-09 {vdd} 6.0500e-09 0 9.0000e-09 0"


def test_band_codes_drive_their_own_bits():
    text = controls([1, 2], cp_enable=False, plateau=4e-9)
    # bit 0 is high in the first plateau only, bit 1 in the second only
    assert "Vb0 bs0 0 pwl(0.0000e+00 {vdd} 4.0000e-09 {vdd} 4.0500e-09 0 8.0000e-09 0)" in text
    assert "Vb1 bs1 0 pwl(0.0000e+00 0 4.0000e-09 0 4.0500e-09 {vdd} 8.0000e-09 {vdd})" in text
    fixed = controls(5, cp_enable=True)
    assert "Rb0 b0 vlogic 1" in fixed and "Rb1 b1 0 1" in fixed and "Rb2 b2 vlogic 1" in fixed
    assert "Rcpen  cp_en  vlogic 1" in fixed


def test_supply_raised_only_on_the_board():
    raised = supply(0, 0.1)
    assert "Vboard vboard 0 dc {vdd+0.1} sin({vdd+0.1} 0 5e+07)" in raised
    assert "Vlogic vlogic 0    {vdd}" in raised
    assert "dc {vdd} sin({vdd} 0.02 5e+07)" in supply(0.02)


def test_aggressor_lags_the_victim():
    victim, aggressor = source_points([1, 0, 1], [0, 1, 1], 2e-9)
    # the first transition of each pattern is centred on its own bit boundary
    assert victim[2][0] == pytest.approx(2e-9 + 40e-12)
    assert aggressor[2][0] == pytest.approx(2e-9 + 0.37 * UI + 40e-12)
    assert victim[2][1] == pytest.approx(0.4) and aggressor[2][1] == pytest.approx(-0.4)


def test_driver_sides_are_opposite():
    text = driver("tx", ("vtp", "vtn"), [(0.0, 0.4), (1e-9, -0.4)])
    positive, negative = text.split("Btxn")
    assert "4.000000e-01" in positive and "-4.000000e-01" in negative.split("\n")[1]
    assert "Rtxp tx_sp vtp 50" in text and "Rtxn tx_sn vtn 50" in text
    with pytest.raises(ValueError):
        driver("tx", ("vtp", "vtn"), [(0.0, 0.4)])


def test_lane_writes_both_capture_flops():
    netlist = Path(__file__).resolve().parent.parent / "cells" / "loop_filter.spice"
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(netlist)}
    deck = lane_deck(env, 8, 0.8, {}, [(0.0, 0.0), (1e-9, 0.4)], [(0.0, 0.0), (1e-9, 0.4)], None, 2e-9, 10e-9)
    for net in ("xlane.xdmodd.dd", "xlane.xdmodd.ckd", "xlane.xdmeven.dd", "xlane.xdmeven.ckd"):
        assert deck.count(f"v({net})") == 2


def test_lane_holds_the_park_reference_only_when_given():
    netlist = Path(__file__).resolve().parent.parent / "cells" / "loop_filter.spice"
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(netlist)}
    points = [(0.0, 0.0), (1e-9, 0.4)]
    held = lane_deck(env, 8, 0.8, {}, points, points, None, 2e-9, 10e-9, reference=0.4548)
    free = lane_deck(env, 8, 0.8, {}, points, points, None, 2e-9, 10e-9)
    assert "v(xlane.xbias.pgr)=0.454800" in held
    assert "xbias.pgr" not in free


def test_reference_deck_prints_the_mirror_gate():
    deck = reference_deck({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"})
    assert "xbias en vbn vbp vcm vpark vdd 0 bias" in deck
    assert "print v(xbias.pgr)" in deck and deck.rstrip().endswith(".end")


def test_read_reference_known_value():
    log = "Note: Starting true gmin stepping\nv(xbias.pgr) = 4.5482595776e-01\n"
    assert read_reference(log) == pytest.approx(0.45482595776)
    assert read_reference(log.replace("4.548", "9.096")) == pytest.approx(0.9096, rel=1e-3)


@pytest.mark.parametrize("log", [
    "",
    "v(xbias.vbg) = 8.5e-01\n",
    "v(xbias.pgr) = nan-ish\n",
    "v(xbias.pgr) = 4.5e-01\nv(xbias.pgr) = 4.6e-01\n",
    "v(xbias.pgr) = -1.0e-03\n",
])
def test_read_reference_fails_on_missing_or_garbled(log):
    with pytest.raises(ValueError):
        read_reference(log)
