# ==============================================================================
# cp_post.py  -  charge-pump figures from the cp bench tables
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from incleva.waves import WaveError, column, read_wrdata

VCTRL_MIN = 0.5
VCTRL_MAX = 1.2
VCTRL_TYPICAL = 0.85
HEADROOM_DEVICES = ("mpt", "mpc", "mpq", "mno", "mnc")

ERROR_WINDOW = (0.8e-9, 4.8e-9)
REFERENCE_WINDOW = (4.8e-9, 8.0e-9)
PARK_EDGE = 10.1e-9
PARK_VOLTAGE = 0.85
PARK_BAND = 0.01


# ------------------------------------------------------------------------------
# Static currents
# ------------------------------------------------------------------------------

def mismatch_pct(i_up, i_dn):
    """Worst |I_up - 2 I_dn| / I_up over the sweep, in percent."""
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if np.any(i_up <= 0):
        raise WaveError("up current is not positive everywhere")
    return float(np.max(np.abs(i_up - 2 * i_dn) / i_up) * 100)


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
        "iup_ua": at_vctrl(vctrl, i_up, VCTRL_TYPICAL) * 1e6,
        "idn_ua": at_vctrl(vctrl, i_dn, VCTRL_TYPICAL) * 1e6,
        "ifll_up_ua": at_vctrl(vctrl, column(table, "ifup")[inside], VCTRL_TYPICAL) * 1e6,
        "ifll_dn_ua": at_vctrl(vctrl, column(table, "ifdn")[inside], VCTRL_TYPICAL) * 1e6,
        "idd_ua": at_vctrl(vctrl, column(table, "idd")[inside], VCTRL_TYPICAL) * 1e6,
        "idd_off_ua": float(np.max(column(table, "iddoff")[inside])) * 1e6,
        "leak_off_na": float(np.max(np.abs(column(table, "ioff")[inside]))) * 1e9,
    }
    for name in HEADROOM_DEVICES:
        figures[f"headroom_{name}_mv"] = float(np.min(column(table, name)[inside])) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Pulse charge and park settling
# ------------------------------------------------------------------------------

def pulse_charge(time, current, window):
    """Charge delivered in window and the time by which 90 % of it has arrived."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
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
    q_error, t_error = pulse_charge(time, current, ERROR_WINDOW)
    q_reference, t_reference = pulse_charge(time, current, REFERENCE_WINDOW)
    park_time = column(park, park["_scale"])
    settle = max(settle_time(park_time, column(park, name), PARK_VOLTAGE, PARK_BAND, PARK_EDGE)
                 for name in ("v(lfa)", "v(lfb)"))
    return {
        "error_charge_fc": q_error * 1e15,
        "error_t90_ps": (t_error - 1.02e-9) * 1e12,
        "reference_charge_fc": -q_reference * 1e15,
        "reference_t90_ps": (t_reference - 5.02e-9) * 1e12,
        "park_settle_ns": settle * 1e9,
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def load(folder, name):
    table = read_wrdata(Path(folder) / name)
    table["_scale"] = next(iter(table))
    return table


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cp_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = static_figures(load(folder, "cp_dc.txt"))
        figures.update(transient_figures(load(folder, "cp_pulse.txt"), load(folder, "cp_park.txt")))
    except WaveError as error:
        print(f"cp_post: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"cp_post: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
