# ==============================================================================
# test_clock.py  -  ring snapshot and characterisation plateaus
# ==============================================================================

import numpy as np
import pytest

from incleva.clock import ring_state
from incleva.spice import SimulationError


def test_ring_state_keeps_swinging_nodes_only():
    time = np.linspace(0, 4e-9, 401)
    swing = 1.6 + 0.1 * np.sin(2 * np.pi * 625e6 * time)
    table = {
        "time": time,
        "v(vcop)": swing,
        "v(vcon)": 3.2 - swing,
        "v(xvco.tail)": 0.9 + 0.03 * np.sin(4 * np.pi * 625e6 * time),
        "v(xvco.bias)": np.full_like(time, 0.86),
        "v(xvco.cap)": 0.02 * np.sin(2 * np.pi * 625e6 * time),
    }
    nets = ["vcop", "vcon", "xvco.tail", "xvco.bias", "xvco.cap"]
    state = ring_state(table, nets, 3.2e-9, 1.6e-9)
    assert sorted(state) == ["xlane.vcon", "xlane.vcop", "xlane.xvco.tail"]
    assert state["xlane.vcop"] == pytest.approx(1.6 + 0.1 * np.sin(2 * np.pi * 625e6 * 3.2e-9), abs=1e-3)


def test_ring_state_fails_on_a_stopped_ring():
    time = np.linspace(0, 4e-9, 401)
    table = {"time": time, "v(vcop)": np.full_like(time, 1.7), "v(vcon)": np.full_like(time, 1.7)}
    with pytest.raises(SimulationError):
        ring_state(table, ["vcop", "vcon"], 3.2e-9, 1.6e-9)
    with pytest.raises(Exception):
        ring_state(table, ["vcop", "missing"], 3.2e-9, 1.6e-9)


# ------------------------------------------------------------------------------
# Ring start
# ------------------------------------------------------------------------------

from incleva import clock  # noqa: E402


def test_kick_keeps_only_each_pair_difference():
    kick = clock.ring_kick(1.8)
    shift = kick.offsets()
    assert shift["vcop"] == pytest.approx(0.05) and shift["vcon"] == pytest.approx(-0.05)
    assert shift["xvco.s4p"] == pytest.approx(-0.035) and shift["xvco.s4n"] == pytest.approx(0.035)
    assert shift["vcoqp"] == pytest.approx(0.0)
    # the same shape at another supply starts the ring the same way
    assert clock.ring_kick(1.71).offsets() == pytest.approx(shift)
    with pytest.raises(SimulationError):
        clock.Kick({"vcop": 1.7, "vcon": 1.6}).offsets()


def test_kick_lines_set_each_output_from_its_operating_point():
    deck, control = clock.start_lines(clock.ring_kick(1.8))
    assert "v(vcop)={kick0}" in deck and "v(xvco.s4n)={kick7}" in deck
    lines = control.splitlines()
    assert lines[0] == "op" and lines[-1] == "reset"
    assert "let kick0 = v(vcop) + 0.050000" in lines
    assert "let kick1 = v(vcon) + -0.050000" in lines
    assert "alterparam kick7 = $&kick7" in lines


def test_fixed_levels_are_plain_initial_conditions():
    deck, control = clock.start_lines({"xlane.vcop": 1.62})
    assert deck.startswith(".ic v(xlane.vcop)=1.620000") and control == ""
    assert clock.start_lines(None) == ("", "")


# ------------------------------------------------------------------------------
# Characterisation plateaus
# ------------------------------------------------------------------------------

def test_sweep_rises_through_every_band_and_waits_after_each_step():
    hz = {band: 600e6 for band in range(16)}
    plateaus = clock.sweep_plateaus(hz)
    assert plateaus.bands == list(range(16))
    period = clock.PERIOD_MARGIN / 600e6
    waits = [begin - sum(plateaus.durations[:index]) for index, (begin, _) in enumerate(plateaus.windows)]
    assert waits[0] == pytest.approx(clock.LEAD * period)
    assert waits[1:] == pytest.approx([clock.UP_WAIT] * 15)
    for (begin, stop), end in zip(plateaus.windows, np.cumsum(plateaus.durations)):
        assert stop == pytest.approx(end) and stop - begin == pytest.approx(clock.WINDOW * period)


