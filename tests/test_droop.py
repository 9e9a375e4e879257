# ==============================================================================
# test_droop.py  -  idle droop and park path readings
# ==============================================================================

import numpy as np
import pytest

from incleva import droop
from incleva.spice import SimulationError
from incleva.waves import WaveError

ENV = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice", "SIGNOFF_VDD": "1.71"}


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Droop from current and capacitance
# ------------------------------------------------------------------------------

def test_droop_is_current_over_both_capacitors():
    # 1.5 nA on 147 pF and 3 pF is 10 mV/ms, falling or rising
    assert droop.droop_mv_per_ms(-1.5e-9, 147e-12, 3e-12) == pytest.approx(10.0)
    assert droop.droop_mv_per_ms(1.5e-9, 147e-12, 3e-12) == pytest.approx(10.0)
    assert droop.droop_mv_per_ms(-1.5e-9, 297e-12, 3e-12) == pytest.approx(5.0)


def test_droop_without_capacitance_fails():
    with pytest.raises(WaveError):
        droop.droop_mv_per_ms(-1e-9, 0.0, 0.0)
    with pytest.raises(WaveError):
        droop.droop_mv_per_ms(float("nan"), 1e-10, 3e-12)


def test_droop_figures_take_the_park_level_and_the_worst_of_the_window():
    r, c1, c2 = 2400.0, 167e-12, 3e-12
    for first, second in ((-0.34e-9, 0.17e-9), (0.17e-9, -0.34e-9)):
        currents = {0.85: 0.17e-9, 0.6: first, 1.1: second}
        figures = droop.droop_figures(currents, r, c1, c2)
        assert figures["droop_mv_per_ms"] == pytest.approx(1.0)
        assert figures["droop_window_mv_per_ms"] == pytest.approx(2.0)
        assert figures["idle_current_na"] == pytest.approx(0.17)
    assert figures["filter_c1_pf"] == pytest.approx(167.0)
    assert figures["jtf_bandwidth_mhz_kvco200"] > figures["jtf_bandwidth_mhz_kvco150"]


# ------------------------------------------------------------------------------
# Idle deck and its table
# ------------------------------------------------------------------------------

def test_idle_deck_holds_every_logic_output_low():
    text = droop.idle_deck(ENV)
    lines = text.splitlines()
    assert lines[1] == ".include /corner/header.spice" and lines[2] == ".include /corner/cells.spice"
    for node in ("en", "cp_en", "sel", "fll_up", "fll_dn", "park"):
        assert any(line.split()[1:3] == [node, "0"] for line in lines if line.startswith("R"))
    assert "Vhold  vctrl  0 0.85" in text
    assert "alter @vhold[dc] = 0.60000\nop" in text and "alter @vhold[dc] = 1.10000\nop" in text
    cells = sorted(line.split()[-1] for line in lines if line.startswith("x"))
    assert cells == ["bias", "cp", "detector", "loop_filter", "vco", "vwin"]


def test_idle_table_is_read_by_level(tmp_path):
    path = tmp_path / droop.IDLE_FILE
    write_table(path, ["held", "currents"], [(0.85, -2e-10), (0.6, 1e-10), (1.1, -4e-10)])
    assert droop.read_idle(path) == {0.85: -2e-10, 0.6: 1e-10, 1.1: -4e-10}


def test_idle_table_at_other_levels_or_garbled_fails(tmp_path):
    path = tmp_path / droop.IDLE_FILE
    write_table(path, ["held", "currents"], [(0.6, -2e-10), (0.85, 1e-10), (1.1, -4e-10)])
    with pytest.raises(WaveError):
        droop.read_idle(path)
    write_table(path, ["held", "currents"], [(0.85, -2e-10), (0.6, 1e-10)])
    with pytest.raises(WaveError):
        droop.read_idle(path)
    write_table(path, ["held", "other"], [(0.85, -2e-10), (0.6, 1e-10), (1.1, -4e-10)])
    with pytest.raises(WaveError):
        droop.read_idle(path)
    path.write_text("held currents\n0.85 -2e-10\n0.6 garbled\n1.1 -4e-10\n")
    with pytest.raises(WaveError):
        droop.read_idle(path)
    path.unlink()
    with pytest.raises(WaveError):
        droop.read_idle(path)


# ------------------------------------------------------------------------------
# Park settling and on-resistance
# ------------------------------------------------------------------------------

def park_table(tau=100e-9, final=0.8, stop=droop.PARK_STOP):
    time = np.linspace(0.0, stop, 3001)
    rising = np.where(time < droop.PARK_START, 0.0, final * (1 - np.exp(-(time - droop.PARK_START) / tau)))
    return {"time": time, "v(vctrl)": rising, "v(xlf.mid)": rising * 0.99, "v(vpark)": np.full(time.shape, final)}


def test_park_settling_of_a_known_exponential():
    # 0.8 V to within 2 mV takes ln(400) time constants
    figures = droop.park_figures(park_table(tau=100e-9))
    assert figures["settle_us"] == pytest.approx(0.1 * np.log(400), abs=1e-3)
    assert figures["vpark_v"] == pytest.approx(0.8)
    assert figures["vctrl_error_mv"] == pytest.approx(-0.8e3 * np.exp(-12), abs=1e-3)
    assert droop.park_figures(park_table(tau=200e-9))["settle_us"] == pytest.approx(0.2 * np.log(400), abs=1e-3)


def test_park_settling_from_above():
    table = park_table(tau=100e-9)
    table["v(vctrl)"] = 1.2 - 0.5 * table["v(vctrl)"]
    # 1.2 V down to 0.8 V within 2 mV takes ln(200) time constants
    assert droop.park_figures(table)["settle_us"] == pytest.approx(0.1 * np.log(200), abs=1e-3)


