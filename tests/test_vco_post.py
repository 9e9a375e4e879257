# ==============================================================================
# test_vco_post.py  -  coverage, tuning, pushing and band sweep checks
# ==============================================================================

import numpy as np
import pytest

from incleva import vco_post, waves

LEVELS = vco_post.LEVELS


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def write_run(path, plateaus, supply, periods=14, points=24, park=None):
    """A wrdata table of plateaus (band, vctrl, Hz), each a sine at its own frequency, and a park column if given."""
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
    names = "time vdiff control band supply"
    if park is not None:
        data = np.column_stack([data, np.full(len(data), park)])
        names += " park"
    lines = [names] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def band_frequency(band, vctrl, supply=1.8, pushing=0.01):
    """6.5 % a band, 14 % over the window and pushing (fraction per 100 mV) about 1.8 V."""
    return 400e6 * 1.065 ** band * (1 + 0.28 * (vctrl - 0.85)) * (1 + pushing * (supply - 1.8) / 0.1)


def write_folder(folder, supplies=(1.75, 1.85), nominal=1.8, pushing=lambda band: 0.01, cpu="123.4", park=0.85):
    sweep = [(band, level, band_frequency(band, level, nominal, pushing(band)))
             for level in LEVELS for band in range(vco_post.BANDS)]
    write_run(folder / "vco_sweep", sweep, nominal, park=park)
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
# Pushing, supply step and lock band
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


def test_lock_band_holds_625_mhz_nearest_its_park():
    low = [560e6, 595e6, 630e6]
    mid = [585e6, 620e6, 660e6]
    high = [610e6, 650e6, 690e6]
    assert vco_post.lock_band(low, mid, high) == 1
    assert vco_post.lock_band(low[::-1], mid[::-1], high[::-1]) == 1
    assert vco_post.lock_band([700e6], [720e6], [740e6]) is None


# ------------------------------------------------------------------------------
# Linearity, steps, reach and lock point
# ------------------------------------------------------------------------------

def curve(park, slopes, levels=LEVELS):
    """Frequencies at levels with the given segment slopes (Hz/V) through park at 0.85 V."""
    values = [0.0]
    for first, slope in enumerate(slopes):
        values.append(values[-1] + slope * (levels[first + 1] - levels[first]))
    values = np.array(values)
    return park + values - values[list(levels).index(0.85)]


def test_kvco_ratio_of_a_knee():
    straight = curve(600e6, [150e6] * 4)
    knee = curve(640e6, [60e6, 120e6, 150e6, 150e6])
    assert vco_post.kvco_ratio([straight, knee]) == (pytest.approx(2.5), 1)
    assert vco_post.kvco_ratio([knee, straight]) == (pytest.approx(2.5), 0)


def test_kvco_ratio_of_a_bend_at_the_top():
    bend = curve(600e6, [150e6, 150e6, 150e6, 50e6])
    assert vco_post.kvco_ratio([curve(560e6, [150e6] * 4), bend])[0] == pytest.approx(3.0)


def test_kvco_ratio_of_a_falling_segment_raises():
    with pytest.raises(vco_post.VcoError):
        vco_post.kvco_ratio([curve(600e6, [150e6, 150e6, -20e6, 150e6])])
    with pytest.raises(vco_post.VcoError):
        vco_post.kvco_ratio([curve(600e6, [150e6, 0.0, 150e6, 150e6])])


def test_largest_step_in_both_orders():
    parks = [500e6, 535e6, 580e6, 615e6]
    curves = [curve(park, [100e6] * 4) for park in parks]
    # 535 to 580 MHz is 8.41 %
    assert vco_post.largest_step_pct(curves) == (pytest.approx(100 * (580 / 535 - 1), rel=1e-3), 1)
    parks = [500e6, 545e6, 580e6, 615e6]
    curves = [curve(park, [100e6] * 4) for park in parks]
    assert vco_post.largest_step_pct(curves) == (pytest.approx(9.0, rel=1e-3), 0)


