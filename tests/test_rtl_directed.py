# ==============================================================================
# test_rtl_directed.py  -  directed training cases in Icarus
# ==============================================================================

import re
import subprocess

import pytest

from incleva import logic

BENCHES = logic.ROOT / "tests" / "rtl"
CHECKS = BENCHES / "check_pkg.sv"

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


# each testbench is compiled once, on first use
@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    images = {}

    def compiled(bench):
        if bench not in images:
            path = folder / f"{bench}.vvp"
            logic.compile_icarus(logic.rtl_sources() + [CHECKS, BENCHES / f"{bench}_tb.sv"], path)
            images[bench] = path
        return images[bench]

    return compiled


@pytest.mark.parametrize("name", CASES)
def test_case(image, name):
    text = logic.run_vvp(image("train"), f"+case={name}")
    results = checks_of(text)
    failed = [check for check, verdict in results if verdict == "FAIL"]
    assert results, text
    assert not failed, text
    assert re.search(r"^failures = 0$", text, re.MULTILINE), text


@pytest.mark.parametrize("name", FLL_CASES)
def test_fll_case(image, name):
    text = logic.run_vvp(image("fll"), f"+case={name}")
    results = checks_of(text)
    assert len(results) == 4, text
    assert all(verdict == "PASS" for _, verdict in results), text


@pytest.mark.parametrize("bench", ["train", "fll"])
def test_unknown_case_fails(image, bench):
    with pytest.raises(RuntimeError):
        logic.run_vvp(image(bench), "+case=absent")


def test_meter_counts_fbclk_up_to_365_mhz(image):
    text = logic.run_vvp(image("meter"))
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
    logic.compile_icarus(sources + [CHECKS, BENCHES / "train_tb.sv"], image)
    with pytest.raises(RuntimeError, match=r"check train\.band = FAIL"):
        logic.run_vvp(image, "+case=train")
