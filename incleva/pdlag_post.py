# ==============================================================================
# pdlag_post.py  -  pump delay and pole from a step of data phase
# ==============================================================================

import sys

import numpy as np

from incleva import cputime
from incleva.decks import UI
from incleva.pdgain_deck import PATTERN, lag_jump_time
from incleva.waves import WaveError, column, crossings, read_wrdata, run_post

TABLE = "pdlag.txt"
COLUMNS = ("i_held", "i_step", "data_held", "data_step")
EDGES_PER_PATTERN = 4

SAME_CURRENT = 1e-9
SAME_DATA = 1e-3
PAIR_WITHIN = 0.5 * UI
SHIFT_SPREAD = 5e-12
MIN_EDGES = 8
MIN_AFTER = 3 * PATTERN

GRID_STEP = 40e-12
DELAY_RANGE = (0.0, 6e-9)
POLE_RANGE = (0.0, 4e-9)
COARSE_STEP = 0.1e-9
REFINE_LEVELS = 3
REFINE_POINTS = 21
MAX_RESIDUAL = 0.05

# The stepped chain's data is earlier than the held chain's for a positive
# step, so its Error pulses widen and the pump pushes more charge into vctrl.
# The charge per transition therefore has the sign of the step.


class LagError(WaveError):
    """A phase step from which no delay and pole can be taken."""


# ------------------------------------------------------------------------------
# Step and its edges
# ------------------------------------------------------------------------------

def checked_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 100:
        raise LagError("fewer than 100 time points")
    if np.any(np.diff(time) <= 0):
        raise LagError("time does not rise from row to row")
    return time


def check_quiet_before(time, held, stepped, jump, tolerance, what):
    before = time < jump
    if np.count_nonzero(before) < 10:
        raise LagError(f"fewer than 10 points before the step at {jump * 1e9:.3f} ns")
    worst = float(np.max(np.abs(np.asarray(stepped)[before] - np.asarray(held)[before])))
    if worst > tolerance:
        raise LagError(f"the two chains' {what} differ by {worst:.3g} before the step")


def step_edges(time, data_held, data_step, jump):
    """Midpoints of the paired data edges at the pins after the step, and the step in UI.

    Every edge of the stepped chain after the step is paired with the held
    chain's nearest edge, and every pair must show the same shift.
    """
    held = crossings(time, data_held)
    stepped = crossings(time, data_step)
    stepped = stepped[stepped > jump]
    if len(stepped) < MIN_EDGES:
        raise LagError(f"only {len(stepped)} data edges after the step, at least {MIN_EDGES} needed")
    if len(held) == 0:
        raise LagError("no data edges in the held chain")
    nearest = held[np.argmin(np.abs(held[None, :] - stepped[:, None]), axis=1)]
    shift = nearest - stepped
    if np.any(np.abs(shift) > PAIR_WITHIN):
        raise LagError(f"{np.count_nonzero(np.abs(shift) > PAIR_WITHIN)} stepped edges have no held edge "
                       f"within {PAIR_WITHIN * 1e12:.0f} ps")
    if np.ptp(shift) > SHIFT_SPREAD:
        raise LagError(f"the edge shifts spread over {np.ptp(shift) * 1e12:.1f} ps, so the data is not one step")
    if np.abs(np.mean(shift)) < SHIFT_SPREAD:
        raise LagError("the stepped data moved by less than 5 ps")
    return (nearest + stepped) / 2, float(np.mean(shift) / UI)


def step_charge(time, i_held, i_step, jump, grid_step=GRID_STEP):
    """Charge of the current difference from the jump on, on an even grid."""
    difference = np.asarray(i_step, dtype=float) - np.asarray(i_held, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (difference[1:] + difference[:-1]) / 2)))
    grid = np.arange(jump, time[-1], grid_step)
    return grid, np.interp(grid, time, charge) - np.interp(jump, time, charge)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def step_response(time, edges, delay, poles):
    """Sum over edges of a unit step delayed by delay and filtered by one pole, a column for each pole."""
    after = np.asarray(time, dtype=float)[:, None] - np.asarray(edges, dtype=float)[None, :] - delay
    after = np.clip(after, 0, None)[:, :, None]
    poles = np.atleast_1d(np.asarray(poles, dtype=float))
    response = np.where(poles > 0, -np.expm1(-after / np.where(poles > 0, poles, 1.0)), after > 0)
    return response.sum(axis=1)