def test_largest_step_of_bands_out_of_order_counts_its_size():
    curves = [curve(park, [100e6] * 4) for park in (500e6, 460e6, 490e6)]
    assert vco_post.largest_step_pct(curves)[0] == pytest.approx(8.0, rel=1e-3)


def test_reach_uses_the_neighbour_on_each_side():
    # band 1 parks 30 MHz above band 0 and 60 MHz below band 2, and tunes 40 MHz either way
    curves = [curve(500e6, [160e6] * 4), curve(530e6, [160e6] * 4), curve(590e6, [160e6] * 4)]
    reach = vco_post.least_reach(curves)
    # band 1 above: 40 / 60; band 0 below uses its one step of 30
    assert reach["above"] == (pytest.approx(40 / 60), 1)
    assert reach["below"] == (pytest.approx(40 / 60), 2)
    assert vco_post.least_reach(curves[:2])["below"] == (pytest.approx(40 / 30), 0)


def test_reach_in_both_orders_of_the_worst_band():
    tight = curve(530e6, [160e6, 40e6, 160e6, 160e6])
    wide = curve(560e6, [160e6] * 4)
    low = curve(500e6, [160e6] * 4)
    # tight tunes 20 + 5 = 25 MHz below park against a 30 MHz step
    assert vco_post.least_reach([low, tight, wide])["below"] == (pytest.approx(25 / 30), 1)
    shallow = curve(530e6, [160e6, 160e6, 160e6, 40e6])
    assert vco_post.least_reach([low, shallow, wide])["above"] == (pytest.approx(25 / 30), 1)
    first = curve(500e6, [40e6, 40e6, 160e6, 160e6])
    # first tunes 10 MHz below park against its one step of 30 MHz
    assert vco_post.least_reach([first, tight, wide])["below"] == (pytest.approx(10 / 30), 0)
    last = curve(590e6, [40e6, 40e6, 160e6, 160e6])
    assert vco_post.least_reach([low, curve(530e6, [160e6] * 4), last])["below"] == (pytest.approx(10 / 60), 2)


def test_reach_of_an_end_band_at_the_top():
    curves = [curve(500e6, [160e6] * 4), curve(530e6, [160e6, 160e6, 40e6, 40e6])]
    assert vco_post.least_reach(curves)["above"] == (pytest.approx(10 / 30), 1)


def test_reach_of_bands_out_of_order_raises():
    curves = [curve(park, [160e6] * 4) for park in (500e6, 560e6, 540e6)]
    with pytest.raises(vco_post.VcoError):
        vco_post.least_reach(curves)


def test_park_frequencies_between_the_levels():
    bent = curve(600e6, [100e6, 100e6, 200e6, 200e6])
    assert vco_post.park_frequencies([bent], 0.85)[0] == pytest.approx(600e6)
    assert vco_post.park_frequencies([bent], 0.80)[0] == pytest.approx(595e6)
    assert vco_post.park_frequencies([bent], 0.90)[0] == pytest.approx(610e6)
    assert vco_post.park_frequencies([bent], 0.6)[0] == pytest.approx(bent[0])
    with pytest.raises(vco_post.VcoError):
        vco_post.park_frequencies([bent], 1.15)


def test_step_about_a_park_level_off_0p85():
    # two bands 10 % apart at 0.85 V; the upper one tunes twice as steeply
    low, high = curve(500e6, [100e6] * 4), curve(550e6, [200e6] * 4)
    assert vco_post.largest_step_pct([low, high], park=0.80) == (pytest.approx(100 * (540 / 495 - 1)), 0)
    assert vco_post.largest_step_pct([low, high], park=0.90) == (pytest.approx(100 * (560 / 505 - 1)), 0)


