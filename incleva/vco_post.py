# ==============================================================================
# vco_post.py  -  band table, coverage and pushing of the ring
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from incleva import cputime, waves

BANDS = 16
TARGET_HZ = 625e6
WINDOW_LOW = 0.6
WINDOW_MID = 0.85
WINDOW_HIGH = 1.1
SUPPLY_STEP = 0.1
STEP_TOLERANCE = 2e-3
SETTLE_FRACTION = 0.3
SETTLE_LEAD = 20e-9
LEVEL_TOLERANCE = 1e-3
BAND_TOLERANCE = 0.01
MIN_POINTS = 10


class VcoError(ValueError):
    """A sweep that is missing, incomplete or not a sweep of the ring."""


# ------------------------------------------------------------------------------
# Plateaus of one transient
# ------------------------------------------------------------------------------

def plateaus(control, band, supply):
    """Index ranges over which vctrl, band and supply all hold still."""
    steady = np.ones(len(control), dtype=bool)
    steady[1:] = ((np.abs(np.diff(control)) < LEVEL_TOLERANCE)
                  & (np.abs(np.diff(band)) < BAND_TOLERANCE)
                  & (np.abs(np.diff(supply)) < LEVEL_TOLERANCE))
    runs, start = [], None
    for index, still in enumerate(steady):
        if still and start is None:
            start = index
        elif not still and start is not None:
            runs.append((start, index))
            start = None
    if start is not None:
        runs.append((start, len(steady)))
    return [run for run in runs if run[1] - run[0] > MIN_POINTS]


def plateau_frequency(time, vdiff, settle):
    """Mean frequency from the zero crossings of both directions after settle.

    An even number of half periods is used, so an offset in vdiff, which
    lengthens one half period and shortens the other, cancels.
    """
    edges = waves.crossings(time, vdiff, 0.0, "both")
    edges = edges[edges >= settle]
    if len(edges) % 2 == 0:
        edges = edges[:-1]
    if len(edges) < 3:
        raise VcoError(f"only {len(edges)} zero crossings after {settle:g} s")
    return (len(edges) - 1) / (2 * (edges[-1] - edges[0]))


def read_sweep(path):
    """Frequency of every plateau of one run: {(band, vctrl): Hz}, and its supply."""
    table = waves.read_wrdata(path)
    time = waves.column(table, "time")
    vdiff = waves.column(table, "vdiff")
    control = waves.column(table, "control")
    band = waves.column(table, "band")
    supply = waves.column(table, "supply")
    points = {}
    supplies = []
    previous = None
    for start, end in plateaus(control, band, supply):
        code = float(band[start])
        if abs(code - round(code)) > BAND_TOLERANCE or not 0 <= round(code) < BANDS:
            raise VcoError(f"{path}: band column reads {code:g} on a plateau")
        key = (int(round(code)), round(float(control[start]), 3))
        if key in points:
            raise VcoError(f"{path}: band {key[0]} at {key[1]} V appears twice")
        # the ring's start and a vctrl step settle for SETTLE_LEAD, a band step within the fraction
        settle = SETTLE_FRACTION * (time[end - 1] - time[start])
        if previous is None or abs(previous - key[1]) > LEVEL_TOLERANCE:
            settle = max(settle, SETTLE_LEAD)
        previous = key[1]
        settle += time[start]
        points[key] = plateau_frequency(time[start:end], vdiff[start:end], settle)
        supplies.append(float(supply[start]))
    if not points:
        raise VcoError(f"{path}: no steady plateau")
    if max(supplies) - min(supplies) > LEVEL_TOLERANCE:
        raise VcoError(f"{path}: supply moves between plateaus ({min(supplies):.4f} to {max(supplies):.4f} V)")
    return points, float(np.mean(supplies))


def expect_plateaus(path, points, levels):
    expected = {(code, level) for code in range(BANDS) for level in levels}
    if set(points) != expected:
        missing = sorted(expected - set(points))[:4]
        extra = sorted(set(points) - expected)[:4]
        raise VcoError(f"{path}: not a sweep of every band at {levels} V (missing {missing}, extra {extra})")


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


def pushing_pct(nominal, at_high, at_low, supply_step):
    """Signed frequency shift per 100 mV of supply, in percent, for each band.

    at_high and at_low are the frequencies at the two ends of a supply step of
    supply_step volts; nominal is the frequency at the corner's supply.
    """
    nominal, at_high, at_low = (np.asarray(x, dtype=float) for x in (nominal, at_high, at_low))
    if supply_step <= 0:
        raise VcoError("supply step must be positive")
    return (at_high - at_low) / nominal * 100 * (SUPPLY_STEP / supply_step)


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


