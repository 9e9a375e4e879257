# ==============================================================================
# test_clock.py  -  ring snapshot and characterisation plateaus
# ==============================================================================

import numpy as np
import pytest

from incleva.clock import ring_state
from incleva.spice import SimulationError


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


# ------------------------------------------------------------------------------
# Characterisation plateaus
# ------------------------------------------------------------------------------

from incleva import clock  # noqa: E402


def test_plateaus_hold_their_windows_in_order():
    plateaus = clock.curve_plateaus([9, 7, 8])
    assert plateaus.steps[:4] == [(7, 0.7), (8, 0.7), (9, 0.7), (7, 0.75)]
    end = 0.0
    for (begin, stop), duration in zip(plateaus.windows, plateaus.durations):
        assert end < begin < stop == pytest.approx(end + duration)
        end += duration
    # the ring starts on the first plateau, and each vctrl step waits longest
    assert plateaus.windows[0][0] == pytest.approx(clock.LEAD)
    assert plateaus.windows[3][0] - sum(plateaus.durations[:3]) == pytest.approx(clock.LEVEL_WAIT)
    assert plateaus.windows[4][0] - sum(plateaus.durations[:4]) == pytest.approx(clock.CURVE_WAIT)


def test_sweep_plateaus_follow_the_probe():
    slow, fast = clock.sweep_plateaus(430e6), clock.sweep_plateaus(960e6)
    band5 = [plateaus.durations[plateaus.steps.index((5, clock.VCTRL_PARK))] for plateaus in (slow, fast)]
    assert band5[0] / band5[1] == pytest.approx(960 / 430)
    parked = [step for step in fast.steps if step[1] == clock.VCTRL_PARK]
    assert parked == [(band, clock.VCTRL_PARK) for band in range(16)]
    # each window holds a period of its band at the probe's frequency
    for (band, vctrl), (begin, stop) in zip(fast.steps, fast.windows):
        if vctrl == clock.VCTRL_PARK:
            assert stop - begin > 1 / (960e6 * clock.BAND_RATIO ** (band - clock.PROBE_BAND))


def test_predicted_bands_bracket_625_mhz():
    # band 7 would run at 599 MHz and band 8 at 640 MHz
    assert clock.predicted_bands(640e6) == [6, 7, 8, 9]
    # a slow ring puts 625 MHz on high bands, kept inside the code range
    assert clock.predicted_bands(430e6) == [12, 13, 14, 15]
    assert clock.predicted_bands(1000e6) == [0, 1, 2, 3]
    assert clock.predicted_bands(2000e6) == [0, 1, 2, 3]


def test_window_frequency_whole_and_half_periods():
    time = np.linspace(0, 10e-9, 20001)
    ring = np.sin(2 * np.pi * 625e6 * time + 0.3)
    assert clock.window_frequency(time, ring, 1e-9, 5e-9) == pytest.approx(625e6, rel=1e-5)
    # one period long: two crossings at least, a half period
    assert clock.window_frequency(time, ring, 1e-9, 2.6e-9) == pytest.approx(625e6, rel=1e-4)
    with pytest.raises(SimulationError):
        clock.window_frequency(time, ring, 1e-9, 1.5e-9)


def test_clock_delay_from_ring_to_clock():
    time = np.linspace(0, 10e-9, 50001)
    ring = np.sin(2 * np.pi * 625e6 * time)
    late = np.sin(2 * np.pi * 625e6 * (time - 90e-12))
    assert clock.clock_delay(time, ring, late, 2e-9, 8e-9, 1.6e-9) == pytest.approx(90e-12, abs=0.5e-12)
    # the clock leading the ring is no path delay
    with pytest.raises(SimulationError):
        clock.clock_delay(time, late, ring, 2e-9, 8e-9, 1.6e-9)
    with pytest.raises(SimulationError):
        clock.clock_delay(time, ring, np.full_like(time, 1.0), 2e-9, 8e-9, 1.6e-9)


def test_steady_state_of_the_stage_outputs_at_the_last_rise():
    time = np.linspace(0, 6e-9, 6001)
    table = {"time": time, "v(vcop)-v(vcon)": 0.2 * np.sin(2 * np.pi * 625e6 * time)}
    for stage, net in enumerate(clock.RING_OUTPUTS):
        side = -1 if stage % 2 else 1
        table[f"v({net})"] = 1.7 + side * 0.1 * np.sin(2 * np.pi * 625e6 * time - np.pi / 4 * (stage // 2))
    state = clock.steady_state(table)
    # the last rising crossing is at 4.8 ns, where vcop crosses its mid level
    assert sorted(state) == sorted(clock.RING_OUTPUTS)
    assert state["vcop"] == pytest.approx(1.7, abs=1e-3)
    assert state["xvco.s2p"] == pytest.approx(1.7 - 0.1 * np.sin(np.pi / 4), abs=1e-3)
    lifted = clock.steady_state(table, 0.1)
    assert lifted["vcon"] == pytest.approx(state["vcon"] + 0.1)


def test_steady_state_fails_on_a_short_or_still_ring():
    time = np.linspace(0, 6e-9, 6001)
    table = {"time": time, "v(vcop)-v(vcon)": 0.2 * np.sin(2 * np.pi * 625e6 * time)}
    for net in clock.RING_OUTPUTS:
        table[f"v({net})"] = 1.7 + 0.1 * np.sin(2 * np.pi * 625e6 * time)
    with pytest.raises(SimulationError):
        clock.steady_state({key: value[:500] for key, value in table.items()})
    table["v(vcoqp)"] = np.full_like(time, 1.7)
    with pytest.raises(SimulationError):
        clock.steady_state(table)
