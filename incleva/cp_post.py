# ==============================================================================
# cp_post.py  -  charge-pump figures from the cp bench tables
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from incleva import cputime
from incleva.lane_plan import PARK_V
from incleva.waves import WaveError, column, read_wrdata, run_post

VCTRL_MIN = 0.5
VCTRL_MAX = 1.2
HEADROOM_DEVICES = ("mpd", "mpt", "mpc", "mntu", "mptd", "mno", "mnc", "mptdc")

BASELINE_WINDOW = (0.2e-9, 0.9e-9)
ERROR_WINDOW = (0.8e-9, 40.8e-9)
ERROR_EDGE = 1.02e-9
REFERENCE_WINDOW = (40.8e-9, 80.8e-9)
REFERENCE_EDGE = 41.02e-9
PARK_EDGE = 100.1e-9
PARK_BAND = 0.01
PARK_PAIRS = (("v(lfa)", "v(vparka)"), ("v(lfb)", "v(vparkb)"))


# ------------------------------------------------------------------------------
# Static currents
# ------------------------------------------------------------------------------

def mismatch_pct(i_up, i_dn):
    """Worst |I_up - 2 I_dn| / |I_up| over the sweep, in percent.

    An up current of the wrong sign gives a figure over 100 %, so a pump
    that sinks where it should source fails its row with a number.
    """
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if np.any(i_up == 0):
        raise WaveError("up current is zero at some point of the sweep")
    return float(np.max(np.abs(i_up - 2 * i_dn) / np.abs(i_up)) * 100)


def at_vctrl(vctrl, value, target):
    return float(np.interp(target, vctrl, value))


def static_figures(table):
    vctrl = column(table, table["_scale"])
    inside = (vctrl >= VCTRL_MIN - 1e-9) & (vctrl <= VCTRL_MAX + 1e-9)
    if np.count_nonzero(inside) < 15:
        raise WaveError(f"only {np.count_nonzero(inside)} sweep points between 0.5 and 1.2 V")
    vctrl = vctrl[inside]
    i_up = column(table, "iup")[inside]
    i_dn = column(table, "idn")[inside]
    figures = {
        "mismatch_pct": mismatch_pct(i_up, i_dn),
        "iup_ua": at_vctrl(vctrl, i_up, PARK_V) * 1e6,
        "idn_ua": at_vctrl(vctrl, i_dn, PARK_V) * 1e6,
        "ifll_up_ua": at_vctrl(vctrl, column(table, "ifup")[inside], PARK_V) * 1e6,
        "ifll_dn_ua": at_vctrl(vctrl, column(table, "ifdn")[inside], PARK_V) * 1e6,
        "idd_ua": at_vctrl(vctrl, column(table, "idd")[inside], PARK_V) * 1e6,
        "iunit_ua": at_vctrl(vctrl, column(table, "iunit")[inside], PARK_V) * 1e6,
        "idd_off_ua": float(np.max(column(table, "iddoff")[inside])) * 1e6,
        "leak_off_na": float(np.max(np.abs(column(table, "ioff")[inside]))) * 1e9,
    }
    for name in HEADROOM_DEVICES:
        figures[f"headroom_{name}_mv"] = float(np.min(column(table, name)[inside])) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Pulse charge and park settling
# ------------------------------------------------------------------------------

def baseline(time, current, window):
    """Mean standing current in window, before any pulse."""
    time = np.asarray(time, dtype=float)
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 10:
        raise WaveError(f"fewer than 10 samples between {window[0]:g} and {window[1]:g} s")
    return float(np.mean(np.asarray(current, dtype=float)[keep]))


def pulse_charge(time, current, window, standing=0.0):
    """Charge above the standing current in window and the time by which 90 % of it has arrived."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float) - standing
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 10:
        raise WaveError(f"fewer than 10 samples between {window[0]:g} and {window[1]:g} s")
    t, i = time[keep], current[keep]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    total = charge[-1]
    if total == 0:
        raise WaveError("no charge in the pulse window")
    t90 = float(np.interp(0.9, charge / total, t))
    return float(total), t90


def settle_time(time, value, target, band, start):
    """Time after start from which value stays within band of target."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(value, dtype=float) - target)
    after = time >= start
    outside = np.nonzero(after & (error > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveError("never settles within the band")
    return float(time[last + 1] - start)


def transient_figures(pulse, park):
    time = column(pulse, pulse["_scale"])
    current = column(pulse, "ipump")
    standing = baseline(time, current, BASELINE_WINDOW)
    q_error, t_error = pulse_charge(time, current, ERROR_WINDOW, standing)
    q_reference, t_reference = pulse_charge(time, current, REFERENCE_WINDOW, standing)
    park_time = column(park, park["_scale"])
    targets = [float(column(park, source)[-1]) for _, source in PARK_PAIRS]
    settle = max(settle_time(park_time, column(park, filter_node), target, PARK_BAND, PARK_EDGE)
                 for (filter_node, _), target in zip(PARK_PAIRS, targets))
    return {
        "error_charge_fc": q_error * 1e15,
        "error_t90_ps": (t_error - ERROR_EDGE) * 1e12,
        "reference_charge_fc": -q_reference * 1e15,
        "reference_t90_ps": (t_reference - REFERENCE_EDGE) * 1e12,
        "standing_na": standing * 1e9,
        "park_settle_ns": settle * 1e9,
        "vpark_v": min(targets),
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def load(folder, name):
    table = read_wrdata(Path(folder) / name)
    table["_scale"] = next(iter(table))
    return table


def cpu_seconds(folder):
    try:
        return cputime.read_seconds(folder)
    except ValueError as error:
        raise WaveError(str(error)) from None


def static(folder):
    return static_figures(load(folder, "cp_dc.txt")) | {"cpu_seconds": cpu_seconds(folder)}


def pulse(folder):
    figures = transient_figures(load(folder, "cp_pulse.txt"), load(folder, "cp_park.txt"))
    return figures | {"cpu_seconds": cpu_seconds(folder)}


def main(part="static"):
    parts = {"static": static, "pulse": pulse}
    if part not in parts:
        print(f"cp_post: no part {part!r}; static or pulse", file=sys.stderr)
        return 2
    return run_post("cp_post", parts[part])


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
