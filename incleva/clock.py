# ==============================================================================
# clock.py  -  ring frequency plateaus and steady-ring snapshot
# ==============================================================================

from pathlib import Path

import numpy as np

from incleva.decks import MAX_STEP, PLATEAU, TARGET_HZ, controls, initial_conditions, preamble, staircase, supply
from incleva.spice import SimulationError, run_deck, subckt_nets
from incleva.waves import WaveError, column, crossings, frequency, frequency_between, read_wrdata

# ------------------------------------------------------------------------------
# Search constants
# ------------------------------------------------------------------------------

VCTRL_RANGE   = (0.6, 1.1)
VCTRL_PARK    = 0.85
VCTRL_REACH   = 0.05           # a preload may sit this far outside the window
KVCO_GUESS    = 100e6          # Hz/V, only for the first step on a band
FREQ_TOL      = 2e-4           # relative error aimed at for the preload
FREQ_LIMIT    = 5e-4           # and the most accepted, 0.05 %
REFINE_STEPS  = 5
BANDS         = 16
PLATEAU_WAIT  = 1e-9           # ring settling after a band change
SNAPSHOT_RUN  = 12e-9
SNAPSHOT_WAIT = 4e-9           # ring start-up from the kick
RING_SWING    = 0.02           # least swing of a ring state node, V
RING_FLOOR    = 0.1            # nodes behind open band switches sit below this


# ------------------------------------------------------------------------------
# Clock path deck
# ------------------------------------------------------------------------------

def clock_deck(env, band, vctrl, stop, snapshot_nets=(), kick=None, plateau=PLATEAU, raise_v=0.0,
               feedback_divider=False):
    """The clock path as the lane loads it, vctrl forced, data held still.

    band and vctrl are one value each, or lists held one plateau each.
    """
    if isinstance(vctrl, (int, float)):
        control = f"Vctrl vctrl 0 {vctrl:.6f}"
        title = f"* clock characterisation, band {band}, vctrl {vctrl:.4f}" if isinstance(band, int) \
            else f"* band sweep, vctrl {vctrl:.4f}"
    else:
        control = f"Vctrl vctrl 0 pwl({staircase([f'{v:.6f}' for v in vctrl], plateau)})"
        title = f"* vco plateaus, supply {raise_v * 1e3:+.0f} mV"
    divider = "xfbdiv  vcocmos en fbclk vdd 0                                   fbdiv\n" if feedback_divider else ""
    vectors = " ".join(f"v({net})" for net in snapshot_nets)
    return preamble(env, title) + supply(0, raise_v) + controls(band, cp_enable=False, plateau=plateau) + f"""
{control}
Vdp   dp    0 {{vdd-0.05}}
Vdn   dn    0 {{vdd-0.25}}
xbias   en vbn vbp vcm vpark vdd 0                                  bias
xvco    vctrl b0 b1 b2 b3 vcop vcon vcoqp vcoqn en vbn vdd 0        vco
xdiv2   vcop vcon halfp halfn half vdd 0                            div2
xmux    vcop vcon halfp halfn half ckp ckn en vdd 0                 clk_mux
xpd     dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0 detector
xc2cck  ckp ckn ckcmos en vdd 0                                     cml2cmos
xc2cckn ckn ckp ckcmosn en vdd 0                                    cml2cmos
xc2cvco vcop vcon vcocmos en vdd 0                                  cml2cmos
{divider}{initial_conditions(kick)}
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata clock.txt v(vcop)-v(vcon) v(ckp)-v(ckn) {vectors}
.endc
.end
"""


def plateau_frequencies(time, ring, count, plateau, wait=PLATEAU_WAIT):
    """Ring frequency over each plateau after wait; 0 Hz where it crosses fewer than twice."""
    result = []
    for k in range(count):
        try:
            result.append(frequency_between(time, ring, k * plateau + wait, (k + 1) * plateau))
        except WaveError:
            result.append(0.0)
    return result


# ------------------------------------------------------------------------------
# Band sweep and the lane's own search
# ------------------------------------------------------------------------------

