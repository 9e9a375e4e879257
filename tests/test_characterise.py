# ==============================================================================
# test_characterise.py  -  model parameter file and VCO figures
# ==============================================================================

from pathlib import Path

import pytest

from incleva import characterise as ch, vco_post

ROOT = Path(__file__).resolve().parents[1]
RECORDED = ROOT / "runs" / "characterise"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def params():
    vco = [(band, level, 400e6 * 1.068 ** band * (1 + 0.2 * (level - 0.85))) for band in range(16)
           for level in (0.6, 0.85, 1.1)]
    vco += [(8, 0.65, 616e6), (8, 0.75, 627e6), (8, 0.95, 653e6)]
    return {
        "corner": "ss_hot", "process": "ss", "vdd_v": 1.71, "temp_c": 105,
        "vco": vco, "vco_pushing": [(band, 0.9 + 0.01 * band) for band in range(16)],
        "pd_charge": [(-0.2, -1.5e-14), (0.0, 1e-16), (0.2, 1.6e-14)], "pd_zero_ui": -0.001,
        "fll_up_a": 16e-6, "fll_dn_a": 16.1e-6, "idle_droop_v_per_s": -0.62,
        "filter_r_ohm": 3997.3, "filter_c1_f": 99.8e-12, "filter_c2_f": 2.05e-12,
        "park_v": 0.8469, "park_slew_v_per_us": 0.77,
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
    assert "vco_pushing        7 0.97" in lines
    assert "pulse_v            0 0.2 0.46 0.1" in lines
    assert "pd_charge          -0.2 -1.5e-14" in lines
    assert "vwin_high_v        1.1 1.087" in lines
    assert "park_v             0.8469" in lines
    assert "park_slew_v_per_us 0.77" in lines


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
    assert back["park_v"] == 0.8469 and back["park_slew_v_per_us"] == 0.77


@pytest.mark.parametrize("change", [
    lambda p: p.pop("limit_v"),
    lambda p: p.update(gain_db=3.0),
    lambda p: p.update(noise_v_rms=float("nan")),
    lambda p: p.update(vco=[point for point in p["vco"] if point[:2] != (3, 0.85)]),
    lambda p: p.update(vco=[point for point in p["vco"] if point[:2] != (0, 0.6)]),
    lambda p: p.update(vco=[point for point in p["vco"] if point[:2] != (15, 1.1)]),
    lambda p: p.update(vco_pushing=p["vco_pushing"][:-1]),
    lambda p: p.update(vco_pushing=p["vco_pushing"] + [(4, 1.0)]),
    lambda p: p.update(vco=p["vco"] + [(8, 0.65, 617e6)]),
    lambda p: p.update(pd_charge=[(0.0, 1e-16)]),
    lambda p: p.update(vwin_low_v=[(0.62,)]),
    lambda p: p.update(vwin_low_v=[(0.60, 0.61), (0.62, 0.63)]),
    lambda p: p.pop("vwin_high_v"),
    lambda p: p.update(corner="ss hot"),
    lambda p: p.update(fll_up_a="16u"),
    lambda p: p.pop("park_v"),
    lambda p: p.pop("park_slew_v_per_us"),
    lambda p: p.update(park_v=0.55),
    lambda p: p.update(park_v=1.15),
    lambda p: p.update(park_slew_v_per_us=0.0),
    lambda p: p.update(park_slew_v_per_us=-0.77),
    lambda p: p.update(park_slew_v_per_us=float("inf")),
    lambda p: p.update(park_v="0.85 V"),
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
    for bad in (text + "gain_db 3\n", text + "limit_v 0.4\n", text.replace("vco                8 0.6 ", "vco 8.5 0.6 "),
                text.replace("limit_v            0.39", "limit_v            0.39 V"),
                text.replace("park_slew_v_per_us 0.77\n", ""), text.replace("park_v             0.8469", "park_v             0.47")):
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


def test_nearest_point_on_a_rising_curve():
    vctrl, slope = ch.nearest_point([(0.65, 616e6), (0.75, 627e6), (0.85, 640e6)])
    assert vctrl == pytest.approx(0.65 + 9 / 11 * 0.1)
    assert slope == pytest.approx(110e6)


def test_pushing_is_signed_per_band():
    nominal = {7: 600e6, 8: 640e6}
    result = ch.pushing(nominal, {7: 606e6, 8: 627.2e6})
    # 100 mV raised: +1 % on band 7, -2 % on band 8
    assert result == {7: pytest.approx(1.0), 8: pytest.approx(-2.0)}
    with pytest.raises(KeyError):
        ch.pushing(nominal, {7: 606e6})


def test_nearest_point_inside_the_curve_is_the_vco_lock_point():
    curve = [(0.65, 616e6), (0.75, 627e6), (0.85, 640e6)]
    assert ch.nearest_point(curve) == vco_post.lock_point([616e6, 627e6, 640e6], (0.65, 0.75, 0.85))


def test_nearest_point_takes_the_end_nearer_the_target_either_way():
    above = [(0.7, 653e6), (0.95, 700e6), (1.2, 728e6)]
    vctrl, slope = ch.nearest_point(above)
    assert vctrl == 0.7 and abs(slope - 188e6) < 1e3
    below = [(0.7, 560e6), (0.95, 590e6), (1.2, 610e6)]
    vctrl, slope = ch.nearest_point(below)
    assert vctrl == 1.2 and abs(slope - 80e6) < 1e3


# ------------------------------------------------------------------------------
# Circuit digest and recorded characterisations
# ------------------------------------------------------------------------------

def tree(folder, cells=None):
    for name, text in (cells or {"cells/vco.spice": "* ring\n", "cells/cp.spice": "* pump\n",
                                 "levels/lane.spice": "* lane\n", "benches/channel_ladder.spice": "* ladder\n",
                                 "incleva/pdgain_deck.py": "# gain\n"}).items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_digest_follows_every_circuit_source(tmp_path):
    base = ch.circuit_digest(tree(tmp_path / "a"))
    assert base == ch.circuit_digest(tree(tmp_path / "b"))
    for name in ("cells/vco.spice", "levels/lane.spice", "benches/channel_ladder.spice", "incleva/pdgain_deck.py"):
        changed = tree(tmp_path / name.replace("/", "_"))
        (changed / name).write_text("* changed\n")
        assert ch.circuit_digest(changed) != base, name
    added = tree(tmp_path / "added")
    (added / "cells" / "div2.spice").write_text("* divider\n")
    assert ch.circuit_digest(added) != base
    drawn = tree(tmp_path / "drawn")
    (drawn / "layout").mkdir()
    (drawn / "layout" / "vco.py").write_text("# drawing\n")
    assert ch.circuit_digest(drawn) != base
    # a file that no deck reads does not count
    unread = tree(tmp_path / "unread")
    (unread / "cells" / "notes.txt").write_text("notes\n")
    assert ch.circuit_digest(unread) == base
    # the same text under another name is another circuit
    renamed = tree(tmp_path / "renamed", {"cells/ring.spice": "* ring\n", "cells/cp.spice": "* pump\n",
                                          "levels/lane.spice": "* lane\n",
                                          "benches/channel_ladder.spice": "* ladder\n",
                                          "incleva/pdgain_deck.py": "# gain\n"})
    assert ch.circuit_digest(renamed) != base


def test_digest_of_no_circuits_fails(tmp_path):
    with pytest.raises(ch.ParamsError):
        ch.circuit_digest(tmp_path)


def test_written_file_names_its_generator_and_circuits(tmp_path):
    path = tmp_path / "model.params"
    ch.write_params(path, params())
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by incleva/characterise.py at corner ss_hot from circuits sha256 ")
    assert ch.recorded_digest(path) == ch.circuit_digest(ROOT)


@pytest.mark.parametrize("first", ["", "# Generated by incleva/characterise.py at corner tt",
                                   "corner tt", "# Generated by hand sha256"])
def test_a_file_without_its_digest_fails(tmp_path, first):
    path = tmp_path / "tt.params"
    path.write_text(first + "\ncorner tt\n")
    with pytest.raises(ch.ParamsError):
        ch.recorded_digest(path)


def test_record_copies_with_the_header_and_refuses_a_stale_run(tmp_path):
    source = tmp_path / "model.params"
    ch.write_params(source, params())
    printed = tmp_path / "printed.txt"
    printed.write_text("characterise ss_hot: band=13\n")
    with pytest.raises(ch.ParamsError, match="no inputs digest"):
        ch.record("ss_hot", source, printed, tmp_path / "runs")
    ch.write_params(source, params(), "0123456789abcdef")
    printed.write_text("characterise ss_hot: band=13\n")
    ch.record("ss_hot", source, printed, tmp_path / "runs")
    text = (tmp_path / "runs" / "ss_hot.txt").read_text().splitlines()
    assert ch.recorded_digest(tmp_path / "runs" / "ss_hot.txt") == ch.circuit_digest(ROOT)
    assert text[1] == "characterise ss_hot: band=13"
    assert (tmp_path / "runs" / "ss_hot.params").read_text() == source.read_text()
    stale = source.read_text().replace(ch.circuit_digest(ROOT), "0" * 16, 1)
    source.write_text(stale)
    with pytest.raises(ch.ParamsError, match="changed"):
        ch.record("ss_hot", source, printed, tmp_path / "again")


def test_recorded_characterisations_match_the_circuits():
    """Fails until make characterise has been run on the circuits as they stand."""
    files = [RECORDED / f"{corner}.{kind}" for corner in CORNERS for kind in ("params", "txt")]
    missing = [path.name for path in files if not path.is_file()]
    assert not missing, f"no recorded characterisation {missing}"
    digest = ch.circuit_digest(ROOT)
    stale = []
    for path in files:
        try:
            if ch.recorded_digest(path) != digest:
                stale.append(path.name)
        except ch.ParamsError:
            stale.append(path.name)
    assert not stale, f"{stale} were made from other circuits than these ({digest}); run make characterise"


# ------------------------------------------------------------------------------
# Characterisations made earlier in the same build
# ------------------------------------------------------------------------------

HEADER = "* tt\n.include /opt/pdk/models.spice\n.temp 27\n.param vdd=1.8\n"
CELLS = "* The cells of bench {bench}\n.subckt vco vctrl vdd vss\nR1 vctrl vss 1k $ a note\n.ends\n"


def bench_folder(path, bench="train", header=HEADER, cells=CELLS):
    path.mkdir()
    (path / "header.spice").write_text(header)
    (path / "cells.spice").write_text(cells.format(bench=bench))
    return path


def env(corner="ss_hot", vdd="1.71", temp="105"):
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}


def test_characterisation_sources_follow_the_imports():
    names = {path.name for path in ch.characterisation_sources(ROOT)}
    assert {"characterise.py", "clock.py", "spice.py", "waves.py", "pdgain_deck.py", "loop.py"} <= names
    assert not names & {"train.py", "lane.py", "capture.py", "logic.py", "pex_mim.py"}


def test_inputs_digest_follows_netlists_models_and_not_comments(tmp_path):
    train = ch.inputs_digest(bench_folder(tmp_path / "train"), ROOT)
    assert ch.inputs_digest(bench_folder(tmp_path / "lane", "lane"), ROOT) == train
    other_cell = CELLS.replace("1k", "1.1k")
    assert ch.inputs_digest(bench_folder(tmp_path / "cell", cells=other_cell), ROOT) != train
    other_temp = HEADER.replace("27", "105")
    hot = ch.inputs_digest(bench_folder(tmp_path / "temp", header=other_temp), ROOT)
    assert hot != train
    written_apart = HEADER.replace("27", "105.0").replace("1.8", "1.80")
    assert ch.inputs_digest(bench_folder(tmp_path / "apart", header=written_apart), ROOT) == hot
    swapped = bench_folder(tmp_path / "swapped", header=CELLS.format(bench="x"), cells=HEADER)
    assert ch.inputs_digest(swapped, ROOT) != train
    (tmp_path / "train" / "cells.spice").unlink()
    with pytest.raises(ch.ParamsError, match="cells.spice"):
        ch.inputs_digest(tmp_path / "train", ROOT)


def test_plain_numbers_leaves_names_and_paths():
    assert ch.plain_numbers(".temp 105.0") == ".temp 105"
    assert ch.plain_numbers(".param vdd=1.710") == ".param vdd=1.71"
    assert ch.plain_numbers(".temp -40") == ".temp -40"
    path = ".include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice"
    assert ch.plain_numbers(path) == path
    assert ch.plain_numbers(".temp 27") != ch.plain_numbers(".temp 72")


def test_parameter_file_names_its_inputs(tmp_path):
    path = tmp_path / "model.params"
    ch.write_params(path, params(), "0123456789abcdef")
    assert ch.recorded_inputs(path) == "0123456789abcdef"
    assert ch.recorded_inputs(path, "code") == ch.code_digest()
    assert ch.read_params(path) == ch.read_params(path)
    ch.write_params(path, params())
    assert ch.recorded_inputs(path) is None
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], "# inputs sha256 0123 code sha256 xyz"] + lines[1:]) + "\n")
    with pytest.raises(ch.ParamsError, match="unreadable digests"):
        ch.recorded_inputs(path)