def test_park_that_never_settles_or_stops_early_fails():
    with pytest.raises(WaveError):
        droop.park_figures(park_table(tau=1e-6))
    with pytest.raises(WaveError):
        droop.park_figures(park_table(stop=droop.PARK_STOP / 2))
    table = park_table()
    table.pop("v(vpark)")
    with pytest.raises(WaveError):
        droop.park_figures(table)


def test_on_resistance_from_two_levels():
    # 10 mV more across the path takes 20 uA more out of vctrl: 500 ohm
    table = {"point": np.array([0.0, 1.0]), "currents": np.array([1e-5, -1e-5]), "across": np.array([-5e-3, 5e-3])}
    assert droop.on_resistance(table) == pytest.approx(500.0)
    table["currents"] = np.array([0.5e-5, -0.5e-5])
    assert droop.on_resistance(table) == pytest.approx(1000.0)


def test_on_resistance_of_the_wrong_sign_or_shape_fails():
    with pytest.raises(WaveError):
        droop.on_resistance({"currents": np.array([-1e-5, 1e-5]), "across": np.array([-5e-3, 5e-3])})
    with pytest.raises(WaveError):
        droop.on_resistance({"currents": np.array([1e-5, 1e-5]), "across": np.array([-5e-3, 5e-3])})
    with pytest.raises(WaveError):
        droop.on_resistance({"currents": np.array([1e-5]), "across": np.array([-5e-3])})


def test_park_deck_starts_from_its_level():
    text = droop.park_deck(ENV, 1.2, "park_down.txt")
    assert ".ic v(vctrl)=1.2 v(xlf.mid)=1.2" in text
    assert "wrdata park_down.txt v(vctrl) v(xlf.mid) v(vpark)" in text
    assert "Ren    en     ctl 1" in text and "Rpark  park   ctl 1" in text and "Rcpen  cp_en  0 1" in text


def test_park_figures_carry_their_direction():
    figures = droop.park_figures(park_table(), "down_")
    assert sorted(figures) == ["down_c1_error_mv", "down_settle_us", "down_slew_v_per_us", "down_vctrl_error_mv",
                               "down_vpark_v"]


def test_park_slew_is_the_mean_rate_to_the_band():
    # 0.8 V up in 0.1 ln(400) us, and 0.4 V down in 0.1 ln(200) us
    assert droop.park_figures(park_table(tau=100e-9))["slew_v_per_us"] == pytest.approx(8 / np.log(400), rel=3e-3)
    table = park_table(tau=100e-9)
    table["v(vctrl)"] = 1.2 - 0.5 * table["v(vctrl)"]
    assert droop.park_figures(table)["slew_v_per_us"] == pytest.approx(4 / np.log(200), rel=3e-3)
    assert droop.park_slew(1.2, 0.85, 0.5e-6) == pytest.approx(0.7)
    assert droop.park_slew(0.0, 0.85, 0.25e-6) == pytest.approx(3.4)


def test_park_slew_without_settling_fails():
    with pytest.raises(WaveError):
        droop.park_slew(1.2, 0.85, 0.0)
    with pytest.raises(WaveError):
        droop.park_slew(1.2, 0.85, float("nan"))


def test_quiet_park_deck_holds_the_ring_off():
    text = droop.park_deck(ENV, 1.2, "park_quiet.txt", quiet=True)
    assert "vcoqp vcoqn 0 vbn vdd 0" in text and "vcoqp vcoqn en vbn" not in text
    assert "tran 1n 2.0000e-06 0 2e-09" in text
    loud = droop.park_deck(ENV, 1.2, "park_down.txt")
    assert "vcoqp vcoqn en vbn vdd 0" in loud and "tran 1n 3.0000e-06 0 2e-10" in loud


def test_park_point_reads_the_quiet_run(tmp_path, monkeypatch):
    def fake_run(folder, name, text, outputs):
        table = park_table(tau=100e-9, final=0.85, stop=droop.QUIET_STOP)
        table["v(vctrl)"] = 1.2 - (1.2 - 0.85) / 0.85 * table["v(vctrl)"]
        write_table(tmp_path / outputs[0], list(table), np.column_stack(list(table.values())))

    monkeypatch.setattr(droop, "run_deck", fake_run)
    level, slew = droop.park_point(ENV, tmp_path)
    assert level == pytest.approx(0.85)
    assert slew == pytest.approx(3.5 / np.log(175), rel=3e-3)


def test_park_point_of_a_short_or_missing_run_fails(tmp_path, monkeypatch):
    def short_run(folder, name, text, outputs):
        table = park_table(stop=droop.QUIET_STOP / 2)
        write_table(tmp_path / outputs[0], list(table), np.column_stack(list(table.values())))

    monkeypatch.setattr(droop, "run_deck", short_run)
    with pytest.raises(WaveError):
        droop.park_point(ENV, tmp_path)
    monkeypatch.setattr(droop, "run_deck", lambda *args: None)
    (tmp_path / droop.QUIET_FILE).unlink()
    with pytest.raises(WaveError):
        droop.park_point(ENV, tmp_path)


def test_probe_deck_turns_the_park_path_on():
    text = droop.probe_deck(ENV, (0.8, 0.81))
    assert "Rpark  park   vlogic 1" in text and "Ren    en     vlogic 1" in text
    assert "Vhold  vctrl  0 0.80000" in text and "alter @vhold[dc] = 0.81000" in text


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_unknown_mode_or_missing_signoff_fails(monkeypatch):
    with pytest.raises(SimulationError):
        droop.main(["droop.py", "sweep"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        droop.main(["droop.py"])
