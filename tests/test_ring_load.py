# ==============================================================================
# test_ring_load.py  -  next-stage capacitance from ring periods
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ring_load", ROOT / "tools" / "ring_load.py")
ring_load = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring_load)


def test_straight_line_gives_the_known_capacitance():
    bare, slope = 1.5, 0.0005  # ns, ns per fF
    assert ring_load.equivalent_ff(bare, bare + 50 * slope, bare + 41 * slope, 50) == pytest.approx(41.0)


def test_swapped_runs_fail():
    with pytest.raises(ring_load.LoadError):
        ring_load.equivalent_ff(1.56, 1.50, 1.55, 50)
    with pytest.raises(ring_load.LoadError):
        ring_load.equivalent_ff(1.50, 1.56, 1.49, 50)


def test_period_is_read_once():
    assert ring_load.read_period("first = 1e-9\nperiod_ns = 1.55789\n") == pytest.approx(1.55789)


@pytest.mark.parametrize("log", ["", "period_ns = 1.5\nperiod_ns = 1.6\n", "period_ns = -1\n", "period_ns = nan\n"])
def test_missing_or_bad_period_fails(log):
    with pytest.raises(ring_load.LoadError):
        ring_load.read_period(log)


def test_deck_holds_the_lane_stages(tmp_path):
    (tmp_path / "run.sp").write_text("* header\n.param vdd=1.8\n.include cells.spice\nVsup vdd 0 1.8\n")
    text = ring_load.deck(tmp_path, "lane")
    assert ".param vdd=1.8" in text
    assert "Vsup vdd 0 1.8" not in text
    for instance in ("Xdiv2", "Xmux", "Xcvco", "XL1", "XL4", "Xcck", "Xcckn"):
        assert f"\n{instance} " in text
    assert "Cnextp" not in text


def test_deck_without_cells_line_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* header\n.param vdd=1.8\n")
    with pytest.raises(ring_load.LoadError):
        ring_load.deck(tmp_path, "none")
