# ==============================================================================
# test_prbs.py  -  PRBS generator and PWL writer
# ==============================================================================

import numpy as np
import pytest

from incleva.prbs import noise_points, nrz_points, prbs


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    # the period is exactly 127: no shorter shift repeats the sequence
    assert all(bits[k:k + 127] != bits[:127] for k in range(1, 127))


def test_prbs7_longest_run_is_seven_ones():
    text = "".join(map(str, prbs(7, 127 * 2)))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_prbs_rejects_unknown_order_and_zero_seed():
    with pytest.raises(ValueError):
        prbs(8, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_nrz_edges_centred_on_boundaries():
    points = nrz_points([0, 1, 1, 0], ui=800e-12, edge=80e-12, high=0.4, low=-0.4, start=100e-12)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    rise = 100e-12 + 800e-12
    fall = 100e-12 + 3 * 800e-12
    assert np.interp(rise, times, values) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(rise + 40e-12, times, values) == pytest.approx(0.4)
    assert np.interp(rise - 40e-12, times, values) == pytest.approx(-0.4)
    assert np.interp(fall + 40e-12, times, values) == pytest.approx(-0.4)
    # the one-bit-wide pulse in a 0110 train is two UI wide at its midpoints
    assert fall - rise == pytest.approx(2 * 800e-12)


def test_nrz_rejects_bad_edges():
    with pytest.raises(ValueError):
        nrz_points([0, 1], 800e-12, 900e-12, 1, 0)
    with pytest.raises(ValueError):
        nrz_points([0, 1], 800e-12, 80e-12, 1, 0, start=-800e-12)
    with pytest.raises(ValueError):
        nrz_points([], 800e-12, 80e-12, 1, 0)


def test_noise_is_seeded_and_sized():
    first = noise_points(1e-3, 10e-12, 200e-9, seed=7)
    again = noise_points(1e-3, 10e-12, 200e-9, seed=7)
    other = noise_points(1e-3, 10e-12, 200e-9, seed=8)
    assert first == again and first != other
    values = np.array([v for _, v in first])
    assert np.std(values) == pytest.approx(1e-3, rel=0.1)
    with pytest.raises(ValueError):
        noise_points(1e-3, 0, 1e-9, 1)


def test_idle_level_before_the_first_bit():
    points = nrz_points([1, 0], ui=800e-12, edge=80e-12, high=0.4, low=-0.4, start=200e-12, idle=0.0)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert np.interp(100e-12, times, values) == pytest.approx(0.0)
    assert np.interp(200e-12, times, values) == pytest.approx(0.2)
    assert np.interp(600e-12, times, values) == pytest.approx(0.4)
    assert np.interp(1200e-12, times, values) == pytest.approx(-0.4)
    with pytest.raises(ValueError):
        nrz_points([1, 0], 800e-12, 80e-12, 0.4, -0.4, start=20e-12, idle=0.0)


def test_pwl_function_holds_its_ends():
    from incleva.prbs import pwl_function
    text = pwl_function([(0.0, 0.0), (1e-9, 0.4), (2e-9, -0.2)], hold=1e-9)
    assert text.startswith("pwl(time,") and text.endswith(")")
    pairs = [line.lstrip("+ ").rstrip("),").split(",") for line in text.splitlines()[1:]]
    numbers = [float(x) for pair in pairs for x in pair]
    times, values = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0.0, 1e-9, 2e-9, 3e-9])
    # the added last point repeats the last value, so the pwl stays flat
    assert values == pytest.approx([0.0, 0.4, -0.2, -0.2])


def test_pwl_function_rejects_bad_points():
    from incleva.prbs import pwl_function
    with pytest.raises(ValueError):
        pwl_function([(0.0, 0.1)])
    with pytest.raises(ValueError):
        pwl_function([(0.0, 0.1), (2e-9, 0.2), (1e-9, 0.3)])
    # starting after zero would extrapolate back to time zero
    with pytest.raises(ValueError):
        pwl_function([(1e-9, 0.1), (2e-9, 0.2)])