def test_a_file_with_the_same_inputs_stands_and_any_other_runs_afresh(tmp_path, monkeypatch):
    folder = bench_folder(tmp_path / "train")
    inputs = ch.inputs_digest(folder)
    recorded = tmp_path / "runs"
    recorded.mkdir()
    ch.write_params(recorded / "ff_cold.params", params() | {"corner": "ff_cold"}, "f" * 16)
    ch.write_params(recorded / "ss_hot.params", params(), inputs)
    fresh = params() | {"limit_v": 0.5}

    def measured(env, folder, figures=None):
        return fresh

    monkeypatch.setattr(ch, "characterise", measured)
    got, source = ch.characterisation(env(), folder, recorded)
    assert source == recorded / "ss_hot.params" and got["limit_v"] == 0.39
    (folder / "cells.spice").write_text(CELLS.format(bench="train").replace("1k", "2k"))
    got, source = ch.characterisation(env(), folder, recorded)
    assert source is None and got is fresh


def test_a_file_made_at_another_corner_is_refused(tmp_path, monkeypatch):
    folder = bench_folder(tmp_path / "train")
    recorded = tmp_path / "runs"
    recorded.mkdir()
    ch.write_params(recorded / "ss_hot.params", params(), ch.inputs_digest(folder))
    monkeypatch.setattr(ch, "characterise", lambda *args, **kwargs: pytest.fail("characterised"))
    for asked in (env(corner="tt"), env(vdd="1.8"), env(temp="27")):
        with pytest.raises(ch.ParamsError, match="was made at"):
            ch.characterisation(asked, folder, recorded)
