# ==============================================================================
# test_make_cases.py  -  logic bench case generator
# ==============================================================================

import filecmp
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import make_cases  # noqa: E402
from make_cases import CaseError  # noqa: E402

TEMPLATE = ROOT / "tests" / "cases" / "model_tt.params"
STEP = 1.06
BASE_HZ = 400e6


def park_hz(band):
    return BASE_HZ * STEP ** band


def synthetic(folder, corner="tt", step=STEP):
    """The template with every band parked on exact steps of the given ratio."""
    lines = [line for line in TEMPLATE.read_text().splitlines() if not line.startswith("vco ")]
    lines = [f"corner {corner}" if line.startswith("corner ") else line for line in lines]
    for band in range(16):
        park = BASE_HZ * step ** band
        lines.append(f"vco {band} 0.85 {park:.10g}")
        lines += [f"vco {band} 0.6 {park * 0.955:.10g}", f"vco {band} 1.1 {park * 1.045:.10g}"]
    path = Path(folder) / f"{corner}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def written(tmp_path):
    folder = tmp_path / "src"
    folder.mkdir()
    sources = {corner: synthetic(folder, corner) for corner in make_cases.CORNERS}
    out = tmp_path / "cases"
    names = make_cases.make_cases(sources, out)
    return out, names


def park(path, band):
    return make_cases.park_table(make_cases.load(path))[band]


def fields(path):
    """The last value of every key in a written file, comments dropped."""
    lines = [line.split("#", 1)[0].split(None, 1) for line in Path(path).read_text().splitlines()]
    return {words[0]: words[1].strip() for words in lines if words}


def curve(path, band):
    return {vctrl: freq for code, vctrl, freq in make_cases.load(path)["vco"] if code == band}


# ------------------------------------------------------------------------------
# Where the target lies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [0.6, 0.8, 1.1])
def test_target_beyond_the_top_band(written, steps):
    out, _ = written
    name = f"end_top_{steps:.1f}".replace(".", "p")
    assert park(out / f"{name}.params", 15) * STEP ** steps == pytest.approx(625e6, rel=1e-9)
    assert park(out / f"{name}.params", 14) * STEP ** (steps + 1) == pytest.approx(625e6, rel=1e-9)


@pytest.mark.parametrize("steps", [0.6, 0.8, 1.1])
def test_target_beyond_the_bottom_band(written, steps):
    out, _ = written
    name = f"end_bottom_{steps:.1f}".replace(".", "p")
    assert park(out / f"{name}.params", 0) / STEP ** steps == pytest.approx(625e6, rel=1e-9)


def test_end_cases_expect_lock_inside_a_step_and_no_band_beyond(written):
    out, _ = written
    assert fields(out / "end_top_0p6.case")["expect"] == "lock"
    assert fields(out / "end_bottom_0p8.case")["expect"] == "lock"
    assert fields(out / "end_top_1p1.case")["expect"] == "no_band"
    assert fields(out / "end_bottom_1p1.case")["expect"] == "no_band"


def test_beyond_cases_lie_past_the_window_ends(written):
    out, _ = written
    assert park(out / "end_top_beyond.params", 15) * 1.045 * STEP ** 0.3 == pytest.approx(625e6, rel=1e-9)
    assert park(out / "end_bottom_beyond.params", 0) * 0.955 / STEP ** 0.3 == pytest.approx(625e6, rel=1e-9)
    assert fields(out / "end_top_beyond.case")["expect"] == "no_band"
    assert fields(out / "end_bottom_beyond.case")["expect"] == "no_band"


def test_end_band_without_its_window_point_fails():
    with pytest.raises(CaseError, match="no 1.1 V point for band 15"):
        make_cases.window_end({"vco": [(15, 0.85, 6e8)]}, 15, 1.1)


def test_far_case_puts_the_top_band_three_steps_below(written):
    out, _ = written
    assert park(out / "no_band_far.params", 15) * STEP ** 3 == pytest.approx(625e6, rel=1e-9)
    assert fields(out / "no_band_far.case")["expect"] == "no_band"


def test_scaling_keeps_the_curve_shape(written):
    out, _ = written
    band = curve(out / "end_top_0p6.params", 8)
    assert band[1.1] / band[0.85] == pytest.approx(1.045, rel=1e-9)
    assert band[0.6] / band[0.85] == pytest.approx(0.955, rel=1e-9)


def test_weak_legs_are_a_hundredth(written):
    out, _ = written
    weak, base = fields(out / "fll_weak.params"), fields(TEMPLATE)
    assert float(weak["fll_up_a"]) == pytest.approx(0.01 * float(base["fll_up_a"]), rel=1e-9)
    assert float(weak["fll_dn_a"]) == pytest.approx(0.01 * float(base["fll_dn_a"]), rel=1e-9)
    assert park(out / "fll_weak.params", 8) == pytest.approx(park_hz(8), rel=1e-9)


def test_gap_scales_the_two_halves_of_the_table_apart(written):
    out, _ = written
    assert park(out / "gap.params", 7) == pytest.approx(0.9 * park_hz(7), rel=1e-9)
    assert park(out / "gap.params", 8) == pytest.approx(1.1 * park_hz(8), rel=1e-9)
    assert park(out / "gap.params", 0) == pytest.approx(0.9 * park_hz(0), rel=1e-9)
    assert park(out / "gap.params", 15) == pytest.approx(1.1 * park_hz(15), rel=1e-9)
    band = curve(out / "gap.params", 8)
    assert band[1.1] / band[0.85] == pytest.approx(1.045, rel=1e-9)
    gap = fields(out / "gap_mid.case")
    assert gap["scenario"] == "gap" and gap["params"] == "gap.params"


