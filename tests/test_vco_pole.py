# ==============================================================================
# test_vco_pole.py  -  control-stage pole fit and run folder checks
# ==============================================================================

import math

import numpy as np
import pytest

from incleva import vco_pole

FREQUENCY = np.logspace(6, 10, 161)


def single_pole(pole, gain=0.3, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def write_response(path, response, frequency=FREQUENCY):
    lines = ["frequency gain_re gain_im"]
    lines += [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, poles, cpu="12.5"):
    for level, pole in zip(vco_pole.LEVELS, poles):
        write_response(folder / f"vco_pole_{level:g}", single_pole(pole))
    if cpu is not None:
        (folder / "ngspice_cpu").write_text(cpu + "\n")


# ------------------------------------------------------------------------------
# One response
# ------------------------------------------------------------------------------

def test_single_pole_is_found_exactly():
    assert vco_pole.equivalent_pole(FREQUENCY, single_pole(150e6)) == pytest.approx(150e6, rel=1e-6)


def test_half_the_pole_reads_half():
    pole = vco_pole.equivalent_pole(FREQUENCY, single_pole(75e6))
    assert pole == pytest.approx(75e6, rel=1e-6)
    assert pole < 0.55 * vco_pole.equivalent_pole(FREQUENCY, single_pole(150e6))


def test_two_poles_read_as_their_summed_lag():
    response = single_pole(200e6) / (1 + 1j * FREQUENCY / 300e6)
    assert vco_pole.equivalent_pole(FREQUENCY, response) == pytest.approx(1 / (1 / 200e6 + 1 / 300e6), rel=0.01)


def test_corner_of_a_single_pole():
    assert vco_pole.corner_frequency(FREQUENCY, single_pole(150e6)) == pytest.approx(150e6, rel=0.005)


def test_lag_at_the_loop_bandwidth():
    lag = vco_pole.lag_at(FREQUENCY, single_pole(150e6))
    assert lag == pytest.approx(math.degrees(math.atan(12 / 150)), abs=0.01)


def test_inverted_response_fails():
    with pytest.raises(vco_pole.PoleError, match="not near 0"):
        vco_pole.equivalent_pole(FREQUENCY, -single_pole(150e6))


def test_phase_lead_fails():
    with pytest.raises(vco_pole.PoleError, match="low-pass"):
        vco_pole.equivalent_pole(FREQUENCY, 1 + 1j * FREQUENCY / 150e6)


def test_sparse_sweep_fails():
    frequency = np.logspace(6, 10, 17)
    with pytest.raises(vco_pole.PoleError, match="fewer than"):
        vco_pole.equivalent_pole(frequency, single_pole(150e6, frequency=frequency))


def test_gain_that_never_falls_fails():
    frequency = np.logspace(6, 7.5, 40)
    with pytest.raises(vco_pole.PoleError, match="never falls"):
        vco_pole.corner_frequency(frequency, single_pole(150e6, frequency=frequency))


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def test_folder_gives_the_least_pole_and_its_level(tmp_path):
    write_folder(tmp_path, [90e6, 200e6, 300e6, 400e6, 500e6])
    figures = vco_pole.analyse(tmp_path)
    assert figures["pole_mhz"] == pytest.approx(90, rel=1e-6)
    assert figures["pole_level_v"] == pytest.approx(0.6)
    assert figures["pole_1v100_mhz"] == pytest.approx(500, rel=1e-6)
    assert figures["cpu_seconds"] == pytest.approx(12.5)


def test_folder_picks_the_least_in_the_other_order(tmp_path):
    write_folder(tmp_path, [500e6, 400e6, 300e6, 200e6, 90e6])
    figures = vco_pole.analyse(tmp_path)
    assert figures["pole_mhz"] == pytest.approx(90, rel=1e-6)
    assert figures["pole_level_v"] == pytest.approx(1.1)


def test_missing_level_fails(tmp_path):
    write_folder(tmp_path, [90e6, 200e6, 300e6, 400e6, 500e6])
    (tmp_path / "vco_pole_0.85").unlink()
    with pytest.raises(vco_pole.waves.WaveError, match="no such"):
        vco_pole.analyse(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_folder(tmp_path, [90e6, 200e6, 300e6, 400e6, 500e6])
    path = tmp_path / "vco_pole_0.975"
    path.write_text(path.read_text().replace("e+0", "x+0", 3))
    with pytest.raises(vco_pole.waves.WaveError, match="unreadable"):
        vco_pole.analyse(tmp_path)


def test_missing_column_fails(tmp_path):
    write_folder(tmp_path, [90e6, 200e6, 300e6, 400e6, 500e6])
    path = tmp_path / "vco_pole_0.6"
    path.write_text(path.read_text().replace("gain_im", "gain_xx", 1))
    with pytest.raises(vco_pole.waves.WaveError, match="gain_im"):
        vco_pole.analyse(tmp_path)


def test_missing_cpu_fails(tmp_path):
    write_folder(tmp_path, [90e6, 200e6, 300e6, 400e6, 500e6], cpu=None)
    with pytest.raises(vco_pole.PoleError, match="CPU"):
        vco_pole.analyse(tmp_path)


def test_main_prints_figures_and_fails_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vco_pole.main([]) == 2
    write_folder(tmp_path, [90e6, 200e6, 300e6, 400e6, 500e6])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_pole.main([]) == 0
    assert "pole_mhz = 90" in capsys.readouterr().out
    (tmp_path / "vco_pole_1.1").write_text("frequency gain_re gain_im\n")
    assert vco_pole.main([]) == 1
