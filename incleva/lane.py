# ==============================================================================
# lane.py  -  lane bench: PRBS7 through the channel on transistors
# ==============================================================================
"""Command bench `lane`, run by signoff once per corner.

The VCO is characterised at the corner inside the lane itself, with vctrl
forced: one ring start steps through every band, then secant steps on vctrl
bring the chosen band to 625 MHz. The ring is then started from a snapshot of
that steady oscillation, and the PRBS source is timed from the snapshot's
clock edges and the front end's measured data delay.
"""

import resource
import sys
from pathlib import Path

import numpy as np

from incleva.bits import alignment_errors, best_alignment, sample_bits, words_to_stream
from incleva.eye import eye_height, eye_width, phase_error
from incleva.prbs import noise_points, nrz_points, prbs, pwl_function
from incleva.spice import SimulationError, environment, run_deck, subckt_nets
from incleva.waves import WaveError, column, crossings, frequency, frequency_between, read_wrdata

# ------------------------------------------------------------------------------
# Link and bench constants
# ------------------------------------------------------------------------------

UI            = 800e-12        # 1.25 Gb/s
TARGET_HZ     = 625e6          # half-rate clock
EDGE          = 80e-12         # driver 0-100 % edge
SWING         = 0.4            # source EMF per side, V (800 mVppd into a matched load)
RIPPLE        = 0.02           # 40 mVpp board ripple
RIPPLE_HZ     = 50e6
SETTLE_BITS   = 32
COMPARE_BITS  = 127
SENT_BITS     = 190
NOISE_SEED    = 20261219
NOISE_STEP    = 100e-12
VCTRL_RANGE   = (0.6, 1.1)
VCTRL_PARK    = 0.85
VCTRL_REACH   = 0.05           # a preload may sit this far outside the window
KVCO_GUESS    = 100e6          # Hz/V, only for the first step on a band
FREQ_TOL      = 2e-4           # relative error aimed at for the preload
FREQ_LIMIT    = 5e-4           # and the most accepted, 0.05 %
REFINE_STEPS  = 5
BANDS         = 16
PLATEAU       = 3e-9           # one band of the sweep
PLATEAU_WAIT  = 1e-9           # ring settling after a band change
BAND_EDGE     = 50e-12
SNAPSHOT_RUN  = 12e-9
SNAPSHOT_WAIT = 4e-9           # ring start-up from the kick
MAX_STEP      = 20e-12
RING_SWING    = 0.02           # least swing of a ring state node, V
RING_FLOOR    = 0.1            # nodes behind open band switches sit below this

# rdata bit that carries each serial position of a word, oldest first
SERIAL_ORDER  = (0, 1, 2, 3, 4, 5, 6, 7)

ROOT = Path.cwd()


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def preamble(env, title):
    return "\n".join([
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'levels' / 'detector.spice'}",
        f".include {ROOT / 'levels' / 'lane.spice'}",
        f".include {ROOT / 'benches' / 'channel_ladder.spice'}",
        "",
    ])


def supply(ripple):
    return "\n".join([
        "* board supply through the package",
        f"Vboard vboard 0 dc {{vdd}} sin({{vdd}} {ripple if ripple else 0} {RIPPLE_HZ:g})",
        "Lpkg   vboard vpkg 1n",
        "Rpkg   vpkg   vdd  0.2",
        "Vlogic vlogic 0    {vdd}",
        "",
    ])


def controls(band, cp_enable):
    """Outputs of the logic; band is one code, or a list of codes held PLATEAU each."""
    lines = ["* outputs of the logic"]
    if isinstance(band, int):
        for k in range(4):
            lines.append(f"Rb{k} b{k} {'vlogic' if (band >> k) & 1 else '0'} 1")
    else:
        for k in range(4):
            points = []
            for index, code in enumerate(band):
                level = "{vdd}" if (code >> k) & 1 else "0"
                begin = index * PLATEAU + (BAND_EDGE if index else 0.0)
                points.append(f"{begin:.4e} {level} {(index + 1) * PLATEAU:.4e} {level}")
            lines.append(f"Vb{k} bs{k} 0 pwl({' '.join(points)})")
            lines.append(f"Rb{k} bs{k} b{k} 1")
    lines += [
        "Ren    en     vlogic 1",
        f"Rcpen  cp_en  {'vlogic' if cp_enable else '0'} 1",
        "Rhalf  half   0 1",
        "Rsel   sel    0 1",
        "Rfup   fll_up 0 1",
        "Rfdn   fll_dn 0 1",
        "Rpark  park   0 1",
        "",
    ]
    return "\n".join(lines)


