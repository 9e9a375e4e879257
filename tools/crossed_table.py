#!/usr/bin/env python3
# ==============================================================================
# crossed_table.py  -  figures of the crossed-corner runs side by side
# ==============================================================================
"""Usage: crossed_table.py [RECORD_FOLDER] [OUTPUT.md]

Reads the records that tools/crossed.sh writes and prints one table per bench,
a figure a row and a corner a column, so that two sweeps compare by diff.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import corner_point  # noqa: E402

CONFIG = ROOT / "corners" / "crossed.toml"
COMMAND = re.compile(r"^command: signoff sim \S+ (\S+) --corner (\S+) ")
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")
HEADER = re.compile(r"^(exit|cpu_s):\s+(\S+)$")


class RecordError(ValueError):
    """A record that does not come from tools/crossed.sh."""


def read_record(path):
    """Bench, corner and an ordered dict of figures, exit and CPU first."""
    lines = Path(path).read_text().splitlines()
    match = COMMAND.match(lines[0] + " ") if lines else None
    if not match:
        raise RecordError(f"{path}: no command line")
    bench, corner = match.groups()
    values = {}
    section = None
    for line in lines[1:]:
        if line.startswith("## "):
            section = line[3:].strip()
            continue
        header = HEADER.match(line)
        if section is None and header:
            values[header.group(1)] = header.group(2)
        figure = FIGURE.match(line)
        if section == "figures" and figure:
            values[figure.group(1)] = figure.group(2)
    if "exit" not in values or "cpu_s" not in values:
        raise RecordError(f"{path}: no exit status or CPU")
    return bench, corner, values


def corner_order():
    """Every corner in order, and the crossed ones that the configuration adds itself."""
    with open(CONFIG, "rb") as handle:
        own = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    return list(corner_point.corners(CONFIG, ROOT)), own


def tables(records, order, own):
    """Markdown text: one table per bench and the CPU of each bench."""
    benches = {}
    for bench, corner, values in records:
        benches.setdefault(bench, {})[corner] = values
    rank = {name: index for index, name in enumerate(order)}
    out = []
    crossed = reference = 0.0
    for bench in sorted(benches):
        runs = benches[bench]
        corners = sorted(runs, key=lambda name: (rank.get(name, -1), name))
        names = []
        for corner in corners:
            names += [name for name in runs[corner] if name not in names]
        out.append(f"## {bench}\n")
        out.append("| Figure | " + " | ".join(corners) + " |")
        out.append("|---" * (len(corners) + 1) + "|")
        for name in names:
            cells = [runs[corner].get(name, "-") for corner in corners]
            out.append(f"| {name} | " + " | ".join(cells) + " |")
        cpu = sum(float(runs[corner]["cpu_s"]) for corner in corners)
        out.append(f"\nCPU of {len(corners)} runs: {cpu:.0f} s.\n")
        for corner in corners:
            if corner in own:
                crossed += float(runs[corner]["cpu_s"])
            else:
                reference += float(runs[corner]["cpu_s"])
    out.append(f"CPU at the crossed corners: {crossed:.0f} s ({crossed / 60:.1f} min).")
    if reference:
        out.append(f"CPU at the locked corners, run for reference: {reference:.0f} s ({reference / 60:.1f} min).")
    return "\n".join(out) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "runs" / "crossed"
    paths = sorted(folder.glob("*.txt"))
    if not paths:
        print(f"crossed_table: no records in {folder}", file=sys.stderr)
        return 1
    try:
        records = [read_record(path) for path in paths]
    except RecordError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1
    text = "# Crossed corners: figures by bench\n\n" + tables(records, *corner_order())
    if len(argv) > 2:
        Path(argv[2]).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
