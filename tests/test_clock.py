# ==============================================================================
# test_clock.py  -  band choice and ring snapshot
# ==============================================================================

import numpy as np
import pytest

from incleva.clock import candidate_bands, ring_state
from incleva.spice import SimulationError


def test_candidates_bracket_the_target_nearest_first():
    sweep = [377.0, 417.6, 445.2, 474.4, 505.5, 538.6, 573.8, 611.4,
             651.0, 693.0, 737.6, 784.7, 834.2, 886.4, 941.1, 998.3]
    bands = {code: f * 1e6 for code, f in enumerate(sweep)}
    # 611 MHz (code 7) is nearer 625 MHz than 651 MHz (code 8)
    assert candidate_bands(bands) == [7, 8]
    # frequency falling with the code gives the same two bands
    falling = {15 - code: f for code, f in bands.items()}
    assert candidate_bands(falling) == [8, 7]


def test_candidates_follow_the_nearer_band_either_way():
    assert candidate_bands({0: 560e6, 1: 620e6, 2: 660e6}) == [1, 2]
    assert candidate_bands({0: 560e6, 1: 600e6, 2: 630e6}) == [2, 1]


def test_unmeasured_band_is_never_first():
    # a 0 Hz entry (too slow to measure) is below the target but out of reach
    assert candidate_bands({0: 0.0, 1: 700e6, 2: 780e6}) == [1, 0]
    assert candidate_bands({0: 0.0}) == [0]


def test_ring_state_keeps_swinging_nodes_only():
    time = np.linspace(0, 4e-9, 401)
    swing = 1.6 + 0.1 * np.sin(2 * np.pi * 625e6 * time)
    table = {
        "time": time,
        "v(vcop)": swing,
        "v(vcon)": 3.2 - swing,
        "v(xvco.tail)": 0.9 + 0.03 * np.sin(4 * np.pi * 625e6 * time),
        "v(xvco.bias)": np.full_like(time, 0.86),
        "v(xvco.cap)": 0.02 * np.sin(2 * np.pi * 625e6 * time),
    }
    nets = ["vcop", "vcon", "xvco.tail", "xvco.bias", "xvco.cap"]
    state = ring_state(table, nets, 3.2e-9, 1.6e-9)
    assert sorted(state) == ["xlane.vcon", "xlane.vcop", "xlane.xvco.tail"]
    assert state["xlane.vcop"] == pytest.approx(1.6 + 0.1 * np.sin(2 * np.pi * 625e6 * 3.2e-9), abs=1e-3)


def test_ring_state_fails_on_a_stopped_ring():
    time = np.linspace(0, 4e-9, 401)
    table = {"time": time, "v(vcop)": np.full_like(time, 1.7), "v(vcon)": np.full_like(time, 1.7)}
    with pytest.raises(SimulationError):
        ring_state(table, ["vcop", "vcon"], 3.2e-9, 1.6e-9)
    with pytest.raises(Exception):
        ring_state(table, ["vcop", "missing"], 3.2e-9, 1.6e-9)
