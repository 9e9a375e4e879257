# ==============================================================================
# test_model.py  -  the C++ model's own checks and its command line
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from incleva.eye import phase_error
from incleva.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"


def make(target):
    result = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return ROOT / target


@pytest.fixture(scope="module")
def model_test():
    return make("build/model/model_test")


@pytest.fixture(scope="module")
def model():
    return make("build/model/incleva_model")


# ------------------------------------------------------------------------------
# Known answers: filter, VCO table, detector curve, front end, harness
# ------------------------------------------------------------------------------

def test_known_answers(model_test):
    result = subprocess.run([str(model_test), str(PARAMS)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip().splitlines()[-1].startswith("0 of ")


def test_missing_parameter_file_fails(model_test, tmp_path):
    result = subprocess.run([str(model_test), str(tmp_path / "none.params")], capture_output=True, text=True)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_garbled_parameters_stop_the_model(model, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(PARAMS.read_text().replace("filter_r_ohm       4000", "filter_r_ohm       4k"))
    result = subprocess.run([str(model), "train", str(garbled)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "filter_r_ohm" in result.stderr


def test_unknown_mode_is_refused(model):
    result = subprocess.run([str(model), "tune", str(PARAMS)], capture_output=True, text=True)
    assert result.returncode == 2


def test_lane_pattern_must_pair_its_bits(model, tmp_path):
    pattern = tmp_path / "pattern.txt"
    pattern.write_text("start_phase_ui 0.2\nvictim 0110\naggressor 011\n")
    result = subprocess.run([str(model), "lane", str(PARAMS), str(pattern), str(tmp_path / "out.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "same number of bits" in result.stderr


def read_lane(path):
    header, clocks, wave = {}, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "clock":
            clocks.append(float(words[1]))
        elif words[0] == "wave":
            wave.append((float(words[1]), float(words[2])))
        else:
            header[words[0]] = float(words[1])
    return header, np.array(clocks), np.array(wave)


@pytest.mark.parametrize("start", [0.2, -0.2])
def test_lane_starts_the_data_at_the_given_phase(model, tmp_path, start):
    victim = "".join(map(str, prbs(7, 96)))
    aggressor = "".join(map(str, prbs(9, 96, seed=0x1AB)))
    pattern = tmp_path / "pattern.txt"
    pattern.write_text(f"start_phase_ui {start}\nvictim {victim}\naggressor {aggressor}\n")
    out = tmp_path / "out.txt"
    result = subprocess.run([str(model), "lane", str(PARAMS), str(pattern), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    header, clocks, wave = read_lane(out)
    assert header["bits"] == 96 and header["band"] == 8
    assert abs(header["data_phase_ui"]) < 0.02

    # eye.py counts late data as positive, the detector counts a late clock
    ui = header["ui_s"]
    early = clocks[(clocks > 2 * ui) & (clocks < 10 * ui)]
    late = clocks[(clocks > 60 * ui) & (clocks < 94 * ui)]
    zero = header["pd_zero_ui"]
    assert phase_error(wave[:, 0], wave[:, 1], early, ui) == pytest.approx(-(start + zero), abs=0.03)
    assert phase_error(wave[:, 0], wave[:, 1], late, ui) == pytest.approx(-zero, abs=0.04)
