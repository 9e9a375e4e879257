# ==============================================================================
# test_capture.py  -  demultiplexer capture flop timing and slack
# ==============================================================================

import math

import numpy as np
import pytest

from incleva.decks import CAPTURE_FIRST, CAPTURE_OFFSETS, CAPTURE_PERIOD, capture_deck, capture_points
from incleva.lane_analysis import (LaneError, capture_figures, capture_index, capture_margins, flop_timing,
                                   push_out_point)
from incleva.prbs import prbs
from incleva.waves import WaveError

VDD    = 1.8
HALF   = VDD / 2
STEP   = 1e-12
RAMP   = 40e-12
UI     = 800e-12
PERIOD = 2 * UI
TAU    = 30e-12


def toggled(time, toggles, first=0):
    """0 V / VDD trace starting at first, toggling at each time with a RAMP-long ramp."""
    level = float(first)
    points = [(time[0], level * VDD)]
    for toggle in sorted(toggles):
        points += [(toggle - RAMP / 2, level * VDD), (toggle + RAMP / 2, (1 - level) * VDD)]
        level = 1 - level
    points.append((time[-1], level * VDD))
    return np.interp(time, *zip(*points))


# ------------------------------------------------------------------------------
# Flop setup and hold from a sweep
# ------------------------------------------------------------------------------

def sweep(sample, setup_bump, hold_bump, rise=60e-12, fall=90e-12):
    """Clock, data and output of a flop that samples sample after its clock edge.

    Clock-to-output is rise or fall, pushed out by setup_bump or hold_bump
    times exp(-distance / TAU) as a data change nears the sampling point. The
    data sweeps out and back, as in the capture deck.
    """
    way = np.arange(-600e-12, 401e-12, 20e-12)
    offsets = np.concatenate([way, way[::-1]])
    edges = 2e-9 + PERIOD * np.arange(len(offsets) + 1)
    time = np.arange(0.0, edges[-1] + PERIOD, STEP)
    changes = edges[:-1] + offsets
    clock = toggled(time, np.concatenate([edges, edges + PERIOD / 2]))
    value, output, moves = 0, 0, []
    for edge, change, offset in zip(edges, changes, offsets):
        caught = offset < sample
        captured = 1 - value if caught else value
        value = 1 - value
        distance = abs(offset - sample)
        delay = (rise if captured else fall) + (setup_bump if caught else hold_bump) * math.exp(-distance / TAU)
        if captured != output:
            moves.append(edge + delay)
            output = captured
    return time, toggled(time, changes), clock, toggled(time, moves)


def expected(sample, setup_bump, hold_bump, fastest=60e-12):
    """The faster output's push-out is reached farthest from the sampling point."""
    setup = TAU * math.log(setup_bump / (0.1 * fastest)) - sample
    hold = sample + TAU * math.log(hold_bump / (0.1 * fastest))
    return setup, hold


@pytest.mark.parametrize("sample, setup_bump, hold_bump", [(30e-12, 40e-12, 20e-12), (30e-12, 20e-12, 40e-12),
                                                           (-50e-12, 40e-12, 20e-12)])
def test_setup_and_hold_of_a_known_flop(sample, setup_bump, hold_bump):
    setup, hold = flop_timing(*sweep(sample, setup_bump, hold_bump), HALF)
    want_setup, want_hold = expected(sample, setup_bump, hold_bump)
    assert setup == pytest.approx(want_setup, abs=4e-12)
    assert hold == pytest.approx(want_hold, abs=4e-12)


def test_abrupt_capture_gives_the_nearest_passing_offsets():
    # rising and falling outputs alternate along the 20 ps steps, so the
    # nearest points that each direction passed are 40 ps apart
    time, data, clock, output = sweep(30e-12, 0.0, 0.0)
    setup, hold = flop_timing(time, data, clock, output, HALF)
    assert setup == pytest.approx(0.0, abs=1e-12)
    assert hold == pytest.approx(60e-12, abs=1e-12)


def test_push_out_interpolates_between_points():
    points = [(-400e-12, 100e-12), (-350e-12, 100e-12), (-300e-12, 100e-12), (-250e-12, 100e-12),
              (-50e-12, 100e-12), (-30e-12, 120e-12), (-10e-12, 200e-12)]
    assert push_out_point(points) == pytest.approx(-40e-12, abs=0.1e-12)


def test_sweep_that_misses_the_sampling_point_fails():
    time, data, clock, output = sweep(500e-12, 40e-12, 20e-12)
    with pytest.raises(LaneError):
        flop_timing(time, data, clock, output, HALF)


def test_sweep_without_clock_or_with_two_changes_an_edge_fails():
    time, data, clock, output = sweep(30e-12, 40e-12, 20e-12)
    with pytest.raises(LaneError):
        flop_timing(time, data, np.zeros_like(time), output, HALF)
    doubled = toggled(time, [2e-9 + PERIOD * 5 - 100e-12, 2e-9 + PERIOD * 5 + 100e-12])
    with pytest.raises(LaneError):
        flop_timing(time, doubled, clock, output, HALF)


