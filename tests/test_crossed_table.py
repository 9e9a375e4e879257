# ==============================================================================
# test_crossed_table.py  -  crossed-corner record tables
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossed_table", ROOT / "tools" / "crossed_table.py")
crossed_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed_table)

RECORD = """command: signoff sim corners/crossed.toml pdgain --corner tt_hot_lowv -j 2 --out build/x
exit:    1
cpu_s:   106.8
wall_s:  106.77
source:  schematic

## figures
kpd_ua_per_ui = 45.5589
zero_phase_ui = -0.253246

## signoff
pdgain tt_hot_lowv: kpd_ua_per_ui=45.559
stray = 3
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_record_read(tmp_path):
    bench, corner, values = crossed_table.read_record(write(tmp_path, "a.txt", RECORD))
    assert (bench, corner) == ("pdgain", "tt_hot_lowv")
    assert values == {"exit": "1", "cpu_s": "106.8",
                      "kpd_ua_per_ui": "45.5589", "zero_phase_ui": "-0.253246"}


def test_corners_in_configured_order():
    records = [("bias", "tt_hot", {"exit": "0", "cpu_s": "2", "i": "5"}),
               ("bias", "ss_cold_highv", {"exit": "0", "cpu_s": "3", "i": "4"}),
               ("bias", "tt", {"exit": "0", "cpu_s": "7", "i": "6"})]
    order = ["tt", "ss_cold_highv", "tt_hot"]
    text = crossed_table.tables(records, order, ["ss_cold_highv", "tt_hot"])
    assert "| Figure | tt | ss_cold_highv | tt_hot |" in text
    assert "| i | 6 | 4 | 5 |" in text
    assert "CPU at the crossed corners: 5 s" in text
    assert "run for reference: 7 s" in text


def test_garbled_record_fails(tmp_path):
    with pytest.raises(crossed_table.RecordError):
        crossed_table.read_record(write(tmp_path, "b.txt", "kpd_ua_per_ui = 45\n"))
    no_cpu = RECORD.replace("cpu_s:   106.8\n", "")
    with pytest.raises(crossed_table.RecordError):
        crossed_table.read_record(write(tmp_path, "c.txt", no_cpu))


def test_empty_folder_fails(tmp_path):
    assert crossed_table.main(["crossed_table.py", str(tmp_path)]) == 1


def test_locked_corners_come_first():
    order, own = crossed_table.corner_order()
    assert order[:4] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert "tt" not in own and "ff_hot_lowv" in own
