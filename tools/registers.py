#!/usr/bin/env python3
# ==============================================================================
# registers.py  -  model/registers.h from the package register map
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "incleva_pkg.sv"
HEADER = ROOT / "model" / "registers.h"
TITLE = "Register map"
WORD_BITS = 32
GROUPS = (("Addr", "Addresses"), ("Ctrl", "CTRL fields"), ("Status", "STATUS bits"))

RULE = re.compile(r"^\s*//\s*-{20,}\s*$")
DECLARATION = re.compile(r"^\s*localparam\s+(?P<type>int\s+unsigned|logic\s*\[[^\]]+\])\s+(?P<name>\w+)\s*=\s*"
                         r"(?P<value>[^;]+?)\s*;\s*(//.*)?$")
SIZED = re.compile(r"^(?P<size>\d+)'(?P<base>[hdb])(?P<digits>[0-9a-fA-F_]+)$")
BASES = {"h": 16, "d": 10, "b": 2}


class RegisterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Package section
# ------------------------------------------------------------------------------


def section_lines(text):
    """Numbered lines of the ruled section titled TITLE, up to the next rule."""
    lines = text.splitlines()
    starts = [number for number in range(1, len(lines) - 1)
              if RULE.match(lines[number - 1]) and lines[number].strip() == f"// {TITLE}"
              and RULE.match(lines[number + 1])]
    if not starts:
        raise RegisterError(f"no ruled section '{TITLE}'")
    if len(starts) > 1:
        raise RegisterError(f"section '{TITLE}' appears {len(starts)} times")
    body = []
    for number in range(starts[0] + 2, len(lines)):
        line = lines[number]
        if RULE.match(line) or line.strip() == "endpackage":
            break
        body.append((number + 1, line))
    return body


def parse_value(text, line):
    if re.fullmatch(r"\d+", text):
        return int(text), None
    match = SIZED.match(text)
    if not match:
        raise RegisterError(f"line {line}: value '{text}' is neither a decimal nor a sized literal")
    value = int(match.group("digits").replace("_", ""), BASES[match.group("base")])
    size = int(match.group("size"))
    if value >= 1 << size:
        raise RegisterError(f"line {line}: {text} does not fit its {size} bits")
    return value, size


def declarations(text):
    """(name, type, value, size, line) of every localparam in the section."""
    found = []
    for line, source in section_lines(text):
        stripped = source.strip()
        if not stripped or stripped.startswith("//") or re.fullmatch(r"/\*.*\*/", stripped):
            continue
        match = DECLARATION.match(source)
        if not match:
            raise RegisterError(f"line {line}: not a localparam of the register map: {stripped}")
        value, size = parse_value(match.group("value"), line)
        kind = "index" if match.group("type").startswith("int") else "vector"
        found.append((match.group("name"), kind, value, size, line))
    return found


# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------


def read_map(text):
    """Addresses and field masks in package order, as {prefix: [(name, value)]}."""
    entries = declarations(text)
    names = [entry[0] for entry in entries]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RegisterError(f"declared twice: {', '.join(repeated)}")

    widths = {name[:-len("Width")]: (value, line) for name, kind, value, _, line in entries
              if name.endswith("Width") and kind == "index"}
    if "Addr" not in widths:
        raise RegisterError("no AddrWidth")
    address_bits = widths.pop("Addr")[0]
    if not 0 < address_bits <= 8:
        raise RegisterError(f"AddrWidth {address_bits} does not fit uint8_t")

    groups = {prefix: [] for prefix, _ in GROUPS}
    for name, kind, value, size, line in entries:
        if name.endswith("Width"):
            continue
        prefix = next((prefix for prefix, _ in GROUPS if re.fullmatch(prefix + r"[A-Z]\w*", name)), None)
        if prefix is None:
            raise RegisterError(f"line {line}: {name} starts with none of Addr, Ctrl or Status")
        if prefix == "Addr":
            if kind != "vector" or size != address_bits:
                raise RegisterError(f"line {line}: {name} is not a sized {address_bits}-bit address")
            groups[prefix].append((name, value))
            continue
        if kind != "index" or size is not None:
            raise RegisterError(f"line {line}: {name} is not an int unsigned bit index")
        width = widths.pop(name, (1, line))[0]
        if width < 1 or value + width > WORD_BITS:
            raise RegisterError(f"line {line}: {name} does not fit a {WORD_BITS}-bit word")
        groups[prefix].append((name, ((1 << width) - 1) << value))

    if widths:
        raise RegisterError(f"width without its field: {', '.join(name + 'Width' for name in widths)}")
    for prefix, title in GROUPS:
        if not groups[prefix]:
            raise RegisterError(f"no {title} in the section")
    addresses = [value for _, value in groups["Addr"]]
    if len(set(addresses)) != len(addresses):
        raise RegisterError("two registers share an address")
    for prefix in ("Ctrl", "Status"):
        taken = 0
        for name, mask in groups[prefix]:
            if taken & mask:
                raise RegisterError(f"{name} overlaps another {prefix} field")
            taken |= mask
    return groups


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------


def mask_text(mask):
    shift = (mask & -mask).bit_length() - 1
    field = mask >> shift
    return f"1u << {shift}" if field == 1 else f"0x{field:X}u << {shift}"


def render(text):
    groups = read_map(text)
    lines = ["// " + "=" * 78,
             "// registers.h  -  generated by tools/registers.py from rtl/incleva_pkg.sv, do not edit",
             "// " + "=" * 78,
             "#pragma once",
             "",
             "#include <cstdint>",
             "",
             "namespace reg {"]
    for prefix, title in GROUPS:
        entries = groups[prefix]
        width = max(len(name) for name, _ in entries) + 1
        lines += ["", "// " + "-" * 78, f"// {title}", "// " + "-" * 78, ""]
        for name, value in entries:
            if prefix == "Addr":
                lines.append(f"constexpr uint8_t  {'k' + name:<{width}} = 0x{value:02X};")
            else:
                lines.append(f"constexpr uint32_t {'k' + name:<{width}} = {mask_text(value)};")
    lines += ["", "}  // namespace reg", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's register header from the RTL package.")
    parser.add_argument("--package", type=Path, default=PACKAGE)
    parser.add_argument("--output", type=Path, default=HEADER)
    arguments = parser.parse_args(argv)
    try:
        header = render(arguments.package.read_text())
    except (OSError, RegisterError) as error:
        print(f"registers: {arguments.package}: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(header)
    return 0


if __name__ == "__main__":
    sys.exit(main())
