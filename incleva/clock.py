# ==============================================================================
# clock.py  -  ring frequency plateaus and steady-ring snapshot
# ==============================================================================

from pathlib import Path

import numpy as np

from incleva.decks import BAND_EDGE, MAX_STEP, controls, held_levels, initial_conditions, preamble, supply
from incleva.lane_plan import BANDS, PARK_V
from incleva.prbs import pwl_function
from incleva.spice import SimulationError, control_block, run_deck, subckt_nets, tran_line, transient_control
from incleva.waves import column, crossings, read_wrdata

# ------------------------------------------------------------------------------
# Ring constants
# ------------------------------------------------------------------------------

SNAPSHOT_RUN  = 12e-9
SNAPSHOT_WAIT = 4e-9           # ring start-up from the kick
STEADY_RUN    = 24e-9
STEADY_WAIT   = 8e-9
RING_SWING    = 0.02           # least swing of a ring state node, V
RING_FLOOR    = 0.1            # nodes behind open band switches sit below this

RING_PAIRS    = (("vcop", "vcon"), ("xvco.s2p", "xvco.s2n"), ("vcoqp", "vcoqn"), ("xvco.s4p", "xvco.s4n"))
RING_OUTPUTS  = tuple(net for pair in RING_PAIRS for net in pair)


# ------------------------------------------------------------------------------
# Ring start
# ------------------------------------------------------------------------------

class Kick(dict):
    """Levels of the eight stage outputs at the start of a run, of which only each pair's difference is used.

    The deck puts each pair's common mode on the pair's own operating point.
    The nodes behind open band switches have no DC path, so they follow the
    outputs' common mode through their capacitors as the ring settles and keep
    that charge for microseconds. A kick 0.07 V above the running common mode
    left them 0.12 V lower and band 8 at tt 0.15 % slow for the whole of a 40 ns
    run.
    """

    def offsets(self):
        missing = [net for net in RING_OUTPUTS if net not in self]
        if missing:
            raise SimulationError(f"a kick needs every stage output; {missing} are missing")
        shift = {}
        for positive, negative in RING_PAIRS:
            middle = (self[positive] + self[negative]) / 2
            shift[positive], shift[negative] = self[positive] - middle, self[negative] - middle
        return shift


def ring_kick(vdd):
    """A rough state of the running ring, 45 degrees a stage, so that it starts within two periods."""
    return Kick({"vcop": vdd - 0.05, "vcon": vdd - 0.15, "xvco.s2p": vdd - 0.065, "xvco.s2n": vdd - 0.135,
                 "vcoqp": vdd - 0.1, "vcoqn": vdd - 0.1, "xvco.s4p": vdd - 0.135, "xvco.s4n": vdd - 0.065})


def start_lines(start):
    """Deck lines and control lines that start the ring from a Kick, or .ic lines for fixed levels.

    A Kick needs one operating point without it, whose output levels then
    become the .ic values through parameters, and a reset.
    """
    if not isinstance(start, Kick):
        return initial_conditions(start), ""
    shift = start.offsets()
    deck = "".join(f".param kick{k}=0\n" for k in range(len(RING_OUTPUTS)))
    deck += ".ic " + " ".join(f"v({net})={{kick{k}}}" for k, net in enumerate(RING_OUTPUTS)) + "\n"
    control = ["op"]
    for k, net in enumerate(RING_OUTPUTS):
        control += [f"let kick{k} = v({net}) + {shift[net]:.6f}", f"alterparam kick{k} = $&kick{k}"]
    return deck, "\n".join(control + ["reset", ""])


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

SAVED = "v(vcop)-v(vcon) v(ckp)-v(ckn)"


def written(output, vectors):
    return f"wrdata {output} {SAVED} {vectors}\n"


def clock_deck(env, band, vctrl, stop, snapshot_nets=(), kick=None):
    """The clock path as the lane loads it, vctrl forced, data held still."""
    vectors = " ".join(f"v({net})" for net in snapshot_nets)
    start, begin = start_lines(kick)
    return preamble(env, f"* clock path, band {band}, vctrl {vctrl:.4f}") + supply(0) + controls(band, cp_enable=False) + \
        f"Vctrl vctrl 0 {vctrl:.6f}" + CLOCK_PATH + start + "\n" + \
        transient_control("2p", stop, MAX_STEP, written("clock.txt", vectors), begin, "klu")