LANE = ("xlane padp padn rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rclk fbclk\n"
        "+ vctrl b0 b1 b2 b3 half en cp_en sel fll_up fll_dn park vlow vhigh vdd 0 lane\nCvlow vlow 0 2f\nCvhigh vhigh 0 2f\n")

RDATA = " ".join(f"v(rdata{k})" for k in range(8))
LANE_SAVED = f"v(xlane.dp) v(xlane.dn) v(xlane.ckp) v(xlane.ckn) {RDATA} v(rclk) v(vctrl) i(vboard) v(vboard)"


# ------------------------------------------------------------------------------
# VCO characterisation inside the lane
# ------------------------------------------------------------------------------

def clock_deck(env, band, vctrl, stop, snapshot_nets=(), kick=None):
    """The clock path as the lane loads it, vctrl forced, data held still."""
    kick_lines = ""
    if kick:
        kick_lines = ".ic " + " ".join(f"v({net})={value:.6f}" for net, value in kick.items()) + "\n"
    vectors = " ".join(f"v({net})" for net in snapshot_nets)
    title = f"* clock characterisation, band {band}, vctrl {vctrl:.4f}" if isinstance(band, int) \
        else f"* band sweep, vctrl {vctrl:.4f}"
    return preamble(env, title) + supply(0) + controls(band, cp_enable=False) + f"""
Vctrl vctrl 0 {vctrl:.6f}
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
{kick_lines}
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata clock.txt v(vcop)-v(vcon) v(ckp)-v(ckn) {vectors}
.endc
.end
"""


def sweep_bands(env, folder, kick):
    """Frequency of every band at the park voltage, from one ring start."""
    codes = list(range(BANDS))
    run_deck(folder, "band_sweep", clock_deck(env, codes, VCTRL_PARK, PLATEAU * BANDS, kick=kick), ["clock.txt"])
    table = read_wrdata(Path(folder) / "clock.txt")
    time, ring = table["time"], table[list(table)[1]]
    bands = {}
    for k, code in enumerate(codes):
        # a band too slow to cross twice in one plateau is far below 625 MHz and
        # is entered as 0 Hz, which no secant step can bring into the window
        try:
            bands[code] = frequency_between(time, ring, k * PLATEAU + PLATEAU_WAIT, (k + 1) * PLATEAU)
        except WaveError:
            bands[code] = 0.0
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


# ------------------------------------------------------------------------------
# Front end: data delay and noise
# ------------------------------------------------------------------------------

def driver(name, nodes, points, delay=0.0):
    """Differential source of EMF +-points behind 50 ohm per side."""
    p, n = nodes
    shifted = [(t + delay, v) for t, v in points]
    body = pwl_function(shifted)
    negative = pwl_function([(t, -v) for t, v in shifted])
    return (f"B{name}p {name}_sp 0 v = {body}\nR{name}p {name}_sp {p} 50\n"
            f"B{name}n {name}_sn 0 v = {negative}\nR{name}n {name}_sn {n} 50\n")


def channel_lines(victim_points, aggressor_points, noise=None):
    """Driver, ladder, board capacitors and pads up to the lane's pins."""
    lines = [driver("tx", ("vtp", "vtn"), victim_points)]
    lines.append(driver("ag", ("arp", "arn"), aggressor_points))
    lines.append("Ratp atp 0 50\nRatn atn 0 50\n")
    lines.append("xchannel vtp vtn vrp vrn atp atn arp arn channel\n")
    lines.append("xboard vrp vrn boardp boardn rx_board\n")
    if noise:
        lines.append(f"Bnoise boardp padp v = {pwl_function(noise)}\n")
    else:
        lines.append("Vnoise boardp padp 0\n")
    lines.append("Rpadn boardn padn 1e-3\n")
    lines.append("xpad padp padn rx_pad\n")
    return "".join(lines)


def patterns():
    victim = prbs(7, SENT_BITS)
    aggressor = prbs(9, SENT_BITS, seed=0x1AB)
    return victim, aggressor


