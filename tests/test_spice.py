# ==============================================================================
# test_spice.py  -  control blocks and netlist reading
# ==============================================================================

from incleva.spice import control_block, logical_lines, numbered_lines, tran_line, transient_control


def test_tran_line_writes_numbers_and_keeps_strings():
    assert tran_line("2p", 1.23456789e-8, 20e-12) == "tran 2p 1.2346e-08 0 2e-11\n"
    assert tran_line("20p", "32n") == "tran 20p 32n\n"
    assert tran_line(1e-9, 3e-6, 2e-10) == "tran 1e-09 3.0000e-06 0 2e-10\n"


def test_transient_block_in_order():
    text = transient_control("2p", 1e-9, 20e-12, "wrdata out.txt v(a)", "op", "klu")
    assert text.splitlines() == [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", "op",
                                 "tran 2p 1.0000e-09 0 2e-11", "wrdata out.txt v(a)", ".endc", ".end"]


def test_block_without_tables_or_options():
    text = control_block("ac dec 10 1k 1meg\n", tables=False)
    assert text == ".control\nac dec 10 1k 1meg\n.endc\n.end\n"


def test_logical_lines_join_continuations_past_comments():
    text = "* title\nR1 a b 1k $ note\n+ tc=0\n* between\n+ m=2\n\nC1 a 0 1f\n"
    assert logical_lines(text) == ["R1 a b 1k  tc=0  m=2", "C1 a 0 1f"]


def test_numbered_lines_carry_their_first_physical_line():
    text = "* title\n\nC1 a\n+ 0 1f\n+ m=1\nC2 b 0 2f\n"
    assert numbered_lines(text) == [(3, "C1 a  0 1f  m=1"), (6, "C2 b 0 2f")]