def test_reach_about_a_park_level_below_and_above_0p85():
    bands = [curve(500e6 * 1.065 ** code, [0.28 * 500e6 * 1.065 ** code] * 4) for code in range(4)]
    below, above = vco_post.least_reach(bands, park=0.80), vco_post.least_reach(bands, park=0.90)
    # 0.2 V below a park at 0.8 V and 0.3 V above it, against a step of 6.5 % of band 0's park frequency
    assert below["below"] == (pytest.approx(0.28 * 0.2 / (0.986 * 0.065)), 0)
    assert below["above"][0] == pytest.approx(0.28 * 0.3 / (0.986 * 0.065))
    assert above["below"][0] == pytest.approx(0.28 * 0.3 / (1.014 * 0.065))
    assert above["above"][0] == pytest.approx(0.28 * 0.2 / (1.014 * 0.065))


def test_reach_about_a_park_level_in_both_orders_of_the_worst_band():
    # a flat bottom segment costs reach below a low park level, a flat top one above a high one
    for park, side, shape in ((0.80, "below", [40e6, 160e6, 160e6, 160e6]), (0.90, "above", [160e6, 160e6, 160e6, 40e6])):
        for tight in (1, 2):
            bands = [curve(500e6 + 30e6 * code, shape if code == tight else [160e6] * 4) for code in range(4)]
            # 8 MHz at 160 MHz/V to the level next to 0.85 V, then 20 and 5 MHz, against 30 MHz steps
            assert vco_post.least_reach(bands, park=park)[side] == (pytest.approx(17 / 30), tight)


def test_lock_point_on_a_rising_curve():
    vctrl, slope = vco_post.lock_point(curve(600e6, [100e6, 100e6, 200e6, 200e6]))
    assert vctrl == pytest.approx(0.975)
    assert slope == pytest.approx(200e6)
    vctrl, slope = vco_post.lock_point(curve(640e6, [120e6, 120e6, 200e6, 200e6]))
    assert vctrl == pytest.approx(0.85 - 15 / 120)
    assert slope == pytest.approx(120e6)


def test_lock_point_outside_the_band_or_on_a_falling_curve_raises():
    with pytest.raises(vco_post.VcoError):
        vco_post.lock_point(curve(560e6, [100e6] * 4))
    with pytest.raises(vco_post.VcoError):
        vco_post.lock_point([640e6, 660e6], (0.65, 0.75))
    with pytest.raises(vco_post.VcoError):
        vco_post.lock_point([640e6, 610e6], (0.65, 0.75))


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

