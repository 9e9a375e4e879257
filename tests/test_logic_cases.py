# ==============================================================================
# test_logic_cases.py  -  model cases of the logic bench
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from incleva import logic
from incleva.logic import CaseResult

sys.path.insert(0, str(logic.ROOT / "tools"))
import make_cases  # noqa: E402

TEMPLATE = logic.ROOT / "tests" / "cases" / "model_tt.params"

PASSED = """case lock_tt, scenario train, model
check lock_from_reset              pass  lock 35.71 us after reset release
check no_sticky_bit                pass  STATUS lock 1
bits = 94264
checks = 2
failures = 0
no_band_case = 0
cpu_seconds_model = 0.19
"""

MISSED = """case end_top_0p8, scenario train, model
check lock_from_reset              FAIL  no lock that held 30.00 us within 50.00 us of reset release
check valid_only_with_lock         pass  0 evaluations
check half_still_while_enabled     pass  0 of 0 changes
checks = 3
failures = 1
no_band_case = 0
"""


def make(target):
    result = subprocess.run(["make", "--no-print-directory", target], cwd=logic.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return logic.ROOT / target


@pytest.fixture(scope="module")
def model():
    return logic.build_model(logic.ROOT)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    sources = {corner: TEMPLATE for corner in make_cases.CORNERS}
    make_cases.make_cases(sources, folder, set(make_cases.CORNERS) - {"tt"})
    return folder


# ------------------------------------------------------------------------------
# One case's output
# ------------------------------------------------------------------------------

def test_passed_case_is_read():
    assert logic.read_case(PASSED, 0) == {"checks": 2, "failures": 0, "no_band_case": 0}


def test_missed_case_is_read():
    assert logic.read_case(MISSED, 1) == {"checks": 3, "failures": 1, "no_band_case": 0}


@pytest.mark.parametrize("text, code", [
    (PASSED, 1),
    (MISSED, 0),
    (PASSED.replace("failures = 0", "failures = 1"), 1),
    (PASSED.replace("checks = 2", "checks = 3"), 0),
    (PASSED.replace("no_band_case = 0", "no_band_case = 2"), 0),
    (PASSED.replace("no_band_case = 0\n", ""), 0),
    (PASSED.replace("checks = 2", "checks = two"), 0),
    (PASSED.replace("failures = 0", "failures = 0\nfailures = 0"), 0),
    ("check lock_from_reset pass  lock\n", 1),
    ("", 0),
])
def test_garbled_or_inconsistent_output_is_refused(text, code):
    with pytest.raises(ValueError):
        logic.read_case(text, code)


# ------------------------------------------------------------------------------
# Case list and totals
# ------------------------------------------------------------------------------

def test_case_list_in_its_order(tmp_path):
    listing = tmp_path / "cases.list"
    listing.write_text("# header\n\nb.case\na.case  # second\n")
    assert logic.case_files(listing) == [tmp_path / "b.case", tmp_path / "a.case"]


@pytest.mark.parametrize("text, error", [("# nothing\n", ValueError), ("a.case\na.case\n", ValueError)])
def test_bad_case_list_is_refused(tmp_path, text, error):
    listing = tmp_path / "cases.list"
    listing.write_text(text)
    with pytest.raises(error):
        logic.case_files(listing)


def test_missing_case_list_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.case_files(tmp_path / "absent.list")


def results(*rows):
    return [CaseResult(*row) for row in rows]


def test_totals_in_either_order():
    first = ("lock_tt", 10, 0, False, True)
    second = ("end_top_0p8", 3, 1, False, True)
    third = ("no_band_far", 7, 0, True, True)
    for rows in ([first, second, third], [third, second, first]):
        totals, missed = logic.summarise(results(*rows))
        assert totals == {"cases": 3, "checks": 20, "failures": 1, "no_band_cases": 1, "missed_cases": 1,
                          "lock_case_failures": 0}
        assert missed == ["end_top_0p8"]


def test_no_band_case_counts_only_when_it_passed():
    totals, missed = logic.summarise(results(("end_top_1p1", 7, 2, True, True), ("no_band_far", 7, 0, True, True)))
    assert totals["no_band_cases"] == 1 and totals["failures"] == 2 and missed == ["end_top_1p1"]


def test_lock_case_failures_count_only_the_lock_cases():
    totals, _ = logic.summarise(results(("lock_tt", 9, 2, False, True), ("end_top_0p8", 7, 1, False, True),
                                        ("lock_ss_hot", 9, 1, False, True)))
    assert totals["lock_case_failures"] == 3 and totals["failures"] == 4


def test_case_that_did_not_run_is_a_failure_and_a_miss():
    totals, missed = logic.summarise(results(("broken", 0, 1, False, False), ("lock_tt", 10, 0, False, True)))
    assert totals["failures"] == 1 and totals["missed_cases"] == 1 and missed == ["broken"]


# ------------------------------------------------------------------------------
# Cases on the model
# ------------------------------------------------------------------------------

def test_word_check_and_case_file_known_answers():
    binary = make("build/model/cases_test")
    result = subprocess.run([str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip().splitlines()[-1].startswith("0 of ")


def run(model, cases, name, folder):
    result, reason = logic.run_case(model, cases / f"{name}.case", folder)
    text = (folder / f"{name}.log").read_text()
    return result, reason, text


def test_lock_case_passes_on_the_logic(model, cases, tmp_path):
    result, reason, text = run(model, cases, "lock_tt", tmp_path)
    assert result == CaseResult("lock_tt", result.checks, 0, False, True), reason + text
    assert result.checks >= 10
    assert "0 wrong" in text


def test_no_band_case_raises_no_band(model, cases, tmp_path):
    result, reason, text = run(model, cases, "end_top_1p1", tmp_path)
    assert result.failures == 0 and result.no_band and result.ran, reason + text
    assert "STATUS no_band set" in text


def test_held_vctrl_with_data_off_gives_wrong_words(model, cases, tmp_path):
    result, reason, text = run(model, cases, "pinned_high", tmp_path)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}
    assert result.ran, reason
    assert 0.8 <= figures["clear_us"] <= 1.0
    assert figures["wrong_words_after_pin"] >= 1


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_gap_stops_training_with_the_pump_off(model, cases, tmp_path):
    result, reason, text = run(model, cases, "gap_mid", tmp_path)
    assert result.failures == 0 and result.no_band and result.ran, reason + text
    assert 40 < figures_of(text)["stop_us"] < 65


def test_stopped_reference_clears_valid_within_its_count(model, cases, tmp_path):
    result, reason, text = run(model, cases, "ref_stop", tmp_path)
    assert result.failures == 0 and result.ran, reason + text
    assert 32 <= figures_of(text)["valid_clear_cycles"] <= 40
    assert "ref_lost 1" in text


def test_idle_in_the_lock_check_gives_no_lock(model, cases, tmp_path):
    result, reason, text = run(model, cases, "idle_in_lock_check", tmp_path)
    assert result.failures == 0 and result.ran, reason + text
    assert "0 refreshes in 505.00 us of idle" in text


def test_garbled_case_file_does_not_run(model, cases, tmp_path):
    garbled = tmp_path / "garbled.case"
    garbled.write_text((cases / "lock_tt.case").read_text().replace("within_us", "within_ms"))
    (tmp_path / "corner_tt.params").write_text((cases / "corner_tt.params").read_text())
    result, reason = logic.run_case(model, garbled, tmp_path)
    assert not result.ran and result.failures == 1
    assert "within_ms" in reason


def test_missing_case_file_does_not_run(model, tmp_path):
    result, reason = logic.run_case(model, tmp_path / "absent.case", tmp_path)
    assert not result.ran and result.failures == 1 and "absent.case" in reason


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def short_list(folder, cases, names):
    listing = folder / "short.list"
    listing.write_text("".join(f"{cases / name}.case\n" for name in names))
    return listing


def test_command_prints_the_case_figures(model, cases, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "CASE_LIST", short_list(tmp_path, cases, ["lock_tt", "no_band_far"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert logic.main(["logic"]) == 0
    lines = capsys.readouterr().out.splitlines()
    for line in ("cases = 2", "failures = 0", "no_band_cases = 1", "missed_cases = 0", "missed cases: none",
                 "reset_unknown_bits = 0"):
        assert line in lines
    assert any(line.startswith("cpu_seconds = ") for line in lines)


def test_command_lists_a_case_that_cannot_run(model, cases, tmp_path, monkeypatch, capsys):
    listing = short_list(tmp_path, cases, ["lock_tt"])
    listing.write_text(listing.read_text() + "absent.case\n")
    monkeypatch.setattr(logic, "CASE_LIST", listing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert logic.main(["logic"]) == 1
    captured = capsys.readouterr()
    assert "failures = 1" in captured.out.splitlines()
    assert "missed cases: absent" in captured.out.splitlines()
    assert "absent" in captured.err
