#!/usr/bin/env python3
# ==============================================================================
# plot_channel.py  -  generates doc/img/channel.png
# ==============================================================================

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from incleva.channel_post import REPORT_HZ, gain_db, phase_delay, read_ac  # noqa: E402

TT_RUN = ROOT / "build/signoff/incleva.sim.channel/spec/channel/tt"
IMAGE = ROOT / "doc/img/channel.png"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rerun(folder):
    """Run signoff's tt deck (header and ladder inlined) through plain ngspice."""
    deck = TT_RUN / "run.sp"
    if not deck.is_file():
        sys.exit(f"plot_channel: {deck} is missing; run 'signoff sim signoff/incleva.toml channel --corner tt' once")
    for name in ("run.sp", "cells.spice"):
        shutil.copy(TT_RUN / name, folder / name)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plot_channel: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def load(folder):
    frequency, victim = read_ac(folder / "channel_s21.txt")
    next_frequency, aggressor = read_ac(folder / "channel_next.txt")
    return frequency, victim["sdd21"], next_frequency, aggressor["sdd_next"]


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(frequency, s21, next_frequency, coupling):
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    shown = (frequency >= 10e6) & (frequency <= 5e9)
    axes.semilogx(frequency[shown] / 1e9, 20 * np.log10(np.abs(s21[shown])), label="Sdd21 (through)")
    shown = (next_frequency >= 10e6) & (next_frequency <= 5e9)
    axes.semilogx(next_frequency[shown] / 1e9, 20 * np.log10(np.abs(coupling[shown])), label="NEXT (aggressor pair)")
    axes.axvline(REPORT_HZ / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0.01, 5)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title("Channel ladder, 50 ohm per side, pads excluded", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's loss and near-end crosstalk.")
    parser.add_argument("--tables", type=Path, help="read the tables of a run folder instead of rerunning the deck")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        folder = arguments.tables
        if folder is None:
            folder = Path(scratch)
            rerun(folder)
        frequency, s21, next_frequency, coupling = load(folder)

    plot(frequency, s21, next_frequency, coupling)
    print(f"loss at 625 MHz     {-gain_db(frequency, s21, REPORT_HZ):.2f} dB")
    print(f"NEXT at 625 MHz     {gain_db(next_frequency, coupling, REPORT_HZ):.2f} dB")
    print(f"delay at 625 MHz    {phase_delay(frequency, s21, REPORT_HZ) * 1e9:.3f} ns")
    print(f"wrote {IMAGE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
