# ==============================================================================
# waves.py  -  ngspice wrdata reader and edge timing
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or cannot be read."""


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def read_table(path, what="waveform file"):
    """Header names and a 2-D array of a whitespace table, checked."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such {what}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: NaN or infinity in the data")
    return names, data


def read_wrdata(path):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array; the first column is the scale.
    """
    names, data = read_table(path)
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names (complex data needs its own reader)")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One column by name, failing loudly when the bench did not write it."""
    if name not in table:
        raise WaveError(f"no column {name!r}; have {sorted(table)}")
    return table[name]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level=0.0, edge="both"):
    """Linearly interpolated times at which value crosses level.

    edge is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(time, value, level=0.0, settle=0.0):
    """Mean frequency from rising crossings after settle seconds."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= settle]
    if len(rises) < 3:
        raise WaveError(f"only {len(rises)} rising crossings after {settle:g} s")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def frequency_between(time, value, start, stop, level=0.0):
    """Mean frequency from crossings of level, either way, between start and stop.

    Whole periods are counted where there are any, from the first crossing to
    the last one in the same direction, so a duty-cycle error does not bias
    the figure. With only two crossings a half period is used.
    """
    edges = crossings(time, value, level, "both")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise WaveError(f"only {edges.size} crossings between {start:g} and {stop:g} s")
    if edges.size < 3:
        return 0.5 / (edges[1] - edges[0])
    halves = (edges.size - 1) // 2 * 2
    return (halves / 2) / (edges[halves] - edges[0])


# ------------------------------------------------------------------------------
# Post-script entry point
# ------------------------------------------------------------------------------

def run_post(name, compute, digits=6):
    """Figures of compute(run folder) printed as name = value; an exit code.

    The run folder is $SIGNOFF_DIR. A missing folder, an unreadable table or a
    figure that is not finite fails.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = compute(Path(folder))
    except WaveError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    bad = [key for key, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"{name}: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.{digits}g}")
    return 0
