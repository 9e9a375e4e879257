# ==============================================================================
# clock.py  -  ring frequency plateaus and steady-ring snapshot
# ==============================================================================

from pathlib import Path

import numpy as np

from incleva.decks import BAND_EDGE, MAX_STEP, TARGET_HZ, controls, held_levels, initial_conditions, preamble, supply
from incleva.prbs import pwl_function
from incleva.spice import SimulationError, run_deck, subckt_nets
from incleva.waves import column, crossings, read_wrdata

# ------------------------------------------------------------------------------
# Ring constants
# ------------------------------------------------------------------------------

VCTRL_PARK    = 0.85
BANDS         = 16
SNAPSHOT_RUN  = 12e-9
SNAPSHOT_WAIT = 4e-9           # ring start-up from the kick
RING_SWING    = 0.02           # least swing of a ring state node, V
RING_FLOOR    = 0.1            # nodes behind open band switches sit below this


# ------------------------------------------------------------------------------
# Clock path deck
# ------------------------------------------------------------------------------

CLOCK_PATH = """
Vdp   dp    0 {vdd-0.05}
Vdn   dn    0 {vdd-0.25}
xbias   en vbn vbp vcm vpark vdd 0                                  bias
xvco    vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn en vbn vdd 0        vco
xdiv2   vcop vcon halfp halfn half vdd 0                            div2
xmux    vcop vcon halfp halfn half ckp ckn en vdd 0                 clk_mux
xpd     dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0 detector
xc2cck  ckp ckn ckcmos en vdd 0                                     cml2cmos
xc2cckn ckn ckp ckcmosn en vdd 0                                    cml2cmos
xc2cvco vcop vcon vcocmos en vdd 0                                  cml2cmos
"""

FEEDBACK_DIVIDER = "xfbdiv  vcocmos en fbclk vdd 0                                   fbdiv\n"


def clock_run(stop, vectors, options="klu"):
    return f"""
.option {options}
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata clock.txt v(vcop)-v(vcon) v(ckp)-v(ckn) {vectors}
.endc
.end
"""


def clock_deck(env, band, vctrl, stop, snapshot_nets=(), kick=None):
    """The clock path as the lane loads it, vctrl forced, data held still."""
    vectors = " ".join(f"v({net})" for net in snapshot_nets)
    return preamble(env, f"* clock path, band {band}, vctrl {vctrl:.4f}") + supply(0) + controls(band, cp_enable=False) + f"""
Vctrl vctrl 0 {vctrl:.6f}""" + CLOCK_PATH + initial_conditions(kick) + clock_run(stop, vectors)


def plateau_deck(env, steps, durations, logic_v, kick, raise_v=0.0, edge=BAND_EDGE, vectors=""):
    """The clock path with fbdiv, stepping (band, vctrl) through plateaus of one ring start.

    The steps come from B sources, which set no breakpoints. Breakpoints of
    PWL sources every few nanoseconds once left a time point 1e-23 s short of
    one, and the run stopped with its time step too small.
    """
    lines = []
    for k in range(4):
        bits = [logic_v if (band >> k) & 1 else 0.0 for band, _ in steps]
        lines.append(f"Bb{k} bs{k} 0 v = {pwl_function(held_levels(bits, durations, edge))}")
        lines.append(f"Rb{k} bs{k} b{k} 1")
    control = pwl_function(held_levels([vctrl for _, vctrl in steps], durations, edge))
    lines.append(f"Bctrl vctrl 0 v = {control}")
    title = f"* vco plateaus, supply {raise_v * 1e3:+.0f} mV"
    # 1 Tohm from every node gives fbdiv's keeper-less masters a DC path, so
    # the operating point needs no true gmin stepping at ff_cold
    return preamble(env, title) + supply(0, raise_v) + controls(None, cp_enable=False) + "\n".join(lines) + \
        CLOCK_PATH + FEEDBACK_DIVIDER + initial_conditions(kick) + clock_run(sum(durations), vectors, "klu rshunt=1e12")


# ------------------------------------------------------------------------------
# Snapshot of the steady ring
# ------------------------------------------------------------------------------

def ring_nets(env):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    _, internal = subckt_nets(netlist, "vco")
    return [f"xvco.{net}" for net in internal] + ["vcop", "vcon", "vcoqp", "vcoqn"]


