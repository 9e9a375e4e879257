# ==============================================================================
# frontend.py  -  data timing and noise at the latch input
# ==============================================================================

from pathlib import Path

import numpy as np

from incleva.decks import AGGRESSOR_LAG, EDGE, MAX_STEP, SWING, UI, channel_lines, preamble, source_points, supply
from incleva.prbs import nrz_points
from incleva.spice import SimulationError, control_block, run_deck, transient_control
from incleva.waves import WaveError, column, crossings, read_wrdata

# A 625 MHz CML source behind 500 ohm with 60 ps edges stands for the ring, and
# the lane's clock mux drives the detector and both clock converters, so the
# latches load the CTLE with the lane's clock swing, edges and common mode. The
# source starts at its common mode, which leaves the latches' level shifts
# settled, and crosses on every multiple of 0.8 ns from 0.8 ns on.
RING_CLOCK = """Vringp ringsp 0 pwl(0 {vdd-0.1} 20p {vdd-0.1} 80p {vdd} 0.77n {vdd} 0.83n {vdd-0.2} 1.57n {vdd-0.2}
+ 1.63n {vdd} 2.37n {vdd}) r=0.77n
Vringn ringsn 0 pwl(0 {vdd-0.1} 20p {vdd-0.1} 80p {vdd-0.2} 0.77n {vdd-0.2} 0.83n {vdd} 1.57n {vdd}
+ 1.63n {vdd-0.2} 2.37n {vdd-0.2}) r=0.77n
"""

# The single-bit runs hold the same source, so the mux holds its real output
# levels. One input latch then tracks and the other holds, as at every instant
# in the lane. A running clock kicks the latch inputs by about 1 mV with a sign
# that follows each latch's last decision, which no linear response can carry.
RING_HELD = """Vringp ringsp 0 {vdd}
Vringn ringsn 0 {vdd-0.2}
"""


def front_end(ring):
    return f"""
Ren     en      vlogic 1
Rhalf   half    0 1
xbias   en vbn vbp vcm vpark vdd 0 bias
xterm   padp padn vcm vdd 0 term
xctle   padp padn dp dn en vbn vdd 0 ctle
{ring}Rringp  ringsp  ringp 500
Rringn  ringsn  ringn 500
xdiv2   ringp ringn halfp halfn half vdd 0 div2
xmux    ringp ringn halfp halfn half ckp ckn en vdd 0 clk_mux
xpd     dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0 detector
xc2cck  ckp ckn ckcmos en vdd 0 cml2cmos
xc2cckn ckn ckp ckcmosn en vdd 0 cml2cmos
Cw_ckcmos   ckcmos   0 15f
Cw_ckcmosn  ckcmosn  0 10f
"""


def latch_input_run(stop, output):
    """A transient that writes the latch input, v(dp)-v(dn), to output."""
    return transient_control("2p", stop, MAX_STEP, f"wrdata {output} v(dp)-v(dn)", options="klu")


NOISE_FROM   = 10e6
NOISE_TO     = 2.5e9
NOISE_WIDE   = 20e9           # the CTLE's output noise is within 2 % of its total here

PULSE_STEP   = UI / 20
PULSE_UI     = 32             # span of each single-bit response
PULSE_SCALE  = 0.05           # victim bit at a twentieth of the swing, inside the CTLE's linear range
PULSE_LEAD   = 6              # UI before the victim bit
BASELINE_UI  = 2
DECAY_SHARE  = 0.02           # the last UI of a response must lie within this share of its peak
LIMIT_POINTS = 2000


class FrontEndError(WaveError):
    """A front-end measurement that cannot be taken from what a run left."""


# ------------------------------------------------------------------------------
# Data delay
# ------------------------------------------------------------------------------

def data_delay(env, folder, victim, aggressor, start):
    """Delay modulo one UI from a source bit boundary to the CTLE output crossing."""
    time, data = data_run(env, folder, victim, aggressor, start)
    return crossing_phase(time, data, start)


