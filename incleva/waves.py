# ==============================================================================
# waves.py  -  ngspice wrdata reader and edge timing
# ==============================================================================

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or cannot be read."""


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array; the first column is the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names (complex data needs its own reader)")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: NaN or infinity in the data")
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
