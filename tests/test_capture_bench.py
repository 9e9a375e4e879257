# ==============================================================================
# test_capture_bench.py  -  capture bench at the eye floor
# ==============================================================================

import numpy as np
import pytest

from incleva.capture import (DATA_START, EYE_FLOOR, RING, CaptureError, floor_deck, floor_pattern, judge,
                             latch_input, ring_lines, sent_bits, word_errors)
from incleva.decks import UI
from incleva.spice import SimulationError
from incleva.waves import WaveError

VDD   = 1.8
HALF  = VDD / 2
STEP  = 2e-12
RAMP  = 20e-12
LAG   = 8              # bits from the source to the newest bit of a captured word
SETUP = 200e-12
HOLD  = 10e-12

SENT, FIRST, COUNT = sent_bits()
TIME = np.arange(0.0, DATA_START + (len(SENT) + 4) * UI, STEP)


def stepped(changes, values, low=0.0, high=VDD):
    """Trace at values[0] until changes[0], then each later value from its change, with RAMP-long ramps."""
    level = [high if value else low for value in values]
    points = [(TIME[0], level[0])]
    for change, before, after in zip(changes, level, level[1:]):
        if after != before:
            points += [(change - RAMP / 2, before), (change + RAMP / 2, after)]
    points.append((TIME[-1], level[-1]))
    return np.interp(TIME, *zip(*points))


def square(rises, period):
    """Logic clock rising at rises, high for half of period."""
    edges = np.sort(np.concatenate([rises, rises + period / 2]))
    return stepped(edges, [k % 2 for k in range(edges.size + 1)])


# ------------------------------------------------------------------------------
# Synthetic floor run
# ------------------------------------------------------------------------------

def latch_data(shift=0.0, amplitude=EYE_FLOOR / 2):
    """Latch input crossing midway between clock crossings, shift UI early."""
    changes = DATA_START + (np.arange(1, len(SENT)) - shift) * UI
    return stepped(changes, SENT, -amplitude, amplitude)


def latch_clock():
    """Differential clock crossing at every bit centre."""
    return 0.2 * np.sin(np.pi * (TIME - DATA_START - UI / 2) / UI)


