# ==============================================================================
# test_lane_plan.py  -  the model and the scripts share one lane plan
# ==============================================================================
import re
from pathlib import Path

import pytest

from incleva import lane_plan

PARAMS_H = Path(__file__).resolve().parents[1] / "model" / "params.h"


def constant(text, name):
    found = re.findall(rf"^constexpr\s+\w+\s+{name}\s*=\s*([^;]+);", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} definitions in params.h")
    return float(found[0])


def test_model_constants_match_the_plan():
    text = PARAMS_H.read_text()
    assert constant(text, "kTargetHz") == lane_plan.TARGET_HZ
    assert constant(text, "kParkV") == lane_plan.PARK_V
    assert constant(text, "kBands") == lane_plan.BANDS


def test_reader_finds_a_changed_value_and_refuses_a_missing_one():
    text = PARAMS_H.read_text().replace("kParkV    = 0.85", "kParkV    = 0.80")
    assert constant(text, "kParkV") == pytest.approx(0.80)
    with pytest.raises(ValueError):
        constant(text.replace("kBands", "kBandCount"), "kBands")
    with pytest.raises(ValueError):
        constant(text + "constexpr int kBands = 16;\n", "kBands")
