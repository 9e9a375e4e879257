# ==============================================================================
# test_pex_heads.py  -  head terms put back on extracted poly resistors
# ==============================================================================

import pytest

from incleva import pex_heads as ph

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def schematic():
    return ph.schematic_heads((CASES / "pex_heads_schematic.spice").read_text(), "ring")


def extracted():
    return (CASES / "pex_heads_extracted.spice").read_text()


def test_each_resistor_gets_the_head_of_its_size():
    heads = schematic()
    assert heads == {(4.0, 34.15): ("{0.2*sw_rcp1}", 2), (1.0, 156.0): ("{sw_rcp1}", 1)}
    lines = ph.add_heads(extracted(), heads).splitlines()
    assert lines[2] == "X0 vdd outp sky130_fd_pr__res_generic_po w=4 l=34.15 r={0.2*sw_rcp1}"
    assert lines[3] == "X1 xe xs sky130_fd_pr__res_generic_po w=1 l=156 r={sw_rcp1}"
    assert lines[4].endswith("l=34.149 r={0.2*sw_rcp1}")
    assert lines[5] == "Cw0 outp vss 2.2e-15"


def test_a_resistor_drawn_in_two_pieces_fails():
    split = extracted().replace("w=1 l=156", "w=1 l=78") + "X3 xm xe sky130_fd_pr__res_generic_po w=1 l=78\n"
    with pytest.raises(ph.HeadsError):
        ph.add_heads(split, schematic())


def test_a_missing_resistor_fails():
    with pytest.raises(ph.HeadsError):
        ph.add_heads(extracted().replace("X2 outn", "* X2 outn"), schematic())


def test_a_resistor_with_a_head_already_fails():
    with pytest.raises(ph.HeadsError):
        ph.add_heads(extracted().replace("l=156", "l=156 r=5"), schematic())


def test_two_head_terms_for_one_size_fail():
    text = (CASES / "pex_heads_schematic.spice").read_text().replace("l=34.15  r={0.2*sw_rcp1}  $ load",
                                                                     "l=34.15  r={0.3*sw_rcp1}")
    with pytest.raises(ph.HeadsError):
        ph.schematic_heads(text, "ring")


def test_no_cell_or_garbled_size_fails():
    with pytest.raises(ph.HeadsError):
        ph.schematic_heads((CASES / "pex_heads_schematic.spice").read_text(), "nocell")
    with pytest.raises(ph.HeadsError):
        ph.add_heads(extracted().replace("w=4 l=34.15", "w=four l=34.15"), schematic())


def test_command_writes_the_file_and_fails_on_a_missing_input(tmp_path):
    out = tmp_path / "pex" / "ring.spice"
    ph.main(["ring", str(CASES / "pex_heads_schematic.spice"), str(CASES / "pex_heads_extracted.spice"), str(out)])
    assert out.read_text().count("r={") == 3
    with pytest.raises(SystemExit):
        ph.main(["ring", str(CASES / "pex_heads_schematic.spice"), str(tmp_path / "none.spice"), str(out)])
