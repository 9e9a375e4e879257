# ==============================================================================
# test_rtl_bench.py  -  logic bench command and its reset test
# ==============================================================================

import os
import subprocess
import sys

import pytest

from incleva import logic

NAMES = logic.RESET_FIGURES

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def test_reads_the_figures_among_other_lines():
    text = ("reset_samples = 6161\n"
            "reset_unknown_bits = 1\n"
            "reset_checked_bits = 63\n"
            "reset_tb.sv:140: $finish called at 5395200 (1ps)\n")
    assert logic.read_figures(text, NAMES) == {"reset_samples": 6161, "reset_unknown_bits": 1,
                                               "reset_checked_bits": 63}


def test_figures_in_any_order():
    text = "reset_checked_bits = 61\nreset_unknown_bits = 3\nreset_samples = 40\n"
    assert logic.read_figures(text, NAMES) == {"reset_samples": 40, "reset_unknown_bits": 3,
                                               "reset_checked_bits": 61}


@pytest.mark.parametrize("text", [
    "",
    "reset_samples = 10\nreset_unknown_bits = 0\n",
    "reset_samples = 10\nreset_checked_bits = 64\n",
    "reset_unknown_bits = 0\nreset_checked_bits = 64\n",
    "reset_samples = 10\nreset_unknown_bits = x\nreset_checked_bits = 64\n",
    "reset_samples = 10\nreset_unknown_bits = -1\nreset_checked_bits = 64\n",
    "reset_samples = 10\nreset_unknown_bits = 0.5\nreset_checked_bits = 64\n",
    "reset_samples = 10\nreset_unknown_bits = 0\nreset_unknown_bits = 0\nreset_checked_bits = 64\n",
])
def test_missing_or_garbled_figures_raise(text):
    with pytest.raises(ValueError):
        logic.read_figures(text, NAMES)


def test_empty_file_list_raises(tmp_path):
    listing = tmp_path / "files.f"
    listing.write_text("\n# nothing\n")
    with pytest.raises(ValueError):
        logic.rtl_sources(listing, tmp_path)


def test_listed_file_that_is_missing_raises(tmp_path):
    listing = tmp_path / "files.f"
    listing.write_text("rtl/absent.sv\n")
    with pytest.raises(FileNotFoundError):
        logic.rtl_sources(listing, tmp_path)


# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------


def test_reset_test_finds_no_unknown_bit(tmp_path):
    figures = logic.reset_test(tmp_path)
    assert figures["reset_unknown_bits"] == 0 and figures["reset_checked_bits"] == 64
    assert figures["reset_samples"] > 1000


def test_reset_test_counts_an_output_forced_unknown(tmp_path):
    clean = logic.reset_test(tmp_path / "clean")
    forced = logic.reset_test(tmp_path / "forced", arguments=["+unknown_output"])
    assert forced["reset_samples"] == clean["reset_samples"]
    assert forced["reset_unknown_bits"] >= 1
    assert forced["reset_checked_bits"] == 64 - forced["reset_unknown_bits"]


def test_reset_count_follows_the_samples(tmp_path):
    long = logic.reset_test(tmp_path / "long", arguments=["+check_cycles=600"])
    short = logic.reset_test(tmp_path / "short", arguments=["+check_cycles=300"])
    assert 1.8 < long["reset_samples"] / short["reset_samples"] < 2.2


def test_reset_test_with_no_sample_fails(tmp_path):
    with pytest.raises(ValueError):
        logic.reset_test(tmp_path, arguments=["+check_cycles=0"])


def test_reset_test_counts_a_register_left_out_of_reset(tmp_path):
    sources = logic.rtl_sources()
    gearbox = next(path for path in sources if path.name == "incleva_gearbox.sv")
    text = gearbox.read_text()
    line = "      word_q     <= 16'd0;\n"
    assert text.count(line) == 1
    slipped = tmp_path / gearbox.name
    slipped.write_text(text.replace(line, ""))
    sources = [slipped if path == gearbox else path for path in sources]
    figures = logic.reset_test(tmp_path / "run", sources)
    assert figures["reset_unknown_bits"] == 16
    assert figures["reset_checked_bits"] == 48


def test_reset_test_that_cannot_compile_raises(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n  initial missing_task();\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.reset_test(tmp_path, bench=bench)


def test_command_prints_its_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "incleva.logic"], capture_output=True, text=True,
                            cwd=logic.ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "reset_unknown_bits = 0" in lines
    assert "reset_checked_bits = 64" in lines
    assert any(line.startswith("cpu_seconds = ") for line in lines)


def test_command_fails_when_the_bench_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "RESET_BENCH", tmp_path / "absent_tb.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 1
    assert "reset_unknown_bits" not in capsys.readouterr().out