def ring_state(table, nets, taken, period, prefix="xlane."):
    """Ring nodes that carry the oscillation, at the snapshot instant.

    Each .ic costs a scan of every circuit node in each operating-point
    iteration, so static nodes (bias, band decoder) and the nodes behind open
    band switches, which ride on their own charge near ground, are left to the
    operating point.
    """
    time = table["time"]
    window = (time >= taken - period) & (time <= taken)
    state = {}
    for net in nets:
        trace = column(table, f"v({net})")
        recent = trace[window]
        if np.ptp(recent) >= RING_SWING and recent.min() >= RING_FLOOR:
            state[f"{prefix}{net}"] = float(np.interp(taken, time, trace))
    if not any(net.endswith(("vcop", "vcon")) for net in state):
        raise SimulationError("the ring outputs do not swing in the snapshot run")
    return state


# ------------------------------------------------------------------------------
# Characterisation plateaus
# ------------------------------------------------------------------------------

LEAD            = 3e-9         # ring start-up from the kick
PROBE_BAND      = 8
PROBE_WINDOW    = 2.5e-9
BAND_RATIO      = 1.068        # the bands are weighted for equal steps in percent
PERIOD_MARGIN   = 1.05         # a band may run this much slower than equal steps from the probe predict
WIDE_MARGIN     = 2.0          # the same for a table far from equal steps, in a second sweep
SWEEP_WAIT      = 0.4          # periods after a band step
NEAR_WAIT       = 1.0          # and on the bands near 625 MHz, whose 0.85 V points join their curves
SWEEP_WINDOW    = 1.05         # periods measured
LOW_LEVEL       = 0.5
LOW_SHARE       = 0.93         # least frequency at LOW_LEVEL against the park voltage
CURVE_LEVELS    = (0.7, 0.75, 0.95, 1.2)
LEVEL_WAIT      = 3.5e-9       # after each vctrl step
CURVE_WAIT      = 1.8e-9       # after a band step at the same vctrl
CURVE_WINDOW    = 1.9e-9       # a period of the lowest band near 625 MHz

# The first period after a band step runs up to 0.3 % fast at ss_hot, so a
# band is measured from its second period on.
#
# The nodes behind open band switches float and keep the charge that the
# ring's start put on them, which moved a band by up to 0.3 % at ss_hot. Every
# run after the probe therefore starts from the probe's steady ring, as the
# lane starts from a snapshot, and leaves those nodes to the operating point.
#
# Below about 0.8 V the VCO's control transconductor carries little current
# and its mirror node settles slowly after a vctrl step: 10 ns at 0.65 V left
# the ring 0.6 % slow. Each run therefore starts from its operating point at
# its lowest vctrl and only steps upwards from there. The curves start at
# 0.7 V, where the transconductor turns on and the lock points lie, and 0.5 V
# comes from the sweep's own operating point.


class Plateaus:
    """(band, vctrl) steps of one ring start, each with a wait and a measured window."""

    def __init__(self):
        self.steps, self.durations, self.windows = [], [], []

    def add(self, band, vctrl, wait, window):
        """The first plateau waits for the ring to start instead."""
        wait = wait if self.steps else LEAD
        begin = sum(self.durations) + wait
        self.steps.append((band, vctrl))
        self.durations.append(wait + window)
        self.windows.append((begin, begin + window))

    def level(self, bands, vctrl, window=lambda band: CURVE_WINDOW):
        """Each band at vctrl, rising; the first one waits for the vctrl step.

        A band step downwards switches in a capacitor whose node sat near
        ground, and the ring then runs about 0.1 % fast for two periods.
        """
        for index, band in enumerate(sorted(bands)):
            self.add(band, vctrl, LEVEL_WAIT if index == 0 else CURVE_WAIT, window(band))


def probe_plateaus():
    """One band at the park voltage, to size the sweep's plateaus."""
    plateaus = Plateaus()
    plateaus.add(PROBE_BAND, VCTRL_PARK, 0.0, PROBE_WINDOW)
    return plateaus


def predicted_bands(probe_hz):
    """The two bands that bracket 625 MHz by equal steps from the probe, and one more either side.

    Whichever of the two is nearer, it and its neighbours are among the four.
    """
    below = [band for band in range(BANDS) if probe_hz * BAND_RATIO ** (band - PROBE_BAND) <= TARGET_HZ]
    first = min(max((max(below) if below else -1) - 1, 0), BANDS - 4)
    return list(range(first, first + 4))