def test_sweep_data_toggles_at_the_offsets():
    points = capture_points(VDD)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    crossings = np.array(rises) + 30e-12
    clock = CAPTURE_FIRST + CAPTURE_PERIOD * np.arange(len(CAPTURE_OFFSETS))
    assert np.allclose(crossings - clock, CAPTURE_OFFSETS, atol=1e-15)
    levels = {round(v, 6) for _, v in points}
    assert levels == {VDD, round(VDD - 0.2, 6)}


def test_sweep_with_overlapping_edges_fails():
    with pytest.raises(ValueError):
        capture_points(VDD, offsets=[0.0, -CAPTURE_PERIOD])


def test_sweep_deck_probes_the_flop_pins():
    deck = capture_deck({"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"})
    assert "xdm    d ck 0 q0 q1 q2 q3 vdd 0 demux" in deck
    assert "wrdata capture.txt v(xdm.dd) v(xdm.ckd) v(xdm.s0)" in deck
    assert "Cw_ck" in deck and "Cw_d" in deck


# ------------------------------------------------------------------------------
# Slack in a lane run
# ------------------------------------------------------------------------------

SENT    = prbs(7, 190)
START   = 1e-9
LATENCY = 3.3e-9


def lane_flop(phase, parity, sent=SENT):
    """Data at a capture flop and its clock, each edge phase UI into every second bit."""
    time = np.arange(0.0, START + LATENCY + (len(sent) + 2) * UI, STEP)
    boundaries = START + LATENCY + UI * np.arange(1, len(sent))
    changes = [t for t, a, b in zip(boundaries, sent, sent[1:]) if a != b]
    data = toggled(time, changes, first=sent[0])
    edges = START + LATENCY + UI * (np.arange(parity, len(sent), 2) + phase)
    clock = toggled(time, np.sort(np.concatenate([edges, edges + UI])))
    return time, data, clock


@pytest.mark.parametrize("phase, setup, hold", [(0.4, 20e-12, 50e-12), (0.7, 20e-12, 50e-12),
                                                 (0.5, -10e-12, 30e-12)])
def test_margins_of_a_known_capture(phase, setup, hold):
    time, data, clock = lane_flop(phase, 1)
    setup_slack, hold_slack = capture_margins(time, data, clock, HALF, SENT, START, setup, hold)
    assert setup_slack == pytest.approx(phase * UI - setup, abs=1e-12)
    assert hold_slack == pytest.approx((1 - phase) * UI - hold, abs=1e-12)


@pytest.mark.parametrize("parity", [0, 1])
def test_each_edge_takes_its_own_bit(parity):
    time, data, clock = lane_flop(0.5, parity)
    edges = START + LATENCY + UI * (np.arange(parity, len(SENT), 2) + 0.5)
    index = capture_index(time, data, edges, HALF, SENT, START)
    assert list(index[:4]) == [parity, parity + 2, parity + 4, parity + 6]


def test_capture_of_another_pattern_fails():
    time, data, clock = lane_flop(0.5, 0, sent=prbs(9, 190, seed=0x1AB))
    with pytest.raises(LaneError):
        capture_margins(time, data, clock, HALF, SENT, START, 0.0, 0.0)


def test_capture_without_clock_fails():
    time, data, _ = lane_flop(0.5, 0)
    with pytest.raises(LaneError):
        capture_margins(time, data, np.zeros_like(time), HALF, SENT, START, 0.0, 0.0)


def lane_table(odd_phase, even_phase):
    time, odd, odd_clock = lane_flop(odd_phase, 1)
    _, even, even_clock = lane_flop(even_phase, 0)
    return {"time": time, "v(xlane.xdmodd.dd)": odd, "v(xlane.xdmodd.ckd)": odd_clock,
            "v(xlane.xdmeven.dd)": even, "v(xlane.xdmeven.ckd)": even_clock}


@pytest.mark.parametrize("odd_phase, even_phase", [(0.3, 0.6), (0.6, 0.3), (0.75, 0.45), (0.45, 0.75)])
def test_figures_take_the_least_of_both_demultiplexers(odd_phase, even_phase):
    figures = capture_figures(lane_table(odd_phase, even_phase), SENT, START, VDD, 20e-12, 50e-12)
    setup = min(odd_phase, even_phase) * UI - 20e-12
    hold = (1 - max(odd_phase, even_phase)) * UI - 50e-12
    assert figures["capture_setup_slack_ps"] == pytest.approx(setup * 1e12, abs=1)
    assert figures["capture_hold_slack_ps"] == pytest.approx(hold * 1e12, abs=1)
    assert figures["capture_slack_ps"] == pytest.approx(min(setup, hold) * 1e12, abs=1)
    assert figures["capture_setup_ps"] == pytest.approx(20)
    assert figures["capture_hold_ps"] == pytest.approx(50)


def test_figures_without_a_demultiplexer_fail():
    table = lane_table(0.5, 0.5)
    del table["v(xlane.xdmeven.ckd)"]
    with pytest.raises(WaveError):
        capture_figures(table, SENT, START, VDD, 0.0, 0.0)
