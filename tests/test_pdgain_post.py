# ==============================================================================
# test_pdgain_post.py  -  checks of the detector gain figures
# ==============================================================================

import numpy as np
import pytest

from incleva import pdgain_post
from incleva.pdgain_post import PdgainError
from incleva.waves import WaveError

PHASES = np.round(np.arange(-0.4, 0.41, 0.1), 3)


def write_sweep(folder, phase, current, cpu="87.5"):
    lines = [" phase_ui          i_net_ua         "]
    lines += [f"{p: .10e} {i: .10e} " for p, i in zip(phase, current)]
    (folder / "pdgain.txt").write_text("\n".join(lines) + "\n")
    if cpu is not None:
        (folder / "ngspice_cpu").write_text(cpu + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = pdgain_post.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return code, printed


# ------------------------------------------------------------------------------
# Known curves
# ------------------------------------------------------------------------------

def test_linear_curve_gives_slope_and_zero():
    current = 50 * (PHASES - 0.03)
    result = pdgain_post.figures(PHASES, current)
    assert result["kpd_ua_per_ui"] == pytest.approx(50, rel=1e-9)
    assert result["zero_phase_ui"] == pytest.approx(0.03, abs=1e-9)
    assert result["i_lock_ua"] == pytest.approx(-1.5, rel=1e-9)
    assert result["i_span_ua"] == pytest.approx(40, rel=1e-9)


def test_swapped_sign_gives_negative_gain():
    current = -50 * (PHASES - 0.03)
    result = pdgain_post.figures(PHASES, current)
    assert result["kpd_ua_per_ui"] == pytest.approx(-50, rel=1e-9)
    assert result["zero_phase_ui"] == pytest.approx(0.03, abs=1e-9)
    assert result["i_lock_ua"] == pytest.approx(1.5, rel=1e-9)


def test_factor_two_is_seen():
    result = pdgain_post.figures(PHASES, 100 * (PHASES + 0.05))
    assert result["kpd_ua_per_ui"] == pytest.approx(100, rel=1e-9)
    assert result["zero_phase_ui"] == pytest.approx(-0.05, abs=1e-9)
    assert result["i_lock_ua"] == pytest.approx(5, rel=1e-9)
    assert result["i_span_ua"] == pytest.approx(80, rel=1e-9)


def test_fit_ignores_saturated_ends():
    current = np.clip(50 * PHASES, -12, 12)
    result = pdgain_post.figures(PHASES, current)
    assert result["kpd_ua_per_ui"] == pytest.approx(50, rel=1e-9)
    assert result["i_span_ua"] == pytest.approx(24, rel=1e-9)


def test_fit_window_follows_the_zero():
    current = np.where(PHASES < 0.1, 50 * (PHASES - 0.2), 20 * (PHASES - 0.2))
    result = pdgain_post.figures(PHASES, current)
    assert result["zero_phase_ui"] == pytest.approx(0.2, abs=1e-9)
    x = PHASES[PHASES >= -1e-9]
    y = current[PHASES >= -1e-9]
    assert result["kpd_ua_per_ui"] == pytest.approx(np.polyfit(x, y, 1)[0], rel=1e-9)


# ------------------------------------------------------------------------------
# Unequal values in both orders
# ------------------------------------------------------------------------------

def test_unequal_ends_in_both_orders():
    current = np.array([-30.0, -31.0, -20.0, -10.0, 2.0, 12.0, 44.0, 45.0, 40.0])
    forward = pdgain_post.figures(PHASES, current)
    backward = pdgain_post.figures(PHASES[::-1], current[::-1])
    assert forward == backward
    assert forward["i_span_ua"] == pytest.approx(76, rel=1e-9)
    assert forward["i_lock_ua"] == pytest.approx(2, rel=1e-9)
    assert forward["zero_phase_ui"] == pytest.approx(-1 / 60, abs=1e-9)


def test_crossing_nearest_lock_is_taken_in_both_orders():
    current = np.array([5.0, -5.0, -8.0, -6.0, -3.0, 3.0, 9.0, 14.0, 18.0])
    for order in (slice(None), slice(None, None, -1)):
        result = pdgain_post.figures(PHASES[order], current[order])
        assert result["zero_phase_ui"] == pytest.approx(0.05, abs=1e-9)
        assert result["kpd_ua_per_ui"] > 0


# ------------------------------------------------------------------------------
# Table round trip
# ------------------------------------------------------------------------------

def test_table_from_folder(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, PHASES, 50 * (PHASES - 0.03))
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["kpd_ua_per_ui"] == pytest.approx(50, rel=1e-6)
    assert printed["zero_phase_ui"] == pytest.approx(0.03, abs=1e-6)
    assert printed["cpu_seconds"] == pytest.approx(87.5)
    assert set(printed) == {"kpd_ua_per_ui", "zero_phase_ui", "i_lock_ua", "i_span_ua", "cpu_seconds"}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert printed == {}


def test_missing_cpu_time_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, PHASES, 50 * PHASES, cpu=None)
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert printed == {}


def test_garbled_cpu_time_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, PHASES, 50 * PHASES, cpu="1:27")
    code, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, PHASES, 50 * PHASES)
    text = (tmp_path / "pdgain.txt").read_text().replace("e+01", "e+O1", 1)
    (tmp_path / "pdgain.txt").write_text(text)
    code, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "pdgain.txt").write_text("phase i\n" + "".join(f"{p} {p}\n" for p in PHASES))
    with pytest.raises(WaveError):
        pdgain_post.read_sweep(tmp_path / "pdgain.txt")


def test_no_crossing_fails(tmp_path, monkeypatch, capsys):
    flat = np.full(len(PHASES), -17.0) + 0.5 * PHASES
    with pytest.raises(PdgainError):
        pdgain_post.figures(PHASES, flat)
    write_sweep(tmp_path, PHASES, flat)
    code, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0


def test_too_few_points_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(PdgainError):
        pdgain_post.figures(PHASES[2:6], 50 * PHASES[2:6])
    write_sweep(tmp_path, PHASES[2:6], 50 * PHASES[2:6])
    code, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0


def test_repeated_phase_fails():
    phase = PHASES.copy()
    phase[5] = phase[4]
    with pytest.raises(PdgainError):
        pdgain_post.figures(phase, 50 * PHASES)
