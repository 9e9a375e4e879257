# ==============================================================================
# test_vwin.py  -  window thresholds, hysteresis and current readings
# ==============================================================================

import numpy as np
import pytest

from incleva import vwin
from incleva.spice import SimulationError
from incleva.waves import WaveError

VDD = 1.8
LEVELS = vwin.Thresholds(low_assert=0.600, low_release=0.613, high_assert=1.100, high_release=1.087)
STEP = 20e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def drive(plan=None):
    plan = plan or vwin.sweep()
    times, levels = zip(*plan.points)
    time = np.arange(0.0, times[-1], STEP)
    return time, np.interp(time, times, levels)


def monitor(vctrl, levels=LEVELS):
    """Ideal comparators with hysteresis, as rail levels."""
    low, high = False, False
    vlow, vhigh = [], []
    for level in vctrl:
        low = level < levels.low_release if low else level < levels.low_assert
        high = level > levels.high_release if high else level > levels.high_assert
        vlow.append(VDD if low else 0.0)
        vhigh.append(VDD if high else 0.0)
    return np.array(vlow), np.array(vhigh)


def write_run(folder, columns=None, scalars="vctrl_cap_f = 1.3e-14\n", supply=(5e-6, 7e-6, 6e-6)):
    """The files of one bench run, with supply current per hold."""
    plan = vwin.sweep()
    time, vctrl = drive(plan)
    vlow, vhigh = monitor(vctrl)
    current = np.full(time.shape, 1e-6)
    for (start, end), value in zip(plan.holds, supply):
        current[(time >= start) & (time <= end)] = value
    table = {
        "time": time, "v(src)": vctrl, "v(vctrl)": vctrl + 5e-5 * (np.abs(vlow - np.roll(vlow, 1)) > 1),
        "v(vlow)": vlow, "v(vhigh)": vhigh, "i(von)": current,
        "v(vlowoff)": np.zeros_like(time), "v(vhighoff)": np.zeros_like(time), "i(voff)": np.full(time.shape, 2e-10),
        "v(vloww)": np.zeros_like(time), "v(vhighw)": np.zeros_like(time),
    }
    if columns:
        columns(table)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / vwin.SWEEP_FILE).write_text("\n".join(lines) + "\n")
    if scalars is not None:
        (folder / vwin.SCALAR_FILE).write_text(scalars)
    return plan


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_known_thresholds_in_both_directions():
    time, vctrl = drive()
    vlow, vhigh = monitor(vctrl)
    found = vwin.window_thresholds(time, vctrl, vctrl, vlow, vhigh, VDD / 2)
    for name in vwin.Thresholds._fields:
        assert getattr(found, name) == pytest.approx(getattr(LEVELS, name), abs=2e-4)


def test_hysteresis_sign_follows_each_edge():
    wide = vwin.Thresholds(low_assert=0.590, low_release=0.620, high_assert=1.110, high_release=1.080)
    time, vctrl = drive()
    found = vwin.window_thresholds(time, vctrl, vctrl, *monitor(vctrl, wide), VDD / 2)
    assert found.low_release - found.low_assert == pytest.approx(0.030, abs=4e-4)
    assert found.high_assert - found.high_release == pytest.approx(0.030, abs=4e-4)


def test_swapped_outputs_fail():
    time, vctrl = drive()
    vlow, vhigh = monitor(vctrl)
    with pytest.raises(WaveError):
        vwin.window_thresholds(time, vctrl, vctrl, vhigh, vlow, VDD / 2)


def test_inverted_output_fails():
    time, vctrl = drive()
    vlow, vhigh = monitor(vctrl)
    with pytest.raises(WaveError):
        vwin.window_thresholds(time, vctrl, vctrl, VDD - vlow, vhigh, VDD / 2)


def test_chatter_fails():
    time, vctrl = drive()
    vlow, vhigh = monitor(vctrl)
    first = np.nonzero(vhigh > 0)[0][0]
    vhigh[first + 5:first + 10] = 0.0
    with pytest.raises(WaveError, match="vhigh has 2"):
        vwin.window_thresholds(time, vctrl, vctrl, vlow, vhigh, VDD / 2)


def test_output_that_never_asserts_fails():
    time, vctrl = drive()
    _, vhigh = monitor(vctrl)
    with pytest.raises(WaveError, match="vlow has 0"):
        vwin.window_thresholds(time, vctrl, vctrl, np.zeros_like(time), vhigh, VDD / 2)


def test_direction_comes_from_the_drive():
    time, vctrl = drive()
    vlow, vhigh = monitor(vctrl)
    kicked = vctrl.copy()
    edge = np.nonzero(np.diff(vlow) > 0)[0][0]
    kicked[edge:edge + 3] += 1e-3
    found = vwin.window_thresholds(time, kicked, vctrl, vlow, vhigh, VDD / 2)
    assert found.low_assert == pytest.approx(LEVELS.low_assert + 1e-3, abs=2e-4)


