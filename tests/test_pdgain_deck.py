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
    assert "+                 139.2n, 240p, 140.2n, 160p,\n+                 156.6n, 160p)}" in text
    assert ".include levels/detector.spice" in text and "$ROOT/incleva/cputime.py" in text


def test_run_folder_deck_takes_its_own_phases():
    text = pdgain_deck.deck((-0.3, 0.0, 0.3), ENV)
    lines = text.splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "set phases = ( -0.3 0 0.3 )" in text
    # delays are 0.4 ns minus the phase in UI, one window of 17.4 ns each
    assert (".func dly(t) {pwl(t, 0, 640p,\n+                 17.4n, 640p, 18.4n, 400p,\n"
            "+                 34.8n, 400p, 35.8n, 160p,\n+                 52.2n, 160p)}") in text
    assert "tran 10p 52.2n 0 10p" in text
    assert text.count("vector(3)") == 2 and "vector(9)" not in text
    assert "cputime.py" not in text and ".include levels/" not in text
    assert f".include {pdgain_deck.ROOT / 'levels' / 'detector.spice'}" in text


@pytest.mark.parametrize("phases", [(0.1,), (0.1, -0.1), (0.0, 0.0, 0.1)])
def test_phases_that_are_not_a_rising_sweep_fail(phases):
    with pytest.raises(ValueError):
        pdgain_deck.deck(phases, ENV)


# ------------------------------------------------------------------------------
# Phase step deck
# ------------------------------------------------------------------------------

def test_committed_lag_deck_is_what_the_writer_gives():
    assert pdgain_deck.LAG_DECK.read_text() == pdgain_deck.lag_deck(), \
        "benches/pdlag.sp is out of date: run python3 -m incleva.pdgain_deck"


def test_lag_deck_steps_one_chain_in_the_run_of_ones():
    text = pdgain_deck.lag_deck((-0.17, -0.07))
    assert text.startswith("pdlag bench: ")
    # 536 ps before and 456 ps after, jumping when x = time - delay is 1.2 ns into a pattern
    assert ".func dly_held(t) {pwl(t, 0, 536p, 40136p, 536p)}" in text
    assert ".func dly_step(t) {pwl(t, 0, 536p, 14536p, 536p, 14556p, 456p, 40136p, 456p)}" in text
    assert pdgain_deck.lag_jump_time() == pytest.approx(14.536e-9)
    assert (14.536e-9 - 0.536e-9) % 6.4e-9 == pytest.approx(1.2e-9)
    assert "tran 10p 40136p 0 10p" in text
    for chain in ("_held", "_step"):
        assert f"Xcp{chain}    errp{chain}  errn{chain}  refp{chain}  refn{chain}  off" in text
        assert f"Xmux{chain}   ringp{chain}" in text and f"Vctl{chain}   vctrl{chain} 0    0.85" in text
    assert text.count("Xbias") == 1 and text.count(".func pat(x)") == 1
    assert "wrdata pdlag.txt i_held i_step data_held data_step" in text and "cputime.py" in text


def test_held_chain_is_the_sweep_circuit():
    sweep = [line.split() for line in pdgain_deck.deck(pdgain_deck.BENCH_PHASES).splitlines()]
    held = [line.replace("_held", "").split() for line in pdgain_deck.lag_deck().splitlines()
            if "_held" in line and line[0] in "XVRBC"]
    assert len(held) == 20
    for words in held:
        assert words in sweep


@pytest.mark.parametrize("phases", [(0.1,), (0.1, 0.1), (-0.5, 0.3)])
def test_lag_steps_that_are_not_one_small_step_fail(phases):
    with pytest.raises(ValueError):
        pdgain_deck.lag_deck(phases)
