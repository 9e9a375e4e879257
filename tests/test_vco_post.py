# ==============================================================================
# test_vco_post.py  -  coverage, pushing and band sweep checks
# ==============================================================================

import numpy as np
import pytest

from incleva import vco_post, waves

LEVELS = (0.6, 0.85, 1.1)


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def write_run(path, plateaus, supply, periods=14, points=24):
    """A wrdata table of plateaus (band, vctrl, Hz), each a sine at its own frequency."""
    chunks = []
    time, phase = 0.0, 0.0
    for band, vctrl, frequency in plateaus:
        step = 1 / (frequency * points)
        count = periods * points
        times = time + step * np.arange(count)
        phases = phase + 2 * np.pi * frequency * step * np.arange(count)
        chunks.append(np.column_stack([times, 0.2 * np.sin(phases), np.full(count, vctrl),
                                       np.full(count, float(band)), np.full(count, supply)]))
        time = times[-1] + step
        phase = phases[-1] + 2 * np.pi * frequency * step
    data = np.vstack(chunks)
    lines = ["time vdiff control band supply"] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def band_frequency(band, vctrl, supply=1.8, pushing=0.01):
    """About 6.5 % a band, 9 % over the window and pushing (fraction per 100 mV) about 1.8 V."""
    return 400e6 * 1.065 ** band * (1 + 0.18 * (vctrl - 0.85)) * (1 + pushing * (supply - 1.8) / 0.1)


def write_folder(folder, supplies=(1.75, 1.85), nominal=1.8, pushing=lambda band: 0.01, cpu="123.4"):
    sweep = [(band, level, band_frequency(band, level, nominal, pushing(band)))
             for level in LEVELS for band in range(vco_post.BANDS)]
    write_run(folder / "vco_sweep", sweep, nominal)
    for index, supply in enumerate(supplies):
        step = [(band, 0.85, band_frequency(band, 0.85, supply, pushing(band))) for band in range(vco_post.BANDS)]
        write_run(folder / f"vco_step_{index}", step, supply)
    if cpu is not None:
        (folder / "ngspice_cpu").write_text(cpu + "\n")


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def test_read_sweep_reads_each_plateau(tmp_path):
    write_run(tmp_path / "run", [(0, 0.6, 500e6), (1, 0.6, 530e6), (1, 0.85, 545e6)], 1.71, periods=20)
    points, supply = vco_post.read_sweep(tmp_path / "run")
    assert supply == pytest.approx(1.71)
    assert points[(0, 0.6)] == pytest.approx(500e6, rel=1e-4)
    assert points[(1, 0.6)] == pytest.approx(530e6, rel=1e-4)
    assert points[(1, 0.85)] == pytest.approx(545e6, rel=1e-4)


def test_missing_run_raises(tmp_path):
    with pytest.raises(waves.WaveError):
        vco_post.read_sweep(tmp_path / "absent")


def test_garbled_run_raises(tmp_path):
    path = tmp_path / "run"
    path.write_text("time vdiff control band supply\n0 0.1 0.6 0 1.8\n1e-12 0.1 0.6 0\n2e-12 x 0.6 0 1.8\n")
    with pytest.raises(waves.WaveError):
        vco_post.read_sweep(path)


def test_run_without_band_column_raises(tmp_path):
    path = tmp_path / "run"
    write_run(path, [(0, 0.6, 500e6)], 1.8)
    lines = path.read_text().splitlines()
    lines[0] = "time vdiff control code supply"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        vco_post.read_sweep(path)


def test_fractional_band_raises(tmp_path):
    write_run(tmp_path / "run", [(0, 0.6, 500e6), (2.5, 0.6, 520e6)], 1.8)
    with pytest.raises(vco_post.VcoError):
        vco_post.read_sweep(tmp_path / "run")


