# ==============================================================================
# test_vco_post.py  -  coverage, pushing and band sweep checks
# ==============================================================================

import numpy as np
import pytest

from incleva import vco_post, waves


# ------------------------------------------------------------------------------
# Synthetic band tables
# ------------------------------------------------------------------------------

PLATEAUS = [(0.6, 0.0), (0.85, 0.0), (1.1, 0.0), (0.85, 0.05), (0.85, -0.05)]


def write_band(path, frequencies, plateau=40e-9, step=20e-12, vdd=1.8):
    """A wrdata table of five plateaus, each a sine at its own frequency."""
    rows = []
    phase = 0.0
    time = 0.0
    for (vctrl, offset), frequency in zip(PLATEAUS, frequencies):
        end = time + plateau
        while time < end:
            rows.append((time, 0.2 * np.sin(phase), vctrl, vdd + offset))
            time += step
            phase += 2 * np.pi * frequency * step
    lines = ["time vdiff control supply"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def band_frequencies(code):
    mid = 400e6 * 1.065 ** code
    return [mid * 0.96, mid, mid * 1.045, mid * 1.002, mid * 0.998]


# ------------------------------------------------------------------------------
# One band
# ------------------------------------------------------------------------------

def test_band_sweep_reads_each_plateau(tmp_path):
    frequencies = [500e6, 520e6, 545e6, 521e6, 519e6]
    write_band(tmp_path / "band", frequencies)
    points, step = vco_post.band_sweep(tmp_path / "band")
    assert step == pytest.approx(0.05)
    assert points[(0.6, 0)] == pytest.approx(500e6, rel=1e-3)
    assert points[(1.1, 0)] == pytest.approx(545e6, rel=1e-3)
    assert points[(0.85, 1)] == pytest.approx(521e6, rel=1e-3)
    assert points[(0.85, -1)] == pytest.approx(519e6, rel=1e-3)


def test_missing_band_table_raises(tmp_path):
    with pytest.raises(waves.WaveError):
        vco_post.band_sweep(tmp_path / "absent")


def test_garbled_band_table_raises(tmp_path):
    path = tmp_path / "band"
    path.write_text("time vdiff control supply\n0 0.1 0.6\n1e-12 0.1 0.6 1.8\n2e-12 x 0.6 1.8\n")
    with pytest.raises(waves.WaveError):
        vco_post.band_sweep(path)


def test_band_without_pushing_plateaus_raises(tmp_path):
    path = tmp_path / "band"
    write_band(path, [500e6] * 5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 5]) + "\n")
    with pytest.raises(vco_post.VcoError):
        vco_post.band_sweep(path)


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def test_coverage_joins_overlapping_bands():
    ranges = [(500e6, 560e6), (540e6, 610e6), (600e6, 680e6), (670e6, 720e6)]
    assert vco_post.coverage(ranges) == (500e6, 720e6)


def test_coverage_ends_at_gap_below_target():
    ranges = [(480e6, 530e6), (545e6, 600e6), (590e6, 650e6), (640e6, 720e6)]
    low, high = vco_post.coverage(ranges)
    assert low == 545e6
    assert high == 720e6


def test_coverage_ends_at_gap_above_target():
    ranges = [(560e6, 640e6), (700e6, 760e6), (630e6, 690e6)]
    assert vco_post.coverage(ranges) == (560e6, 690e6)


def test_coverage_of_uncovered_target_is_empty():
    assert vco_post.coverage([(500e6, 600e6), (650e6, 700e6)]) == (625e6, 625e6)


# ------------------------------------------------------------------------------
# Pushing, Kvco and band choice
# ------------------------------------------------------------------------------

def test_pushing_per_100_mv():
    # 6 MHz over a 100 mV span at 600 MHz is 1 %/100 mV
    assert vco_post.pushing_pct([600e6], [603e6], [597e6], 0.05)[0] == pytest.approx(1.0)
    # the same shift over a 200 mV span is half as much
    assert vco_post.pushing_pct([600e6], [603e6], [597e6], 0.1)[0] == pytest.approx(0.5)


def test_pushing_worst_band_in_both_orders():
    nominal = [500e6, 600e6]
    first = vco_post.pushing_pct(nominal, [505e6, 601e6], [495e6, 599e6], 0.05)
    second = vco_post.pushing_pct(nominal[::-1], [601e6, 505e6], [599e6, 495e6], 0.05)
    assert max(first) == pytest.approx(2.0)
    assert max(second) == pytest.approx(2.0)
    assert np.argmax(first) == 0 and np.argmax(second) == 1


def test_pushing_sign_does_not_matter():
    assert vco_post.pushing_pct([600e6], [597e6], [603e6], 0.05)[0] == pytest.approx(1.0)


def test_band_choice_and_kvco_band():
    low = [560e6, 595e6, 630e6]
    mid = [585e6, 620e6, 660e6]
    high = [610e6, 650e6, 690e6]
    assert vco_post.band_nearest(mid) == 1
    assert vco_post.kvco_band(low, mid, high) == 1
    assert vco_post.kvco_band(low[::-1], mid[::-1], high[::-1]) == 1
    assert vco_post.kvco_band([700e6], [720e6], [740e6]) is None


def test_min_overlap_steps_takes_smallest_ratio():
    low = [100.0, 110.0, 125.0]
    mid = [105.0, 115.0, 130.0]
    high = [112.0, 122.0, 136.0]
    # band 2: span 11 over a step of 15
    assert vco_post.min_overlap_steps(low, mid, high) == pytest.approx(11 / 15)
    assert vco_post.min_overlap_steps(low[::-1], mid[::-1], high[::-1]) == pytest.approx(11 / 15)


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

def test_analyse_run_folder(tmp_path):
    for code in range(vco_post.BANDS):
        write_band(tmp_path / f"vco_band{code:02d}", band_frequencies(code), plateau=30e-9, step=40e-12)
    figures = vco_post.analyse(tmp_path)
    assert figures["cover_low_mhz"] == pytest.approx(384.0, rel=2e-3)
    assert figures["cover_high_mhz"] == pytest.approx(400 * 1.065 ** 15 * 1.045, rel=2e-3)
    assert figures["pushing_pct"] == pytest.approx(0.4, rel=2e-2)
    assert figures["band_625"] == 7
    # band 7 holds 625 MHz and tunes 8.5 % of 621.6 MHz over 0.5 V
    assert figures["kvco_mhz_per_v"] == pytest.approx(0.085 * 400 * 1.065 ** 7 / 0.5, rel=1e-2)
    table = (tmp_path / "vco_table.txt").read_text().splitlines()
    assert table[0].split() == ["band", "vctrl", "freq_mhz"]
    assert len(table) == 1 + 3 * vco_post.BANDS


def test_analyse_missing_band_raises(tmp_path):
    for code in range(vco_post.BANDS - 1):
        write_band(tmp_path / f"vco_band{code:02d}", band_frequencies(code), plateau=30e-9, step=40e-12)
    with pytest.raises(waves.WaveError):
        vco_post.analyse(tmp_path)
