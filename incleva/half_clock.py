# ==============================================================================
# half_clock.py  -  period ratio and swing of the half-speed clock
# ==============================================================================

import sys

import numpy as np

from incleva import cputime
from incleva.waves import WaveError, column, crossings, read_wrdata, run_post

TABLE = "half_clock"
WINDOW = (150e-9, 250e-9)
MIN_RING_PERIODS = 20


class HalfClockError(WaveError):
    """A run whose ring did not run through the window, or a table that is not the bench's."""


# ------------------------------------------------------------------------------
# One differential signal over the window
# ------------------------------------------------------------------------------

def window_edges(time, value):
    """Zero crossings of either direction inside the window."""
    edges = crossings(time, value, 0.0, "both")
    return edges[(edges >= WINDOW[0]) & (edges <= WINDOW[1])]


def mean_period(edges):
    """Mean period over an even number of half periods, so an offset cancels; 0 with too few edges."""
    if edges.size < 3:
        return 0.0
    halves = (edges.size - 1) // 2 * 2
    return 2 * (edges[halves] - edges[0]) / halves


def smallest_lobe(time, value, edges):
    """Twice the smallest peak of |value| between neighbouring crossings, in volts; 0 with no whole lobe."""
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        if inside.any():
            peaks.append(np.max(np.abs(value[inside])))
    return 2 * min(peaks) if peaks else 0.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table):
    time = np.asarray(column(table, "time"), dtype=float)
    ring = np.asarray(column(table, "ring"), dtype=float)
    clock = np.asarray(column(table, "clock"), dtype=float)
    divider = np.asarray(column(table, "divider"), dtype=float)
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1] or np.any(np.diff(time) <= 0):
        raise HalfClockError(f"time runs {time[0]:g} to {time[-1]:g} s, not over "
                             f"{WINDOW[0]:g} to {WINDOW[1]:g} s in order")

    ring_edges = window_edges(time, ring)
    if ring_edges.size < 2 * MIN_RING_PERIODS + 1:
        raise HalfClockError(f"the ring crossed zero {ring_edges.size} times in the window, "
                             f"fewer than {2 * MIN_RING_PERIODS + 1}")
    ring_period = mean_period(ring_edges)

    clock_edges = window_edges(time, clock)
    clock_period = mean_period(clock_edges)
    divider_edges = window_edges(time, divider)
    return {
        "ring_mhz": 1e-6 / ring_period,
        "clock_mhz": 1e-6 / clock_period if clock_period > 0 else 0.0,
        "period_ratio": clock_period / ring_period,
        "clock_swing_mvppd": 1e3 * smallest_lobe(time, clock, clock_edges),
        "divider_swing_mvppd": 1e3 * smallest_lobe(time, divider, divider_edges),
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def analyse(folder):
    results = figures(read_wrdata(folder / TABLE))
    try:
        results["cpu_seconds"] = cputime.read_seconds(folder)
    except ValueError as error:
        raise HalfClockError(str(error)) from None
    return results


def main():
    return run_post("half_clock", analyse)


if __name__ == "__main__":
    sys.exit(main())
