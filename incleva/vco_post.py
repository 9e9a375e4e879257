# ==============================================================================
# vco_post.py  -  band table, coverage and pushing of the ring
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from incleva import waves

BANDS = 16
TARGET_HZ = 625e6
WINDOW_LOW = 0.6
WINDOW_MID = 0.85
WINDOW_HIGH = 1.1
SETTLE_FRACTION = 0.3
LEVEL_TOLERANCE = 1e-3


class VcoError(ValueError):
    """A band table that is missing, incomplete or not a sweep of the ring."""


# ------------------------------------------------------------------------------
# One band
# ------------------------------------------------------------------------------

def plateaus(control, supply):
    """Index ranges over which vctrl and the supply both hold still."""
    steady = np.ones(len(control), dtype=bool)
    steady[1:] = (np.abs(np.diff(control)) < LEVEL_TOLERANCE) & (np.abs(np.diff(supply)) < LEVEL_TOLERANCE)
    runs, start = [], None
    for index, still in enumerate(steady):
        if still and start is None:
            start = index
        elif not still and start is not None:
            runs.append((start, index))
            start = None
    if start is not None:
        runs.append((start, len(steady)))
    return [run for run in runs if run[1] - run[0] > 10]


def band_sweep(path):
    """Frequencies of one band: nominal supply at each vctrl, and vdd +-dv at mid-range.

    Returns (points, supply_step) where points maps (vctrl, supply offset sign) to Hz.
    """
    table = waves.read_wrdata(path)
    time = waves.column(table, "time")
    vdiff = waves.column(table, "vdiff")
    control = waves.column(table, "control")
    supply = waves.column(table, "supply")
    runs = plateaus(control, supply)
    if len(runs) != 5:
        raise VcoError(f"{path}: {len(runs)} steady plateaus, expected 5")
    nominal = supply[runs[0][0]]
    points = {}
    offsets = []
    for start, end in runs:
        settle = time[start] + SETTLE_FRACTION * (time[end - 1] - time[start])
        frequency = waves.frequency(time[start:end], vdiff[start:end], 0.0, settle)
        offset = supply[start] - nominal
        sign = 0 if abs(offset) < LEVEL_TOLERANCE else int(np.sign(offset))
        offsets.append(abs(offset))
        points[(round(float(control[start]), 3), sign)] = frequency
    expected = {(WINDOW_LOW, 0), (WINDOW_MID, 0), (WINDOW_HIGH, 0), (WINDOW_MID, 1), (WINDOW_MID, -1)}
    if set(points) != expected:
        raise VcoError(f"{path}: plateaus {sorted(points)} are not the expected sweep")
    return points, max(offsets)


# ------------------------------------------------------------------------------
# Figures over the bands
# ------------------------------------------------------------------------------

def coverage(ranges, target=TARGET_HZ):
    """Ends of the continuous union of band ranges that holds target.

    ranges is a list of (f_low, f_high). A target outside every band gives
    (target, target), an empty coverage.
    """
    intervals = sorted((min(low, high), max(low, high)) for low, high in ranges)
    if not intervals:
        raise VcoError("no band ranges")
    merged = [list(intervals[0])]
    for low, high in intervals[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    return target, target


def pushing_pct(nominal, plus, minus, supply_step):
    """Frequency shift per 100 mV of supply, in percent, for each band."""
    nominal, plus, minus = (np.asarray(x, dtype=float) for x in (nominal, plus, minus))
    if supply_step <= 0:
        raise VcoError("supply step must be positive")
    return np.abs(plus - minus) / nominal * 100 * (0.1 / (2 * supply_step))


def band_nearest(mid, target=TARGET_HZ):
    """Code whose mid-range frequency is nearest target."""
    return int(np.argmin(np.abs(np.asarray(mid, dtype=float) - target)))


def kvco_band(low, mid, high, target=TARGET_HZ):
    """Code of the band holding target nearest its mid-range, or None."""
    holding = [code for code in range(len(mid)) if min(low[code], high[code]) <= target <= max(low[code], high[code])]
    if not holding:
        return None
    return min(holding, key=lambda code: abs(mid[code] - target))


def min_overlap_steps(low, mid, high):
    """Smallest ratio of a band's tuning range to the step to a neighbour."""
    ratios = []
    for code in range(len(mid)):
        span = abs(high[code] - low[code])
        for neighbour in (code - 1, code + 1):
            if 0 <= neighbour < len(mid):
                step = abs(mid[neighbour] - mid[code])
                ratios.append(np.inf if step == 0 else span / step)
    return min(ratios)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def analyse(folder):
    folder = Path(folder)
    low, mid, high, plus, minus = [], [], [], [], []
    steps = []
    for code in range(BANDS):
        path = folder / f"vco_band{code:02d}"
        points, step = band_sweep(path)
        low.append(points[(WINDOW_LOW, 0)])
        mid.append(points[(WINDOW_MID, 0)])
        high.append(points[(WINDOW_HIGH, 0)])
        plus.append(points[(WINDOW_MID, 1)])
        minus.append(points[(WINDOW_MID, -1)])
        steps.append(step)
    pushing = pushing_pct(mid, plus, minus, float(np.mean(steps)))
    cover_low, cover_high = coverage(list(zip(low, high)))
    kvco_code = kvco_band(low, mid, high)
    kvco = np.nan if kvco_code is None else (high[kvco_code] - low[kvco_code]) / (WINDOW_HIGH - WINDOW_LOW)

    with open(folder / "vco_table.txt", "w") as table:
        table.write("band  vctrl  freq_mhz\n")
        for code in range(BANDS):
            for vctrl, frequency in ((WINDOW_LOW, low[code]), (WINDOW_MID, mid[code]), (WINDOW_HIGH, high[code])):
                table.write(f"{code:4d}  {vctrl:5.2f}  {frequency / 1e6:9.3f}\n")
    with open(folder / "vco_pushing.txt", "w") as table:
        table.write("band  freq_minus_mhz  freq_mhz  freq_plus_mhz  pushing_pct\n")
        for code in range(BANDS):
            table.write(f"{code:4d}  {minus[code] / 1e6:14.3f}  {mid[code] / 1e6:8.3f}  "
                        f"{plus[code] / 1e6:13.3f}  {pushing[code]:11.3f}\n")

    return {
        "cover_low_mhz": cover_low / 1e6,
        "cover_high_mhz": cover_high / 1e6,
        "pushing_pct": float(np.max(pushing)),
        "kvco_mhz_per_v": kvco / 1e6,
        "min_overlap_steps": min_overlap_steps(low, mid, high),
        "band_625": band_nearest(mid),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    figures = analyse(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