def test_analyse_run_folder(tmp_path):
    write_folder(tmp_path)
    figures = vco_post.analyse(tmp_path, vdd=1.8)
    assert figures["cover_low_mhz"] == pytest.approx(400 * 0.93, rel=1e-3)
    assert figures["cover_high_mhz"] == pytest.approx(400 * 1.065 ** 15 * 1.07, rel=1e-3)
    assert figures["pushing_pct"] == pytest.approx(1.0, rel=1e-3)
    assert (figures["supply_low_v"], figures["supply_high_v"]) == pytest.approx((1.75, 1.85))
    # 7 % above park against a 6.5 % step; 7 % below against 1 - 1/1.065 of the band
    assert figures["reach_above_steps"] == pytest.approx(0.07 / 0.065, rel=1e-3)
    assert figures["reach_below_steps"] == pytest.approx(0.07 / 0.065, rel=1e-3)
    assert figures["reach_below_band"] == 0
    assert figures["reach_steps"] == pytest.approx(0.07 / 0.065, rel=1e-3)
    assert figures["kvco_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["step_pct"] == pytest.approx(6.5, rel=1e-3)
    # band 7 parks at 621.6 MHz and tunes 28 % of that per volt
    park = 400e6 * 1.065 ** 7
    assert figures["band_625"] == 7
    assert figures["kvco_625_mhz_per_v"] == pytest.approx(0.28 * park / 1e6, rel=1e-3)
    assert figures["vctrl_625_v"] == pytest.approx(0.85 + (625e6 / park - 1) / 0.28, abs=1e-4)
    assert figures["cpu_seconds"] == pytest.approx(123.4)
    table = [line for line in (tmp_path / "vco_table.txt").read_text().splitlines() if not line.startswith("#")]
    assert table[0].split()[0] == "band"
    assert len(table) == 1 + vco_post.BANDS


@pytest.mark.parametrize("park, below, above", [(0.80, 0.28 * 0.2 / (0.986 * 0.065), 0.28 * 0.3 / (0.986 * 0.065)),
                                                 (0.90, 0.28 * 0.3 / (1.014 * 0.065), 0.28 * 0.2 / (1.014 * 0.065))])
def test_analyse_about_the_measured_park_level(tmp_path, park, below, above):
    write_folder(tmp_path, park=park)
    figures = vco_post.analyse(tmp_path, vdd=1.8)
    assert figures["reach_below_steps"] == pytest.approx(below, rel=1e-3)
    assert figures["reach_above_steps"] == pytest.approx(above, rel=1e-3)
    assert figures["reach_steps"] == pytest.approx(min(below, above), rel=1e-3)
    assert figures["step_pct"] == pytest.approx(6.5, rel=1e-3)
    assert figures["pushing_pct"] == pytest.approx(1.0, rel=1e-3)
    header = (tmp_path / "vco_table.txt").read_text().splitlines()[0]
    assert f"vpark {park:.4f} V" in header


def test_read_park_takes_the_operating_point(tmp_path):
    write_run(tmp_path / "run", [(0, 0.6, 500e6), (1, 0.6, 530e6)], 1.8, park=0.8123)
    assert vco_post.read_park(tmp_path / "run") == pytest.approx(0.8123)


def test_sweep_without_a_park_column_raises(tmp_path, monkeypatch):
    write_folder(tmp_path, park=None)
    with pytest.raises(waves.WaveError):
        vco_post.analyse(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main([]) == 1


def test_garbled_park_column_raises(tmp_path):
    write_folder(tmp_path, park=0.85)
    path = tmp_path / "vco_sweep"
    lines = path.read_text().splitlines()
    lines[1] = lines[1].rsplit(" ", 1)[0] + " 0,85"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        vco_post.analyse(tmp_path)


@pytest.mark.parametrize("park", [0.0, 0.5, 1.8])
def test_park_level_outside_the_window_raises(tmp_path, park):
    write_folder(tmp_path, park=park)
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path)


def test_analyse_sweep_without_a_level_raises(tmp_path):
    write_folder(tmp_path)
    sweep = [(band, level, band_frequency(band, level)) for level in (0.6, 0.85, 1.1) for band in range(vco_post.BANDS)]
    write_run(tmp_path / "vco_sweep", sweep, 1.8, park=0.85)
    with pytest.raises(vco_post.VcoError):
        vco_post.analyse(tmp_path)


def test_analyse_without_625_mhz_has_no_lock_point(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    sweep = [(band, level, 0.5 * band_frequency(band, level)) for level in LEVELS for band in range(vco_post.BANDS)]
    write_run(tmp_path / "vco_sweep", sweep, 1.8, park=0.85)
    figures = vco_post.analyse(tmp_path)
    assert (figures["cover_low_mhz"], figures["cover_high_mhz"]) == (625, 625)
    assert figures["band_625"] == -1
    assert np.isnan(figures["kvco_625_mhz_per_v"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vco_post.main([]) == 0
    printed = capsys.readouterr()
    assert "cover_low_mhz = 625" in printed.out
    assert "kvco_625_mhz_per_v" not in printed.out
    assert "kvco_625_mhz_per_v has no value" in printed.err


def test_main_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main([]) == 1
    assert vco_post.main(["start"]) == 1
    assert vco_post.main(["other"]) == 2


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


# ------------------------------------------------------------------------------
# Start-up from en
# ------------------------------------------------------------------------------

def start_run(edge=10e-9, delay=20e-9, rise=5e-9, dip=None, stop=200e-9, amplitude=0.2, frequency=500e6):
    """en rising at edge, then a ring whose envelope grows from delay after en with time constant rise.

    dip = (start, end, factor) scales the envelope down over a stretch.
    """
    time = np.arange(0, stop, 20e-12)
    enable = np.where(time < edge, 0.0, 1.8)
    since = np.clip(time - edge - delay, 0, None)
    envelope = np.where(time > edge + delay, amplitude * (1 - np.exp(-since / rise)), 0.0)
    if dip is not None:
        start, end, factor = dip
        envelope = np.where((time >= start) & (time < end), envelope * factor, envelope)
    return time, envelope * np.sin(2 * np.pi * frequency * time), enable


def test_start_of_a_growing_ring():
    time, vdiff, enable = start_run()
    figures = vco_post.start_figures(time, vdiff, enable)
    assert figures["en_ns"] == pytest.approx(10, abs=0.05)
    assert figures["amplitude_mv"] == pytest.approx(200, rel=1e-3)
    # 90 % of the envelope at 20 ns + 5 ns ln 10, 10 % at 20 ns + 5 ns ln(1/0.9), within a half period
    assert figures["start_ns"] == pytest.approx(20 + 5 * np.log(10), abs=1.0)
    assert figures["start_early_ns"] == pytest.approx(20 + 5 * np.log(1 / 0.9), abs=1.0)


def test_start_waits_for_a_dip_to_end():
    time, vdiff, enable = start_run(dip=(60e-9, 90e-9, 0.8))
    assert vco_post.start_figures(time, vdiff, enable)["start_ns"] == pytest.approx(80, abs=1.0)


def test_start_of_a_later_edge():
    time, vdiff, enable = start_run(edge=30e-9, delay=40e-9, stop=260e-9)
    assert vco_post.start_figures(time, vdiff, enable)["start_ns"] == pytest.approx(40 + 5 * np.log(10), abs=1.0)


def test_start_of_a_ring_that_never_starts_raises():
    time, vdiff, enable = start_run()
    with pytest.raises(vco_post.VcoError):
        vco_post.start_figures(time, 1e-4 * np.ones_like(time), enable)


def test_start_of_a_ring_still_growing_raises():
    time, vdiff, enable = start_run(rise=60e-9)
    with pytest.raises(vco_post.VcoError):
        vco_post.start_figures(time, vdiff, enable)


def test_start_without_an_en_edge_raises():
    time, vdiff, enable = start_run()
    with pytest.raises(vco_post.VcoError):
        vco_post.start_figures(time, vdiff, np.full_like(time, 1.8))
    with pytest.raises(vco_post.VcoError):
        vco_post.start_figures(time, vdiff, np.zeros_like(time))


def test_start_of_a_ring_running_before_en_raises():
    time, vdiff, enable = start_run()
    running = 0.2 * np.sin(2 * np.pi * 500e6 * time)
    with pytest.raises(vco_post.VcoError):
        vco_post.start_figures(time, running, enable)


def test_analyse_start_folder(tmp_path):
    time, vdiff, enable = start_run()
    rows = ["time vdiff enable"] + [f"{t:.12e} {v:.12e} {e:.12e}" for t, v, e in zip(time, vdiff, enable)]
    (tmp_path / "vco_start").write_text("\n".join(rows) + "\n")
    (tmp_path / "ngspice_cpu").write_text("45.5\n")
    figures = vco_post.analyse_start(tmp_path)
    assert figures["start_ns"] == pytest.approx(20 + 5 * np.log(10), abs=1.0)
    assert figures["cpu_seconds"] == pytest.approx(45.5)


def test_analyse_start_without_its_run_raises(tmp_path):
    (tmp_path / "ngspice_cpu").write_text("45.5\n")
    with pytest.raises(waves.WaveError):
        vco_post.analyse_start(tmp_path)


def test_analyse_start_with_a_garbled_run_raises(tmp_path):
    (tmp_path / "vco_start").write_text("time vdiff enable\n0 0 0\n1e-12 0 x\n2e-12 0 1.8\n")
    (tmp_path / "ngspice_cpu").write_text("45.5\n")
    with pytest.raises(waves.WaveError):
        vco_post.analyse_start(tmp_path)
