# ==============================================================================
# test_rtl_directed.py  -  directed training cases in Icarus
# ==============================================================================

import re

import pytest

from incleva import logic

BENCH = logic.ROOT / "tests" / "rtl" / "train_tb.sv"

# Each case brings up the logic on the testbench's behavioural ring and reports
# its checks. A case that fails stays listed here, marked as a miss.
CASES = [
    "train",
    "ppm_plus",
    "ppm_minus",
    "end_band_top",
    "end_band_bottom",
    "no_band_top",
    "no_band_bottom",
    "lost_lock",
    "idle_short",
    "idle_long",
    "wake_in_settle",
    "wake_in_count",
    "wake_in_burst",
    "wake_drift",
    "drift_in_fll",
    "wake_band_drift",
    "half",
    "prbs31",
    "override",
    "restart",
]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("train") / "train.vvp"
    logic.compile_icarus(logic.rtl_sources() + [BENCH], path)
    return path


@pytest.mark.parametrize("name", CASES)
def test_case(image, name):
    text = logic.run_vvp(image, f"+case={name}")
    results = re.findall(r"^check (\S+) = (PASS|FAIL)", text, re.MULTILINE)
    failed = [check for check, verdict in results if verdict == "FAIL"]
    assert results, text
    assert not failed, text
    assert re.search(r"^failures = 0$", text, re.MULTILINE), text


def test_unknown_case_fails(image):
    with pytest.raises(RuntimeError):
        logic.run_vvp(image, "+case=absent")


def test_meter_counts_fbclk_up_to_365_mhz(tmp_path):
    image = tmp_path / "meter.vvp"
    logic.compile_icarus(logic.rtl_sources() + [logic.ROOT / "tests" / "rtl" / "meter_tb.sv"], image)
    text = logic.run_vvp(image)
    results = re.findall(r"^check (\S+) = (PASS|FAIL)", text, re.MULTILINE)
    assert len(results) == 7, text
    assert all(verdict == "PASS" for _, verdict in results), text
