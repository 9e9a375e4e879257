# ==============================================================================
# pdgain_post.py  -  detector-plus-pump gain from the phase sweep
# ==============================================================================

import sys

import numpy as np

from incleva import cputime
from incleva.waves import WaveError, column, read_wrdata, run_post

TABLE = "pdgain.txt"
MIN_POINTS = 5
FIT_HALF_WIDTH_UI = 0.2

# Sign convention. phase_ui is positive when the clock samples late against
# the data, and i_net_ua is positive when the pump drives current into vctrl.
# Kvco is positive, so a working detector pushes vctrl up for a late clock and
# the slope comes out positive. A negative kpd_ua_per_ui means a swapped sign.


class PdgainError(WaveError):
    """A sweep from which no detector gain can be taken."""


# ------------------------------------------------------------------------------
# Sweep table
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Phase and net current, sorted by phase."""
    table = read_wrdata(path)
    phase = column(table, "phase_ui")
    current = column(table, "i_net_ua")
    return sorted_sweep(phase, current)


def sorted_sweep(phase, current):
    phase = np.asarray(phase, dtype=float)
    current = np.asarray(current, dtype=float)
    if phase.shape != current.shape or phase.ndim != 1:
        raise PdgainError("phase and current are not two columns of one length")
    if len(phase) < MIN_POINTS:
        raise PdgainError(f"only {len(phase)} sweep points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(current))):
        raise PdgainError("NaN or infinity in the sweep")
    order = np.argsort(phase, kind="stable")
    phase, current = phase[order], current[order]
    if np.any(np.diff(phase) <= 0):
        raise PdgainError("repeated phase in the sweep")
    return phase, current


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def zero_phase(phase, current):
    """Phase of zero net current, interpolated, nearest to phase 0.

    A curve that crosses more than once has its crossing nearest the
    nominal lock point taken.
    """
    crossings = [float(p) for p, i in zip(phase, current) if i == 0]
    for k in range(len(phase) - 1):
        a, b = current[k], current[k + 1]
        if a * b < 0:
            crossings.append(float(phase[k] - a * (phase[k + 1] - phase[k]) / (b - a)))
    if not crossings:
        raise PdgainError(f"net current never crosses zero ({current.min():.3g} to "
                          f"{current.max():.3g} uA)")
    return min(crossings, key=abs)


def slope(phase, current, centre):
    """Least-squares slope over the points within 0.2 UI of centre."""
    near = np.abs(phase - centre) <= FIT_HALF_WIDTH_UI + 1e-9
    if np.count_nonzero(near) < 2:
        raise PdgainError(f"fewer than two points within {FIT_HALF_WIDTH_UI} UI of {centre:.3f} UI")
    x, y = phase[near], current[near]
    dx = x - x.mean()
    return float(np.sum(dx * (y - y.mean())) / np.sum(dx * dx))


def current_at_lock(phase, current):
    if not phase[0] <= 0 <= phase[-1]:
        raise PdgainError(f"phase 0 lies outside the sweep ({phase[0]:.3f} to {phase[-1]:.3f} UI)")
    return float(np.interp(0.0, phase, current))


def figures(phase, current):
    phase, current = sorted_sweep(phase, current)
    zero = zero_phase(phase, current)
    return {
        "kpd_ua_per_ui": slope(phase, current, zero),
        "zero_phase_ui": zero,
        "i_lock_ua": current_at_lock(phase, current),
        "i_span_ua": float(current.max() - current.min()),
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def analyse(folder):
    results = figures(*read_sweep(folder / TABLE))
    try:
        results["cpu_seconds"] = cputime.read_seconds(folder)
    except ValueError as error:
        raise PdgainError(str(error)) from None
    return results


def main():
    return run_post("pdgain_post", analyse)


if __name__ == "__main__":
    sys.exit(main())