def data_run(env, folder, victim, aggressor, start):
    """CTLE output over the first 44 UI of the patterns, sources at 0 V before start."""
    victim_points, aggressor_points = source_points(victim[:48], aggressor[:48], start)
    stop = start + 44 * UI
    deck = preamble(env, "* front-end data delay") + supply(0) + front_end(RING_CLOCK) + \
        channel_lines(victim_points, aggressor_points) + "\n" + latch_input_run(stop, "frontend.txt")
    run_deck(folder, "frontend", deck, ["frontend.txt"])
    table = read_wrdata(Path(folder) / "frontend.txt")
    return table["time"], table[list(table)[1]]


def crossing_phase(time, data, start, skip=8):
    """Mean position of the data's 0 V crossings within the UI, from start, in seconds."""
    edges = crossings(time, data, 0.0, "both")
    edges = edges[edges > start + skip * UI]
    if edges.size < 8:
        raise SimulationError(f"only {edges.size} data crossings at the CTLE output")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - start) / UI)))
    return float(phase / (2 * np.pi) * UI % UI)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_table(env, folder, stop=NOISE_TO):
    """Input-referred and output noise spectra of term and CTLE, V/rtHz, up to stop."""
    deck = preamble(env, "* front-end noise") + supply(0) + f"""
Ren en vlogic 1
xbias en vbn vbp vcm vpark vdd 0 bias
xterm padp padn vcm vdd 0 term
xctle padp padn dp dn en vbn vdd 0 ctle
Cldp dp 0 20f
Cldn dn 0 20f
Vsrc srcp 0 dc 0 ac 1
Einv srcn 0 srcp 0 -1
Rsp srcp sp 50
Rsn srcn sn 50
Csp sp padp 1n
Csn sn padn 1n
""" + control_block(f"noise v(dp,dn) vsrc dec 20 {NOISE_FROM / 1e6:g}meg {stop / 1e9:g}g\n"
                    "setplot noise1\nwrdata noise.txt inoise_spectrum onoise_spectrum\n")
    run_deck(folder, "noise", deck, ["noise.txt"])
    return read_wrdata(Path(folder) / "noise.txt")


def input_density(table):
    """Median input-referred differential density, V/rtHz, referred to the source EMF."""
    density = column(table, "inoise_spectrum")
    if density.size < 2 or np.any(density < 0):
        raise WaveError("the input noise spectrum is empty or negative")
    # the differential EMF is twice the source, so its density is too
    return 2.0 * float(np.median(density))


def output_rms(table):
    """Differential rms noise at the CTLE output over the analysed band, V."""
    frequency = column(table, next(iter(table)))
    density = column(table, "onoise_spectrum")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise WaveError("the output noise spectrum is not a rising sweep of densities")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def noise_density(env, folder):
    """Input-referred differential noise density of term and CTLE, V/rtHz."""
    return input_density(noise_table(env, folder))


# ------------------------------------------------------------------------------
# Single-bit responses
# ------------------------------------------------------------------------------

def lone_bit_then_train(bit_at, bit_swing, bits, start):
    """Source points: 0 V, one bit of bit_swing at bit_at, 0 V, then full-swing NRZ bits from start."""
    lone = [(0.0, 0.0), (bit_at - EDGE / 2, 0.0), (bit_at + EDGE / 2, bit_swing),
            (bit_at + UI - EDGE / 2, bit_swing), (bit_at + UI + EDGE / 2, 0.0)]
    return lone + nrz_points(bits, UI, EDGE, SWING, -SWING, start, idle=0.0)[1:]


def response_times(count):
    """Victim bit, aggressor bit, start of the trains and end of the run."""
    victim_at = PULSE_LEAD * UI
    aggressor_at = victim_at + PULSE_UI * UI
    start = aggressor_at + (PULSE_UI + 1) * UI
    return victim_at, aggressor_at, start, start + (count - 4) * UI