# ------------------------------------------------------------------------------
# Holds and worst readings
# ------------------------------------------------------------------------------

def test_hold_means_leave_out_the_settling():
    time = np.linspace(0.0, 10e-6, 1001)
    signal = np.where(time < 2e-6, 50e-6, 5e-6)
    signal[(time > 6e-6) & (time <= 10e-6)] = 8e-6
    means = vwin.hold_means(time, signal, [(1e-6, 5e-6), (5.5e-6, 10e-6)], 1e-6)
    assert means == pytest.approx([5e-6, 8e-6], rel=1e-6)
    with pytest.raises(WaveError):
        vwin.hold_means(time, signal, [(20e-6, 30e-6)], 1e-6)


def test_worst_in_both_orders():
    assert vwin.worst([4e-6, 7e-6, 5e-6]) == 7e-6
    assert vwin.worst([7e-6, 4e-6, 5e-6]) == 7e-6
    assert vwin.worst([5e-6, 4e-6, 7e-6]) == 7e-6
    with pytest.raises(WaveError):
        vwin.worst([])


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def test_sweep_crosses_each_span_slowly_both_ways():
    plan = vwin.sweep()
    times, levels = map(np.array, zip(*plan.points))
    assert levels[0] == levels[-1] == vwin.PARK_V
    assert levels.min() == vwin.BOTTOM and levels.max() == vwin.TOP
    crossed = []
    for start, end in plan.slow:
        a, b = np.interp([start, end], times, levels)
        assert abs(b - a) / (end - start) == pytest.approx(vwin.SLOW)
        crossed.append((round(min(a, b), 3), round(max(a, b), 3), b > a))
    assert sorted(crossed) == sorted([(*vwin.LOW_SPAN, False), (*vwin.LOW_SPAN, True),
                                      (*vwin.HIGH_SPAN, True), (*vwin.HIGH_SPAN, False)])
    held = [float(np.interp(0.5 * (start + end), times, levels)) for start, end in plan.holds]
    assert held == [vwin.BOTTOM, vwin.TOP, vwin.PARK_V]


def test_deck_uses_the_real_bias_and_the_corner_files():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = vwin.deck(env, vwin.sweep())
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert sorted(cells) == ["bias", "bias", "vwin", "vwin", "vwin"]
    assert "tran " in text and "ac lin" in text


# ------------------------------------------------------------------------------
# Whole runs from their files
# ------------------------------------------------------------------------------

def test_analyse_reads_every_figure(tmp_path):
    plan = write_run(tmp_path)
    found, figures = vwin.analyse(tmp_path, plan, VDD)
    assert found.low_assert == pytest.approx(LEVELS.low_assert, abs=2e-4)
    assert found.high_release == pytest.approx(LEVELS.high_release, abs=2e-4)
    assert figures["supply_ua"] == pytest.approx(7.0, rel=1e-3)
    assert figures["supply_off_na"] == pytest.approx(0.2, rel=1e-3)
    assert figures["vctrl_cap_ff"] == pytest.approx(13.0)
    assert figures["vctrl_kick_mv"] == pytest.approx(0.05, rel=1e-3)
    assert figures["off_output_v"] == 0.0 and figures["wake_output_v"] == 0.0


def test_worst_supply_in_either_hold_order(tmp_path):
    plan = write_run(tmp_path, supply=(9e-6, 5e-6, 6e-6))
    assert vwin.analyse(tmp_path, plan, VDD)[1]["supply_ua"] == pytest.approx(9.0, rel=1e-3)


def test_missing_or_garbled_files_fail(tmp_path):
    plan = write_run(tmp_path, scalars=None)
    with pytest.raises(WaveError):
        vwin.analyse(tmp_path, plan, VDD)

    write_run(tmp_path, scalars="vctrl_cap_f = nan\n")
    with pytest.raises(WaveError):
        vwin.analyse(tmp_path, plan, VDD)

    write_run(tmp_path, scalars="other = 1\n")
    with pytest.raises(WaveError):
        vwin.analyse(tmp_path, plan, VDD)

    write_run(tmp_path, columns=lambda table: table.pop("v(vhigh)"))
    with pytest.raises(WaveError):
        vwin.analyse(tmp_path, plan, VDD)

    (tmp_path / vwin.SWEEP_FILE).write_text("time v(vctrl)\n0 0.85\n1e-9 garbled\n")
    with pytest.raises(WaveError):
        vwin.analyse(tmp_path, plan, VDD)

    (tmp_path / vwin.SWEEP_FILE).unlink()
    with pytest.raises(WaveError):
        vwin.analyse(tmp_path, plan, VDD)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        vwin.main()
