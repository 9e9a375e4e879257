#!/usr/bin/env python3
# ==============================================================================
# plot_eye.py  -  generates doc/img/eye_CORNER.png from a lane run
# ==============================================================================
"""Usage: plot_eye.py RUN_FOLDER OUTPUT.png

RUN_FOLDER is a lane bench folder holding lane.txt and lane.sp.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from incleva.decks import UI  # noqa: E402
from incleva.lane_analysis import COMPARE_BITS, SETTLE_BITS  # noqa: E402
from incleva.waves import crossings, read_wrdata  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    table = read_wrdata(folder / "lane.txt")
    names = list(table)
    time, data, clock = table["time"], table[names[1]], table[names[2]]
    title = (folder / "lane.sp").read_text().splitlines()[0].lstrip("* ")
    start = float(re.search(r"start ([0-9.e+-]+)", title).group(1)) if "start" in title else 0.0

    # fold the latch-input signal on the recovered clock edges
    edges = crossings(time, clock, 0.0, "both")
    edges = edges[(edges > start + SETTLE_BITS * UI) & (edges < start + (SETTLE_BITS + COMPARE_BITS) * UI)]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    span = np.linspace(-UI, UI, 200)
    for edge in edges:
        axes.plot(span * 1e12, np.interp(edge + span, time, data) * 1e3, color="tab:blue", lw=0.5, alpha=0.3)
    axes.axvline(0, color="tab:red", lw=0.8, ls="--")
    axes.set_xlabel("time from the recovered sampling edge (ps)")
    axes.set_ylabel("latch input (mV, differential)")
    axes.set_title(f"Latch-input eye, {folder.name}, {len(edges)} compared bits, transistors (schematic)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
