# ==============================================================================
# test_channel_post.py  -  known answers for the channel measurements
# ==============================================================================

import numpy as np
import pytest

from incleva import channel_post
from incleva.channel_post import (gain_db, loss_db, peak_deviation_pct, phase_delay, pulse_from_s21,
                                  read_ac)
from incleva.waves import WaveError

STEP = 5e6
START = 100e-12
EDGE = 80e-12
FLAT = 720e-12
EMF = 0.8


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def trapezoid(time):
    corners = [0.0, START, START + EDGE, START + EDGE + FLAT, START + 2 * EDGE + FLAT, time[-1]]
    return np.interp(time, corners, [0, 0, EMF, EMF, 0, 0])


def ramp_through_rc(time, tau):
    t = np.maximum(time, 0.0)
    return t - tau * (1 - np.exp(-t / tau))


def write_ac(path, frequency, values, name="sdd21"):
    rows = [f" frequency {name} {name}"]
    rows += [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(rows) + "\n")


def bench_time():
    return np.linspace(0, 12e-9, 2401)


def grid(top=50e9):
    return np.arange(1, int(round(top / STEP)) + 1) * STEP


# ------------------------------------------------------------------------------
# Loss and coupling in dB
# ------------------------------------------------------------------------------

def test_loss_is_positive_and_catches_a_factor_of_two():
    frequency = grid(2e9)
    s21 = np.full(len(frequency), 10 ** (-6.15 / 20), dtype=complex)
    assert loss_db(frequency, s21, 625e6) == pytest.approx(6.15, abs=1e-6)
    assert loss_db(frequency, s21 ** 2, 625e6) == pytest.approx(12.3, abs=1e-6)
    assert gain_db(frequency, s21, 625e6) == pytest.approx(-6.15, abs=1e-6)


def test_loss_interpolates_between_points():
    frequency = np.array([600e6, 650e6])
    s21 = 10 ** (-np.array([6.0, 7.0]) / 20) * np.exp(-1j * np.array([0.3, 0.4]))
    assert loss_db(frequency, s21, 612.5e6) == pytest.approx(6.25, abs=1e-9)
    assert loss_db(frequency, s21[::-1], 612.5e6) == pytest.approx(6.75, abs=1e-9)


def test_gain_outside_the_table_raises():
    with pytest.raises(WaveError):
        gain_db(grid(500e6), np.ones(100, dtype=complex), 625e6)


def test_phase_delay_of_a_pure_delay():
    frequency = grid(2e9)
    s21 = np.exp(-2j * np.pi * frequency * 1.34e-9)
    assert phase_delay(frequency, s21, 625e6) == pytest.approx(1.34e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# Pulse by inverse FFT
# ------------------------------------------------------------------------------

def test_pulse_through_a_pure_delay():
    frequency = grid()
    delay = 1.0e-9
    time = bench_time()
    grid_time, voltage = pulse_from_s21(frequency, np.exp(-2j * np.pi * frequency * delay), time, trapezoid(time))
    expected = 0.5 * trapezoid(np.clip(grid_time - delay, 0, time[-1]))
    window = grid_time < time[-1]
    assert np.max(np.abs(voltage[window] - expected[window])) < 0.02 * 0.5 * EMF
    assert grid_time[np.argmax(voltage)] == pytest.approx(delay + START + EDGE + FLAT / 2, abs=FLAT / 2)


def test_pulse_through_a_first_order_low_pass():
    frequency = grid()
    tau = 100e-12
    time = bench_time()
    s21 = 1 / (1 + 2j * np.pi * frequency * tau)
    grid_time, voltage = pulse_from_s21(frequency, s21, time, trapezoid(time))

    corners = [START, START + EDGE, START + EDGE + FLAT, START + 2 * EDGE + FLAT]
    signs = [1, -1, -1, 1]
    expected = 0.5 * EMF / EDGE * sum(sign * ramp_through_rc(grid_time - corner, tau)
                                      for sign, corner in zip(signs, corners))
    window = grid_time < time[-1]
    assert np.max(np.abs(voltage[window] - expected[window])) < 0.01 * np.max(expected)
    assert np.max(voltage) == pytest.approx(0.5 * EMF * (1 - np.exp(-FLAT / tau)), rel=0.02)


def test_pulse_rejects_a_grid_not_from_one_step():
    frequency = grid(1e9) + 1e6
    time = bench_time()
    with pytest.raises(WaveError):
        pulse_from_s21(frequency, np.ones(len(frequency), dtype=complex), time, trapezoid(time))


def test_pulse_rejects_a_source_still_high_at_the_end():
    frequency = grid(1e9)
    time = bench_time()
    with pytest.raises(WaveError):
        pulse_from_s21(frequency, np.ones(len(frequency), dtype=complex), time, np.ones(len(time)))


# ------------------------------------------------------------------------------
# Peak-normalised deviation
# ------------------------------------------------------------------------------

def test_deviation_takes_the_worst_sample_in_both_orders():
    time = np.linspace(0, 1, 101)
    reference = np.sin(np.pi * time)
    value = reference.copy()
    value[20] += 0.02
    value[70] -= 0.05
    assert peak_deviation_pct(time, reference, time, value) == pytest.approx(5.0, abs=1e-9)
    value = reference.copy()
    value[20] -= 0.05
    value[70] += 0.02
    assert peak_deviation_pct(time, reference, time, value) == pytest.approx(5.0, abs=1e-9)


def test_deviation_is_normalised_to_the_reference_peak():
    time = np.linspace(0, 1, 101)
    reference = 0.25 * np.sin(np.pi * time)
    assert peak_deviation_pct(time, reference, time, 2 * reference) == pytest.approx(100.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_ac_table_round_trip(tmp_path):
    frequency = grid(100e6)
    values = np.exp(-1j * frequency / 1e8) * 0.5
    write_ac(tmp_path / "table.txt", frequency, values)
    read_frequency, vectors = read_ac(tmp_path / "table.txt")
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(vectors["sdd21"], values)


def test_missing_ac_table_raises(tmp_path):
    with pytest.raises(WaveError):
        read_ac(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " frequency sdd21\n 1e6 0.5\n 2e6 0.5\n",
    " frequency sdd21 sdd21\n 1e6 0.5 abc\n 2e6 0.5 0\n",
    " frequency sdd21 sdd21\n 1e6 0.5\n 2e6 0.5 0\n",
    " frequency sdd21 sdd21\n 2e6 0.5 0\n 1e6 0.5 0\n",
    " frequency sdd21 sdd21\n 1e6 nan 0\n 2e6 0.5 0\n",
])
def test_garbled_ac_table_raises(tmp_path, text):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(WaveError):
        read_ac(tmp_path / "table.txt")


def test_main_fails_on_an_empty_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_post.main() != 0
    assert "channel_post" in capsys.readouterr().err


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert channel_post.main() != 0
