# ==============================================================================
# test_cp_post.py  -  checks of the charge-pump figures
# ==============================================================================

import numpy as np
import pytest

from incleva import cp_post
from incleva.waves import WaveError

DC_COLUMNS = ["v-sweep", "iup", "idn", "ifup", "ifdn", "ioff", "idd", "iddoff", "iunit",
              "mpd", "mpt", "mpc", "mntu", "mptd", "mno", "mnc", "mptdc"]
PARK_COLUMNS = ["time", "v(lfa)", "v(lfb)", "v(vparka)", "v(vparkb)"]


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def dc_rows(i_up, i_dn):
    vctrl = np.linspace(0.5, 1.2, len(i_up))
    rows = []
    for k, v in enumerate(vctrl):
        headroom = [0.12, 0.2 + 0.01 * k, 0.3, 0.4, 0.1 - 0.001 * k, 0.15, 0.25, 0.35]
        rows.append([v, i_up[k], i_dn[k], 12e-6, 11.5e-6, 1e-12, 400e-6, 1e-6, 37.7e-6] + headroom)
    return rows


def park_rows(settle_a, settle_b, park_a=0.85, park_b=0.85):
    time = np.linspace(0, 2.5e-6, 2501)
    lfa = np.where(time < 100.1e-9 + settle_a, 0.4, park_a)
    lfb = np.where(time < 100.1e-9 + settle_b, 1.3, park_b)
    return zip(time, lfa, lfb, np.full(len(time), park_a), np.full(len(time), park_b))


def write_all(folder, i_up, i_dn, standing=0.0):
    write_table(folder / "cp_dc.txt", DC_COLUMNS, dc_rows(i_up, i_dn))
    time = np.linspace(0, 81e-9, 8101)
    current = np.full(len(time), standing)
    current += np.where((time >= 1.02e-9) & (time < 1.42e-9), 100e-6, 0.0)
    current -= np.where((time >= 41.02e-9) & (time < 41.82e-9), 50e-6, 0.0)
    write_table(folder / "cp_pulse.txt", ["time", "ipump"], zip(time, current))
    write_table(folder / "cp_park.txt", PARK_COLUMNS, park_rows(300e-9, 200e-9))
    (folder / "ngspice_cpu").write_text("4.20\n")


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_mismatch_known_worst_in_both_orders():
    i_up = np.array([100e-6, 104e-6, 100e-6])
    i_dn = np.array([50e-6, 50e-6, 51e-6])
    expected = 4 / 104 * 100
    assert cp_post.mismatch_pct(i_up, i_dn) == pytest.approx(expected, rel=1e-9)
    assert cp_post.mismatch_pct(i_up[::-1], i_dn[::-1]) == pytest.approx(expected, rel=1e-9)


def test_mismatch_catches_swap_and_weighting():
    i_up = np.array([100e-6, 96e-6])
    i_dn = np.array([49e-6, 50e-6])
    good = cp_post.mismatch_pct(i_up, i_dn)
    assert good == pytest.approx(4 / 96 * 100, rel=1e-9)
    assert cp_post.mismatch_pct(i_up, i_dn) < 5
    assert cp_post.mismatch_pct(i_dn - i_up, i_up) > 100
    with pytest.raises(WaveError):
        cp_post.mismatch_pct(np.array([100e-6, 0.0]), i_dn)
    unweighted = np.max(np.abs(i_up - i_dn) / i_up) * 100
    assert abs(good - unweighted) > 40


def test_static_figures_from_table(tmp_path):
    i_up = np.full(15, 100e-6)
    i_dn = np.full(15, 50e-6)
    i_up[3] = 103e-6
    i_dn[11] = 51.5e-6
    write_all(tmp_path, i_up, i_dn)
    table = cp_post.load(tmp_path, "cp_dc.txt")
    figures = cp_post.static_figures(table)
    assert figures["mismatch_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["iup_ua"] == pytest.approx(100.0, rel=1e-6)
    assert figures["idn_ua"] == pytest.approx(50.0, rel=1e-6)
    assert figures["ifll_up_ua"] == pytest.approx(12.0, rel=1e-6)
    assert figures["ifll_dn_ua"] == pytest.approx(11.5, rel=1e-6)
    assert figures["iunit_ua"] == pytest.approx(37.7, rel=1e-6)
    assert figures["headroom_mpt_mv"] == pytest.approx(200.0, rel=1e-6)
    assert figures["headroom_mptd_mv"] == pytest.approx(86.0, rel=1e-6)
    assert figures["headroom_mpd_mv"] == pytest.approx(120.0, rel=1e-6)


def test_too_few_sweep_points(tmp_path):
    write_table(tmp_path / "cp_dc.txt", DC_COLUMNS, dc_rows([100e-6] * 5, [50e-6] * 5))
    with pytest.raises(WaveError):
        cp_post.static_figures(cp_post.load(tmp_path, "cp_dc.txt"))


# ------------------------------------------------------------------------------
# Pulse charge and park settling
# ------------------------------------------------------------------------------

def test_pulse_charge_of_a_known_pulse(tmp_path):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    figures = cp_post.transient_figures(cp_post.load(tmp_path, "cp_pulse.txt"),
                                        cp_post.load(tmp_path, "cp_park.txt"))
    assert figures["error_charge_fc"] == pytest.approx(40.0, rel=0.03)
    assert figures["reference_charge_fc"] == pytest.approx(40.0, rel=0.03)
    assert figures["error_t90_ps"] == pytest.approx(360.0, abs=15)
    assert figures["park_settle_ns"] == pytest.approx(300.0, abs=2)
    assert figures["vpark_v"] == pytest.approx(0.85, rel=1e-9)


def test_standing_current_is_taken_out(tmp_path):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6), standing=-2e-6)
    figures = cp_post.transient_figures(cp_post.load(tmp_path, "cp_pulse.txt"),
                                        cp_post.load(tmp_path, "cp_park.txt"))
    assert figures["standing_na"] == pytest.approx(-2000.0, rel=1e-6)
    assert figures["error_charge_fc"] == pytest.approx(40.0, rel=0.03)
    assert figures["reference_charge_fc"] == pytest.approx(40.0, rel=0.03)
    assert figures["reference_t90_ps"] == pytest.approx(720.0, abs=15)


