# ==============================================================================
# test_lane.py  -  lane phase, eye and model comparison
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from incleva.decks import UI, patterns
from incleva.lane import run_model_lane, start_phase, write_pattern
from incleva.lane_analysis import (LaneError, compared, data_phase, eye_figures, instant_bits, model_eye_error,
                                   read_model_lane)
from incleva.prbs import prbs
from incleva.train import TrainError
from incleva.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
AMPLITUDE = 0.3
EDGE = 80e-12


def nrz(bits, offsets, step=2e-12):
    """Trace of +-AMPLITUDE whose crossing into bit k sits at k UI + offsets[k] UI."""
    level = [AMPLITUDE if bit else -AMPLITUDE for bit in bits]
    points = [(0.0, level[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            cross = (k + offsets[k]) * UI
            points += [(cross - EDGE / 2, level[k - 1]), (cross + EDGE / 2, level[k])]
    points.append((len(bits) * UI, level[-1]))
    time = np.arange(0.0, len(bits) * UI, step)
    return time, np.interp(time, *zip(*points))


def centres(first, last, shift=0.0):
    return (np.arange(first, last) + 0.5 + shift) * UI


BITS = prbs(7, 200)


# ------------------------------------------------------------------------------
# Bits at the sampling instants
# ------------------------------------------------------------------------------

def test_instants_take_the_bits_they_sample():
    time, value = nrz(BITS, np.zeros(len(BITS)))
    assert list(instant_bits(time, value, centres(0, 190), BITS)) == list(range(190))
    assert list(instant_bits(time, value, centres(5, 190), BITS)[:3]) == [5, 6, 7]


def test_unaligned_or_short_instants_fail():
    time, value = nrz(BITS, np.zeros(len(BITS)))
    with pytest.raises(LaneError):
        instant_bits(time, value, centres(0, 30), BITS)
    other = prbs(9, 200, seed=0x1AB)
    with pytest.raises(LaneError):
        instant_bits(time, value, centres(0, 190), other[::-1])


def test_too_few_compared_bits_fail():
    assert np.count_nonzero(compared(np.arange(200))) == 127
    with pytest.raises(LaneError):
        compared(np.arange(150))


# ------------------------------------------------------------------------------
# Phase against the detector's zero
# ------------------------------------------------------------------------------

def test_early_data_is_a_positive_phase():
    early = nrz(BITS, np.full(len(BITS), -0.1))
    late = nrz(BITS, np.full(len(BITS), 0.15))
    assert data_phase(*early, centres(10, 60), 0.0) == pytest.approx(0.1, abs=0.005)
    assert data_phase(*late, centres(10, 60), 0.0) == pytest.approx(-0.15, abs=0.005)
    # measured from the zero, not from midway
    assert data_phase(*early, centres(10, 60), 0.03) == pytest.approx(0.07, abs=0.005)
    assert data_phase(*early, centres(10, 60), -0.03) == pytest.approx(0.13, abs=0.005)


def test_phase_without_crossings_fails():
    time = np.arange(0.0, 40 * UI, 2e-12)
    with pytest.raises(ValueError):
        data_phase(time, np.full(time.size, AMPLITUDE), centres(0, 30), 0.0)


# ------------------------------------------------------------------------------
# Eye over the compared bits
# ------------------------------------------------------------------------------

def test_eye_and_end_phase_over_the_compared_bits():
    offsets = np.where(np.arange(len(BITS)) % 2, 0.05, -0.05)
    # the last 16 compared bits (143 to 158) carry early data
    offsets[140:] = -0.1
    # a wide opening outside the compared bits is not counted
    offsets[:30] = -0.3
    time, value = nrz(BITS, offsets)
    figures = eye_figures(time, value, centres(0, 190), BITS, 0.0)
    assert figures["eye_width_ui"] == pytest.approx(0.85, abs=0.005)
    assert figures["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=1e-3)
    assert figures["phase_error_end_ui"] == pytest.approx(0.1, abs=0.005)

    offsets[140:] = 0.12
    figures = eye_figures(*nrz(BITS, offsets), centres(0, 190), BITS, 0.0)
    assert figures["phase_error_end_ui"] == pytest.approx(-0.12, abs=0.005)
    assert figures["eye_width_ui"] == pytest.approx(0.83, abs=0.005)


def test_model_eye_error_is_against_the_transistors():
    assert model_eye_error(0.64, 0.8) == pytest.approx(20.0)
    assert model_eye_error(0.8, 0.64) == pytest.approx(25.0)
    assert model_eye_error(0.8, 0.8) == 0.0
    for model, lane in ((0.8, 0.0), (float("nan"), 0.8), (0.8, float("inf")), (0.8, -0.1)):
        with pytest.raises(LaneError):
            model_eye_error(model, lane)


# ------------------------------------------------------------------------------
# Start phase and the model's output
# ------------------------------------------------------------------------------

def test_start_phase_sign_by_corner():
    assert start_phase("tt") == 0.2 and start_phase("ss_cold") == 0.2
    assert start_phase("ss_hot") == -0.2 and start_phase("ff_cold") == -0.2


MODEL_OUT = """# written by incleva_model lane from pattern.txt
band            8
vctrl_v         0.7154
lock_us         35.7
pd_zero_ui      -0.008
data_phase_ui   0.001
start_phase_ui  0.2
ui_s            8e-10
bits            3
step_s          4e-11
noise_v_rms     0.002
rj_ps_rms       1.5
clock           2.0e-10
clock           1.0e-09
wave            0 -0.2
wave            4e-11 -0.1
wave            8e-11 0.1
"""


def test_model_output_is_read(tmp_path):
    path = tmp_path / "model_lane.txt"
    path.write_text(MODEL_OUT)
    figures, clock, time, wave = read_model_lane(path)
    assert figures["band"] == 8 and figures["vctrl_v"] == pytest.approx(0.7154)
    assert list(clock) == [2.0e-10, 1.0e-09]
    assert list(time) == [0, 4e-11, 8e-11] and list(wave) == [-0.2, -0.1, 0.1]


@pytest.mark.parametrize("garble", [
    ("band            8\n", ""),
    ("band            8\n", "band            8\nband            9\n"),
    ("vctrl_v         0.7154", "vctrl_v         0.71x"),
    ("wave            4e-11 -0.1", "wave            4e-11"),
    ("wave            8e-11 0.1", "wave            2e-11 0.1"),
    ("clock           1.0e-09", "clock           nan"),
    ("rj_ps_rms       1.5", "rj_ps_rms       1.5\nseed 3"),
])
def test_garbled_model_output_fails(tmp_path, garble):
    path = tmp_path / "model_lane.txt"
    path.write_text(MODEL_OUT.replace(*garble))
    with pytest.raises(WaveError):
        read_model_lane(path)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(WaveError):
        read_model_lane(tmp_path / "none.txt")


@pytest.fixture(scope="module")
def model():
    result = subprocess.run(["make", "--no-print-directory", "build/model/incleva_model"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return ROOT / "build" / "model" / "incleva_model"


@pytest.mark.parametrize("phase", [0.2, -0.2])
def test_model_starts_at_the_offset_and_pulls_in(model, tmp_path, phase):
    victim, aggressor = patterns(190)
    write_pattern(tmp_path / "pattern.txt", victim, aggressor, phase)
    figures, clock, time, wave = run_model_lane(model, PARAMS, tmp_path / "pattern.txt", tmp_path)
    assert figures["start_phase_ui"] == phase and figures["bits"] == 190
    index = instant_bits(time, wave, clock, victim)
    first = clock[(index >= 0) & (index < 12)]
    assert data_phase(time, wave, first, figures["pd_zero_ui"]) == pytest.approx(phase, abs=0.04)
    end = eye_figures(time, wave, clock, victim, figures["pd_zero_ui"])
    assert abs(end["phase_error_end_ui"]) < 0.05


def test_model_failure_stops_the_lane(model, tmp_path):
    (tmp_path / "pattern.txt").write_text("start_phase_ui 0.7\nvictim 0101\naggressor 0011\n")
    with pytest.raises(TrainError):
        run_model_lane(model, PARAMS, tmp_path / "pattern.txt", tmp_path)
