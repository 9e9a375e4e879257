# ==============================================================================
# test_registers.py  -  model/registers.h against the RTL package
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import registers  # noqa: E402
from registers import RegisterError  # noqa: E402

SCRIPT = ROOT / "tools" / "registers.py"
PACKAGE_TEXT = registers.PACKAGE.read_text()

# the map as the APB registers decode it
EXPECTED = {
    "kAddrCtrl": 0x00, "kAddrStatus": 0x04, "kAddrBand": 0x08,
    "kAddrFreqError": 0x0C, "kAddrPrbsErrors": 0x10, "kAddrLockTime": 0x14,
    "kCtrlEnable": 0x001, "kCtrlHalf": 0x002, "kCtrlIdle": 0x004, "kCtrlPrbs31": 0x008,
    "kCtrlRestart": 0x010, "kCtrlBandOverride": 0x020, "kCtrlBandValue": 0xF00,
    "kStatusLock": 0x01, "kStatusCalDone": 0x02, "kStatusNoBand": 0x04, "kStatusFllTimeout": 0x08,
    "kStatusLostLock": 0x10, "kStatusPrbsSync": 0x20, "kStatusCalFail": 0x40, "kStatusRefLost": 0x80,
}


def generate(package, output):
    return subprocess.run([sys.executable, str(SCRIPT), "--package", str(package), "--output", str(output)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Committed header
# ------------------------------------------------------------------------------


def test_committed_header_matches_a_fresh_run(tmp_path):
    output = tmp_path / "registers.h"
    result = generate(registers.PACKAGE, output)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == registers.HEADER.read_bytes(), "model/registers.h is stale, rerun tools/registers.py"


def test_header_compiles_to_the_known_map(tmp_path):
    checks = [f"static_assert(reg::{name} == 0x{value:X}u, \"{name}\");" for name, value in EXPECTED.items()]
    checks += ["static_assert(std::is_same<decltype(reg::kAddrCtrl), const uint8_t>::value, \"address type\");",
               "static_assert(std::is_same<decltype(reg::kCtrlEnable), const uint32_t>::value, \"mask type\");"]
    source = tmp_path / "probe.cpp"
    source.write_text('#include <type_traits>\n#include "registers.h"\n' + "\n".join(checks) + "\n")
    command = ["g++", "-std=c++17", "-Wall", "-Wextra", "-Werror", "-fsyntax-only",
               f"-I{registers.HEADER.parent}", str(source)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_every_name_is_in_the_header_once():
    header = registers.render(PACKAGE_TEXT)
    for name in EXPECTED:
        assert header.count(f" {name} ") == 1, name
    assert header.count("constexpr") == len(EXPECTED)


# ------------------------------------------------------------------------------
# Missing or garbled register section
# ------------------------------------------------------------------------------

SECTION_START = PACKAGE_TEXT.index("  // ----------------------------------------------------------------------------\n"
                                   "  // Register map\n")
SECTION_END = PACKAGE_TEXT.index("  /* verilator lint_on UNUSEDPARAM */")

GARBLED = {
    "title_changed": ("// Register map\n", "// Register layout\n"),
    "section_removed": (PACKAGE_TEXT[SECTION_START:SECTION_END], ""),
    "section_twice": (PACKAGE_TEXT[SECTION_START:SECTION_END], PACKAGE_TEXT[SECTION_START:SECTION_END] * 2),
    "value_not_a_number": ("CtrlHalf           = 1;", "CtrlHalf           = one;"),
    "semicolon_missing": ("StatusLostLock   = 4;", "StatusLostLock   = 4"),
    "c_style_literal": ("AddrBand       = 6'h08;", "AddrBand       = 0x08;"),
    "address_of_another_width": ("AddrBand       = 6'h08;", "AddrBand       = 8'h08;"),
    "address_shared": ("AddrBand       = 6'h08;", "AddrBand       = 6'h04;"),
    "fields_overlap": ("CtrlRestart        = 4;", "CtrlRestart        = 3;"),
    "bit_beyond_the_word": ("StatusRefLost    = 7;", "StatusRefLost    = 32;"),
    "width_without_field": ("CtrlBandValueWidth = 4;", "CtrlBandWidth = 4;"),
    "name_without_prefix": ("CtrlPrbs31         = 3;", "PrbsLong           = 3;"),
    "address_width_missing": ("localparam int unsigned AddrWidth = 6;", ""),
}


@pytest.mark.parametrize("change", sorted(GARBLED))
def test_garbled_section_fails(tmp_path, change):
    old, new = GARBLED[change]
    assert PACKAGE_TEXT.count(old) == 1, change
    text = PACKAGE_TEXT.replace(old, new)
    with pytest.raises(RegisterError):
        registers.render(text)
    package = tmp_path / "incleva_pkg.sv"
    package.write_text(text)
    output = tmp_path / "registers.h"
    result = generate(package, output)
    assert result.returncode == 1
    assert "registers:" in result.stderr
    assert not output.exists()


def test_missing_package_fails(tmp_path):
    output = tmp_path / "registers.h"
    result = generate(tmp_path / "absent.sv", output)
    assert result.returncode == 1
    assert not output.exists()


def test_section_ends_at_the_next_rule():
    extra = "  localparam int unsigned Spare = 1;\n"
    helpers = "  // Helpers\n  // ----------------------------------------------------------------------------\n"
    assert PACKAGE_TEXT.count(helpers) == 1
    text = PACKAGE_TEXT.replace(helpers, helpers + "\n" + extra)
    assert registers.render(text) == registers.render(PACKAGE_TEXT)
