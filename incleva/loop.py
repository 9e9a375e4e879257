# ==============================================================================
# loop.py  -  detector, pump, FLL legs and filter around vctrl
# ==============================================================================

from collections import namedtuple
from pathlib import Path

import numpy as np

from incleva import pdgain_deck, pdgain_post
from incleva.decks import preamble, supply
from incleva.lane_plan import PARK_V
from incleva.spice import control_block, run_deck
from incleva.waves import WaveError, column, read_wrdata

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

PD_PHASES     = (-0.5, -0.3, -0.1, 0.1, 0.3)   # at the sources, as in the pdgain bench
PD_PATTERN    = 6.4e-9                         # four transitions a pattern
PD_TRANSITIONS = 4

FILTER_FIT_TOLERANCE = 0.01                    # largest admittance error of the fitted R, C1, C2
FIT_ITERATIONS = 30

KPD           = 50e-6                          # A/UI, detector and pump at transition density 0.5
UI_PER_CYCLE  = 2                              # half-rate clock
JTF_FREQUENCY = np.logspace(4, 9, 2001)        # Hz


Transfer = namedtuple("Transfer", "bandwidth_hz peaking_db margin_deg")


class LoopError(WaveError):
    """A loop measurement that cannot be taken from what a run left."""


# ------------------------------------------------------------------------------
# Detector and pump: charge per transition against phase
# ------------------------------------------------------------------------------

def pd_curve(env, folder, phases=PD_PHASES):
    """Phase at the detector pins (UI) and net pump current (uA), sorted by phase."""
    run_deck(folder, "pdgain", pdgain_deck.deck(phases, env), ["pdgain.txt"])
    return pdgain_post.read_sweep(Path(folder) / "pdgain.txt")


def charge_per_transition(current_ua):
    """Net charge into vctrl per data transition, C, from the pattern's mean current."""
    return np.asarray(current_ua, dtype=float) * 1e-6 * PD_PATTERN / PD_TRANSITIONS


# ------------------------------------------------------------------------------
# FLL legs and idle leakage into a held vctrl
# ------------------------------------------------------------------------------

SWITCHES = ("ven", "vcpen", "vsel", "vfup", "vfdn")
VCTRL_CONDITIONS = (
    ("fll_up", 1, 1, 1, 1, 0),
    ("fll_dn", 1, 1, 1, 0, 1),
    ("idle",   0, 0, 0, 0, 0),
)

def vctrl_blocks(ring_en="en"):
    """Every block with a pin on vctrl, the detector feeding the pump; ring_en enables the VCO."""
    return f"""Vdp    dp     0 {{vdd-0.05}}
Vdn    dn     0 {{vdd-0.25}}
Vckp   ckp    0 {{vdd}}
Vckn   ckn    0 {{vdd-0.2}}
xbias  en vbn vbp vcm vpark vdd 0                                     bias
xpd    dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0 detector
xcp    errp errn refp refn fll_up fll_dn sel vctrl cp_en vbn vbp vdd 0 cp
xlf    vctrl park vpark 0                                             loop_filter
xvco   vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn {ring_en} vbn vdd 0{" " * (13 - len(ring_en))}vco
xvwin  vctrl en vlow vhigh vbn vdd 0                                  vwin
Cvlow  vlow   0 2f
Cvhigh vhigh  0 2f
"""


VCTRL_BLOCKS = vctrl_blocks()


def points_control(runs, gather, count, scale, written, file):
    """The .control block that runs a deck's operating points and writes the gathered vectors."""
    declared = "\n".join(f"let {name} = vector({count})" for name in (scale, *(n for n in written if n != scale)))
    return control_block(f"{runs}\nsetplot new\n{declared}\n{gather}\nsetscale {scale}\nwrdata {file} {' '.join(written)}")


def vctrl_deck(env, held=PARK_V):
    """Every block on vctrl, held by a source, one operating point a condition."""
    vdd = float(env["SIGNOFF_VDD"])
    runs = []
    for index, (_, *levels) in enumerate(VCTRL_CONDITIONS):
        if index:
            runs += [f"alter @{switch}[dc] = {level * vdd:g}" for switch, level in zip(SWITCHES, levels)]
        runs += ["op", "let current = i(vhold)"]
    gather = "\n".join(f"let currents[{k}] = op{k + 1}.current" for k in range(len(VCTRL_CONDITIONS)))
    first = dict(zip(SWITCHES, VCTRL_CONDITIONS[0][1:]))
    sources = "\n".join(f"{switch.capitalize():<6} {node:<6} 0 {first[switch] * vdd:g}" for switch, node
                        in zip(SWITCHES, ("en", "cp_en", "sel", "fll_up", "fll_dn")))
    runs_text = "\n".join(runs)
    return preamble(env, "* currents into a held vctrl") + supply(0) + f"""
{sources}
Rpark  park   0 1
Rb0    b0     0 1
Rb1    b1     0 1
Rb2    b2     0 1
Rb3    b3     0 1
Vhold  vctrl  0 {held:.4f}
{VCTRL_BLOCKS}
""" + points_control(runs_text, gather, len(VCTRL_CONDITIONS), "condition", ("currents",), "vctrl.txt")


def vctrl_currents(env, folder):
    """Current into the held vctrl under each condition, A, by name."""
    run_deck(folder, "vctrl", vctrl_deck(env), ["vctrl.txt"])
    return read_currents(Path(folder) / "vctrl.txt")