def noise_density(env, folder):
    """Input-referred differential noise density of term and CTLE, V/rtHz."""
    deck = preamble(env, "* front-end noise") + supply(0) + """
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
.control
set wr_singlescale
set wr_vecnames
noise v(dp,dn) vsrc dec 20 10meg 2.5g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""
    run_deck(folder, "noise", deck, ["noise.txt"])
    table = read_wrdata(Path(folder) / "noise.txt")
    density = column(table, "inoise_spectrum")
    # the differential EMF is twice the source, so its density is too
    return 2.0 * float(np.median(density))


def data_delay(env, folder, victim, aggressor, start):
    """Delay modulo one UI from a source bit boundary to the CTLE output crossing.

    The detector latches load the CTLE as in the lane; their clock is a bench
    source, since only the data timing is wanted here.
    """
    victim_points = nrz_points(victim[:48], UI, EDGE, SWING, -SWING, start, idle=0.0)
    aggressor_points = nrz_points(aggressor[:48], UI, EDGE, SWING, -SWING, start + 0.37 * UI, idle=0.0)
    stop = start + 44 * UI
    deck = preamble(env, "* front-end data delay") + supply(0) + """
Ren en vlogic 1
xbias en vbn vbp vcm vpark vdd 0 bias
xterm padp padn vcm vdd 0 term
xctle padp padn dp dn en vbn vdd 0 ctle
Vckp ckp 0 pulse({vdd} {vdd-0.2} 0 50p 50p 750p 1.6n)
Vckn ckn 0 pulse({vdd-0.2} {vdd} 0 50p 50p 750p 1.6n)
xpd dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0 detector
""" + channel_lines(victim_points, aggressor_points) + f"""
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata frontend.txt v(dp)-v(dn)
.endc
.end
"""
    run_deck(folder, "frontend", deck, ["frontend.txt"])
    table = read_wrdata(Path(folder) / "frontend.txt")
    time, data = table["time"], table[list(table)[1]]
    edges = crossings(time, data, 0.0, "both")
    edges = edges[edges > start + 8 * UI]
    if edges.size < 8:
        raise SimulationError(f"only {edges.size} data crossings at the CTLE output")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - start) / UI)))
    return float(phase / (2 * np.pi) * UI % UI)


# ------------------------------------------------------------------------------
# The lane
# ------------------------------------------------------------------------------

def filter_nets(env):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    _, internal = subckt_nets(netlist, "loop_filter")
    return ["vctrl"] + [f"xlane.xlf.{net}" for net in internal]


def lane_deck(env, band, vctrl, ring, victim_points, aggressor_points, noise, start, stop):
    nets = " ".join(f"v({net})={value:.6f}" for net, value in ring.items())
    held = " ".join(f"v({net})={vctrl:.6f}" for net in filter_nets(env))
    return preamble(env, f"* Incleva lane, band {band}, vctrl {vctrl:.4f}, start {start:.6e}") + supply(RIPPLE) + \
        controls(band, cp_enable=True) + channel_lines(victim_points, aggressor_points, noise) + f"""
{LANE}
.ic {nets}
.ic {held}
* keeping only the written vectors saves memory and about a tenth of the time
.save {LANE_SAVED}
* 1 Tohm from every node gives the nodes behind open band switches and the
* keeper-less flip-flop masters a DC path, which halves the operating point at
* ff_cold; 1 pA/V moves no node by a microvolt in a run
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata lane.txt v(xlane.dp)-v(xlane.dn) v(xlane.ckp)-v(xlane.ckn) {RDATA} v(rclk) v(vctrl) i(vboard) v(vboard)
rusage all
.endc
.end
"""


def analyse(table, victim, start, vdd):
    time = table["time"]
    names = list(table)
    data, ck = table[names[1]], table[names[2]]
    rdata = [column(table, f"v(rdata{k})") for k in range(8)]
    rclk = column(table, "v(rclk)")

    # words at rclk rising edges, serial order restored
    captures = crossings(time, rclk, vdd / 2, "rise")
    levels = sample_bits(time, rdata, captures, vdd / 2)
    words = [sum(int(row[SERIAL_ORDER[k]]) << k for k in range(8)) for row in levels]
    stream = words_to_stream(words, 8)

    # index of each received bit in the sent stream: of the offsets that fit
    # the last words, the latest one that is still causal
    sent = np.array(victim)
    tail = 64
    errors_at = alignment_errors(stream[-tail:], list(sent))
    fits = [k for k, e in enumerate(errors_at) if e == min(errors_at)]
    last_capture = captures[-1]
    causal = [k for k in fits if start + (k + tail) * UI <= last_capture]
    if not causal:
        raise SimulationError("the received words match no causal alignment")
    first_index = max(causal) - (len(stream) - tail)
    index = first_index + np.arange(len(stream))
    usable = (index >= SETTLE_BITS) & (index < len(sent))
    compared = np.nonzero(usable)[0][:((COMPARE_BITS + 7) // 8) * 8]
    if compared.size < COMPARE_BITS:
        raise SimulationError(f"only {compared.size} bits after settling reached the demultiplexers")
    errors = int(np.count_nonzero(np.array(stream)[compared] != sent[index[compared]]))

    # latch-input eye at the detector clock edges over the compared bits
    instants = crossings(time, ck, 0.0, "both")
    window = (instants > start + (SETTLE_BITS + 2) * UI) & (instants < time[-1] - 2 * UI)
    instants = instants[window]
    samples = np.interp(instants, time, data)
    signs = (samples > 0).astype(int)
    where, _ = best_alignment(signs[8:40], list(sent))
    first = where - 8
    sample_bits_sent = sent[np.clip(first + np.arange(len(samples)), 0, len(sent) - 1)]
    sample_index = first + np.arange(len(samples))
    inside = (sample_index >= SETTLE_BITS) & (sample_index < SETTLE_BITS + COMPARE_BITS)
    height = eye_height(samples[inside], sample_bits_sent[inside])
    width = eye_width(time, data, instants[inside], UI)

    # phase over bits 28 to 32
    all_edges = crossings(time, ck, 0.0, "both")
    early = all_edges[(all_edges > start + 27 * UI) & (all_edges < start + 34 * UI)]
    phase = phase_error(time, data, early, UI) if early.size >= 2 else float("nan")

    # board power over the compared bits
    span = (time >= start + SETTLE_BITS * UI) & (time <= start + (SETTLE_BITS + COMPARE_BITS) * UI)
    power = -np.trapezoid(column(table, "v(vboard)")[span] * column(table, "i(vboard)")[span], time[span]) \
        / (time[span][-1] - time[span][0])
    return {
        "bit_errors": errors,
        "bits_compared": int(compared.size),
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "energy_pj_per_bit": power / 1.25e9 * 1e12,
        "start_phase_error_ui": phase,
    }


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    kick = {"vcop": vdd, "vcon": vdd - 0.3}
    bands = sweep_bands(env, folder, kick)
    band, vctrl, freq, ring, clock_edges, refine_runs = snapshot(env, folder, bands, kick)
    search_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started.ru_utime

    # PRBS timed so data crossings fall midway between detector clock edges
    victim, aggressor = patterns()
    delay = data_delay(env, folder, victim, aggressor, start=2 * UI)
    first_edge = clock_edges[0]
    start = (first_edge + UI / 2 - delay) % UI + UI
    victim_points = nrz_points(victim, UI, EDGE, SWING, -SWING, start, idle=0.0)
    aggressor_points = nrz_points(aggressor, UI, EDGE, SWING, -SWING, start + 0.37 * UI, idle=0.0)
    stop = start + (SENT_BITS - 4) * UI
    density = noise_density(env, folder)
    sigma = density / np.sqrt(2 * NOISE_STEP)
    noise = noise_points(sigma, NOISE_STEP, stop, seed=NOISE_SEED)

    lane_started = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_deck(folder, "lane", lane_deck(env, band, vctrl, ring, victim_points, aggressor_points, noise, start, stop),
             ["lane.txt"])
    lane_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - lane_started.ru_utime
    figures = analyse(read_wrdata(folder / "lane.txt"), victim, start, vdd)
    total_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started.ru_utime

    figures |= {
        "band": band,
        "vctrl_v": vctrl,
        "preload_error_ppm": (freq / TARGET_HZ - 1) * 1e6,
        "noise_in_nv_rthz": density * 1e9,
        "refine_runs": refine_runs,
        "cpu_seconds_search": search_cpu,
        "cpu_seconds_per_bit": lane_cpu / (stop / UI),
        "cpu_seconds_total": total_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
