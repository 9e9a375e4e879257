# ==============================================================================
# test_rtl.py  -  lint, synthesis and compile checks of the training logic
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from incleva.logic import ROOT, compile_icarus, rtl_sources

RTL = ROOT / "rtl"
TOP = "incleva_logic"

# Yosys's stock ABC script runs scorr on the combinational netlist that Yosys
# hands it, which prints this note for every design.
ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

# ------------------------------------------------------------------------------
# Tool runners
# ------------------------------------------------------------------------------


def lint(sources, top):
    """Verilator -Wall lint; returns its messages, raises on any warning or error."""
    command = ["verilator", "--lint-only", "-Wall", "--top-module", top] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"%(Warning|Error)", messages):
        raise AssertionError(f"verilator lint of {top}:\n{messages}")
    return messages


def synthesise(sources, top, folder):
    """Generic Yosys synthesis; returns the cell count, raises on a latch or a warning."""
    log = Path(folder) / "yosys.log"
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}; "
              f"synth -top {top}; select -assert-none t:$*latch* t:$*LATCH*; stat")
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script],
                            capture_output=True, text=True, env=environment)
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0:
        raise AssertionError(f"yosys failed (exit {result.returncode}):\n{result.stderr}\n{text[-3000:]}")
    warnings = [line for line in text.splitlines()
                if re.search(r"warning", line, re.IGNORECASE)
                and line.strip() != ABC_NOTE
                and not re.search(r"\b0 warnings\b", line)]
    latches = [line for line in text.splitlines() if re.search(r"latch inferred", line, re.IGNORECASE)]
    if warnings or latches:
        raise AssertionError("yosys:\n" + "\n".join(warnings + latches))
    counts = re.findall(r"^\s+(\d+) cells$", text, re.MULTILINE)
    if not counts:
        raise AssertionError("yosys printed no cell count")
    return int(counts[-1])


def modules():
    return sorted(path.stem for path in RTL.glob("incleva_*.sv") if path.stem != "incleva_pkg")


# ------------------------------------------------------------------------------
# File list
# ------------------------------------------------------------------------------


def test_file_list_holds_every_source_once():
    listed = [path.name for path in rtl_sources()]
    present = sorted(path.name for path in RTL.glob("*.sv"))
    assert sorted(listed) == present
    assert len(set(listed)) == len(listed)
    assert listed[0] == "incleva_pkg.sv"
    assert listed[-1] == f"{TOP}.sv"


def test_one_module_a_file_named_as_the_file():
    for path in RTL.glob("incleva_*.sv"):
        text = path.read_text()
        declared = re.findall(r"^\s*(?:module|package)\s+(\w+)", text, re.MULTILINE)
        assert declared == [path.stem], path.name


def test_every_waiver_gives_its_reason():
    for path in RTL.glob("*.sv"):
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            if "lint_off" in line:
                above = lines[number - 1].strip() if number else ""
                assert above.startswith("//") and len(above) > 10, f"{path.name}:{number + 1}"


# ------------------------------------------------------------------------------
# Verilator
# ------------------------------------------------------------------------------


def test_verilator_lint_of_the_top():
    lint(rtl_sources(), TOP)


@pytest.mark.parametrize("module", modules())
def test_verilator_lint_of_each_file(module):
    sources = rtl_sources()
    # the module under lint and what it instantiates come from the same list
    lint(sources, module)


def test_verilator_builds_the_model_sources(tmp_path):
    command = ["verilator", "--cc", "-Wall", "--top-module", TOP, "--Mdir", str(tmp_path)]
    result = subprocess.run(command + [str(path) for path in rtl_sources()], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"V{TOP}.h").is_file()


def test_lint_catches_an_unused_signal(tmp_path):
    source = tmp_path / "slip.sv"
    source.write_text("module slip (input logic a_i, input logic b_i, output logic y_o);\n"
                      "  assign y_o = a_i;\n"
                      "endmodule\n")
    with pytest.raises(AssertionError, match="UNUSED"):
        lint([source], "slip")


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------


def test_synthesis_has_no_latch_and_no_warning(tmp_path):
    cells = synthesise(rtl_sources(), TOP, tmp_path)
    print(f"yosys generic cells: {cells}")
    assert 1000 < cells < 20000


# read_slang turns an incomplete always_comb into a loop, not a latch cell
@pytest.mark.parametrize("block", ["always_latch", "always_comb"])
def test_synthesis_catches_a_latch(tmp_path, block):
    source = tmp_path / "slip.sv"
    source.write_text("module slip (input logic g_i, input logic d_i, output logic q_o);\n"
                      f"  {block} begin\n"
                      "    if (g_i) q_o = d_i;\n"
                      "  end\n"
                      "endmodule\n")
    with pytest.raises(AssertionError):
        synthesise([source], "slip", tmp_path)


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------


def test_icarus_compiles_the_top(tmp_path):
    compile_icarus(rtl_sources(), tmp_path / "top.vvp")
    assert (tmp_path / "top.vvp").is_file()


def test_icarus_message_is_a_failure(tmp_path):
    source = tmp_path / "slip.sv"
    source.write_text("module slip (output logic y_o);\n  assign y_o = missing;\nendmodule\n")
    with pytest.raises(RuntimeError):
        compile_icarus([source], tmp_path / "slip.vvp")
