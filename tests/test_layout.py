# ==============================================================================
# test_layout.py  -  the VCO layout generator's own quick checks
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWING = {67: 20, 68: 20, 69: 20, 70: 20, 71: 20}
RING = ["s2p", "s2n", "s4p", "s4n"]


def ports():
    for line in (ROOT / "cells" / "vco.spice").read_text().splitlines():
        if line.startswith(".subckt vco "):
            return line.split()[2:]
    raise AssertionError("no .subckt vco in cells/vco.spice")


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "vco.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "vco.py"), str(out)], check=True, cwd=ROOT)
    library = gdstk.read_gds(str(out))
    cells = {cell.name: cell for cell in library.cells}
    assert "vco" in cells, "no cell vco in the GDS"
    return cells


def test_one_top_and_four_stages(layout):
    top = [cell for cell in layout.values() if cell.name == "vco"][0]
    stages = [ref for ref in top.references if ref.cell.name == "vco_stage"]
    assert len(stages) == 4
    assert len({round(ref.origin[1], 3) for ref in stages}) == 4


def test_every_port_labelled_on_its_metal(layout):
    top = layout["vco"].copy("flat").flatten()
    wanted = set(ports()) | set(RING)
    found = set()
    for label in layout["vco"].labels:
        layer = label.layer
        assert layer in DRAWING and label.texttype == 5, f"{label.text} is not on a metal text layer"
        shapes = [polygon for polygon in top.polygons if polygon.layer == layer and polygon.datatype == DRAWING[layer]]
        assert any(gdstk.inside([label.origin], [shape])[0] for shape in shapes), f"{label.text} is on no metal"
        found.add(label.text)
    assert wanted <= found, f"unlabelled: {sorted(wanted - found)}"


def test_bounding_box_is_sane(layout):
    (x0, y0), (x1, y1) = layout["vco"].bounding_box()
    width, height = x1 - x0, y1 - y0
    assert 100 < width < 400 and 100 < height < 300
    assert width * height < 50000


def test_coordinates_on_grid(layout):
    for cell in layout.values():
        for polygon in cell.polygons:
            steps = polygon.points / 0.005
            assert abs(steps - steps.round()).max() < 1e-6, f"off-grid shape in {cell.name}"


def test_missing_schematic_fails(tmp_path):
    script = tmp_path / "layout" / "vco.py"
    script.parent.mkdir()
    script.write_text((ROOT / "layout" / "vco.py").read_text())
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "out.gds")], capture_output=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def run_on_changed_schematic(tmp_path, old, new):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "incleva").symlink_to(ROOT / "incleva")
    (tmp_path / "layout" / "vco.py").write_text((ROOT / "layout" / "vco.py").read_text())
    text = (ROOT / "cells" / "vco.spice").read_text()
    assert old in text
    (tmp_path / "cells" / "vco.spice").write_text(text.replace(old, new, 1))
    return subprocess.run([sys.executable, str(tmp_path / "layout" / "vco.py"), str(tmp_path / "out.gds")],
                          capture_output=True, text=True)


def test_decoder_width_off_its_rows_fails(tmp_path):
    run = run_on_changed_schematic(tmp_path, "XDn3_1   gin3    b3  vss     vss  sky130_fd_pr__nfet_01v8 w=0.84",
                                   "XDn3_1   gin3    b3  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42")
    assert run.returncode != 0 and "XDn3_1" in run.stderr
    assert not (tmp_path / "out.gds").exists()


def test_band_line_without_driver_fails(tmp_path):
    run = run_on_changed_schematic(tmp_path, "XBn9_2 ", "XBq9_2 ")
    assert run.returncode != 0 and "XBn9_2" in run.stderr
    assert not (tmp_path / "out.gds").exists()