def raised_supply(raise_name):
    """The board supply of decks.supply with raise_name, a deck parameter, added to vdd."""
    lines = supply(0).splitlines()
    board = [index for index, line in enumerate(lines) if line.startswith("Vboard ")]
    if len(board) != 1 or lines[board[0]].count("{vdd}") != 2:
        raise SimulationError("the board supply line is not in the form this deck raises")
    lines[board[0]] = lines[board[0]].replace("{vdd}", f"{{vdd+{raise_name}}}")
    return "\n".join(lines) + "\n"


def level_deck(env, plateaus, conditions, logic_v, kick, edge=BAND_EDGE, vectors=""):
    """The clock path with fbdiv, stepping the bands of plateaus at each (vctrl, supply raise, speed) in turn.

    A condition's plateaus run speed times faster than written, for a ring
    faster than the one they were sized for. Each condition is a transient of its own from its own operating point, so
    neither vctrl nor the supply steps inside a run. Below about 0.8 V the
    control transconductor took 8 ns to settle a 50 mV step of vctrl to
    0.01 %, and the bias takes 59 ns to follow the supply. The bands step in B
    sources, which set no breakpoints. PWL sources stepping every few
    nanoseconds once left a time point 1e-23 s short of a breakpoint, and the
    run stopped with its time step too small.
    """
    lines = []
    for k in range(4):
        bits = [logic_v if (band >> k) & 1 else 0.0 for band in plateaus.bands]
        staircase = pwl_function(held_levels(bits, plateaus.durations, edge))
        if not staircase.startswith("pwl(time,"):
            raise SimulationError("the band staircase is not a pwl of time")
        lines.append(f"Bb{k} bs{k} 0 v = pwl(time*{{speed}}," + staircase[len("pwl(time,"):])
        lines.append(f"Rb{k} bs{k} b{k} 1")
    level, raise_v, speed = conditions[0]
    lines.append(f".param level={level:.6f} raise={raise_v:g} speed={speed:.6f}")
    lines.append("Vctrl vctrl 0 {level}")
    start, begin = start_lines(kick)
    body = ""
    for index, (level, raise_v, speed) in enumerate(conditions):
        if index:
            body += f"alterparam level = {level:.6f}\nalterparam raise = {raise_v:g}\n"
            body += f"alterparam speed = {speed:.6f}\nreset\n"
        body += begin + tran_line("2p", sum(plateaus.durations) / speed, MAX_STEP) + written(f"clock_{index}.txt", vectors)
    title = "* vco plateaus at vctrl and supply raise " + ", ".join(f"{level:g} {raise_v:+g}"
                                                                    for level, raise_v, _ in conditions)
    # 1 Tohm from every node gives fbdiv's keeper-less masters a DC path, so
    # the operating point needs no true gmin stepping at ff_cold
    return preamble(env, title) + raised_supply("raise") + controls(None, cp_enable=False) + "\n".join(lines) + \
        CLOCK_PATH + FEEDBACK_DIVIDER + start + "\n" + control_block(body, "klu rshunt=1e12")


def steady_hz(env, folder, band, vctrl):
    """Frequency of the ring held at one band and vctrl from its own operating point, after STEADY_WAIT."""
    kick = ring_kick(float(env["SIGNOFF_VDD"]))
    name = f"steady_b{band}_{vctrl:.4f}"
    run_deck(folder, name, clock_deck(env, band, vctrl, STEADY_RUN, (), kick), ["clock.txt"])
    table = read_wrdata(Path(folder) / "clock.txt")
    rises = crossings(table["time"], table[list(table)[1]], 0.0, "rise")
    rises = rises[rises >= STEADY_WAIT]
    if rises.size < 3:
        raise SimulationError(f"{name}: only {rises.size} rising crossings after {STEADY_WAIT:g} s")
    return (rises.size - 1) / (rises[-1] - rises[0])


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

