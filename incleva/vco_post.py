# ==============================================================================
# vco_post.py  -  band table, tuning, pushing and start-up of the ring
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from incleva import cputime, waves
from incleva.lane_plan import BANDS, PARK_V, TARGET_HZ

LEVELS = (0.6, 0.725, PARK_V, 0.975, 1.1)
SUPPLY_STEP = 0.1
STEP_TOLERANCE = 2e-3
SETTLE_FRACTION = 0.3
SETTLE_LEAD = 20e-9
LEVEL_TOLERANCE = 1e-3
BAND_TOLERANCE = 0.01
MIN_POINTS = 10
START_LEVEL = 0.9
EARLY_LEVEL = 0.1
STEADY_WINDOW = 30e-9
STEADY_TOLERANCE = 0.02
MIN_HALF_PERIODS = 10
PARK_WINDOW = (0.7, 1.0)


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


def read_park(path):
    """vpark at the operating point of the corner's supply, the first sample of the sweep's park column."""
    park = waves.column(waves.read_wrdata(path), "park")
    level = float(park[0])
    if not PARK_WINDOW[0] <= level <= PARK_WINDOW[1]:
        raise VcoError(f"{path}: vpark reads {level:.4f} V, outside {PARK_WINDOW[0]:g} to {PARK_WINDOW[1]:g} V")
    return level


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


def lock_band(low, mid, high, target=TARGET_HZ):
    """Code of the band that holds target inside the window nearest its park frequency, or None."""
    holding = [code for code in range(len(mid)) if min(low[code], high[code]) <= target <= max(low[code], high[code])]
    if not holding:
        return None
    return min(holding, key=lambda code: abs(mid[code] - target))


def segment_slopes(curve, levels=LEVELS):
    """Slope of each segment of one band's curve, Hz/V."""
    return np.diff(np.asarray(curve, dtype=float)) / np.diff(np.asarray(levels, dtype=float))


def kvco_ratio(curves, levels=LEVELS):
    """Largest over the bands of the steepest segment over the flattest, and its band."""
    worst, worst_code = None, None
    for code, curve in enumerate(curves):
        slopes = segment_slopes(curve, levels)
        if np.min(slopes) <= 0:
            raise VcoError(f"band {code} does not rise over every vctrl segment ({np.round(slopes / 1e6, 1)} MHz/V)")
        ratio = float(np.max(slopes) / np.min(slopes))
        if worst is None or ratio > worst:
            worst, worst_code = ratio, code
    return worst, worst_code


