# ==============================================================================
# test_characterise.py  -  model parameter file and VCO figures
# ==============================================================================

import pytest

from incleva import characterise as ch
from incleva.spice import SimulationError


def params():
    vco = [(band, 0.85, 400e6 * 1.068 ** band) for band in range(16)]
    vco += [(8, 0.5, 610e6), (8, 0.65, 616e6), (8, 0.75, 627e6), (8, 0.95, 653e6), (8, 1.2, 680e6)]
    return {
        "corner": "ss_hot", "process": "ss", "vdd_v": 1.71, "temp_c": 105,
        "vco": vco, "vco_pushing": [(8, 1.05), (7, 0.98)],
        "pd_charge": [(-0.2, -1.5e-14), (0.0, 1e-16), (0.2, 1.6e-14)], "pd_zero_ui": -0.001,
        "fll_up_a": 16e-6, "fll_dn_a": 16.1e-6, "idle_droop_v_per_s": -0.62,
        "filter_r_ohm": 3997.3, "filter_c1_f": 99.8e-12, "filter_c2_f": 2.05e-12,
        "pulse_step_s": 40e-12, "pulse_v": [0.0, 0.2, 0.46, 0.1], "xtalk_v": [0.0, -0.02, 0.01, 0.0],
        "limit_v": 0.39, "noise_v_rms": 2.6e-4, "clock_delay_s": 99.5e-12,
        "vwin_low_v": [(0.600, 0.613)], "vwin_high_v": [(1.100, 1.087)],
    }


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_file_lines_in_the_interface_format(tmp_path):
    path = tmp_path / "model.params"
    ch.write_params(path, params())
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert "corner             ss_hot" in lines
    assert "temp_c             105" in lines
    assert "vco                8 0.65 616000000" in lines
    assert "vco_pushing        7 0.98" in lines
    assert "pulse_v            0 0.2 0.46 0.1" in lines
    assert "pd_charge          -0.2 -1.5e-14" in lines
    assert "vwin_high_v        1.1 1.087" in lines


def test_file_reads_back_as_written(tmp_path):
    path = tmp_path / "model.params"
    written = params() | {"vwin_high_v": [(1.08, 1.06)]}
    ch.write_params(path, written)
    back = ch.read_params(path)
    assert back["corner"] == "ss_hot" and back["temp_c"] == 105
    for got, sent in zip(sorted(back["vco"]), sorted(written["vco"])):
        assert got[:2] == sent[:2] and got[2] == pytest.approx(sent[2], rel=1e-9)
    assert back["vwin_high_v"] == [(1.08, 1.06)]
    assert back["pulse_v"] == written["pulse_v"]


@pytest.mark.parametrize("change", [
    lambda p: p.pop("limit_v"),
    lambda p: p.update(gain_db=3.0),
    lambda p: p.update(noise_v_rms=float("nan")),
    lambda p: p.update(vco=[point for point in p["vco"] if point[:2] != (3, 0.85)]),
    lambda p: p.update(vco=p["vco"] + [(8, 0.65, 617e6)]),
    lambda p: p.update(pd_charge=[(0.0, 1e-16)]),
    lambda p: p.update(vwin_low_v=[(0.62,)]),
    lambda p: p.update(vwin_low_v=[(0.60, 0.61), (0.62, 0.63)]),
    lambda p: p.pop("vwin_high_v"),
    lambda p: p.update(corner="ss hot"),
    lambda p: p.update(fll_up_a="16u"),
])
def test_incomplete_or_garbled_parameters_fail(tmp_path, change):
    broken = params()
    change(broken)
    with pytest.raises(ch.ParamsError):
        ch.write_params(tmp_path / "model.params", broken)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.params"
    ch.write_params(path, params())
    text = path.read_text()
    for bad in (text + "gain_db 3\n", text + "limit_v 0.4\n", text.replace("vco                8 0.5", "vco 8.5 0.5"),
                text.replace("limit_v            0.39", "limit_v            0.39 V")):
        path.write_text(bad)
        with pytest.raises(ch.ParamsError):
            ch.read_params(path)


# ------------------------------------------------------------------------------
# VCO figures
# ------------------------------------------------------------------------------

def test_curve_bands_around_the_nearest_band():
    sweep = {band: 400e6 * 1.068 ** band for band in range(16)}
    # 625 MHz lies between band 6 (593 MHz) and 7 (634 MHz), nearer 7
    assert ch.curve_bands(sweep) == (7, [6, 7, 8])
    # the same table the other way up picks the same frequency
    falling = {15 - band: freq for band, freq in sweep.items()}
    assert ch.curve_bands(falling) == (8, [7, 8, 9])
    # at the end of the code range the three bands stay inside it
    assert ch.curve_bands({band: 625e6 * 1.068 ** band for band in range(16)}) == (0, [0, 1, 2])
    assert ch.curve_bands({band: 625e6 * 1.068 ** (band - 15) for band in range(16)}) == (15, [13, 14, 15])


def test_tuning_point_on_a_rising_curve():
    vctrl, slope = ch.tuning_point([(0.65, 616e6), (0.75, 627e6), (0.85, 640e6)])
    assert vctrl == pytest.approx(0.65 + 9 / 11 * 0.1)
    assert slope == pytest.approx(110e6)
    with pytest.raises(SimulationError):
        ch.tuning_point([(0.65, 640e6), (0.75, 660e6)])
    with pytest.raises(SimulationError):
        ch.tuning_point([(0.65, 640e6), (0.75, 610e6)])


def test_pushing_is_signed_per_band_at_the_locked_vctrl():
    steps = [(7, 0.65), (8, 0.65), (7, 0.75), (8, 0.75)]
    nominal = [600e6, 640e6, 610e6, 650e6]
    raised = [606e6, 633.6e6, 616.1e6, 643.5e6]
    result = ch.pushing(nominal, raised, steps, 0.7)
    assert result[7] == pytest.approx(1.0)
    assert result[8] == pytest.approx(-1.0)
    # 2 % at 0.75 V, 1 % at 0.65 V
    raised[2] = 622.2e6
    assert ch.pushing(nominal, raised, steps, 0.72)[7] == pytest.approx(1.7)
    assert ch.pushing(nominal, raised, steps, 0.9)[7] == pytest.approx(2.0)


def test_pushing_level_nearest_the_locked_vctrl():
    levels = (0.7, 0.75, 0.95, 1.2)
    assert ch.pushing_levels(levels, 0.73) == (0.75,)
    assert ch.pushing_levels(levels, 0.72) == (0.7,)
    assert ch.pushing_levels(levels, 0.97) == (0.95,)
    assert ch.pushing_levels(levels, 0.6) == (0.7,)
    assert ch.pushing_levels(levels, 1.3) == (1.2,)


def test_nearest_point_inside_the_curve_is_the_tuning_point():
    curve = [(0.65, 616e6), (0.75, 627e6), (0.85, 640e6)]
    assert ch.nearest_point(curve) == ch.tuning_point(curve)


def test_nearest_point_takes_the_end_nearer_the_target_either_way():
    above = [(0.7, 653e6), (0.95, 700e6), (1.2, 728e6)]
    vctrl, slope = ch.nearest_point(above)
    assert vctrl == 0.7 and abs(slope - 188e6) < 1e3
    below = [(0.7, 560e6), (0.95, 590e6), (1.2, 610e6)]
    vctrl, slope = ch.nearest_point(below)
    assert vctrl == 1.2 and abs(slope - 80e6) < 1e3
