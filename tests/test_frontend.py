# ==============================================================================
# test_frontend.py  -  single-bit responses, limiting and noise
# ==============================================================================

import numpy as np
import pytest

from incleva import frontend
from incleva.decks import UI
from incleva.waves import WaveError

STEP = frontend.PULSE_STEP


def bump(t, peak, at, width=UI):
    """A smooth single-bit shape, zero outside at to at + 3 widths."""
    x = np.clip((t - at) / (3 * width), 0, 1)
    return peak * np.sin(np.pi * x) ** 2


# ------------------------------------------------------------------------------
# Single-bit responses
# ------------------------------------------------------------------------------

def test_single_bit_scaled_to_a_full_swing_bit():
    time = np.arange(0, 40e-9, 5e-12)
    at = 4e-9
    # a lone bit at a twentieth of the swing on a 3 mV baseline
    data = 3e-3 + bump(time, 0.02, at)
    response = frontend.single_bit(time, data, at, 0.05)
    assert response.size == frontend.PULSE_UI * 20
    assert response.max() == pytest.approx(0.4, rel=1e-3)
    assert np.argmax(response) * STEP == pytest.approx(1.5 * UI, abs=STEP)
    assert abs(response[0]) < 1e-6


def test_single_bit_that_has_not_decayed_fails():
    time = np.arange(0, 40e-9, 5e-12)
    data = bump(time, 0.02, 4e-9) + 0.01 * (time > 4e-9)
    with pytest.raises(frontend.FrontEndError):
        frontend.single_bit(time, data, 4e-9, 0.05)


def test_single_bit_needs_its_baseline_and_tail():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(frontend.FrontEndError):
        frontend.single_bit(time, bump(time, 0.02, 4e-9), 4e-9, 0.05)
    with pytest.raises(frontend.FrontEndError):
        frontend.single_bit(time[time > 3.5e-9], bump(time[time > 3.5e-9], 0.02, 4e-9), 4e-9, 0.05, count=100)


def test_lone_bit_then_train_points():
    points = frontend.lone_bit_then_train(2e-9, 0.02, [1, 0], 10e-9)
    levels = [v for _, v in points]
    assert levels[:5] == [0.0, 0.0, 0.02, 0.02, 0.0]
    assert levels[5:] == [0.0, 0.4, 0.4, -0.4, -0.4]
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))


# ------------------------------------------------------------------------------
# Superposition and limiting
# ------------------------------------------------------------------------------

def test_superpose_places_each_bit_one_ui_on():
    pulse = np.zeros(40)
    pulse[10] = 1.0
    xtalk = np.zeros(40)
    xtalk[5] = 0.1
    times = np.arange(0, 200) * STEP
    total = frontend.superpose(times, [1, 0], [0, 0], 0.0, pulse, xtalk)
    # victim bits at 0 and 1 UI peak 10 samples later, with opposite signs
    assert total[10] == pytest.approx(1.0)
    assert total[30] == pytest.approx(-1.0)
    # aggressor zeros, 0.37 UI late, subtract the crosstalk
    late = frontend.superpose([0.37 * UI + 5 * STEP], [1, 0], [0, 0], 0.0, pulse, xtalk)
    assert late[0] == pytest.approx(-0.1)


def test_limit_fit_recovers_a_known_limit():
    linear = np.linspace(-0.6, 0.6, 301)
    assert frontend.fit_limit(linear, 0.39 * np.tanh(linear / 0.39)) == pytest.approx(0.39, rel=2e-3)
    assert frontend.fit_limit(linear, 0.2 * np.tanh(linear / 0.2)) == pytest.approx(0.2, rel=2e-3)


def test_limit_fit_fails_without_limiting_or_data():
    linear = np.linspace(-0.6, 0.6, 301)
    # inputs swapped: the output is larger than the linear sum
    with pytest.raises(frontend.FrontEndError):
        frontend.fit_limit(0.39 * np.tanh(linear / 0.39), linear)
    with pytest.raises(frontend.FrontEndError):
        frontend.fit_limit(linear, np.zeros_like(linear))
    with pytest.raises(frontend.FrontEndError):
        frontend.fit_limit(linear[:5], linear[:5])
    broken = linear.copy()
    broken[3] = np.inf
    with pytest.raises(frontend.FrontEndError):
        frontend.fit_limit(linear, broken)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_output_rms_of_a_white_spectrum():
    frequency = np.linspace(1e6, 1e9 + 1e6, 1001)
    table = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 1e-9),
             "onoise_spectrum": np.full_like(frequency, 5e-9)}
    # 5 nV/rtHz over 1 GHz
    assert frontend.output_rms(table) == pytest.approx(5e-9 * np.sqrt(1e9), rel=1e-6)
    # the differential EMF density is twice the source's
    assert frontend.input_density(table) == pytest.approx(2e-9)


def test_noise_tables_that_are_garbled_fail():
    frequency = np.linspace(1e6, 1e9, 11)
    with pytest.raises(WaveError):
        frontend.output_rms({"frequency": frequency[::-1], "onoise_spectrum": np.ones(11)})
    with pytest.raises(WaveError):
        frontend.output_rms({"frequency": frequency, "inoise_spectrum": np.ones(11)})
    with pytest.raises(WaveError):
        frontend.input_density({"frequency": frequency, "inoise_spectrum": -np.ones(11)})


def test_crossing_phase_within_the_ui():
    time = np.arange(0, 60 * UI, 2e-12)
    # crossings 0.3 UI after each bit boundary from 2 UI on
    phase = frontend.crossing_phase(time, np.sin(np.pi * (time - 2.3 * UI) / UI), 2 * UI)
    assert phase == pytest.approx(0.3 * UI, abs=1e-13)
    phase = frontend.crossing_phase(time, np.sin(np.pi * (time - 2.7 * UI) / UI), 2 * UI)
    assert phase == pytest.approx(0.7 * UI, abs=1e-13)


# ------------------------------------------------------------------------------
# Clock through the mux
# ------------------------------------------------------------------------------

ENV = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}


def test_runs_clock_the_detector_through_the_mux():
    victim, aggressor = [1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1]
    response = frontend.response_deck(ENV, victim, aggressor)
    for deck in (response, frontend.front_end(frontend.RING_CLOCK)):
        assert "xmux    ringp ringn halfp halfn half ckp ckn en vdd 0 clk_mux" in deck
        assert "xpd     dp dn ckp ckn" in deck
        assert "Rringp  ringsp  ringp 500" in deck
        assert "Vckp" not in deck
    assert "Vringp ringsp 0 {vdd}\n" in response
    assert "r=0.77n" in frontend.RING_CLOCK and "r=0.77n" not in response