def park_frequencies(curves, park=PARK_V, levels=LEVELS):
    """Each band's frequency at vctrl = park, interpolated along its curve."""
    curves = np.asarray(curves, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if not levels[0] <= park <= levels[-1]:
        raise VcoError(f"park level {park:g} V lies outside the swept {levels[0]:g} to {levels[-1]:g} V")
    return np.array([np.interp(park, levels, curve) for curve in curves])


def largest_step_pct(curves, levels=LEVELS, park=PARK_V):
    """Largest change between the park frequencies of neighbouring bands, in percent, and the lower band."""
    mid = park_frequencies(curves, park, levels)
    steps = np.abs(mid[1:] / mid[:-1] - 1) * 100
    return float(np.max(steps)), int(np.argmax(steps))


def least_reach(curves, levels=LEVELS, park=PARK_V):
    """Least reach, in steps, beyond the park frequency inside the window, on each side.

    A side's step is the distance to the neighbour's park frequency on that
    side; an end band's outer step is the one to its only neighbour. Returns
    {"below": (steps, band), "above": (steps, band)}.
    """
    curves = np.asarray(curves, dtype=float)
    mid = park_frequencies(curves, park, levels)
    steps = np.diff(mid)
    if np.min(steps) <= 0:
        code = int(np.argmin(steps))
        raise VcoError(f"band {code + 1} is not above band {code} at {park} V")
    below = [(mid[code] - curve.min()) / (steps[code - 1] if code > 0 else steps[0]) for code, curve in enumerate(curves)]
    above = [(curve.max() - mid[code]) / (steps[code] if code < len(steps) else steps[-1]) for code, curve in enumerate(curves)]
    return {side: (float(np.min(reach)), int(np.argmin(reach))) for side, reach in (("below", below), ("above", above))}


def lock_point(curve, levels=LEVELS, target=TARGET_HZ):
    """vctrl at which one band's curve first rises through target, and the slope of that segment."""
    curve = np.asarray(curve, dtype=float)
    for first in range(len(levels) - 1):
        low, high = curve[first], curve[first + 1]
        if low <= target <= high and high > low:
            slope = (high - low) / (levels[first + 1] - levels[first])
            return levels[first] + (target - low) / slope, slope
    raise VcoError(f"the band does not rise through {target / 1e6:g} MHz between {levels[0]:g} and {levels[-1]:g} V")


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


def write_table(path, curves, park, at_mid, nominal_supply, supply_low, supply_high, pushing):
    mid = park_frequencies(curves, park)
    with open(path, "w") as table:
        table.write(f"# corner supply {nominal_supply:.3f} V, step {supply_low:.3f} to {supply_high:.3f} V, "
                    f"vpark {park:.4f} V\n")
        table.write("band" + "".join("  f_" + f"{level:.3f}".replace(".", "v") + "_mhz" for level in LEVELS)
                    + "  f_park_mhz  kvco_ratio  step_up_pct  f_low_mhz  f_high_mhz  pushing_pct\n")
        for code in range(BANDS):
            slopes = segment_slopes(curves[code])
            ratio = slopes.max() / slopes.min() if slopes.min() > 0 else np.inf
            step_up = (mid[code + 1] / mid[code] - 1) * 100 if code + 1 < BANDS else np.nan
            table.write(f"{code:4d}" + "".join(f"  {value / 1e6:12.3f}" for value in curves[code])
                        + f"  {mid[code] / 1e6:10.3f}  {ratio:10.3f}  {step_up:11.3f}  {at_mid[supply_low][code] / 1e6:9.3f}"
                        f"  {at_mid[supply_high][code] / 1e6:10.3f}  {pushing[code]:11.3f}\n")


def analyse(folder, vdd=None):
    folder = Path(folder)
    sweep, nominal_supply = read_sweep(folder / "vco_sweep")
    expect_plateaus(folder / "vco_sweep", sweep, LEVELS)
    park = read_park(folder / "vco_sweep")
    if vdd is not None and abs(nominal_supply - vdd) > LEVEL_TOLERANCE:
        raise VcoError(f"sweep ran at {nominal_supply:.4f} V, not the corner's {vdd:.4f} V")

    at_mid = {nominal_supply: [sweep[(code, PARK_V)] for code in range(BANDS)]}
    step_paths = sorted(folder.glob("vco_step_*"))
    if not step_paths:
        raise VcoError(f"{folder}: no supply-step run")
    for path in step_paths:
        points, supply = read_sweep(path)
        expect_plateaus(path, points, (PARK_V,))
        if any(abs(supply - known) < LEVEL_TOLERANCE for known in at_mid):
            raise VcoError(f"{path}: supply {supply:.4f} V was already run")
        at_mid[supply] = [points[(code, PARK_V)] for code in range(BANDS)]
    supply_low, supply_high = supply_ends(nominal_supply, [s for s in at_mid if s != nominal_supply])

    # band curves over the window; pushing stays at the 0.85 V of the step runs
    curves = np.array([[sweep[(code, level)] for level in LEVELS] for code in range(BANDS)])
    low, mid, high = curves.min(axis=1), park_frequencies(curves, park), curves.max(axis=1)
    pushing = pushing_pct(at_mid[nominal_supply], at_mid[supply_high], at_mid[supply_low], supply_high - supply_low)
    write_table(folder / "vco_table.txt", curves, park, at_mid, nominal_supply, supply_low, supply_high, pushing)

    cover_low, cover_high = coverage(list(zip(low, high)))
    ratio, ratio_code = kvco_ratio(curves)
    step, step_code = largest_step_pct(curves, park=park)
    reach = least_reach(curves, park=park)
    reach_side = min(reach, key=lambda side: reach[side][0])

    # lock point, which a broken band table may not have
    lock_code = lock_band(low, mid, high)
    lock_vctrl, lock_kvco = (np.nan, np.nan) if lock_code is None else lock_point(curves[lock_code])

    return {
        "cover_low_mhz": cover_low / 1e6,
        "cover_high_mhz": cover_high / 1e6,
        "pushing_pct": float(np.max(np.abs(pushing))),
        "pushing_band": int(np.argmax(np.abs(pushing))),
        "reach_steps": reach[reach_side][0],
        "reach_band": reach[reach_side][1],
        "reach_below_steps": reach["below"][0],
        "reach_below_band": reach["below"][1],
        "reach_above_steps": reach["above"][0],
        "reach_above_band": reach["above"][1],
        "kvco_ratio": ratio,
        "kvco_ratio_band": ratio_code,
        "step_pct": step,
        "step_band": step_code,
        "kvco_625_mhz_per_v": lock_kvco / 1e6,
        "vctrl_625_v": lock_vctrl,
        "band_625": -1 if lock_code is None else lock_code,
        "supply_low_v": supply_low,
        "supply_high_v": supply_high,
        "cpu_seconds": read_cpu(folder),
    }


# ------------------------------------------------------------------------------
# Start-up from en
# ------------------------------------------------------------------------------

def half_period_peaks(time, vdiff):
    """Time and size of the largest |vdiff| between each pair of neighbouring zero crossings."""
    edges = waves.crossings(time, vdiff, 0.0, "both")
    peaks = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((time > start) & (time < end))[0]
        if len(inside):
            top = inside[np.argmax(np.abs(vdiff[inside]))]
            peaks.append((time[top], abs(vdiff[top])))
    return np.array(peaks, dtype=float).reshape(-1, 2)


def steady_amplitude(time, vdiff):
    """Mean half-period peak of vdiff over the last STEADY_WINDOW, checked against the window before."""
    peaks = half_period_peaks(time, vdiff)
    end = time[-1]
    last = peaks[peaks[:, 0] >= end - STEADY_WINDOW, 1]
    before = peaks[(peaks[:, 0] >= end - 2 * STEADY_WINDOW) & (peaks[:, 0] < end - STEADY_WINDOW), 1]
    if len(last) < MIN_HALF_PERIODS or len(before) < MIN_HALF_PERIODS:
        raise VcoError(f"the ring does not oscillate at the end of the run ({len(before)} and {len(last)} "
                       f"half periods in the last two {STEADY_WINDOW * 1e9:g} ns)")
    amplitude, previous = float(np.mean(last)), float(np.mean(before))
    if abs(amplitude / previous - 1) > STEADY_TOLERANCE:
        raise VcoError(f"the amplitude still moves at the end of the run ({previous * 1e3:.1f} to {amplitude * 1e3:.1f} mV)")
    return amplitude


def first_reaching(time, vdiff, level, after):
    """First time after `after` at which |vdiff| reaches level, interpolated."""
    size = np.abs(vdiff)
    index = np.nonzero((time > after) & (size >= level))[0]
    if not len(index):
        raise VcoError(f"|vdiff| never reaches {level * 1e3:.1f} mV")
    k = index[0]
    if time[k - 1] <= after or size[k - 1] >= level:
        return float(time[k])
    return float(time[k - 1] + (time[k] - time[k - 1]) * (level - size[k - 1]) / (size[k] - size[k - 1]))


def first_holding(time, vdiff, level, after):
    """Time of the first half-period peak after `after` from which every later peak is at least level."""
    peaks = half_period_peaks(time, vdiff)
    peaks = peaks[peaks[:, 0] > after]
    low = np.nonzero(peaks[:, 1] < level)[0]
    first = 0 if not len(low) else low[-1] + 1
    if first >= len(peaks):
        raise VcoError(f"the swing falls below {level * 1e3:.1f} mV at the end of the run")
    return float(peaks[first, 0])


def start_figures(time, vdiff, enable):
    """en's rising edge, the steady amplitude, the time from en to EARLY_LEVEL of it and the time
    from en after which the swing holds START_LEVEL of it."""
    high = float(enable[-1])
    if not high > 0:
        raise VcoError(f"en ends at {high:g} V, not high")
    rises = waves.crossings(time, enable, high / 2, "rise")
    if not len(rises):
        raise VcoError("en never rises")
    edge = float(rises[0])
    if np.max(np.abs(vdiff[time <= edge])) >= EARLY_LEVEL * np.max(np.abs(vdiff)):
        raise VcoError("the ring swings before en rises")
    amplitude = steady_amplitude(time, vdiff)
    early = first_reaching(time, vdiff, EARLY_LEVEL * amplitude, edge)
    full = first_holding(time, vdiff, START_LEVEL * amplitude, edge)
    return {"en_ns": edge * 1e9, "amplitude_mv": amplitude * 1e3,
            "start_early_ns": (early - edge) * 1e9, "start_ns": (full - edge) * 1e9}


def analyse_start(folder):
    folder = Path(folder)
    table = waves.read_wrdata(folder / "vco_start")
    figures = start_figures(waves.column(table, "time"), waves.column(table, "vdiff"), waves.column(table, "enable"))
    figures["cpu_seconds"] = read_cpu(folder)
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vco_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if argv not in ([], ["start"]):
        print("usage: vco_post [start]", file=sys.stderr)
        return 2
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        if argv:
            figures = analyse_start(folder)
        else:
            figures = analyse(folder, None if vdd is None else float(vdd))
    except (VcoError, waves.WaveError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not np.isfinite(value):
            print(f"vco_post: {name} has no value, because no band holds 625 MHz inside the window", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