def supply_ends(nominal_supply, step_supplies):
    """Lowest and highest supply of the step, checked to be 100 mV apart about the corner's."""
    supplies = [nominal_supply] + list(step_supplies)
    low, high = min(supplies), max(supplies)
    if abs(high - low - SUPPLY_STEP) > STEP_TOLERANCE:
        raise VcoError(f"supply step runs from {low:.4f} to {high:.4f} V, not {SUPPLY_STEP * 1000:.0f} mV")
    return low, high


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def read_cpu(folder):
    try:
        return cputime.read_seconds(folder)
    except ValueError as error:
        raise VcoError(str(error)) from None


def analyse(folder, vdd=None):
    folder = Path(folder)
    sweep, nominal_supply = read_sweep(folder / "vco_sweep")
    expect_plateaus(folder / "vco_sweep", sweep, (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH))
    if vdd is not None and abs(nominal_supply - vdd) > LEVEL_TOLERANCE:
        raise VcoError(f"sweep ran at {nominal_supply:.4f} V, not the corner's {vdd:.4f} V")

    at_mid = {nominal_supply: [sweep[(code, WINDOW_MID)] for code in range(BANDS)]}
    step_paths = sorted(folder.glob("vco_step_*"))
    if not step_paths:
        raise VcoError(f"{folder}: no supply-step run")
    for path in step_paths:
        points, supply = read_sweep(path)
        expect_plateaus(path, points, (WINDOW_MID,))
        if any(abs(supply - known) < LEVEL_TOLERANCE for known in at_mid):
            raise VcoError(f"{path}: supply {supply:.4f} V was already run")
        at_mid[supply] = [points[(code, WINDOW_MID)] for code in range(BANDS)]
    supply_low, supply_high = supply_ends(nominal_supply, [s for s in at_mid if s != nominal_supply])

    low = [sweep[(code, WINDOW_LOW)] for code in range(BANDS)]
    mid = at_mid[nominal_supply]
    high = [sweep[(code, WINDOW_HIGH)] for code in range(BANDS)]
    pushing = pushing_pct(mid, at_mid[supply_high], at_mid[supply_low], supply_high - supply_low)
    kvco = [(high[code] - low[code]) / (WINDOW_HIGH - WINDOW_LOW) for code in range(BANDS)]
    cover_low, cover_high = coverage(list(zip(low, high)))
    kvco_code = kvco_band(low, mid, high)

    with open(folder / "vco_table.txt", "w") as table:
        table.write(f"# corner supply {nominal_supply:.3f} V, step {supply_low:.3f} to {supply_high:.3f} V\n")
        table.write("band  f_0v60_mhz  f_0v85_mhz  f_1v10_mhz  kvco_mhz_per_v  f_low_mhz  f_high_mhz  pushing_pct\n")
        for code in range(BANDS):
            table.write(f"{code:4d}  {low[code] / 1e6:10.3f}  {mid[code] / 1e6:10.3f}  {high[code] / 1e6:10.3f}  "
                        f"{kvco[code] / 1e6:14.2f}  {at_mid[supply_low][code] / 1e6:9.3f}  "
                        f"{at_mid[supply_high][code] / 1e6:10.3f}  {pushing[code]:11.3f}\n")

    return {
        "cover_low_mhz": cover_low / 1e6,
        "cover_high_mhz": cover_high / 1e6,
        "pushing_pct": float(np.max(np.abs(pushing))),
        "pushing_band": int(np.argmax(np.abs(pushing))),
        "kvco_mhz_per_v": np.nan if kvco_code is None else kvco[kvco_code] / 1e6,
        "kvco_band": -1 if kvco_code is None else kvco_code,
        "min_overlap_steps": min_overlap_steps(low, mid, high),
        "band_625": band_nearest(mid),
        "supply_low_v": supply_low,
        "supply_high_v": supply_high,
        "cpu_seconds": read_cpu(folder),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vco_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        figures = analyse(folder, None if vdd is None else float(vdd))
    except (VcoError, waves.WaveError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    if not np.isfinite(figures["kvco_mhz_per_v"]):
        print("vco_post: no band holds 625 MHz, so Kvco has no band", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
