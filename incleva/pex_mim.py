# ==============================================================================
# pex_mim.py  -  MIM plate overlap taken out of the extraction
# ==============================================================================

import os
import re
import sys
from pathlib import Path

from incleva.extracted import ExtractedError, farads
from incleva.pex_heads import parameters

MIM          = "sky130_fd_pr__cap_mim_m3_1"
TECH         = "sky130A/libs.tech/magic/sky130A.tech"
OVERLAP_RULE = ["defaultoverlap", "allm4", "metal4", "allm3", "metal3"]


class MimError(ValueError):
    """An extraction whose MIM plate overlap cannot be taken out."""


# ------------------------------------------------------------------------------
# Magic's met4-over-met3 coefficient
# ------------------------------------------------------------------------------

def variant_names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def overlap_coefficient(tech):
    """met4-over-met3 area capacitance of Magic's default extraction style, in aF/um2.

    Magic extracts with the first style of the extract section and that
    style's first variant, since nothing selects another. A rule counts when
    it sits under a variants line that names that variant or *.
    """
    inside = False
    default = None
    active = True
    found = []
    for number, raw in enumerate(tech.splitlines(), start=1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"] and not raw[0].isspace()
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            if default is not None:
                break
            default = variant_names(" ".join(words[3:]))[0] if len(words) > 3 and words[2] == "variants" else ""
            continue
        if words[0] == "variants":
            active = len(words) > 1 and (words[1] == "*" or default in variant_names(" ".join(words[1:])))
            continue
        if active and words[:-1] == OVERLAP_RULE:
            try:
                found.append((number, float(words[-1])))
            except ValueError:
                raise MimError(f"line {number}: '{raw.strip()}' has no numeric coefficient") from None
    if default is None:
        raise MimError("no extract section with a style in the technology file")
    if len(found) != 1:
        lines = ", ".join(str(number) for number, _ in found) or "none"
        raise MimError(f"expected one '{' '.join(OVERLAP_RULE)}' rule in style variant '{default}', "
                       f"found {len(found)} (lines {lines})")
    value = found[0][1]
    if value <= 0:
        raise MimError(f"line {found[0][0]}: met4-over-met3 coefficient {value} is not positive")
    return value


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MimError("PDK_ROOT is not set, so Magic's technology file cannot be found")
    return Path(root) / TECH


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Pair:
    """The MIMs between one pair of nets and the capacitor Magic put between them."""

    def __init__(self, met4, met3):
        self.met4 = met4
        self.met3 = met3
        self.count = 0
        self.area_um2 = 0.0
        self.before = None
        self.after = None

    def names(self):
        return f"{self.met4} (met4) and {self.met3} (met3)"


def mim_plates(number, line):
    """(met4 net, met3 net, area in um2) of an extracted MIM instance."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if len(words) != 4 or words[3].lower() != MIM:
        raise MimError(f"line {number}: a MIM needs a name, two plates and its model: '{line}'")
    params = parameters(line)
    sizes = []
    for name in ("w", "l"):
        try:
            sizes.append(float(params[name]))
        except (KeyError, ValueError):
            raise MimError(f"line {number}: no numeric {name} in '{line}'") from None
    try:
        multiple = float(params.get("m", 1))
    except ValueError:
        raise MimError(f"line {number}: m is not a number in '{line}'") from None
    if min(sizes) <= 0 or multiple <= 0:
        raise MimError(f"line {number}: a MIM of no area: '{line}'")
    return words[1], words[2], sizes[0] * sizes[1] * multiple


def capacitor(number, line):
    """(name, node, node, farads) of a C element."""
    fields = line.split()
    if len(fields) != 4:
        raise MimError(f"line {number}: a capacitor needs a name, two nodes and a value: '{line}'")
    try:
        return fields[0], fields[1], fields[2], farads(fields[3])
    except ExtractedError as error:
        raise MimError(f"line {number}: {error}") from None


def remove_overlap(text, af_per_um2):
    """The netlist with each MIM's met4-over-met3 area term taken off the capacitor between its plates.

    Returns the new text and the pairs of nets, each with its MIMs and the
    capacitor's value before and after.
    """
    lines = text.splitlines()
    pairs = {}
    capacitors = {}
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if line.startswith("+"):
            raise MimError(f"line {number}: continuation lines are not read: '{line}'")
        if not line or line.startswith("*") or line.startswith("."):
            continue
        line = re.split(r"\s\*\*|;|\$", line)[0].strip()
        if not line:
            continue
        if line[0] in "xX" and MIM in line.lower():
            met4, met3, area = mim_plates(number, line)
            key = frozenset((met4.lower(), met3.lower()))
            if len(key) == 1:
                raise MimError(f"line {number}: both plates on {met4}, so no term lies between them")
            pair = pairs.setdefault(key, Pair(met4, met3))
            pair.count += 1
            pair.area_um2 += area
        elif line[0] in "cC":
            name, a, b, value = capacitor(number, line)
            key = frozenset((a.lower(), b.lower()))
            capacitors.setdefault(key, []).append((number - 1, name, a, b, value))
    if not pairs:
        raise MimError(f"no {MIM} in the netlist")

    for key, pair in pairs.items():
        found = capacitors.get(key, [])
        if not found:
            raise MimError(f"no capacitor between {pair.names()}, the plates of {pair.count} MIM(s)")
        if len(found) > 1:
            raise MimError(f"{len(found)} capacitors between {pair.names()}, so the one to reduce is unclear")
        index, name, a, b, value = found[0]
        removed = af_per_um2 * 1e-18 * pair.area_um2
        if value < removed:
            raise MimError(f"{name} between {pair.names()} holds {value * 1e15:.4g} fF, less than the "
                           f"{removed * 1e15:.4g} fF of plate overlap over {pair.area_um2:.4g} um2 of MIM")
        pair.before = value
        pair.after = value - removed
        lines[index] = f"{name} {a} {b} {pair.after:.6g}"
    return "\n".join(lines) + "\n", list(pairs.values())


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: python3 -m incleva.pex_mim EXTRACTED OUT [MAGIC_TECH]")
    extracted, out = argv[:2]
    try:
        tech = Path(argv[2]) if len(argv) == 3 else kit_tech()
        coefficient = overlap_coefficient(tech.read_text())
        text, pairs = remove_overlap(Path(extracted).read_text(), coefficient)
    except (OSError, MimError) as error:
        raise SystemExit(f"pex_mim: {error}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)

    count = sum(pair.count for pair in pairs)
    area = sum(pair.area_um2 for pair in pairs)
    removed = sum(pair.before - pair.after for pair in pairs) * 1e15
    print(f"pex_mim: {coefficient:g} aF/um2 from {tech}")
    print(f"pex_mim: {removed:.2f} fF taken off {len(pairs)} plate pairs for {count} MIMs "
          f"({area:.1f} um2), {removed / count:.3f} fF per MIM, in {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
