# ==============================================================================
# test_pdgain_deck.py  -  detector and pump phase sweep deck
# ==============================================================================

import pytest

from incleva import pdgain_deck

ENV = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice", "SIGNOFF_VDD": "1.8"}


def test_committed_bench_deck_is_what_the_writer_gives():
    assert pdgain_deck.BENCH_DECK.read_text() == pdgain_deck.deck(pdgain_deck.BENCH_PHASES), \
        "benches/pdgain.sp is out of date: run python3 -m incleva.pdgain_deck"


def test_bench_deck_sweeps_nine_phases_and_writes_its_cpu():
    text = pdgain_deck.deck(pdgain_deck.BENCH_PHASES)
    assert text.startswith("pdgain bench: ")
    assert "set phases = ( -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 )" in text
    assert "tran 10p 156.6n 0 10p" in text and text.count("vector(9)") == 2
    assert "+                 139.2n, 240p, 140.2n, 160p)}" in text
    assert ".include levels/detector.spice" in text and "$ROOT/incleva/cputime.py" in text


def test_run_folder_deck_takes_its_own_phases():
    text = pdgain_deck.deck((-0.3, 0.0, 0.3), ENV)
    lines = text.splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "set phases = ( -0.3 0 0.3 )" in text
    # delays are 0.4 ns minus the phase in UI, one window of 17.4 ns each
    assert (".func dly(t) {pwl(t, 0, 640p,\n+                 17.4n, 640p, 18.4n, 400p,\n"
            "+                 34.8n, 400p, 35.8n, 160p)}") in text
    assert "tran 10p 52.2n 0 10p" in text
    assert text.count("vector(3)") == 2 and "vector(9)" not in text
    assert "cputime.py" not in text and ".include levels/" not in text
    assert f".include {pdgain_deck.ROOT / 'levels' / 'detector.spice'}" in text


@pytest.mark.parametrize("phases", [(0.1,), (0.1, -0.1), (0.0, 0.0, 0.1)])
def test_phases_that_are_not_a_rising_sweep_fail(phases):
    with pytest.raises(ValueError):
        pdgain_deck.deck(phases, ENV)
