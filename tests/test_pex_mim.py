# ==============================================================================
# test_pex_mim.py  -  MIM plate overlap taken out of the extraction
# ==============================================================================

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from incleva import characterise
from incleva import pex_mim as pm
from incleva.extracted import capacitors
from incleva.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def extracted():
    return (CASES / "pex_mim_extracted.spice").read_text()


def tech():
    return (CASES / "pex_mim_magic.tech").read_text()


def values_ff(text):
    return {frozenset((a, b)): value * 1e15 for a, b, value in capacitors(text)}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


# ------------------------------------------------------------------------------
# Coefficient
# ------------------------------------------------------------------------------

def test_coefficient_of_the_default_variant():
    assert pm.overlap_coefficient(tech()) == 84.03


def test_coefficient_of_the_kit_is_the_nominal_one():
    assert pm.overlap_coefficient(pm.kit_tech().read_text()) == pytest.approx(84.03)


@pytest.mark.parametrize("old, new", [
    (" defaultoverlap     allm4 metal4 allm3 metal3 84.03\n", ""),
    ("variants (),(orig),(si)\n", "variants (orig),(si)\n"),
    ("allm3 metal3 84.03\n", "allm3 metal3 84.03\n defaultoverlap allm4 metal4 allm3 metal3 84.03\n"),
    ("allm3 metal3 84.03", "allm3 metal3 84,03"),
    ("allm3 metal3 84.03", "allm3 metal3 -84.03"),
    ("\nextract\n", "\nextraction\n"),
])
def test_missing_doubled_or_garbled_coefficient_fails(old, new):
    assert old in tech()
    with pytest.raises(pm.MimError):
        pm.overlap_coefficient(tech().replace(old, new))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_known_answer_per_plate_pair():
    text, pairs = pm.remove_overlap(extracted(), 100.0)
    after = values_ff(text)
    assert after[frozenset(("c1p0", "outp"))] == pytest.approx(2.5 - 2.0)
    assert after[frozenset(("outp", "vss"))] == pytest.approx(31.0 - 10.6)
    assert after[frozenset(("outn", "c1n0"))] == pytest.approx(2.25 - 2.0)
    assert [(pair.met4, pair.met3, pair.count, pair.area_um2) for pair in pairs] == [
        ("outp", "c1p0", 1, 20.0), ("outp", "vss", 2, 106.0), ("outn", "c1n0", 1, 20.0)]


def test_every_other_line_is_left_alone():
    old = extracted().splitlines()
    new = pm.remove_overlap(extracted(), 100.0)[0].splitlines()
    changed = [k for k, (a, b) in enumerate(zip(old, new)) if a != b]
    assert len(old) == len(new)
    assert [old[k].split()[0] for k in changed] == ["Cw0", "Cw1", "Cw2"]
    assert new[changed[0]] == "Cw0 c1p0 outp 5e-16"


@pytest.mark.parametrize("old, new", [
    ("Cw0 c1p0 outp", "Cw0 outp c1p0"),
    ("Cw1 outp vss", "Cw1 vss outp"),
    ("X0 outp c1p0", "X0 c1p0 outp"),
    ("X2 outp vss", "X2 vss outp"),
])
def test_both_plate_orders_give_the_same_answer(old, new):
    assert old in extracted()
    assert values_ff(pm.remove_overlap(extracted().replace(old, new), 100.0)[0]) == \
        values_ff(pm.remove_overlap(extracted(), 100.0)[0])


def test_trailing_notes_are_read_past():
    text = extracted().replace("l=5 w=4", "l=5 w=4 $ segment")
    text = text.replace("Cw0 c1p0 outp 2.5e-15", "Cw0 c1p0 outp 2.5e-15 **FLOATING")
    assert values_ff(pm.remove_overlap(text, 100.0)[0]) == values_ff(pm.remove_overlap(extracted(), 100.0)[0])


def test_orientation_is_taken_from_the_instance():
    pairs = pm.remove_overlap(extracted().replace("X3 outn c1n0", "X3 c1n0 outn"), 100.0)[1]
    assert (pairs[2].met4, pairs[2].met3) == ("c1n0", "outn")


@pytest.mark.parametrize("old, new", [
    ("Cw0 c1p0 outp 2.5e-15\n", ""),
    ("Cw1 outp vss 3.1e-14", "Cw1 outp vss 3.1e-1x4"),
    ("Cw2 outn c1n0 2.25f", "Cw2 outn c1n0"),
    ("Cw2 outn c1n0 2.25f", "Cw2 outn c1n0 1.5f"),
    ("Cw3 outn outp", "Cw3 outn c1n0"),
    ("Cw4 g0 vss 4.4e-16", "Cw4 g0 vss 4.4e-16\n+ 1f"),
])
def test_missing_garbled_or_short_term_fails(old, new):
    assert old in extracted()
    with pytest.raises(pm.MimError):
        pm.remove_overlap(extracted().replace(old, new), 100.0)


@pytest.mark.parametrize("old, new", [
    ("X3 outn c1n0 ", "X3 outn c1n0 c1n1 "),
    ("X3 outn c1n0 ", "X3 outn "),
    ("l=4 w=5", "l=4"),
    ("l=4 w=5", "l=4 w=five"),
    ("l=4 w=5", "l=4 w=0"),
    ("X3 outn c1n0 ", "X3 outn outn "),
    ("X3 outn c1n0 ", "X3 outn g0 "),
])
def test_mim_with_no_match_fails(old, new):
    assert old in extracted()
    with pytest.raises(pm.MimError):
        pm.remove_overlap(extracted().replace(old, new), 100.0)


