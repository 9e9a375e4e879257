# ==============================================================================
# pex_heads.py  -  poly resistor heads for the extracted VCO
# ==============================================================================

import re
import sys
from pathlib import Path

from incleva.spice import logical_lines

POLY_RESISTOR = "sky130_fd_pr__res_generic_po"
TOLERANCE_UM  = 0.0051


class HeadsError(ValueError):
    """An extraction whose poly resistors cannot be matched to the schematic's."""


def parameters(line):
    """Parameters of an instance line as a dict of lower-case name to text."""
    params = {}
    for word in re.sub(r"\s*=\s*", "=", line).split():
        if "=" in word:
            name, value = word.split("=", 1)
            params[name.lower()] = value
    return params


def size(params, name, line):
    try:
        return float(params[name])
    except (KeyError, ValueError):
        raise HeadsError(f"no numeric {name} in {line!r}") from None


def schematic_heads(text, cell):
    """Head term of each poly resistor size in the cell: {(w, l): (expression, count)}."""
    inside = False
    heads = {}
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == cell
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if not inside or not lowered.startswith("x") or POLY_RESISTOR not in lowered:
            continue
        params = parameters(line)
        key = (size(params, "w", line), size(params, "l", line))
        expression = params.get("r")
        if expression is None:
            raise HeadsError(f"schematic resistor without a head term: {line!r}")
        known = heads.get(key)
        if known and known[0] != expression:
            raise HeadsError(f"two head terms for w={key[0]} l={key[1]}: {known[0]} and {expression}")
        heads[key] = (expression, (known[1] if known else 0) + 1)
    if not heads:
        raise HeadsError(f"no poly resistor in cell {cell}")
    return heads


def find(heads, w, l):
    for key in heads:
        if abs(key[0] - w) < TOLERANCE_UM and abs(key[1] - l) < TOLERANCE_UM:
            return key
    return None


# Magic's C-only extraction gives each res_generic_po only w and l, so the
# contact heads that the kit's model adds through r are lost: 6 % of a ring
# load at tt and about 8 % at ss. Each extracted resistor gets back the head term of
# the schematic's resistors of its size.
def add_heads(extracted, heads):
    """The extracted netlist with each poly resistor given its schematic head term."""
    counts = {key: 0 for key in heads}
    out = []
    for raw in extracted.splitlines():
        line = raw.rstrip()
        if line.lstrip().lower().startswith("x") and POLY_RESISTOR in line.lower():
            params = parameters(line)
            if "r" in params:
                raise HeadsError(f"extracted resistor already has a head term: {line!r}")
            w, l = size(params, "w", line), size(params, "l", line)
            key = find(heads, w, l)
            if key is None:
                raise HeadsError(f"extracted resistor w={w} l={l} has no schematic counterpart")
            counts[key] += 1
            line += f" r={heads[key][0]}"
        out.append(line)
    for key, (_, count) in heads.items():
        if counts[key] != count:
            raise HeadsError(f"w={key[0]} l={key[1]}: {counts[key]} extracted against {count} in the schematic")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m incleva.pex_heads CELL SCHEMATIC EXTRACTED OUT")
    cell, schematic, extracted, out = argv
    try:
        heads = schematic_heads(Path(schematic).read_text(), cell)
        text = add_heads(Path(extracted).read_text(), heads)
    except (OSError, HeadsError) as error:
        raise SystemExit(f"pex_heads: {error}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"pex_heads: {sum(count for _, count in heads.values())} poly resistors given their heads in {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