def read_currents(path):
    currents = column(read_wrdata(path), "currents")
    if currents.size != len(VCTRL_CONDITIONS):
        raise LoopError(f"{path}: {currents.size} currents for {len(VCTRL_CONDITIONS)} conditions")
    return {name: float(value) for (name, *_), value in zip(VCTRL_CONDITIONS, currents)}


def fll_legs(currents):
    """Up leg into vctrl and down leg out of it, both as positive magnitudes, A."""
    up, down = currents["fll_up"], -currents["fll_dn"]
    if up <= 0 or down <= 0:
        raise LoopError(f"an FLL leg drives the wrong way: up {currents['fll_up']:.3g} A, "
                        f"down {currents['fll_dn']:.3g} A into vctrl")
    return up, down


# ------------------------------------------------------------------------------
# Loop filter at the corner
# ------------------------------------------------------------------------------

def filter_deck(env):
    return preamble(env, "* loop filter admittance") + f"""
Vac   vctrl 0 dc {PARK_V} ac 1
Vpark park  0 0
Vpk   vpark 0 {PARK_V}
xlf   vctrl park vpark 0 loop_filter
""" + control_block("ac dec 10 1k 100meg\nlet yr = real(-i(vac))\nlet yi = imag(-i(vac))\nwrdata filter.txt yr yi")


def filter_values(env, folder):
    run_deck(folder, "filter", filter_deck(env), ["filter.txt"])
    table = read_wrdata(Path(folder) / "filter.txt")
    frequency = column(table, "frequency")
    admittance = column(table, "yr") + 1j * column(table, "yi")
    return fit_filter(frequency, admittance)


def series_rc_shunt_c(omega, r, c1, c2):
    return 1j * omega * c2 + 1.0 / (r + 1.0 / (1j * omega * c1))


def fit_filter(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch beside a shunt C2, from its admittance.

    C1 and R come from the point where the series branch conducts half its
    high-frequency conductance, C2 from the top of the sweep, and the two are
    refined in turn. The fit must then reproduce every point of the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 5 or frequency.shape != admittance.shape:
        raise LoopError("the filter sweep needs at least five points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the filter sweep is not a rising set of finite points")
    omega = 2 * np.pi * frequency
    conductance = admittance.real
    if conductance[-1] <= 0 or np.any(admittance.imag <= 0):
        raise LoopError("the filter admittance is not that of a capacitive RC network")
    middle = int(np.argmin(np.abs(conductance - conductance[-1] / 2)))
    top = len(omega) - 1
    c2, branch_top = admittance.imag[top] / omega[top], 0.0
    for _ in range(FIT_ITERATIONS):
        c2 = (admittance.imag[top] - branch_top) / omega[top]
        series = 1.0 / (admittance[middle] - 1j * omega[middle] * c2)
        r, c1 = series.real, -1.0 / (omega[middle] * series.imag)
        if not (r > 0 and c1 > 0 and c2 > 0):
            raise LoopError(f"no positive R, C1 and C2 fit the sweep (R {r:.3g}, C1 {c1:.3g}, C2 {c2:.3g})")
        branch_top = (1.0 / (r + 1.0 / (1j * omega[top] * c1))).imag
    error = np.abs(series_rc_shunt_c(omega, r, c1, c2) / admittance - 1)
    if error.max() > FILTER_FIT_TOLERANCE:
        worst = int(np.argmax(error))
        raise LoopError(f"R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g} miss the sweep by {error.max():.2%} "
                        f"at {frequency[worst]:.3g} Hz")
    return float(r), float(c1), float(c2)


# ------------------------------------------------------------------------------
# Jitter transfer of the linear loop
# ------------------------------------------------------------------------------

def loop_gain(frequency, r, c1, c2, kvco, kpd=KPD):
    """L(s) = 2 Kpd Kvco Z(s) / s, with Kvco in Hz/V and Kpd in A/UI."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = 1.0 / series_rc_shunt_c(s.imag, r, c1, c2)
    return UI_PER_CYCLE * kpd * kvco * impedance / s


def jitter_transfer(r, c1, c2, kvco, kpd=KPD, frequency=JTF_FREQUENCY):
    """Bandwidth, peaking and phase margin of data phase to recovered clock phase.

    The bandwidth is where the gain falls 3 dB below its value at the lowest
    frequency, as the model's jitter-transfer row reads it.
    """
    values = np.array([r, c1, c2, kvco, kpd], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[[0, 1, 3, 4]] <= 0) or c2 < 0:
        raise LoopError(f"no loop with R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}, Kvco {kvco:.4g}, Kpd {kpd:.4g}")
    frequency = np.asarray(frequency, dtype=float)
    gain = loop_gain(frequency, r, c1, c2, kvco, kpd)
    closed_db = 20 * np.log10(np.abs(gain / (1 + gain)))
    relative = closed_db - closed_db[0]

    peak = int(np.argmax(relative))
    below = np.nonzero(relative[peak:] < -3.0103)[0]
    if below.size == 0:
        raise LoopError("the jitter transfer does not fall 3 dB inside the sweep")
    k = peak + int(below[0])
    log_f = np.interp(-3.0103, relative[[k, k - 1]], np.log10(frequency[[k, k - 1]]))

    open_db = 20 * np.log10(np.abs(gain))
    cross = np.nonzero(open_db < 0)[0]
    if cross.size == 0 or cross[0] == 0:
        raise LoopError("the loop gain does not cross unity inside the sweep")
    j = int(cross[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180 + np.interp(0.0, open_db[[j, j - 1]], phase[[j, j - 1]])
    return Transfer(float(10 ** log_f), float(relative[peak]), float(margin))
