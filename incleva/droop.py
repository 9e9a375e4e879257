# ==============================================================================
# droop.py  -  vctrl in idle and the park path
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from incleva import cputime, loop
from incleva.decks import preamble, supply
from incleva.lane_plan import PARK_V
from incleva.spice import SimulationError, environment, run_deck, transient_control
from incleva.waves import WaveError, column, read_wrdata

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

IDLE_LEVELS    = (PARK_V, 0.6, 1.1) # V, park level first, then the window ends
LEVEL_MATCH    = 1e-4               # V, held level read back from the run
KVCO_RANGE     = (150e6, 200e6)     # Hz/V on the band that holds 625 MHz

PARK_BAND      = 8
PARK_STARTS    = {"up": 0.0, "down": 1.2}   # V on vctrl and C1: discharged while off, pinned at the top
PARK_START     = 20e-9              # en and park rise here
PARK_EDGE      = 1e-9
PARK_STOP      = 3.0e-6
PARK_STEP      = 200e-12            # eight points a ring period; no limit moved the settling by 0.3 ns
PARK_TOLERANCE = 2e-3               # V, a sixth of a band-search count at 200 MHz/V
PARK_CHECK     = 1.2e-6             # power-up and the first search step's settling
PARK_FINAL     = 0.2e-6             # end of the run that gives vpark's final level
PARK_PROBE     = 5e-3               # V either side of vpark for the on-resistance
QUIET_STOP     = 2.0e-6             # park settles within 0.7 us from 1.2 V at every corner
QUIET_STEP     = 2e-9               # slew within 2.5 % of a run with the ring on at tt, where 5 ns gave 13 %

IDLE_FILE      = "idle.txt"
PARK_FILE      = "park_{}.txt"
PROBE_FILE     = "park_probe.txt"
QUIET_FILE     = "park_quiet.txt"
PARK_NODES     = "v(vctrl) v(xlf.mid) v(vpark)"


class DroopError(WaveError):
    """A droop or park figure that cannot be taken from what a run left."""


# ------------------------------------------------------------------------------
# Idle current into a held vctrl
# ------------------------------------------------------------------------------

def held_points(levels, measures):
    """One operating point per vctrl level, and the lines that gather each measure into a vector.

    measures maps a vector name to the expression taken at every point.
    """
    runs = []
    for index, level in enumerate(levels):
        if index:
            runs.append(f"alter @vhold[dc] = {level:.5f}")
        runs.append("op")
        runs += [f"let {name}_at = {expression}" for name, expression in measures.items()]
    gather = [f"let {name}[{k}] = op{k + 1}.{name}_at" for k in range(len(levels)) for name in measures]
    return "\n".join(runs), "\n".join(gather)


def idle_deck(env, levels=IDLE_LEVELS):
    """Every block on vctrl with en, cp_en, sel, fll_up, fll_dn and park low."""
    runs, gather = held_points(levels, {"held": "v(vctrl)", "currents": "i(vhold)"})
    return preamble(env, "* idle current into a held vctrl") + supply(0) + f"""
* outputs of the logic in idle, band kept
Ren    en     0 1
Rcpen  cp_en  0 1
Rsel   sel    0 1
Rfup   fll_up 0 1
Rfdn   fll_dn 0 1
Rpark  park   0 1
Rb0    b0     0 1
Rb1    b1     0 1
Rb2    b2     0 1
Rb3    b3     vlogic 1
Vhold  vctrl  0 {levels[0]:g}
{loop.VCTRL_BLOCKS}
""" + loop.points_control(runs, gather, len(levels), "held", ("currents",), IDLE_FILE)


def read_idle(path, levels=IDLE_LEVELS):
    """Current into vctrl at each held level, A, checked against the levels asked for."""
    table = read_wrdata(path)
    held, currents = column(table, "held"), column(table, "currents")
    if held.size != len(levels) or np.any(np.abs(held - np.asarray(levels)) > LEVEL_MATCH):
        raise DroopError(f"{path}: held at {list(held)} V, not {list(levels)} V")
    return dict(zip(levels, currents.tolist()))