def sweep_bands(env, folder, kick, feedback_divider=False):
    """Frequency of every band at the park voltage, from one ring start."""
    codes = list(range(BANDS))
    run_deck(folder, "band_sweep", clock_deck(env, codes, VCTRL_PARK, PLATEAU * BANDS, kick=kick,
                                              feedback_divider=feedback_divider), ["clock.txt"])
    table = read_wrdata(Path(folder) / "clock.txt")
    time, ring = table["time"], table[list(table)[1]]
    # a band too slow to cross twice in one plateau is far below 625 MHz and
    # is entered as 0 Hz, which no secant step can bring into the window
    bands = dict(zip(codes, plateau_frequencies(time, ring, len(codes), PLATEAU)))
    if not any(bands.values()):
        raise SimulationError("the ring did not oscillate in the band sweep")
    return bands


def candidate_bands(bands):
    """The bands either side of 625 MHz at the park voltage, nearest first."""
    below = [code for code, f in bands.items() if f <= TARGET_HZ]
    above = [code for code, f in bands.items() if f > TARGET_HZ]
    picks = []
    if below:
        picks.append(max(below, key=lambda code: bands[code]))
    if above:
        picks.append(min(above, key=lambda code: bands[code]))
    picks.sort(key=lambda code: abs(bands[code] - TARGET_HZ))
    # a band that needs vctrl far outside the window at the guessed gain goes last
    reach = (VCTRL_RANGE[1] - VCTRL_RANGE[0]) / 2 + VCTRL_REACH
    picks.sort(key=lambda code: abs(bands[code] - TARGET_HZ) / KVCO_GUESS > reach)
    return picks


# ------------------------------------------------------------------------------
# Snapshot of the steady ring
# ------------------------------------------------------------------------------

def ring_nets(env):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    _, internal = subckt_nets(netlist, "vco")
    return [f"xvco.{net}" for net in internal] + ["vcop", "vcon", "vcoqp", "vcoqn"]


def ring_state(table, nets, taken, period):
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
            state[f"xlane.{net}"] = float(np.interp(taken, time, trace))
    if not any(net.endswith(("vcop", "vcon")) for net in state):
        raise SimulationError("the ring outputs do not swing in the snapshot run")
    return state


def snapshot(env, folder, bands, kick):
    """Band and vctrl for 625 MHz by secant steps, then the ring state at a clock edge."""
    nets = ring_nets(env)
    tried = []
    for band in candidate_bands(bands):
        points = [(VCTRL_PARK, bands[band])]
        vctrl = VCTRL_PARK - (bands[band] - TARGET_HZ) / KVCO_GUESS
        for _ in range(REFINE_STEPS):
            if not VCTRL_RANGE[0] - VCTRL_REACH <= vctrl <= VCTRL_RANGE[1] + VCTRL_REACH:
                break
            run_deck(folder, f"clock_b{band}_{vctrl:.4f}", clock_deck(env, band, vctrl, SNAPSHOT_RUN, nets, kick),
                     ["clock.txt"])
            table = read_wrdata(Path(folder) / "clock.txt")
            freq = frequency(table["time"], table[list(table)[1]], 0.0, settle=SNAPSHOT_WAIT)
            tried.append((abs(freq / TARGET_HZ - 1), band, vctrl, freq, table))
            if tried[-1][0] <= FREQ_TOL:
                break
            (v0, f0), (v1, f1) = points[-1], (vctrl, freq)
            points.append((v1, f1))
            slope = (f1 - f0) / (v1 - v0) if f1 != f0 and v1 != v0 else KVCO_GUESS
            vctrl = v1 - (f1 - TARGET_HZ) / slope
        if tried and tried[-1][1] == band and tried[-1][0] <= FREQ_TOL:
            break
    if not tried:
        raise SimulationError(f"no band reaches 625 MHz inside the vctrl window; sweep {bands}")
    error, band, vctrl, freq, table = min(tried, key=lambda entry: entry[0])
    if error > FREQ_LIMIT:
        raise SimulationError(f"vctrl did not bring the ring within {FREQ_LIMIT:g} of 625 MHz: {freq:.6e} Hz")

    # snapshot at a rising crossing of the ring output well after start-up
    time = table["time"]
    names = list(table)
    rises = crossings(time, table[names[1]], 0.0, "rise")
    taken = rises[rises > 0.6 * SNAPSHOT_RUN][0]
    state = ring_state(table, nets, taken, 1 / freq)

    # detector clock edges after the snapshot, both directions
    edges = crossings(time, table[names[2]], 0.0, "both")
    edges = edges[edges > taken] - taken
    return band, vctrl, freq, state, edges, len(tried)