def test_pulse_before_the_baseline_ends_is_seen(tmp_path):
    time = np.linspace(0, 81e-9, 8101)
    current = np.where((time >= 0.3e-9) & (time < 0.7e-9), 100e-6, 0.0)
    assert cp_post.baseline(time, current, cp_post.BASELINE_WINDOW) > 10e-6


def test_late_tail_of_a_pulse_is_counted(tmp_path):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    time = np.linspace(0, 81e-9, 8101)
    current = np.where((time >= 1.02e-9) & (time < 31.02e-9), 1e-6, 0.0)
    current -= np.where((time >= 41.02e-9) & (time < 41.82e-9), 50e-6, 0.0)
    write_table(tmp_path / "cp_pulse.txt", ["time", "ipump"], zip(time, current))
    figures = cp_post.transient_figures(cp_post.load(tmp_path, "cp_pulse.txt"),
                                        cp_post.load(tmp_path, "cp_park.txt"))
    assert figures["error_charge_fc"] == pytest.approx(30.0, rel=0.01)
    assert figures["error_t90_ps"] == pytest.approx(27000.0, abs=50)
    assert figures["reference_charge_fc"] == pytest.approx(40.0, rel=0.03)


def test_slower_filter_sets_park_settling_in_both_orders(tmp_path):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    pulse = cp_post.load(tmp_path, "cp_pulse.txt")
    for settle_a, settle_b in ((300e-9, 200e-9), (200e-9, 300e-9)):
        write_table(tmp_path / "cp_park.txt", PARK_COLUMNS, park_rows(settle_a, settle_b))
        figures = cp_post.transient_figures(pulse, cp_post.load(tmp_path, "cp_park.txt"))
        assert figures["park_settle_ns"] == pytest.approx(300.0, abs=2)


def test_park_settles_on_its_own_bias_cell(tmp_path):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    pulse = cp_post.load(tmp_path, "cp_pulse.txt")
    write_table(tmp_path / "cp_park.txt", PARK_COLUMNS, park_rows(300e-9, 200e-9, 0.81, 0.89))
    figures = cp_post.transient_figures(pulse, cp_post.load(tmp_path, "cp_park.txt"))
    assert figures["park_settle_ns"] == pytest.approx(300.0, abs=2)
    assert figures["vpark_v"] == pytest.approx(0.81, rel=1e-9)

    # filter a settling on the other cell's vpark never enters its band
    rows = [(t, 0.89 if t > 400.1e-9 else 0.4, b, 0.81, 0.89)
            for t, _, b, _, _ in park_rows(300e-9, 200e-9, 0.81, 0.89)]
    write_table(tmp_path / "cp_park.txt", PARK_COLUMNS, rows)
    with pytest.raises(WaveError):
        cp_post.transient_figures(pulse, cp_post.load(tmp_path, "cp_park.txt"))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp_post.main() != 0
    assert cp_post.main("pulse") != 0


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    (tmp_path / "cp_dc.txt").write_text(" v-sweep iup idn\n 0.5 1e-4 nan-ish\n 0.6 1e-4 5e-5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp_post.main() != 0
    with pytest.raises(WaveError):
        cp_post.load(tmp_path, "cp_dc.txt")


def test_good_folder_prints_figures(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp_post.main() == 0
    out = capsys.readouterr().out
    assert "mismatch_pct = 0" in out
    assert "park_settle_ns" not in out
    assert cp_post.main("pulse") == 0
    assert "park_settle_ns = " in capsys.readouterr().out


def test_missing_cpu_time_fails(tmp_path, monkeypatch):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    (tmp_path / "ngspice_cpu").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp_post.main() != 0
    assert cp_post.main("pulse") != 0


def test_park_table_without_vpark_fails(tmp_path, monkeypatch):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    rows = [row[:3] for row in park_rows(300e-9, 200e-9)]
    write_table(tmp_path / "cp_park.txt", PARK_COLUMNS[:3], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp_post.main("pulse") != 0


def test_unknown_part_fails(tmp_path, monkeypatch):
    write_all(tmp_path, np.full(15, 100e-6), np.full(15, 50e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cp_post.main("both") != 0