def droop_mv_per_ms(current_a, c1_f, c2_f):
    """Drift of vctrl in idle, either way, as a magnitude in mV/ms (equal to V/s)."""
    farads = c1_f + c2_f
    if not (np.isfinite(current_a) and np.isfinite(farads) and farads > 0):
        raise DroopError(f"no droop from {current_a!r} A on {farads!r} F")
    return abs(current_a) / farads


def droop_figures(currents, r, c1, c2):
    figures = {
        "idle_current_na": currents[IDLE_LEVELS[0]] * 1e9,
        "droop_mv_per_ms": droop_mv_per_ms(currents[IDLE_LEVELS[0]], c1, c2),
        "droop_window_mv_per_ms": max(droop_mv_per_ms(current, c1, c2) for current in currents.values()),
        "filter_r_kohm": r / 1e3,
        "filter_c1_pf": c1 * 1e12,
        "filter_c2_pf": c2 * 1e12,
    }
    for kvco in KVCO_RANGE:
        transfer = loop.jitter_transfer(r, c1, c2, kvco)
        tag = f"kvco{kvco / 1e6:.0f}"
        figures[f"jtf_bandwidth_mhz_{tag}"] = transfer.bandwidth_hz / 1e6
        figures[f"jtf_peaking_db_{tag}"] = transfer.peaking_db
        figures[f"phase_margin_deg_{tag}"] = transfer.margin_deg
    return figures


def droop(env, folder):
    run_deck(folder, "idle", idle_deck(env), [IDLE_FILE])
    currents = read_idle(Path(folder) / IDLE_FILE)
    r, c1, c2 = loop.filter_values(env, folder)
    return droop_figures(currents, r, c1, c2)


# ------------------------------------------------------------------------------
# Park path: settling from an empty filter and on-resistance
# ------------------------------------------------------------------------------

def band_lines(code):
    return "\n".join(f"Rb{k}    b{k}     {'vlogic' if (code >> k) & 1 else '0'} 1" for k in range(4))


def park_deck(env, start_v, output, quiet=False):
    """Power-up with vctrl and C1 at start_v: en and park rise together, the pump stays off.

    quiet holds the ring off, so it sets no time step, and lengthens the step, for the characterisation.
    """
    rise = f"pwl(0 0 {PARK_START:.4e} 0 {PARK_START + PARK_EDGE:.4e} {{vdd}})"
    stop, step = (QUIET_STOP, QUIET_STEP) if quiet else (PARK_STOP, PARK_STEP)
    return preamble(env, f"* park settling from {start_v:g} V") + supply(0) + f"""
* outputs of the logic at power-up
Vctl   ctl    0 {rise}
Ren    en     ctl 1
Rpark  park   ctl 1
Rcpen  cp_en  0 1
Rsel   sel    0 1
Rfup   fll_up 0 1
Rfdn   fll_dn 0 1
{band_lines(PARK_BAND)}
{loop.vctrl_blocks(ring_en="0" if quiet else "en")}
.ic v(vctrl)={start_v:g} v(xlf.mid)={start_v:g}
""" + transient_control("1n", stop, step, f"wrdata {output} {PARK_NODES}", f"save {PARK_NODES}")


def probe_deck(env, levels):
    """vctrl held either side of vpark with the park path on."""
    runs, gather = held_points(levels, {"currents": "i(vhold)", "across": "v(vctrl) - v(vpark)"})
    return preamble(env, "* park path on-resistance") + supply(0) + f"""
* outputs of the logic in the band search
Ren    en     vlogic 1
Rpark  park   vlogic 1
Rcpen  cp_en  0 1
Rsel   sel    0 1
Rfup   fll_up 0 1
Rfdn   fll_dn 0 1
{band_lines(PARK_BAND)}
Vhold  vctrl  0 {levels[0]:.5f}
{loop.VCTRL_BLOCKS}
""" + loop.points_control(runs, gather, len(levels), "point", ("currents", "across"), PROBE_FILE)


