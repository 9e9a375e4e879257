# ==============================================================================
# vwin.py  -  window monitor bench: thresholds, hysteresis, current
# ==============================================================================

import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from incleva import cputime
from incleva.lane_plan import PARK_V
from incleva.spice import SimulationError, environment, run_deck, transient_control
from incleva.waves import WaveError, column, crossings, read_wrdata

# ------------------------------------------------------------------------------
# Sweep and bench constants
# ------------------------------------------------------------------------------

BOTTOM        = 0.5            # pump compliance
TOP           = 1.2
LOW_SPAN      = (0.55, 0.67)   # crossed slowly, both ways
HIGH_SPAN     = (1.02, 1.18)
SLOW          = 2e3            # V/s, 2 mV/us
FAST          = 50e3           # V/s
WAKE_AT       = 0.5e-6         # en of the wake instance rises here
FIRST_HOLD    = 4e-6
HOLD          = 3e-6
SETTLE        = 1e-6           # start of each hold left out of the current
MAX_STEP      = 50e-9
SOURCE_OHMS   = 2.4e3          # loop filter R
SOURCE_FARADS = 3.3e-12        # loop filter C2
LOGIC_FARADS  = 2e-15          # one logic input
CAP_HZ        = 1e6

SWEEP_FILE    = "vwin.txt"
SCALAR_FILE   = "vwin_scalars.txt"

# the monitor's load on vctrl from a small-signal run before the sweep
CAPACITANCE   = f"""ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
let vctrl_cap_f = imag(i(vpin) / v(vctrl)) / (2 * pi * {CAP_HZ:g})
echo "vctrl_cap_f = $&vctrl_cap_f" > {SCALAR_FILE}
"""
WRITES        = (f"wrdata {SWEEP_FILE} v(src) v(vctrl) v(vlow) v(vhigh) i(von) v(vlowoff) v(vhighoff) i(voff) "
                 "v(vloww) v(vhighw)\n")

Thresholds = namedtuple("Thresholds", "low_assert low_release high_assert high_release")


class Sweep(namedtuple("Sweep", "points holds slow")):
    """Breakpoints (s, V) of vctrl, the spans held still and the spans crossed slowly."""


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def sweep():
    """vctrl from the park level down through the low edge, up through both, back."""
    points = [(0.0, PARK_V), (FIRST_HOLD, PARK_V)]
    holds, slow = [], []

    def ramp(target, rate):
        time, level = points[-1]
        points.append((time + abs(target - level) / rate, target))
        if rate == SLOW:
            slow.append((time, points[-1][0]))

    def hold():
        time, level = points[-1]
        points.append((time + HOLD, level))
        holds.append((time, time + HOLD))

    ramp(LOW_SPAN[1], FAST)
    ramp(LOW_SPAN[0], SLOW)
    ramp(BOTTOM, FAST)
    hold()

    ramp(LOW_SPAN[0], FAST)
    ramp(LOW_SPAN[1], SLOW)
    ramp(HIGH_SPAN[0], FAST)
    ramp(HIGH_SPAN[1], SLOW)
    ramp(TOP, FAST)
    hold()

    ramp(HIGH_SPAN[1], FAST)
    ramp(HIGH_SPAN[0], SLOW)
    ramp(PARK_V, FAST)
    hold()
    return Sweep(points, holds, slow)


def deck(env, plan):
    stop = plan.points[-1][0]
    pwl = " ".join(f"{time:.6e} {level:.4f}" for time, level in plan.points)
    return f"""* vwin thresholds, vctrl swept through both edges of the window
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* one supply, an ammeter for each monitor
Vdd     vdd     0       {{vdd}}
Vlogic  vlogic  0       {{vdd}}
Von     vdd     vddon   0
Voff    vdd     vddoff  0
Vwake   vdd     vddwake 0

* enables from the logic
Ren     en      vlogic  1
Renoff  enoff   0       1
Vwen    wenx    0       pwl(0 0 {WAKE_AT:.3e} 0 {WAKE_AT + 50e-9:.3e} {{vdd}})
Rwen    wenx    enwake  1

* vctrl through the loop filter's R and C2, with an ammeter at the cell pin
Vsweep  src     0       dc {PARK_V} ac 1 pwl({pwl})
Rsrc    src     vctrl   {SOURCE_OHMS:g}
Csrc    vctrl   0       {SOURCE_FARADS:g}
Vpin    vctrl   pin     0
Rsrc2   src     vctrl2  {SOURCE_OHMS:g}
Csrc2   vctrl2  0       {SOURCE_FARADS:g}

* monitor on, monitor off, and a monitor woken with its own bias
xbias   en      vbn  vbp  vcm  vpark  vdd 0                       bias
xon     pin     en      vlow     vhigh     vbn   vddon   0         vwin
xoff    vctrl2  enoff   vlowoff  vhighoff  vbn   vddoff  0         vwin
xbiasw  enwake  vbnw vbpw vcmw vparkw vdd 0                       bias
xwake   vctrl2  enwake  vloww    vhighw    vbnw  vddwake 0         vwin
Clow    vlow     0  {LOGIC_FARADS:g}
Chigh   vhigh    0  {LOGIC_FARADS:g}
Clowo   vlowoff  0  {LOGIC_FARADS:g}
Chigho  vhighoff 0  {LOGIC_FARADS:g}
Cloww   vloww    0  {LOGIC_FARADS:g}
Chighw  vhighw   0  {LOGIC_FARADS:g}

""" + transient_control("10n", f"{stop:.6e}", MAX_STEP, WRITES, CAPACITANCE)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def output_edges(time, vctrl, drive, output, level, name):
    """vctrl at the one rising and the one falling crossing of output, with drive's slope there."""
    slope = np.gradient(drive, time)
    found = []
    for edge in ("rise", "fall"):
        at = crossings(time, output, level, edge)
        if at.size != 1:
            raise WaveError(f"{name} has {at.size} {edge} crossings of {level:g} V, not one")
        found.append((float(np.interp(at[0], time, vctrl)), float(np.interp(at[0], time, slope))))
    return found


