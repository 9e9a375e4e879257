# ==============================================================================
# test_eye.py  -  eye height, width and phase
# ==============================================================================

import numpy as np
import pytest

from incleva.eye import EyeError, eye_height, eye_width, phase_error

UI = 800e-12


def trapezoid_train(bits, edge, shift=0.0, amplitude=0.2, step=1e-12):
    """A differential NRZ trace whose crossings sit at k*UI + shift."""
    time = np.arange(0, len(bits) * UI, step)
    value = np.empty_like(time)
    for k, t in enumerate(time):
        position = (t - shift) / UI
        index = int(np.clip(np.floor(position), 0, len(bits) - 1))
        level = amplitude if bits[index] else -amplitude
        frac = position - np.floor(position)
        if index > 0 and frac * UI < edge / 2:
            before = amplitude if bits[index - 1] else -amplitude
            value[k] = before + (level - before) * (0.5 + frac * UI / edge)
        elif index + 1 < len(bits) and (1 - frac) * UI < edge / 2:
            after = amplitude if bits[index + 1] else -amplitude
            value[k] = level + (after - level) * (0.5 - (1 - frac) * UI / edge)
        else:
            value[k] = level
    return time, value


BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]


def test_height_is_lowest_one_less_highest_zero():
    assert eye_height([0.30, -0.20, 0.25, -0.28], [1, 0, 1, 0]) == pytest.approx(0.45)
    # a wrong-sign sample closes the eye
    assert eye_height([0.30, 0.05, -0.02, -0.28], [1, 0, 1, 0]) < 0


def test_height_rejects_bad_input():
    with pytest.raises(EyeError):
        eye_height([0.1, -0.1], [1])
    with pytest.raises(EyeError):
        eye_height([0.1, 0.2], [1, 1])


def test_width_of_clean_train_centred_sampling():
    time, value = trapezoid_train(BITS, edge=80e-12)
    instants = np.arange(1, len(BITS) - 1) * UI + UI / 2
    assert eye_width(time, value, instants, UI) == pytest.approx(1.0, abs=0.01)
    assert phase_error(time, value, instants, UI) == pytest.approx(0.0, abs=0.01)


def test_width_shrinks_with_crossing_spread():
    time, value = trapezoid_train(BITS, edge=80e-12)
    late_time, late_value = trapezoid_train(BITS, edge=80e-12, shift=0.2 * UI)
    # crossings of the second half come 0.2 UI late: spread of 0.2 UI
    half = len(time) // 2
    joined = np.concatenate([value[:half], late_value[half:]])
    instants = np.arange(1, len(BITS) - 1) * UI + UI / 2
    assert eye_width(time, joined, instants, UI) == pytest.approx(0.8, abs=0.02)


def test_phase_sign_follows_late_data():
    time, value = trapezoid_train(BITS, edge=80e-12, shift=0.25 * UI)
    instants = np.arange(1, len(BITS) - 2) * UI + UI / 2
    assert phase_error(time, value, instants, UI) == pytest.approx(0.25, abs=0.01)
    time, value = trapezoid_train(BITS, edge=80e-12, shift=-0.1 * UI + UI)
    assert phase_error(time, value, instants, UI) == pytest.approx(-0.1, abs=0.01)


def test_width_needs_crossings_and_instants():
    time = np.linspace(0, 10e-9, 1000)
    flat = np.full_like(time, 0.2)
    with pytest.raises(EyeError):
        eye_width(time, flat, [1e-9, 2e-9], UI)
    with pytest.raises(EyeError):
        eye_width(time, flat, [1e-9], UI)
