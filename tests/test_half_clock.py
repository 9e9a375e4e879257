# ==============================================================================
# test_half_clock.py  -  checks of the half-speed clock figures
# ==============================================================================

import numpy as np
import pytest

from incleva import half_clock
from incleva.half_clock import HalfClockError
from incleva.waves import WaveError

RING_HZ = 625e6
NAMES = ("time", "ring", "clock", "divider")


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def run(ring_hz=RING_HZ, clock_hz=RING_HZ / 2, clock_peak=0.4, stop=260e-9, clock=None):
    time = np.arange(0, stop, 5e-12)
    ring = 0.15 * np.sin(2 * np.pi * ring_hz * time)
    if clock is None:
        clock = clock_peak * np.tanh(4 * np.sin(2 * np.pi * clock_hz * time + 0.3))
    else:
        clock = clock(time)
    divider = 0.25 * np.sin(2 * np.pi * RING_HZ / 2 * time + 0.3)
    return {"time": time, "ring": ring, "clock": clock, "divider": divider}


def write_table(path, table, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{table[name][k]:.12e}" for name in names)
                                 for k in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_divided_clock_reads_a_ratio_of_two_and_its_swing():
    figures = half_clock.figures(run())
    assert figures["ring_mhz"] == pytest.approx(625.0, rel=1e-4)
    assert figures["clock_mhz"] == pytest.approx(312.5, rel=1e-4)
    assert figures["period_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["clock_swing_mvppd"] == pytest.approx(800.0, rel=1e-3)
    assert figures["divider_swing_mvppd"] == pytest.approx(500.0, rel=1e-3)


def test_swapped_frequencies_read_a_ratio_of_one_half():
    figures = half_clock.figures(run(ring_hz=RING_HZ / 2, clock_hz=RING_HZ))
    assert figures["period_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_feed_through_of_the_ring_reads_a_ratio_of_one():
    figures = half_clock.figures(run(clock=lambda t: 0.025 * np.sin(2 * np.pi * RING_HZ * t)))
    assert figures["period_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["clock_swing_mvppd"] == pytest.approx(50.0, rel=1e-3)


def test_swing_is_the_weakest_lobe_in_either_order():
    def weak_at(when):
        def clock(t):
            full = 0.4 * np.sin(2 * np.pi * RING_HZ / 2 * t)
            return np.where(np.abs(t - when) < 1.6e-9, 0.25 * full, full)
        return clock
    early = half_clock.figures(run(clock=weak_at(160e-9)))
    late = half_clock.figures(run(clock=weak_at(240e-9)))
    assert early["clock_swing_mvppd"] == pytest.approx(200.0, rel=1e-2)
    assert late["clock_swing_mvppd"] == pytest.approx(200.0, rel=1e-2)


def test_a_stuck_clock_reads_zero_ratio_and_swing():
    figures = half_clock.figures(run(clock=lambda t: np.full(len(t), 0.003)))
    assert figures["period_ratio"] == 0.0
    assert figures["clock_mhz"] == 0.0
    assert figures["clock_swing_mvppd"] == 0.0


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_a_stopped_ring_fails():
    table = run()
    table["ring"] = np.full(len(table["time"]), 0.002)
    with pytest.raises(HalfClockError, match="crossed zero"):
        half_clock.figures(table)


def test_a_run_that_ends_before_the_window_fails():
    with pytest.raises(HalfClockError, match="not over"):
        half_clock.figures(run(stop=200e-9))


def test_a_missing_column_fails():
    table = run()
    del table["divider"]
    with pytest.raises(WaveError, match="divider"):
        half_clock.figures(table)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveError):
        half_clock.analyse(tmp_path)
    write_table(tmp_path / half_clock.TABLE, run())
    (tmp_path / half_clock.TABLE).write_text((tmp_path / half_clock.TABLE).read_text().replace("e-", "x-", 3))
    with pytest.raises(WaveError):
        half_clock.analyse(tmp_path)


def test_a_run_without_its_cpu_time_fails(tmp_path):
    write_table(tmp_path / half_clock.TABLE, run())
    with pytest.raises(HalfClockError, match="CPU"):
        half_clock.analyse(tmp_path)
    (tmp_path / "ngspice_cpu").write_text("12.5\n")
    assert half_clock.analyse(tmp_path)["cpu_seconds"] == 12.5