def test_supply_moving_inside_a_run_raises(tmp_path):
    path = tmp_path / "run"
    write_run(path, [(0, 0.6, 500e6), (1, 0.6, 530e6)], 1.8)
    lines = path.read_text().splitlines()
    half = len(lines) // 2
    lines[half:] = [line.rsplit(" ", 1)[0] + " 1.850000000000e+00" for line in lines[half:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vco_post.VcoError):
        vco_post.read_sweep(path)


def test_sweep_missing_a_band_raises(tmp_path):
    plateaus = [(band, 0.85, 500e6 + band * 1e6) for band in range(vco_post.BANDS) if band != 9]
    write_run(tmp_path / "run", plateaus, 1.8)
    points, _ = vco_post.read_sweep(tmp_path / "run")
    with pytest.raises(vco_post.VcoError):
        vco_post.expect_plateaus(tmp_path / "run", points, (0.85,))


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
# Pushing, supply step, Kvco and band choice
# ------------------------------------------------------------------------------

def test_pushing_per_100_mv():
    # 6 MHz over a 100 mV step at 600 MHz is 1 %/100 mV
    assert vco_post.pushing_pct([600e6], [603e6], [597e6], 0.1)[0] == pytest.approx(1.0)
    # the same shift over a 50 mV step is twice as much
    assert vco_post.pushing_pct([600e6], [603e6], [597e6], 0.05)[0] == pytest.approx(2.0)


def test_pushing_keeps_its_sign():
    assert vco_post.pushing_pct([600e6], [597e6], [603e6], 0.1)[0] == pytest.approx(-1.0)


def test_supply_ends_need_a_100_mv_step():
    assert vco_post.supply_ends(1.71, [1.81]) == (1.71, 1.81)
    assert vco_post.supply_ends(1.89, [1.79]) == (1.79, 1.89)
    assert vco_post.supply_ends(1.8, [1.85, 1.75]) == (1.75, 1.85)
    with pytest.raises(vco_post.VcoError):
        vco_post.supply_ends(1.8, [1.85])
    with pytest.raises(vco_post.VcoError):
        vco_post.supply_ends(1.71, [1.91])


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
    write_folder(tmp_path)
    figures = vco_post.analyse(tmp_path, vdd=1.8)
    assert figures["cover_low_mhz"] == pytest.approx(400 * 0.955, rel=1e-3)
    assert figures["cover_high_mhz"] == pytest.approx(400 * 1.065 ** 15 * 1.045, rel=1e-3)
    assert figures["pushing_pct"] == pytest.approx(1.0, rel=1e-3)
    assert (figures["supply_low_v"], figures["supply_high_v"]) == pytest.approx((1.75, 1.85))
    assert figures["band_625"] == 7
    # band 7 tunes 9 % of 621.6 MHz over 0.5 V
    assert figures["kvco_band"] == 7
    assert figures["kvco_mhz_per_v"] == pytest.approx(0.09 * 400 * 1.065 ** 7 / 0.5, rel=1e-3)
    assert figures["cpu_seconds"] == pytest.approx(123.4)
    table = [line for line in (tmp_path / "vco_table.txt").read_text().splitlines() if not line.startswith("#")]
    assert table[0].split()[0] == "band"
    assert len(table) == 1 + vco_post.BANDS


def test_analyse_one_sided_step(tmp_path):
    # slow corner: 1.71 V and 1.81 V, referred to the frequency at 1.71 V
    write_folder(tmp_path, supplies=(1.81,), nominal=1.71)
    figures = vco_post.analyse(tmp_path, vdd=1.71)
    assert figures["pushing_pct"] == pytest.approx(1.0 / (1 - 0.009), rel=1e-3)


def test_analyse_worst_band_in_both_orders(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_folder(first, pushing=lambda band: 0.03 if band == 2 else 0.01)
    write_folder(second, pushing=lambda band: -0.03 if band == 13 else 0.01)
    one, two = vco_post.analyse(first), vco_post.analyse(second)
    assert one["pushing_pct"] == pytest.approx(3.0, rel=1e-3) and one["pushing_band"] == 2
    assert two["pushing_pct"] == pytest.approx(3.0, rel=1e-3) and two["pushing_band"] == 13


def test_analyse_without_step_run_raises(tmp_path):
    write_folder(tmp_path, supplies=())
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path)


def test_analyse_at_wrong_supply_raises(tmp_path):
    write_folder(tmp_path)
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path, vdd=1.71)


def test_analyse_repeated_supply_raises(tmp_path):
    write_folder(tmp_path, supplies=(1.8, 1.85))
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path)


def test_analyse_without_cpu_time_raises(tmp_path):
    write_folder(tmp_path, cpu=None)
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path)


def test_analyse_with_garbled_cpu_time_raises(tmp_path):
    write_folder(tmp_path, cpu="12,5 s")
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path)


# ------------------------------------------------------------------------------
# Frequency of one plateau
# ------------------------------------------------------------------------------

def test_plateau_frequency_of_a_sine():
    time = np.arange(0, 10e-9, 5e-12)
    assert vco_post.plateau_frequency(time, np.sin(2 * np.pi * 625e6 * time), 2e-9) == pytest.approx(625e6, rel=1e-5)


def test_plateau_frequency_ignores_an_offset():
    # an offset of a third of the amplitude makes the half periods unequal
    time = np.arange(0, 10e-9, 5e-12)
    vdiff = np.sin(2 * np.pi * 400e6 * time) + 1 / 3
    assert vco_post.plateau_frequency(time, vdiff, 1e-9) == pytest.approx(400e6, rel=1e-4)
    assert vco_post.plateau_frequency(time, vdiff, 1.3e-9) == pytest.approx(400e6, rel=1e-4)


def test_plateau_frequency_skips_the_settling():
    time = np.arange(0, 10e-9, 5e-12)
    vdiff = np.where(time < 3e-9, np.sin(2 * np.pi * 300e6 * time), np.sin(2 * np.pi * 600e6 * time))
    assert vco_post.plateau_frequency(time, vdiff, 3.1e-9) == pytest.approx(600e6, rel=1e-4)


def test_plateau_frequency_too_short_raises():
    time = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(vco_post.VcoError):
        vco_post.plateau_frequency(time, np.sin(2 * np.pi * 600e6 * time), 0.5e-9)


def test_read_sweep_waits_after_a_vctrl_step(tmp_path):
    # 13.3 ns at 600 MHz at the start of the 0.85 V plateau, then 700 MHz
    path = tmp_path / "run"
    plateaus = [(15, 0.6, 650e6)] * 3 + [(15, 0.85, 600e6)] + [(15, 0.85, 700e6)] * 2 + [(14, 0.85, 660e6)]
    write_run(path, plateaus, 1.8, periods=8)
    points, _ = vco_post.read_sweep(path)
    assert set(points) == {(15, 0.6), (15, 0.85), (14, 0.85)}
    assert points[(15, 0.85)] == pytest.approx(700e6, rel=1e-4)
    assert points[(14, 0.85)] == pytest.approx(660e6, rel=1e-4)