def test_netlist_without_mim_fails():
    text = "\n".join(line for line in extracted().splitlines() if "cap_mim" not in line)
    with pytest.raises(pm.MimError):
        pm.remove_overlap(text, 100.0)


def test_circuit_digest_follows_the_step():
    assert "incleva/pex_mim.py" in characterise.CIRCUIT_SOURCES


def test_command_writes_the_file_and_fails_on_a_missing_input(tmp_path, capsys):
    out = tmp_path / "pex" / "ring.spice"
    tech_file = CASES / "pex_mim_magic.tech"
    pm.main([str(CASES / "pex_mim_extracted.spice"), str(out), str(tech_file)])
    assert values_ff(out.read_text())[frozenset(("outp", "vss"))] == pytest.approx(31.0 - 0.08403 * 106)
    assert "3 plate pairs for 4 MIMs" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        pm.main([str(tmp_path / "none.spice"), str(out), str(tech_file)])
    with pytest.raises(SystemExit):
        pm.main([str(CASES / "pex_mim_extracted.spice"), str(out), str(tmp_path / "none.tech")])


# ------------------------------------------------------------------------------
# Lone MIM drawn by the layout script and extracted by Magic
# ------------------------------------------------------------------------------

SIDE_UM = 10.0

CONFIG = """kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 105
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.89
temp    = -40
res     = "low"
cap     = "low"

[library]
cells     = ["mim"]
layout    = "{cell}.gds"
schematic = "{cell}.spice"
"""

SCHEMATIC = f""".subckt mim top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w={SIDE_UM:g} l={SIDE_UM:g}
.ends
"""

# Only the passive part of the kit's tt section is read, because the whole
# library takes about 12 s to load.
KIT_DECK = """* cap_mim_m3_1 at tt
.param mc_mm_switch=0 mc_pr_switch=0
.include "{ngspice}/r+c/res_typical__cap_typical.spice"
.include "{ngspice}/r+c/res_typical__cap_typical__lin.spice"
.include "{ngspice}/sky130_fd_pr__model__r+c.model.spice"
.include "{ngspice}/capacitors/sky130_fd_pr__model__cap_mim.model.spice"
Vtop top 0 dc 0 ac 1
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}
.control
ac lin 1 1meg 1meg
let c = -imag(i(Vtop)) / (2 * pi * 1e6)
print c
.endc
.end
"""


def layout_script():
    spec = importlib.util.spec_from_file_location("vco_layout", ROOT / "layout" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_farads(folder):
    ngspice = pdk_root() / "sky130A" / "libs.tech" / "ngspice"
    log = run_deck(folder, "kit_mim", KIT_DECK.format(ngspice=ngspice, side=SIDE_UM)).read_text()
    found = re.findall(r"^c\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, f"no single capacitance in {folder}/kit_mim.log"
    return float(found[0])


@pytest.fixture(scope="module")
def lone_mim(tmp_path_factory):
    for tool in ("signoff", "magic", "netgen", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed, so the lone MIM cannot be extracted"
    folder = tmp_path_factory.mktemp("lone_mim")
    vco = layout_script()
    library = gdstk.Library()
    canvas = vco.Canvas(library.new_cell("mim"))
    tab = vco.mim(canvas, 0.0, 0.0, SIDE_UM)
    canvas.label("met4", "top", SIDE_UM / 2, SIDE_UM / 2)
    canvas.label("met3", "bottom", *tab)
    library.write_gds(str(folder / "mim.gds"))
    (folder / "mim.spice").write_text(SCHEMATIC)
    (folder / "mim.toml").write_text(CONFIG)
    run = subprocess.run(["signoff", "extract", "mim.toml", "mim", "--out", "log", "--to", "out"],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, f"signoff extract failed:\n{run.stdout}\n{run.stderr}"
    return (folder / "out" / "mim.spice").read_text(), kit_farads(folder) * 1e15


def between_plates_ff(text):
    found = [value for a, b, value in capacitors(text) if {a, b} == {"top", "bottom"}]
    assert len(found) == 1, f"{len(found)} capacitors between the plates"
    return found[0] * 1e15


def test_lone_mim_carries_magic_plate_term(lone_mim):
    text, kit_ff = lone_mim
    assert re.search(r"^X\S* top bottom sky130_fd_pr__cap_mim_m3_1 ", text, re.MULTILINE)
    before = between_plates_ff(text)
    assert 8.4 <= before <= 8.9
    assert before > 0.02 * kit_ff


def test_lone_mim_after_the_step_is_the_kit_value(lone_mim):
    text, kit_ff = lone_mim
    coefficient = pm.overlap_coefficient(pm.kit_tech().read_text())
    corrected, pairs = pm.remove_overlap(text, coefficient)
    assert [(pair.met4, pair.met3, pair.count) for pair in pairs] == [("top", "bottom", 1)]
    assert 200 < kit_ff < 215
    total = between_plates_ff(corrected) + kit_ff
    assert abs(total - kit_ff) / kit_ff < 0.02