def settle_time(time, value, target, tolerance, start):
    """Time after start from which value stays within tolerance of target."""
    error = np.abs(np.asarray(value, dtype=float) - target)
    after = np.asarray(time, dtype=float) >= start
    outside = np.nonzero(after & (error > tolerance))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise DroopError(f"vctrl is still {error[-1] * 1e3:.3g} mV from vpark at the end of the run")
    return float(time[outside[-1] + 1] - start)


def park_slew(start_v, final_v, settle_s):
    """Mean rate of vctrl from its start to within the tolerance of vpark, V/us.

    The model moves vctrl at this rate, so it arrives when the transistors do.
    """
    if not settle_s > 0:
        raise DroopError(f"no slew from a settling time of {settle_s!r} s")
    return abs(start_v - final_v) / (settle_s * 1e6)


def park_figures(table, prefix="", stop=PARK_STOP):
    time = column(table, "time")
    vctrl, c1_top, vpark = column(table, "v(vctrl)"), column(table, "v(xlf.mid)"), column(table, "v(vpark)")
    if time[-1] < stop * 0.999:
        raise DroopError(f"the park run ends at {time[-1]:g} s, not {stop:g} s")
    final = float(np.mean(vpark[time >= time[-1] - PARK_FINAL]))
    settle = settle_time(time, vctrl, final, PARK_TOLERANCE, PARK_START)
    return {
        f"{prefix}vpark_v": final,
        f"{prefix}settle_us": settle * 1e6,
        f"{prefix}slew_v_per_us": park_slew(float(np.interp(PARK_START, time, vctrl)), final, settle),
        f"{prefix}vctrl_error_mv": float(np.interp(PARK_START + PARK_CHECK, time, vctrl) - final) * 1e3,
        f"{prefix}c1_error_mv": float(np.interp(PARK_START + PARK_CHECK, time, c1_top) - final) * 1e3,
    }


def on_resistance(table):
    """Resistance from vctrl to vpark with the park switches on, from two held levels."""
    currents, across = column(table, "currents"), column(table, "across")
    if currents.size != 2:
        raise DroopError(f"{currents.size} probe points, not two")
    change = currents[1] - currents[0]
    if change == 0:
        raise DroopError("the probe current did not change")
    ohms = -(across[1] - across[0]) / change
    if not ohms > 0:
        raise DroopError(f"the park path reads {ohms:.4g} ohm")
    return float(ohms)


def park(env, folder):
    folder = Path(folder)
    figures = {}
    for name, start_v in PARK_STARTS.items():
        output = PARK_FILE.format(name)
        run_deck(folder, f"park_{name}", park_deck(env, start_v, output), [output])
        figures |= park_figures(read_wrdata(folder / output), f"{name}_")
    vpark = figures["up_vpark_v"]
    levels = (vpark - PARK_PROBE, vpark + PARK_PROBE)
    run_deck(folder, "park_probe", probe_deck(env, levels), [PROBE_FILE])
    figures["park_ohms"] = on_resistance(read_wrdata(folder / PROBE_FILE))
    return figures


def park_point(env, folder):
    """vpark and the park slew from 1.2 V on the filter with the ring off, for the model."""
    run_deck(folder, "park_quiet", park_deck(env, PARK_STARTS["down"], QUIET_FILE, quiet=True), [QUIET_FILE])
    figures = park_figures(read_wrdata(Path(folder) / QUIET_FILE), stop=QUIET_STOP)
    return figures["vpark_v"], figures["slew_v_per_us"]


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

MODES = {"droop": droop, "park": park}


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in MODES):
        raise SimulationError(f"usage: droop.py [{'|'.join(MODES)}]")
    measure = MODES[argv[1] if len(argv) == 2 else "droop"]
    env = environment()
    meter = cputime.Meter()
    figures = measure(env, Path(env["SIGNOFF_DIR"]))
    figures["cpu_seconds"] = meter.total()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SimulationError, WaveError, ValueError) as error:
        print(f"droop: {error}", file=sys.stderr)
        sys.exit(1)
