# ==============================================================================
# test_pdlag_post.py  -  checks of the pump delay and pole fit
# ==============================================================================

import numpy as np
import pytest

from incleva import pdlag_post
from incleva.pdgain_deck import PATTERN, lag_jump_time
from incleva.pdlag_post import LagError
from incleva.waves import WaveError

JUMP = lag_jump_time()
STOP = JUMP + 4 * PATTERN
STEP = 80e-12
EDGE_CHARGE = 8e-15
OFFSETS = (0.43e-9, 2.83e-9, 3.63e-9, 4.43e-9)


# ------------------------------------------------------------------------------
# Synthetic chains
# ------------------------------------------------------------------------------

def held_edges():
    return np.array(sorted(k * PATTERN + offset for k in range(8) for offset in OFFSETS
                           if k * PATTERN + offset < STOP))


def square(time, edges):
    """+-0.2 V, changing sign at each edge through a 30 ps ramp."""
    level = np.full(len(time), -0.2)
    for k, edge in enumerate(edges):
        sign = 1 if k % 2 == 0 else -1
        level += sign * 0.4 * np.clip((time - edge) / 30e-12 + 0.5, 0, 1)
    return level


def chains(delay, pole, step=STEP, charge=EDGE_CHARGE, extra=None):
    """Time, held and stepped currents and data, the stepped chain's edges moved by step after JUMP."""
    time = np.arange(0, STOP, 5e-12)
    held = held_edges()
    moved = np.where(held > JUMP, held - step, held)
    mid = (held + moved) / 2
    pulse_train = 20e-6 * np.sin(2 * np.pi * time / PATTERN) ** 2
    response = np.zeros(len(time))
    for edge in mid[held > JUMP]:
        after = time - edge - delay
        if pole > 0:
            response += np.where(after > 0, charge / pole * np.exp(-np.clip(after, 0, None) / pole), 0)
        else:
            response[np.searchsorted(time, edge + delay)] += charge / 5e-12
    if extra is not None:
        response += extra(time)
    return {"time": time, "i_held": pulse_train, "i_step": pulse_train + response,
            "data_held": square(time, held), "data_step": square(time, moved)}


def write_table(path, table, names=("time", "i_held", "i_step", "data_held", "data_step")):
    lines = [" ".join(names)] + [" ".join(f"{table[name][k]:.12e}" for name in names)
                                 for k in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known delay and pole
# ------------------------------------------------------------------------------

def test_known_delay_and_pole_are_recovered():
    result = pdlag_post.figures(chains(2.0e-9, 0.75e-9), JUMP)
    assert result["delay_ns"] == pytest.approx(2.0, rel=0.03)
    assert result["pole_ns"] == pytest.approx(0.75, rel=0.03)
    assert result["lag_ns"] == pytest.approx(2.75, rel=0.03)
    assert result["step_ui"] == pytest.approx(0.1, rel=1e-3)
    assert result["edge_charge_fc"] == pytest.approx(8.0, rel=0.03)
    assert result["step_gain_ua_per_ui"] == pytest.approx(8e-15 * 4 / PATTERN / 0.1 * 1e6, rel=0.03)
    assert result["fit_residual_pct"] < 0.5


def test_a_pole_twice_as_long_is_seen():
    result = pdlag_post.figures(chains(2.0e-9, 1.5e-9), JUMP)
    assert result["delay_ns"] == pytest.approx(2.0, rel=0.03)
    assert result["pole_ns"] == pytest.approx(1.5, rel=0.03)


def test_delay_and_pole_are_not_swapped():
    result = pdlag_post.figures(chains(0.75e-9, 2.0e-9), JUMP)
    assert result["delay_ns"] == pytest.approx(0.75, rel=0.03)
    assert result["pole_ns"] == pytest.approx(2.0, rel=0.03)


def test_a_pure_delay_gives_no_pole():
    result = pdlag_post.figures(chains(1.2e-9, 0.0), JUMP)
    assert result["delay_ns"] == pytest.approx(1.2, abs=0.03)
    assert result["pole_ns"] < 0.03


def test_a_step_the_other_way_gives_the_same_lag():
    result = pdlag_post.figures(chains(2.0e-9, 0.75e-9, step=-STEP, charge=-EDGE_CHARGE), JUMP)
    assert result["step_ui"] == pytest.approx(-0.1, rel=1e-3)
    assert result["edge_charge_fc"] == pytest.approx(-8.0, rel=0.03)
    assert result["step_gain_ua_per_ui"] > 0
    assert result["lag_ns"] == pytest.approx(2.75, rel=0.03)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_swapped_currents_fail():
    table = chains(2.0e-9, 0.75e-9)
    table["i_held"], table["i_step"] = table["i_step"], table["i_held"]
    with pytest.raises(LagError, match="other way"):
        pdlag_post.figures(table, JUMP)


def test_chains_that_differ_before_the_step_fail():
    table = chains(2.0e-9, 0.75e-9)
    table["i_step"] = table["i_step"] + 5e-9
    with pytest.raises(LagError, match="before the step"):
        pdlag_post.figures(table, JUMP)


def test_a_response_that_is_no_delay_and_pole_fails():
    def ringing(time):
        return np.where(time > JUMP + 2e-9, 30e-6 * np.sin(2 * np.pi * (time - JUMP) / 3e-9), 0)
    with pytest.raises(LagError, match="unexplained"):
        pdlag_post.figures(chains(2.0e-9, 0.75e-9, extra=ringing), JUMP)


def test_no_step_in_the_data_fails():
    table = chains(2.0e-9, 0.75e-9, step=0.0)
    with pytest.raises(LagError, match="less than"):
        pdlag_post.figures(table, JUMP)


def test_a_short_run_fails():
    table = chains(2.0e-9, 0.75e-9)
    keep = table["time"] < JUMP + 2 * PATTERN
    with pytest.raises(LagError, match="after the step"):
        pdlag_post.figures({name: values[keep] for name, values in table.items()}, JUMP)


def test_time_that_does_not_rise_fails():
    table = chains(2.0e-9, 0.75e-9)
    table["time"] = table["time"].copy()
    table["time"][500] = table["time"][499]
    with pytest.raises(LagError, match="does not rise"):
        pdlag_post.figures(table, JUMP)


def test_missing_column_fails():
    table = chains(2.0e-9, 0.75e-9)
    del table["data_step"]
    with pytest.raises(WaveError, match="data_step"):
        pdlag_post.figures(table, JUMP)


def test_run_folder_without_table_or_cpu_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdlag_post.main() == 1
    write_table(tmp_path / "pdlag.txt", chains(2.0e-9, 0.75e-9))
    assert pdlag_post.main() == 1
    assert "ngspice_cpu" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "ngspice_cpu").write_text("100.0\n")
    (tmp_path / "pdlag.txt").write_text("time i_held i_step data_held data_step\n0 1 2 3\n1 2 x 4 5\n")
    assert pdlag_post.main() == 1


def test_run_folder_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "pdlag.txt", chains(2.0e-9, 0.75e-9))
    (tmp_path / "ngspice_cpu").write_text("120.5\n")
    assert pdlag_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lag_ns"]) == pytest.approx(2.75, rel=0.03)
    assert float(printed["cpu_seconds"]) == pytest.approx(120.5)
    assert set(printed) == {"delay_ns", "pole_ns", "lag_ns", "step_ui", "edge_charge_fc",
                            "step_gain_ua_per_ui", "fit_residual_pct", "cpu_seconds"}