def window_thresholds(time, vctrl, drive, vlow, vhigh, level):
    """Assert and release levels of both outputs from one sweep down, up and down again.

    vlow must assert while the drive falls and release while it rises, and
    vhigh the other way round. Anything else is a swapped or inverted output.
    The direction is read from the drive because the cell's own switching
    kicks vctrl by a few microvolts, which can turn its local slope round.
    """
    (low_assert, low_in), (low_release, low_out) = output_edges(time, vctrl, drive, vlow, level, "vlow")
    (high_assert, high_in), (high_release, high_out) = output_edges(time, vctrl, drive, vhigh, level, "vhigh")
    if not (low_in < 0 < low_out):
        raise WaveError("vlow does not assert on a falling vctrl and release on a rising one")
    if not (high_out < 0 < high_in):
        raise WaveError("vhigh does not assert on a rising vctrl and release on a falling one")
    return Thresholds(low_assert, low_release, high_assert, high_release)


def hold_means(time, signal, holds, settle):
    """Mean of signal over each hold, leaving out its first settle seconds."""
    means = []
    for start, end in holds:
        inside = (time >= start + settle) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise WaveError(f"no samples in the hold from {start:g} to {end:g} s")
        means.append(float(np.mean(signal[inside])))
    return means


def worst(values):
    """The largest of several readings, failing when there are none."""
    if not values:
        raise WaveError("no readings to take the worst of")
    return max(values)


def read_scalars(path):
    """name = value lines that a deck echoed, checked."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such scalar file")
    scalars = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = float("nan")
        if not sep or not name.strip() or not np.isfinite(number):
            raise WaveError(f"{path}: unreadable line {line!r}")
        scalars[name.strip()] = number
    return scalars


def analyse(folder, plan, vdd):
    """Every figure of one run from the files it wrote."""
    table = read_wrdata(Path(folder) / SWEEP_FILE)
    time = column(table, "time")
    vctrl = column(table, "v(vctrl)")
    level = vdd / 2
    drive = column(table, "v(src)")
    found = window_thresholds(time, vctrl, drive, column(table, "v(vlow)"), column(table, "v(vhigh)"), level)

    supply = hold_means(time, column(table, "i(von)"), plan.holds, SETTLE)
    off = hold_means(time, np.abs(column(table, "i(voff)")), plan.holds, SETTLE)
    off_outputs = max(np.max(column(table, "v(vlowoff)")), np.max(column(table, "v(vhighoff)")))

    # outputs of the woken monitor while vctrl sits inside the window
    wake = (time >= WAKE_AT) & (time <= FIRST_HOLD)
    wake_outputs = max(np.max(column(table, "v(vloww)")[wake]), np.max(column(table, "v(vhighw)")[wake]))

    # the lag behind a fast ramp through the filter's R and C2 is left out with each span's start
    slow = np.zeros(time.shape, dtype=bool)
    for start, end in plan.slow:
        slow |= (time >= start + SETTLE) & (time <= end)
    kick = np.max(np.abs(vctrl[slow] - drive[slow]))

    scalars = read_scalars(Path(folder) / SCALAR_FILE)
    if "vctrl_cap_f" not in scalars:
        raise WaveError(f"{SCALAR_FILE}: no vctrl_cap_f")
    return found, {
        "supply_ua": worst(supply) * 1e6,
        "supply_off_na": worst(off) * 1e9,
        "off_output_v": float(off_outputs),
        "wake_output_v": float(wake_outputs),
        "vctrl_cap_ff": scalars["vctrl_cap_f"] * 1e15,
        "vctrl_kick_mv": float(kick) * 1e3,
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(env, folder):
    """Write and run the sweep deck in folder, and return the figures of analyse()."""
    plan = sweep()
    run_deck(folder, "vwin", deck(env, plan), [SWEEP_FILE, SCALAR_FILE])
    return analyse(folder, plan, float(env["SIGNOFF_VDD"]))


def thresholds(env, folder):
    """vlow's and vhigh's assert and release levels at env's corner, in volts."""
    return run(env, folder)[0]


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    meter = cputime.Meter()
    found, figures = run(env, folder)
    seconds = meter.total()

    printed = {
        "low_assert_v": found.low_assert,
        "low_release_v": found.low_release,
        "high_assert_v": found.high_assert,
        "high_release_v": found.high_release,
        "low_hysteresis_mv": (found.low_release - found.low_assert) * 1e3,
        "high_hysteresis_mv": (found.high_assert - found.high_release) * 1e3,
    } | figures | {
        "cpu_seconds": seconds,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, ValueError) as error:
        print(f"vwin: {error}", file=sys.stderr)
        sys.exit(1)
