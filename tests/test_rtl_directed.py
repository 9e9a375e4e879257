# ==============================================================================
# test_rtl_directed.py  -  directed training cases in Icarus
# ==============================================================================

import re
import subprocess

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
    "idle_in_check",
    "ref_stop",
    "gap",
]


FLL_BENCH = logic.ROOT / "tests" / "rtl" / "fll_tb.sv"

# The FLL alone against set counts: its gain after a burst, and its time-out
# during the last 512-cycle count.
FLL_CASES = [
    "quantised_step",
    "resolved_step",
    "last_count_passes",
    "last_count_fails",
]


def checks_of(text):
    return re.findall(r"^check (\S+) = (PASS|FAIL)", text, re.MULTILINE)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("train") / "train.vvp"
    logic.compile_icarus(logic.rtl_sources() + [BENCH], path)
    return path


@pytest.mark.parametrize("name", CASES)
def test_case(image, name):
    text = logic.run_vvp(image, f"+case={name}")
    results = checks_of(text)
    failed = [check for check, verdict in results if verdict == "FAIL"]
    assert results, text
    assert not failed, text
    assert re.search(r"^failures = 0$", text, re.MULTILINE), text


@pytest.fixture(scope="module")
def fll_image(tmp_path_factory):
    path = tmp_path_factory.mktemp("fll") / "fll.vvp"
    logic.compile_icarus(logic.rtl_sources() + [FLL_BENCH], path)
    return path


@pytest.mark.parametrize("name", FLL_CASES)
def test_fll_case(fll_image, name):
    text = logic.run_vvp(fll_image, f"+case={name}")
    results = checks_of(text)
    assert len(results) == 4, text
    assert all(verdict == "PASS" for _, verdict in results), text


def test_fll_unknown_case_fails(fll_image):
    with pytest.raises(RuntimeError):
        logic.run_vvp(fll_image, "+case=absent")


def test_unknown_case_fails(image):
    with pytest.raises(RuntimeError):
        logic.run_vvp(image, "+case=absent")


def test_meter_counts_fbclk_up_to_365_mhz(tmp_path):
    image = tmp_path / "meter.vvp"
    logic.compile_icarus(logic.rtl_sources() + [logic.ROOT / "tests" / "rtl" / "meter_tb.sv"], image)
    text = logic.run_vvp(image)
    results = checks_of(text)
    assert len(results) == 7, text
    assert all(verdict == "PASS" for _, verdict in results), text


def test_band_search_slip_is_caught_by_the_train_case(tmp_path):
    patch = logic.ROOT / "tests" / "faults" / "band_search_slip.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    for path in logic.rtl_sources():
        (tmp_path / "rtl" / path.name).write_text(path.read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    sources = [tmp_path / "rtl" / path.name for path in logic.rtl_sources()]
    image = tmp_path / "train.vvp"
    logic.compile_icarus(sources + [BENCH], image)
    with pytest.raises(RuntimeError, match=r"check train\.band = FAIL"):
        logic.run_vvp(image, "+case=train")
