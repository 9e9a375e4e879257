# ==============================================================================
# test_waves.py  -  crossings and frequency of ring waveforms
# ==============================================================================

import numpy as np
import pytest

from incleva.waves import WaveError, crossings, frequency_between


def square(freq, duty, stop, step=1e-12, edge=20e-12):
    """A trapezoidal wave between -1 and 1, high for duty of each period."""
    time = np.arange(0, stop, step)
    phase = (time * freq) % 1.0
    rise = np.clip(phase / (edge * freq), 0, 1)
    fall = np.clip((phase - duty) / (edge * freq), 0, 1)
    return time, 2 * (rise - fall) - 1


def test_crossings_directions():
    time, value = square(1e9, 0.5, 3e-9)
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    assert rises[:2] == pytest.approx([10e-12, 1.0e-9 + 10e-12], abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9 + 10e-12, abs=1e-13)
    with pytest.raises(ValueError):
        crossings(time, value, 0.0, "up")


def test_frequency_between_known_answer():
    time, value = square(625e6, 0.5, 20e-9)
    assert frequency_between(time, value, 2e-9, 6e-9) == pytest.approx(625e6, rel=1e-4)
    # a window in another plateau gives the other frequency, not the average
    slow_time, slow_value = square(500e6, 0.5, 20e-9)
    joined = np.where(time < 10e-9, value, np.interp(time, slow_time, slow_value))
    assert frequency_between(time, joined, 12e-9, 18e-9) == pytest.approx(500e6, rel=1e-3)


def test_frequency_between_ignores_duty_cycle():
    # whole periods only: a 40 % duty cycle must not move the figure
    time, value = square(625e6, 0.4, 20e-9)
    assert frequency_between(time, value, 1e-9, 5.2e-9) == pytest.approx(625e6, rel=1e-4)
    assert frequency_between(time, value, 1.0e-9, 4.5e-9) == pytest.approx(625e6, rel=1e-4)


def test_frequency_between_needs_two_crossings():
    time, value = square(100e6, 0.5, 20e-9)
    with pytest.raises(WaveError):
        frequency_between(time, value, 1e-9, 3e-9)
    # two crossings give a half period
    assert frequency_between(time, value, 1e-9, 12e-9) == pytest.approx(100e6, rel=1e-3)