def test_plateaus_follow_each_band_frequency():
    slow = clock.sweep_plateaus({band: 430e6 * 1.07 ** band for band in range(16)})
    fast = clock.sweep_plateaus({band: 960e6 * 1.05 ** band for band in range(16)})
    width = [[stop - begin for begin, stop in plateaus.windows] for plateaus in (slow, fast)]
    assert width[0][0] / width[1][0] == pytest.approx(960 / 430)
    assert width[0][5] / width[1][5] == pytest.approx(960 * 1.05 ** 5 / (430 * 1.07 ** 5))


def test_holding_band_waits_longer_and_holds_a_whole_period():
    plateaus = clock.holding_plateaus(13, 580e6)
    period = clock.PERIOD_MARGIN / 580e6
    (begin, stop), = plateaus.windows
    assert plateaus.bands == [13]
    assert begin == pytest.approx(clock.HOLD_LEAD * period) and clock.HOLD_LEAD > clock.LEAD
    assert stop - begin == pytest.approx(clock.HOLD_WINDOW * period) and clock.HOLD_WINDOW > 1.5


def test_predicted_frequencies_by_equal_steps():
    hz = clock.predicted_hz(640e6)
    assert hz[clock.PROBE_BAND] == 640e6
    assert hz[9] / hz[8] == pytest.approx(clock.BAND_RATIO) and hz[0] < hz[15]


def test_curve_levels_about_the_estimate_clear_of_the_sweep():
    assert clock.curve_levels(0.7271) == [0.675, 0.725, 0.775]
    assert clock.curve_levels(0.976) == [0.925, 0.975, 1.025]
    # a level on a swept one is left out, and the ends stay inside the sweep
    assert clock.curve_levels(0.85) == [0.8, 0.9]
    assert clock.curve_levels(0.55) == [0.62]
    assert clock.curve_levels(1.2) == [1.08]


def test_level_deck_runs_each_condition_from_its_own_operating_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    plateaus = clock.sweep_plateaus({band: 500e6 * 1.06 ** band for band in range(16)})
    conditions = [(0.6, 0.0, 1.0), (0.85, 0.1, 1.25)]
    deck = clock.level_deck(env, plateaus, conditions, 1.8, clock.ring_kick(1.8))
    assert "Vboard vboard 0 dc {vdd+raise} sin({vdd+raise}" in deck
    assert ".param level=0.600000 raise=0 speed=1.000000" in deck
    assert deck.count("v = pwl(time*{speed},") == 4
    assert "alterparam level = 0.850000\nalterparam raise = 0.1\nalterparam speed = 1.250000\nreset" in deck
    stop = sum(plateaus.durations)
    assert f"tran 2p {stop:.4e} 0" in deck and f"tran 2p {stop / 1.25:.4e} 0" in deck
    assert deck.count("\nop\n") == 2 and "wrdata clock_1.txt" in deck


def test_window_frequency_whole_and_half_periods():
    time = np.linspace(0, 10e-9, 20001)
    ring = np.sin(2 * np.pi * 625e6 * time + 0.3)
    assert clock.window_frequency(time, ring, 1e-9, 5e-9) == pytest.approx(625e6, rel=1e-5)
    # one period long: two crossings at least, a half period
    assert clock.window_frequency(time, ring, 1e-9, 2.6e-9) == pytest.approx(625e6, rel=1e-4)
    with pytest.raises(SimulationError):
        clock.window_frequency(time, ring, 1e-9, 1.5e-9)


def test_clock_delay_from_ring_to_clock():
    time = np.linspace(0, 10e-9, 50001)
    ring = np.sin(2 * np.pi * 625e6 * time)
    late = np.sin(2 * np.pi * 625e6 * (time - 90e-12))
    assert clock.clock_delay(time, ring, late, 2e-9, 8e-9, 1.6e-9) == pytest.approx(90e-12, abs=0.5e-12)
    # the clock leading the ring is no path delay
    with pytest.raises(SimulationError):
        clock.clock_delay(time, late, ring, 2e-9, 8e-9, 1.6e-9)
    with pytest.raises(SimulationError):
        clock.clock_delay(time, ring, np.full_like(time, 1.0), 2e-9, 8e-9, 1.6e-9)
