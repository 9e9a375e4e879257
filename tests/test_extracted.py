# ==============================================================================
# test_extracted.py  -  wiring capacitance per net of an extracted netlist
# ==============================================================================

from pathlib import Path

import pytest

from incleva import extracted

CASES = Path(__file__).resolve().parent / "cases"
RING = CASES / "extracted_ring.spice"

EXPECTED_FF = {"outp": 11.5, "outn": 13.5, "s2p": 4.0, "s2n": 4.0,
               "qp": 2.5, "qn": 2.5, "s4p": 3.5, "s4n": 3.5}


def test_ring_nets_hold_their_known_sums():
    totals = extracted.read(RING)
    assert list(totals) == list(extracted.RING_NETS)
    for net, expected in EXPECTED_FF.items():
        assert totals[net] * 1e15 == pytest.approx(expected, rel=1e-9), net


def test_coupling_capacitor_counts_on_both_nets():
    text = "C1 outp outn 2f\nC2 outp 0 1f\n"
    totals = extracted.net_capacitance(text, ["outp", "outn"])
    assert totals["outp"] == pytest.approx(3e-15)
    assert totals["outn"] == pytest.approx(2e-15)


@pytest.mark.parametrize("text, farads", [("1.23f", 1.23e-15), ("4e-15", 4e-15), ("0.5p", 0.5e-12),
                                          ("2fF", 2e-15), ("0.25pF", 0.25e-12), (".5F", 0.5e-15),
                                          ("c=3f", 3e-15), ("1.5E-15", 1.5e-15)])
def test_values_with_units(text, farads):
    assert extracted.farads(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["4,0e-15", "1.2.3f", "abc", "3x", "", "-1f"])
def test_garbled_values_fail(text):
    with pytest.raises(extracted.ExtractedError):
        extracted.farads(text)


def test_continuation_line_is_joined():
    totals = extracted.net_capacitance("C6 qn\n+ vss\n+ 2.25f\n", ["qn", "vss"])
    assert totals["qn"] == pytest.approx(2.25e-15)
    assert totals["vss"] == pytest.approx(2.25e-15)


def test_continuation_with_nothing_before_it_fails():
    with pytest.raises(extracted.ExtractedError, match="line 2"):
        extracted.net_capacitance("* netlist\n+ vss 2f\nC1 qn 0 1f\n", ["qn"])


def test_devices_are_not_capacitors():
    text = "X1 outp vss sky130_fd_pr__cap_mim_m3_1 l=13.65 w=13.65\nM2 outp g 0 0 nch w=4\nC0 outp 0 1f\n"
    assert extracted.net_capacitance(text, ["outp"])["outp"] == pytest.approx(1e-15)


def test_missing_net_fails():
    with pytest.raises(extracted.ExtractedError, match="s3p"):
        extracted.read(RING, ["outp", "s3p"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError):
        extracted.read(tmp_path / "vco.spice")


@pytest.mark.parametrize("name", ["extracted_garbled.spice", "extracted_short.spice"])
def test_unparsed_capacitor_line_fails(name):
    with pytest.raises(extracted.ExtractedError, match="line 13"):
        extracted.read(CASES / name)


def test_command_line(capsys):
    assert extracted.main(["extracted", str(RING), "outn", "s2p"]) == 0
    assert capsys.readouterr().out.splitlines() == ["outn = 13.5000", "s2p = 4.0000"]


def test_command_line_fails_on_a_missing_net(capsys):
    assert extracted.main(["extracted", str(RING), "outp", "nowhere"]) != 0
    assert "nowhere" in capsys.readouterr().err


def test_command_line_fails_on_a_missing_file(tmp_path):
    assert extracted.main(["extracted", str(tmp_path / "vco.spice")]) != 0