def search(time, charge, edges, delays, poles):
    """Best (error, delay, pole, scale) on a grid, the scale fitted by least squares at each point."""
    best = None
    for delay in delays:
        model = step_response(time, edges, delay, poles)
        weight = np.sum(model * model, axis=0)
        cross = model.T @ charge
        scale = np.divide(cross, weight, out=np.zeros_like(cross), where=weight > 0)
        error = float(charge @ charge) - scale * cross
        k = int(np.argmin(error))
        if best is None or error[k] < best[0]:
            best = (float(error[k]), float(delay), float(poles[k]), float(scale[k]))
    return best


def fit_lag(time, charge, edges):
    """Delay, pole, charge per edge and rms residual over the final charge.

    A coarse grid over the delay and the pole is refined three times around
    its best point, so the search takes a fixed count of steps.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    step = COARSE_STEP
    delays = np.arange(DELAY_RANGE[0], DELAY_RANGE[1] + step / 2, step)
    poles = np.arange(POLE_RANGE[0], POLE_RANGE[1] + step / 2, step)
    error, delay, pole, scale = search(time, charge, edges, delays, poles)
    for _ in range(REFINE_LEVELS):
        span = 2 * step
        step = 2 * span / (REFINE_POINTS - 1)
        delays = np.clip(np.linspace(delay - span, delay + span, REFINE_POINTS), *DELAY_RANGE)
        poles = np.clip(np.linspace(pole - span, pole + span, REFINE_POINTS), *POLE_RANGE)
        error, delay, pole, scale = search(time, charge, edges, np.unique(delays), np.unique(poles))
    final = abs(scale) * len(edges)
    if final == 0:
        raise LagError("no charge follows the step")
    residual = np.sqrt(max(error, 0.0) / len(charge)) / final
    return float(delay), float(pole), float(scale), float(residual)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table, jump):
    time = checked_time(column(table, "time"))
    i_held, i_step, data_held, data_step = (np.asarray(column(table, name), dtype=float) for name in COLUMNS)
    if time[-1] - jump < MIN_AFTER:
        raise LagError(f"only {(time[-1] - jump) * 1e9:.1f} ns after the step, at least "
                       f"{MIN_AFTER * 1e9:.1f} ns needed")
    check_quiet_before(time, i_held, i_step, jump, SAME_CURRENT, "currents")
    check_quiet_before(time, data_held, data_step, jump, SAME_DATA, "data")
    edges, step_ui = step_edges(time, data_held, data_step, jump)
    grid, charge = step_charge(time, i_held, i_step, jump)
    delay, pole, scale, residual = fit_lag(grid, charge, edges)
    if scale * step_ui <= 0:
        raise LagError(f"a step of {step_ui:+.3f} UI moved the charge the other way ({scale * 1e15:+.3g} fC an edge)")
    if residual > MAX_RESIDUAL:
        raise LagError(f"a delay and one pole leave {residual * 100:.1f} % rms of the charge unexplained, "
                       f"more than {MAX_RESIDUAL * 100:.0f} %")
    return {
        "delay_ns": delay * 1e9,
        "pole_ns": pole * 1e9,
        "lag_ns": (delay + pole) * 1e9,
        "step_ui": step_ui,
        "edge_charge_fc": scale * 1e15,
        "step_gain_ua_per_ui": scale * EDGES_PER_PATTERN / PATTERN / step_ui * 1e6,
        "fit_residual_pct": residual * 100,
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def analyse(folder):
    table = read_wrdata(folder / TABLE)
    results = figures(table, lag_jump_time())
    try:
        results["cpu_seconds"] = cputime.read_seconds(folder)
    except ValueError as error:
        raise LagError(str(error)) from None
    return results


def main():
    return run_post("pdlag_post", analyse)


if __name__ == "__main__":
    sys.exit(main())