def sweep_plateaus(probe_hz, margin=PERIOD_MARGIN):
    """The predicted bands at LOW_LEVEL, then every band at the park voltage, each sized from the probe."""
    def period(band):
        return margin / (probe_hz * BAND_RATIO ** (band - PROBE_BAND))

    near = predicted_bands(probe_hz)
    plateaus = Plateaus()
    plateaus.level(near, LOW_LEVEL, lambda band: SWEEP_WINDOW * period(band) / LOW_SHARE)
    for band in range(BANDS):
        wait = (NEAR_WAIT if band in near else SWEEP_WAIT) * period(band)
        plateaus.add(band, VCTRL_PARK, (CURVE_WAIT if band == 0 else 0.0) + wait, SWEEP_WINDOW * period(band))
    return plateaus


def curve_plateaus(bands, levels=CURVE_LEVELS):
    """Every band at each vctrl, vctrl rising."""
    plateaus = Plateaus()
    for level in levels:
        plateaus.level(bands, level)
    return plateaus


RING_OUTPUTS = ("vcop", "vcon", "xvco.s2p", "xvco.s2n", "vcoqp", "vcoqn", "xvco.s4p", "xvco.s4n")


def steady_state(table, raise_v=0.0):
    """The four stage outputs at the last rising crossing of a run, moved by raise_v for another supply.

    Only the stage outputs are taken, because the tail and mirror nodes
    follow vctrl, and a mirror node carried over from another vctrl settles
    slowly. Every output hangs from vdd through its load, so a raised supply
    lifts each by the same step.
    """
    rises = crossings(table["time"], table[list(table)[1]], 0.0, "rise")
    if rises.size < 2:
        raise SimulationError("the ring did not run two periods")
    state = ring_state(table, RING_OUTPUTS, rises[-1], rises[-1] - rises[-2], prefix="")
    if len(state) != len(RING_OUTPUTS):
        raise SimulationError(f"only {sorted(state)} of the ring outputs swing")
    return {net: value + raise_v for net, value in state.items()}


def ring_kick(vdd):
    """A rough state of the running ring, 45 degrees a stage, so that it starts within two periods."""
    return {"vcop": vdd - 0.05, "vcon": vdd - 0.15, "xvco.s2p": vdd - 0.065, "xvco.s2n": vdd - 0.135,
            "vcoqp": vdd - 0.1, "vcoqn": vdd - 0.1, "xvco.s4p": vdd - 0.135, "xvco.s4n": vdd - 0.065}


def window_frequency(time, ring, begin, end):
    """Mean frequency over whole periods between begin and end, or over one half period.

    A half period of the differential ring output was within 0.03 % of the
    whole period in every settled window.
    """
    edges = crossings(time, ring, 0.0, "both")
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 2:
        raise SimulationError(f"only {edges.size} ring crossings between {begin:.4g} and {end:.4g} s")
    if edges.size < 3:
        return 0.5 / (edges[1] - edges[0])
    halves = (edges.size - 1) // 2 * 2
    return (halves / 2) / (edges[halves] - edges[0])


def run_plateaus(env, folder, name, plateaus, logic_v, start, raise_v=0.0, nets=()):
    """Ring frequency of every plateau, and the run's table with the nets asked for."""
    vectors = " ".join(f"v({net})" for net in nets)
    deck = plateau_deck(env, plateaus.steps, plateaus.durations, logic_v, start, raise_v, vectors=vectors)
    run_deck(folder, name, deck, ["clock.txt"])
    table = read_wrdata(Path(folder) / "clock.txt")
    ring = table[list(table)[1]]
    return [window_frequency(table["time"], ring, *window) for window in plateaus.windows], table


def clock_delay(time, ring, clock, begin, end, period):
    """Mean delay from each ring crossing to the next detector clock crossing the same way."""
    delays = []
    for edge in ("rise", "fall"):
        source = crossings(time, ring, 0.0, edge)
        target = crossings(time, clock, 0.0, edge)
        source = source[(source >= begin) & (source <= end)]
        following = np.searchsorted(target, source)
        usable = following < target.size
        delays += list(target[following[usable]] - source[usable])
    delays = np.array(delays)
    if delays.size < 2 or np.ptp(delays) > 0.1 * period or delays.mean() > 0.25 * period:
        raise SimulationError(f"{delays.size} clock delays from {delays.min(initial=0):.3g} to "
                              f"{delays.max(initial=0):.3g} s are not one path delay within a quarter period")
    return float(delays.mean())