def response_deck(env, victim, aggressor):
    victim_at, aggressor_at, start, stop = response_times(len(victim))
    victim_points = lone_bit_then_train(victim_at, PULSE_SCALE * SWING, victim, start)
    aggressor_points = lone_bit_then_train(aggressor_at, SWING, aggressor, start + AGGRESSOR_LAG * UI)
    return preamble(env, "* front-end single-bit responses and bit trains") + supply(0) + \
        front_end(RING_HELD) + channel_lines(victim_points, aggressor_points) + "\n" + \
        latch_input_run(stop, "response.txt")


def single_bit(time, data, bit_start, scale, count=None, step=PULSE_STEP):
    """Response to one full-swing bit from bit_start, from a lone bit of scale times the swing.

    The level of the BASELINE_UI before the bit is taken off. A bit that
    rises from 0 V is half of the -1 to +1 to -1 difference.
    """
    count = count or int(round(PULSE_UI * UI / step))
    if time[0] > bit_start - BASELINE_UI * UI or time[-1] < bit_start + (count - 1) * step:
        raise FrontEndError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold the baseline and the response")
    window = (time >= bit_start - BASELINE_UI * UI) & (time < bit_start)
    if np.count_nonzero(window) < 2:
        raise FrontEndError("fewer than two points before the bit")
    baseline = np.mean(data[window])
    response = (np.interp(bit_start + step * np.arange(count), time, data) - baseline) / scale
    peak = np.abs(response).max()
    tail = np.abs(response[-int(round(UI / step)):]).max()
    if not peak > 0 or tail > DECAY_SHARE * peak:
        raise FrontEndError(f"the response ends at {tail:.3g} V against a peak of {peak:.3g} V; it has not decayed")
    return response


def front_end_responses(env, folder, victim, aggressor):
    """Victim and aggressor single-bit responses at the latch input, then the output under both trains.

    Returns the two responses (V per full-swing bit, every PULSE_STEP) and the
    time, CTLE output and start of the trains.
    """
    run_deck(folder, "response", response_deck(env, victim, aggressor), ["response.txt"])
    table = read_wrdata(Path(folder) / "response.txt")
    time, data = table["time"], table[list(table)[1]]
    victim_at, aggressor_at, start, _ = response_times(len(victim))
    pulse = single_bit(time, data, victim_at, PULSE_SCALE)
    xtalk = single_bit(time, data, aggressor_at, 1.0)
    return pulse, xtalk, (time, data, start)


# ------------------------------------------------------------------------------
# Limiting
# ------------------------------------------------------------------------------

def superpose(times, victim, aggressor, start, pulse, xtalk, step=PULSE_STEP):
    """Linear latch-input voltage of bit trains from start, sources at 0 V before it."""
    times = np.asarray(times, dtype=float)
    total = np.zeros_like(times)
    span = step * np.arange(len(pulse))
    for bits, response, origin in ((victim, pulse, start), (aggressor, xtalk, start + AGGRESSOR_LAG * UI)):
        for k, bit in enumerate(bits):
            total += (1 if bit else -1) * np.interp(times - origin - k * UI, span, response, left=0.0, right=0.0)
    return total


def fit_limit(linear, actual, points=LIMIT_POINTS):
    """limit_v of actual = limit_v * tanh(linear / limit_v), least squares."""
    linear = np.asarray(linear, dtype=float)
    actual = np.asarray(actual, dtype=float)
    if linear.shape != actual.shape or linear.size < 10:
        raise FrontEndError("the limiting fit needs two equal series of at least ten points")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(actual))):
        raise FrontEndError("NaN or infinity in the limiting fit")
    peak = np.abs(actual).max()
    if not peak > 0:
        raise FrontEndError("the large-signal run has no signal")
    # gain = 1 / limit_v, from nearly linear up to a limit at the largest output
    gains = np.linspace(1, points, points) / (points + 1) / peak
    errors = [np.sum((np.tanh(gain * linear) / gain - actual) ** 2) for gain in gains]
    best = int(np.argmin(errors))
    if best == 0:
        raise FrontEndError("the output is no more compressed than the linear sum; no limit found")
    return float(1 / gains[best])