def words(rdata_order=range(8), flip=None):
    """rdata and rclk with rclk rising 4.5 UI into a word, LAG bits behind the source."""
    rises = DATA_START + (8 * np.arange(2, len(SENT) // 8 + 2) + 4.5) * UI
    rclk = square(rises, 8 * UI)
    oldest = 8 * np.arange(2, len(SENT) // 8 + 2) + 4 - LAG - 7
    traces = []
    for k in rdata_order:
        values = [0] + [SENT[index + k] if 0 <= index + k < len(SENT) else 0 for index in oldest]
        if flip is not None and flip[1] == k:
            values[flip[0] + 1] ^= 1
        traces.append(stepped(rises - 4 * UI, values))
    return traces, rclk


def flop(parity, available):
    """Data at a capture flop, changing 1.5 UI after its bit at the source, and its clock available later."""
    bits = SENT[parity::2]
    changes = DATA_START + (np.arange(parity, len(SENT), 2) + 1.5) * UI
    data = stepped(changes[1:], bits)
    return data, square(changes + available, 2 * UI)


def table(odd=500e-12, even=700e-12, **changes):
    rdata, rclk = words()
    odd_data, odd_clock = flop(1, odd)
    even_data, even_clock = flop(0, even)
    columns = {"time": TIME, "v(dp)-v(dn)": latch_data(), "v(ckp)-v(ckn)": latch_clock(), "v(rclk)": rclk,
               "v(xdmodd.dd)": odd_data, "v(xdmodd.ckd)": odd_clock,
               "v(xdmeven.dd)": even_data, "v(xdmeven.ckd)": even_clock}
    columns |= {f"v(rdata{k})": trace for k, trace in enumerate(rdata)}
    return columns | changes


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def isolated(bits, value, run):
    """Positions of bits equal to value with run bits of the other value before and one after."""
    return [k for k in range(run, len(bits) - 1)
            if bits[k] == value and bits[k + 1] != value and all(b != value for b in bits[k - run:k])]


@pytest.mark.parametrize("run", [4, 6])
def test_isolated_bits_of_both_polarities_at_every_word_position(run):
    bits = floor_pattern(run)
    assert len(bits) == 2 * (8 * (run + 1) + 1)
    for value in (0, 1):
        places = isolated(bits, value, run)
        assert len(places) == 8
        assert sorted(k % 8 for k in places) == list(range(8))


@pytest.mark.parametrize("run", [0, 3, 7])
def test_runs_that_repeat_word_positions_fail(run):
    with pytest.raises(ValueError):
        floor_pattern(run)


def test_body_sits_between_toggling_frames():
    assert SENT[:FIRST] == [1, 1, 0, 0, 1, 1, 0, 0]
    assert SENT[FIRST:FIRST + COUNT] == floor_pattern()
    assert SENT[FIRST + COUNT:] == [1, 1, 0, 0] * 3


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_ring_sines_are_opposite_and_start_at_their_common_mode():
    lines = ring_lines("ss_hot").splitlines()
    drop, swing = RING["ss_hot"]
    assert lines[0] == f"Vringp ringp 0 sin({{vdd-{drop:g}}} {swing / 4:g} 6.25e+08 1e-09)"
    assert lines[2] == f"Vringn ringn 0 sin({{vdd-{drop:g}}} {-swing / 4:g} 6.25e+08 1e-09)"
    assert lines[1] == "Rringp ringp vcop 446" and lines[3] == "Rringn ringn vcon 446"


def test_deck_holds_the_lane_path_and_fails_at_an_unknown_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loop_filter vctrl park vpark vss\nR1 vctrl mid 2k\nC1 mid vss 100p\n.ends\n")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt"}
    deck = floor_deck(env, SENT)
    for line in ("xdmodd   odd  ckcmosn load", "xdmeven  even ckcmos  load", "xwdiv    ckcmos en load rclk",
                 "Cw_ckcmosn  ckcmosn  0  10f", "Rdp dsp dp 170", "Cdata dp dn 3e-13", ".ic v(vctrl)=0.85 v(xlf.mid)=0.85"):
        assert line in deck
    assert f"tran 2p {DATA_START + len(SENT) * UI:.4e}" in deck
    with pytest.raises(SimulationError):
        floor_deck(env | {"SIGNOFF_CORNER": "ff_hot"}, SENT)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

def test_words_in_order_are_all_checked():
    rdata, rclk = words()
    checked, wrong = word_errors(TIME, rdata, rclk, HALF, SENT, DATA_START, FIRST, COUNT)
    assert (checked, wrong) == (COUNT // 8 - 1, 0)


def test_one_wrong_bit_is_one_wrong_word():
    rdata, rclk = words(flip=(4, 5))
    assert word_errors(TIME, rdata, rclk, HALF, SENT, DATA_START, FIRST, COUNT)[1] == 1


@pytest.mark.parametrize("order", [[1, 0, 2, 3, 4, 5, 6, 7], list(range(7, -1, -1))])
def test_words_out_of_order_are_wrong(order):
    rdata, rclk = words(order)
    assert word_errors(TIME, rdata, rclk, HALF, SENT, DATA_START, FIRST, COUNT)[1] > 0


def test_missing_or_irregular_rclk_fails():
    rdata, rclk = words()
    with pytest.raises(CaptureError):
        word_errors(TIME, rdata, np.zeros_like(TIME), HALF, SENT, DATA_START, FIRST, COUNT)
    gap = (TIME > DATA_START + 40 * UI) & (TIME < DATA_START + 50 * UI)
    with pytest.raises(CaptureError):
        word_errors(TIME, rdata, np.where(gap, 0.0, rclk), HALF, SENT, DATA_START, FIRST, COUNT)


def test_run_too_short_for_the_checked_bits_fails():
    rdata, rclk = words()
    short = TIME < DATA_START + (FIRST + COUNT // 2) * UI
    with pytest.raises(CaptureError):
        word_errors(TIME[short], [trace[short] for trace in rdata], rclk[short], HALF, SENT, DATA_START, FIRST,
                    COUNT)


# ------------------------------------------------------------------------------
# Latch input
# ------------------------------------------------------------------------------

def test_latch_eye_and_phase_of_a_known_input():
    height, phase = latch_input(TIME, latch_data(), latch_clock(), SENT, FIRST, COUNT)
    assert height == pytest.approx(EYE_FLOOR, abs=1e-6)
    assert phase == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_early_data_reads_positive(shift):
    _, phase = latch_input(TIME, latch_data(shift), latch_clock(), SENT, FIRST, COUNT)
    assert phase == pytest.approx(shift, abs=2e-3)


def test_latch_input_of_another_pattern_fails():
    other = stepped(DATA_START + np.arange(1, len(SENT)) * UI, [k % 2 for k in range(len(SENT))], -0.03, 0.03)
    with pytest.raises(ValueError):
        latch_input(TIME, other, latch_clock(), SENT, FIRST, COUNT)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("odd, even", [(500e-12, 700e-12), (700e-12, 500e-12), (450e-12, 1250e-12),
                                       (1250e-12, 450e-12)])
def test_figures_take_the_least_of_both_demultiplexers(odd, even):
    figures = judge(table(odd, even), SENT, FIRST, COUNT, VDD, SETUP, HOLD)
    setup = min(odd, even) - SETUP
    hold = 2 * UI - max(odd, even) - HOLD
    assert figures["capture_setup_slack_ps"] == pytest.approx(setup * 1e12, abs=1)
    assert figures["capture_hold_slack_ps"] == pytest.approx(hold * 1e12, abs=1)
    assert figures["capture_slack_ps"] == pytest.approx(min(setup, hold) * 1e12, abs=1)
    assert figures["bits_checked"] == (COUNT // 8 - 1) * 8
    assert figures["latch_eye_mv"] == pytest.approx(EYE_FLOOR * 1e3, abs=1e-3)


def test_clock_on_the_wrong_edge_moves_the_slack():
    columns = table()
    columns["v(xdmodd.ckd)"] = VDD - columns["v(xdmodd.ckd)"]
    figures = judge(columns, SENT, FIRST, COUNT, VDD, SETUP, HOLD)
    assert figures["capture_hold_slack_ps"] == pytest.approx((UI - 500e-12 - HOLD) * 1e12, abs=1)


def test_wrong_word_fails():
    rdata, _ = words(flip=(6, 2))
    with pytest.raises(CaptureError, match="words differ"):
        judge(table(**{"v(rdata2)": rdata[2]}), SENT, FIRST, COUNT, VDD, SETUP, HOLD)


@pytest.mark.parametrize("data, message", [(latch_data(amplitude=0.04), "floor"), (latch_data(0.15), "zero")])
def test_stimulus_off_the_floor_or_the_zero_fails(data, message):
    with pytest.raises(CaptureError, match=message):
        judge(table(**{"v(dp)-v(dn)": data}), SENT, FIRST, COUNT, VDD, SETUP, HOLD)


def test_missing_column_fails():
    columns = table()
    del columns["v(xdmeven.dd)"]
    with pytest.raises(WaveError):
        judge(columns, SENT, FIRST, COUNT, VDD, SETUP, HOLD)