def test_idle_in_the_lock_check_wakes_before_and_inside_a_refresh(written):
    out, _ = written
    case = fields(out / "idle_in_lock_check.case")
    wakes = [float(word) for word in case["wake_after_us"].split()]
    assert wakes[0] < 500 < wakes[1] < 510
    assert float(case["data_ppm"]) == 1500


def test_reference_and_ripple_cases(written):
    out, _ = written
    stop, ripple = fields(out / "ref_stop.case"), fields(out / "window_ripple.case")
    assert stop["valid_within_cycles"] == "40" and stop["params"] == "corner_tt.params"
    assert ripple["ripple_mv_pp"] == "40 60"
    assert fields(out / "idle_in_training.case")["lock_within_us"] == "50"


def test_drifts_pair_the_slow_corners_with_the_supply_reversed(written):
    out, _ = written
    warm, cool = fields(out / "drift_cold_to_hot.case"), fields(out / "drift_hot_to_cold.case")
    assert (warm["params"], warm["drift_params"]) == ("corner_ss_cold.params", "corner_ss_hot.params")
    assert (cool["params"], cool["drift_params"]) == ("corner_ss_hot.params", "corner_ss_cold.params")
    assert warm["supply_v"] == "1.89 1.71" and cool["supply_v"] == "1.71 1.89"


def test_corner_copies_keep_their_corner(written):
    out, _ = written
    for corner in make_cases.CORNERS:
        assert fields(out / f"corner_{corner}.params")["corner"] == corner
        assert fields(out / f"lock_{corner}.case")["params"] == f"corner_{corner}.params"


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_every_file_says_it_was_generated(written):
    out, names = written
    for path in out.iterdir():
        assert "# Written by tools/make_cases.py from " in path.read_text(), path.name


def test_list_names_every_case_once(written):
    out, names = written
    listed = [line for line in (out / make_cases.LIST_NAME).read_text().splitlines()
              if line and not line.startswith("#")]
    assert listed == names
    assert len(set(listed)) == len(listed) == 26
    assert sorted(listed) == sorted(path.name for path in out.glob("*.case"))
    for name in listed:
        assert (out / fields(out / name)["params"]).is_file()


# ------------------------------------------------------------------------------
# Bad sources
# ------------------------------------------------------------------------------

def test_missing_record_is_named(tmp_path):
    synthetic(tmp_path, "tt")
    with pytest.raises(CaseError, match="ss_hot"):
        make_cases.source_files(tmp_path)


def test_stand_in_fills_the_missing_corners_and_says_so(tmp_path):
    tt = synthetic(tmp_path, "tt")
    sources, stand_ins = make_cases.source_files(tmp_path, stand_in=TEMPLATE)
    assert sources["tt"] == tt and sources["ss_cold"] == TEMPLATE
    assert stand_ins == {"ss_hot", "ss_cold", "ff_cold"}
    make_cases.make_cases(sources, tmp_path / "out", stand_ins)
    assert "A stand-in for the ss_cold" in (tmp_path / "out" / "corner_ss_cold.params").read_text()
    assert "The tt characterisation" in (tmp_path / "out" / "corner_tt.params").read_text()


def test_band_without_a_park_point_fails(tmp_path):
    path = synthetic(tmp_path)
    path.write_text(path.read_text().replace("vco 12 0.85", "vco 12 0.80"))
    with pytest.raises(CaseError, match=r"\[12\]"):
        make_cases.make_cases({corner: path for corner in make_cases.CORNERS}, tmp_path / "out")


@pytest.mark.parametrize("line", ["vco 3 0.85 4.1e8x", "vco 3 0.85", "vco 16 0.85 4e8", "vco 3 0.85 -4e8"])
def test_garbled_vco_record_fails(tmp_path, line):
    path = synthetic(tmp_path)
    text = path.read_text()
    record = next(row for row in text.splitlines() if row.startswith("vco 3 0.85 "))
    path.write_text(text.replace(record, line))
    with pytest.raises(CaseError):
        make_cases.park_table(make_cases.load(path))


def test_unknown_key_fails(tmp_path):
    path = synthetic(tmp_path)
    path.write_text(path.read_text() + "vco_gain 3\n")
    with pytest.raises(CaseError, match="vco_gain"):
        make_cases.load(path)


def test_missing_source_file_fails(tmp_path):
    with pytest.raises(CaseError):
        make_cases.load(tmp_path / "absent.params")


# ------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------

def test_committed_cases_are_what_the_generator_writes(tmp_path):
    folder = ROOT / "runs" / "characterise"
    try:
        sources, stand_ins = make_cases.source_files(folder)
    except CaseError:
        sources, stand_ins = make_cases.source_files(folder, stand_in=TEMPLATE)
    names = make_cases.make_cases(sources, tmp_path, stand_ins)
    committed = ROOT / "tests" / "cases"
    for path in tmp_path.iterdir():
        assert filecmp.cmp(path, committed / path.name, shallow=False), f"{path.name} is out of date"
    assert len(names) == 26
