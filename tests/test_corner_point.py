# ==============================================================================
# test_corner_point.py  -  temperature and supply of a named corner
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import corner_point  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def configs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "locked.toml", '[[corner]]\nname = "hot"\nvdd = 1.71\ntemp = 105\n')
    return write(tmp_path, "crossed.toml",
                 'include = "locked.toml"\n[[corner]]\nname = "cold"\nvdd = 1.89\ntemp = -40\n')


def test_own_corner(configs):
    assert corner_point.point(configs, "cold") == (-40.0, 1.89)


def test_included_corner(configs):
    assert corner_point.point(configs, "hot") == (105.0, 1.71)


def test_unknown_corner_fails(configs):
    with pytest.raises(corner_point.CornerError):
        corner_point.point(configs, "nokit")


def test_corner_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write(tmp_path, "bad.toml", '[[corner]]\nname = "cold"\ntemp = -40\n')
    with pytest.raises(corner_point.CornerError):
        corner_point.point(config, "cold")


def test_garbled_file_fails(tmp_path, capsys):
    config = write(tmp_path, "bad.toml", '[[corner]\nname = "cold"\n')
    assert corner_point.main(["corner_point.py", str(config), "cold"]) == 1
    assert "corner_point" in capsys.readouterr().err


def test_printed_point(configs, capsys):
    assert corner_point.main(["corner_point.py", str(configs), "hot"]) == 0
    assert capsys.readouterr().out.strip() == "105.0 1.71"
