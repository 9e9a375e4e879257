# ==============================================================================
# extracted.py  -  wiring capacitance per net of an extracted netlist
# ==============================================================================
"""Usage: python3 -m incleva.extracted NETLIST [NET ...]

Prints "net = fF" for each net named (the eight ring nets by default).
"""

import re
import sys
from pathlib import Path

from incleva.spice import numbered_lines

RING_NETS = ("outp", "outn", "s2p", "s2n", "qp", "qn", "s4p", "s4n")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"(?i)^(?:c=)?([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$")


class ExtractedError(ValueError):
    """A netlist that cannot be read, or a net that it does not hold."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def farads(text):
    """A SPICE capacitance such as 1.23f, 4e-15, 0.5pF or c=2f, in farads."""
    match = VALUE.match(text)
    if not match:
        raise ExtractedError(f"'{text}' is not a capacitance")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if value < 0:
        raise ExtractedError(f"negative capacitance {text}")
    return value


def capacitors(text):
    """(node, node, farads) of every plain C element.

    Devices (X, M and the rest) are not capacitors and are skipped. Magic may
    end a line with a **FLOATING note, and ngspice takes ; as an inline
    comment as well as $, which the reader drops.
    """
    found = []
    for number, line in numbered_lines(text):
        if line.startswith("+"):
            raise ExtractedError(f"line {number}: continuation with nothing before it")
        if line[0] not in "cC":
            continue
        line = re.split(r"\s\*\*|;", line)[0]
        fields = line.split()
        if len(fields) != 4:
            raise ExtractedError(f"line {number}: a capacitor needs a name, two nodes and a value: '{line}'")
        try:
            found.append((fields[1], fields[2], farads(fields[3])))
        except ExtractedError as error:
            raise ExtractedError(f"line {number}: {error}") from None
    return found


def net_capacitance(text, nets):
    """Sum in farads on each net named, with a coupling capacitor counted on both of its nets."""
    wanted = {net.lower(): net for net in nets}
    totals = dict.fromkeys(wanted, 0.0)
    seen = set()
    for a, b, value in capacitors(text):
        a, b = a.lower(), b.lower()
        seen.update((a, b))
        if a == b:
            continue
        for node in (a, b):
            if node in totals:
                totals[node] += value
    missing = [wanted[net] for net in wanted if net not in seen]
    if missing:
        raise ExtractedError(f"no capacitor on {', '.join(missing)}")
    return {wanted[net]: total for net, total in totals.items()}


def read(path, nets=RING_NETS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractedError(f"{path}: {error.strerror or error}") from None
    try:
        return net_capacitance(text, nets)
    except ExtractedError as error:
        raise ExtractedError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        totals = read(argv[1], argv[2:] or RING_NETS)
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    for net, total in totals.items():
        print(f"{net} = {total * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