LEAD            = 3.3          # periods of ring start-up from the kick
PROBE_BAND      = 8
PROBE_WINDOW    = 2.5e-9
PROBE_PERIOD    = 1.5e-9       # sizes the probe's start-up time, a ring near 625 MHz
BAND_RATIO      = 1.068        # the bands are weighted for equal steps in percent
PERIOD_MARGIN   = 1.05         # a band may run this much slower than equal steps from the probe predict
WIDE_MARGIN     = 2.0          # the same for a table far from equal steps, in a second sweep
SLOW_SHARE      = 0.9          # least frequency at 0.6 V against the park voltage
UP_WAIT         = 1.5e-9       # after a band step up
WINDOW          = 1.05         # periods measured, so at least one half period
SWEEP_LEVELS    = (0.6, PARK_V, 1.1)
HOLD_LEAD       = 4.5          # periods of start-up on the holding band
HOLD_WINDOW     = 1.6          # periods, so at least one whole period
CURVE_OFFSETS   = (-0.05, 0.0, 0.05)   # about the holding band's 625 MHz point on its swept curve
CURVE_GRID      = 0.005
CURVE_CLEARANCE = 0.02         # from a swept level

# The sweep steps up through every band in one ring start, because a step up
# settles fastest: in 1.5 ns at tt but 4.5 ns at ss_hot, where the band
# decoder's gates are slow. Each step up opens a segment switch, whose channel
# charge leaves the segment node about 90 mV below its operating point, and
# each segment so opened slowed the ring by about 55 ppm (band 15 at tt 980
# ppm). The lane starts with every open segment at its operating point. The
# sweep's points are therefore good to about 0.2 %, enough for the band search
# and the FLL, and the band nearest 625 MHz is measured again at every level
# from its own operating point.


class Plateaus:
    """Bands held in turn within one ring start, each with a wait and a measured window."""

    def __init__(self):
        self.bands, self.durations, self.windows = [], [], []

    def add(self, band, wait, window, period, lead=LEAD):
        """The first plateau waits lead periods for the ring to start instead."""
        wait = wait if self.bands else lead * period
        begin = sum(self.durations) + wait
        self.bands.append(band)
        self.durations.append(wait + window)
        self.windows.append((begin, begin + window))


def probe_plateaus():
    """One band at the park voltage, to size the sweep's plateaus."""
    plateaus = Plateaus()
    plateaus.add(PROBE_BAND, 0.0, PROBE_WINDOW, PROBE_PERIOD)
    return plateaus


def predicted_hz(probe_hz):
    """Every band's park frequency by equal steps from the probe band."""
    return {band: probe_hz * BAND_RATIO ** (band - PROBE_BAND) for band in range(BANDS)}


def sweep_plateaus(hz, margin=PERIOD_MARGIN):
    """Every band rising, each plateau sized for the band at the given frequency."""
    plateaus = Plateaus()
    for band in range(BANDS):
        period = margin / hz[band]
        plateaus.add(band, UP_WAIT, WINDOW * period, period)
    return plateaus


def holding_plateaus(band, hz, margin=PERIOD_MARGIN):
    """One band alone, started from its operating point and measured over a whole period."""
    plateaus = Plateaus()
    period = margin / hz
    plateaus.add(band, 0.0, HOLD_WINDOW * period, period, HOLD_LEAD)
    return plateaus


def curve_levels(estimate):
    """Finer levels about the estimated 625 MHz point, inside the sweep, on a 5 mV grid, none on a swept level."""
    levels = []
    for offset in CURVE_OFFSETS:
        level = round((estimate + offset) / CURVE_GRID) * CURVE_GRID
        level = min(max(level, SWEEP_LEVELS[0] + CURVE_CLEARANCE), SWEEP_LEVELS[-1] - CURVE_CLEARANCE)
        if all(abs(level - other) >= CURVE_CLEARANCE for other in list(SWEEP_LEVELS) + levels):
            levels.append(round(level, 3))
    return levels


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


def run_levels(env, folder, name, plateaus, conditions, logic_v, start, nets=()):
    """Ring frequency of every plateau by band, and the table, for each (vctrl, supply raise, speed) in turn."""
    vectors = " ".join(f"v({net})" for net in nets)
    outputs = [f"clock_{index}.txt" for index in range(len(conditions))]
    run_deck(folder, name, level_deck(env, plateaus, conditions, logic_v, start, vectors=vectors), outputs)
    frequencies, tables, windows = [], [], []
    for (_, _, speed), output in zip(conditions, outputs):
        table = read_wrdata(Path(folder) / output)
        ring = table[list(table)[1]]
        scaled = [(begin / speed, end / speed) for begin, end in plateaus.windows]
        frequencies.append({band: window_frequency(table["time"], ring, *window)
                            for band, window in zip(plateaus.bands, scaled)})
        tables.append(table)
        windows.append(scaled)
    return frequencies, tables, windows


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
