# ==============================================================================
# decks.py  -  deck pieces shared by the lane and characterisation
# ==============================================================================

from pathlib import Path

import numpy as np

from incleva.prbs import nrz_points, prbs, pwl_function, pwl_text
from incleva.spice import control_block, subckt_nets, transient_control

# ------------------------------------------------------------------------------
# Link constants
# ------------------------------------------------------------------------------

UI            = 800e-12        # 1.25 Gb/s
EDGE          = 80e-12         # driver 0-100 % edge
SWING         = 0.4            # source EMF per side, V (800 mVppd into a matched load)
AGGRESSOR_LAG = 0.37           # aggressor bits start this many UI after the victim's
RIPPLE        = 0.02           # 40 mVpp board ripple
RIPPLE_HZ     = 50e6
PLATEAU       = 3e-9           # one band of a band sweep
BAND_EDGE     = 50e-12
MAX_STEP      = 20e-12

ROOT = Path.cwd()

LANE = ("xlane padp padn rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rclk fbclk\n"
        "+ vctrl b0 b1 b2 b3 half en cp_en sel fll_up fll_dn park vlow vhigh vdd 0 lane\nCvlow vlow 0 2f\nCvhigh vhigh 0 2f\n")

RDATA = " ".join(f"v(rdata{k})" for k in range(8))
CAPTURE = "v(xlane.xdmodd.dd) v(xlane.xdmodd.ckd) v(xlane.xdmeven.dd) v(xlane.xdmeven.ckd)"
LANE_SAVED = f"v(xlane.dp) v(xlane.dn) v(xlane.ckp) v(xlane.ckn) {RDATA} v(rclk) v(vctrl) i(vboard) v(vboard) {CAPTURE}"
LANE_WRITES = (f"wrdata lane.txt v(xlane.dp)-v(xlane.dn) v(xlane.ckp)-v(xlane.ckn) {RDATA} v(rclk) v(vctrl) i(vboard) "
               f"v(vboard)\n+ {CAPTURE}\nrusage all\n")


# ------------------------------------------------------------------------------
# Preamble, supply and logic outputs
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


def supply(ripple, raise_v=0.0):
    """Board supply through the package, raise_v above the corner's; the logic stays at the corner's."""
    level = f"{{vdd+{raise_v:g}}}" if raise_v else "{vdd}"
    return "\n".join([
        "* board supply through the package",
        f"Vboard vboard 0 dc {level} sin({level} {ripple if ripple else 0} {RIPPLE_HZ:g})",
        "Lpkg   vboard vpkg 1n",
        "Rpkg   vpkg   vdd  0.2",
        "Vlogic vlogic 0    {vdd}",
        "",
    ])


def staircase(levels, plateau, edge=BAND_EDGE):
    """PWL body holding each level for one plateau, with edge-long steps between."""
    points = []
    for index, level in enumerate(levels):
        begin = index * plateau + (edge if index else 0.0)
        points.append(f"{begin:.4e} {level} {(index + 1) * plateau:.4e} {level}")
    return " ".join(points)


def controls(band, cp_enable, plateau=PLATEAU):
    """Outputs of the logic; band is one code, a list of codes held one plateau each, or None for none."""
    lines = ["* outputs of the logic"]
    if isinstance(band, int):
        for k in range(4):
            lines.append(f"Rb{k} b{k} {'vlogic' if (band >> k) & 1 else '0'} 1")
    elif band is not None:
        for k in range(4):
            levels = ["{vdd}" if (code >> k) & 1 else "0" for code in band]
            lines.append(f"Vb{k} bs{k} 0 pwl({staircase(levels, plateau)})")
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


def held_levels(levels, durations, edge=BAND_EDGE):
    """Points of a waveform that holds each level for its duration, stepping in edge."""
    if len(levels) != len(durations) or not levels:
        raise ValueError("one duration is needed for every level")
    if any(duration <= edge for duration in durations):
        raise ValueError(f"every duration must exceed the {edge:g} s edge")
    points = [(0.0, levels[0])]
    end = 0.0
    for index, (level, duration) in enumerate(zip(levels, durations)):
        if index:
            points.append((end + edge, level))
        end += duration
        points.append((end, level))
    return points


def initial_conditions(values):
    """One .ic line setting each net to its value."""
    if not values:
        return ""
    return ".ic " + " ".join(f"v({net})={value:.6f}" for net, value in values.items()) + "\n"


# ------------------------------------------------------------------------------
# Sources, channel and pads
# ------------------------------------------------------------------------------

def driver(name, nodes, points):
    """Differential source of EMF +-points behind 50 ohm per side."""
    p, n = nodes
    body = pwl_function(points)
    negative = pwl_function([(t, -v) for t, v in points])
    return (f"B{name}p {name}_sp 0 v = {body}\nR{name}p {name}_sp {p} 50\n"
            f"B{name}n {name}_sn 0 v = {negative}\nR{name}n {name}_sn {n} 50\n")


def patterns(count):
    """Victim PRBS7 and aggressor PRBS9 bits."""
    return prbs(7, count), prbs(9, count, seed=0x1AB)


def source_points(victim, aggressor, start, swing=SWING, idle=0.0):
    """NRZ points of the victim from start and of the aggressor AGGRESSOR_LAG UI later."""
    return (nrz_points(victim, UI, EDGE, swing, -swing, start, idle=idle),
            nrz_points(aggressor, UI, EDGE, swing, -swing, start + AGGRESSOR_LAG * UI, idle=idle))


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


# ------------------------------------------------------------------------------
# The lane's loop filter
# ------------------------------------------------------------------------------

def filter_nets(env):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    _, internal = subckt_nets(netlist, "loop_filter")
    return ["vctrl"] + [f"xlane.xlf.{net}" for net in internal]


# ------------------------------------------------------------------------------
# Park reference operating point
# ------------------------------------------------------------------------------

# gate of the park bandgap's pmos mirror in the bias cell
REFERENCE_GATE = "pgr"


def reference_deck(env):
    """The bias cell alone, enabled at the corner's supply, printing the park reference's mirror gate."""
    return "\n".join([
        "* bias cell alone, enabled",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdd vdd 0 {vdd}",
        "Ven en  0 {vdd}",
        "xbias en vbn vbp vcm vpark vdd 0 bias",
        "",
    ]) + control_block(f"op\nprint v(xbias.{REFERENCE_GATE})\n", options="klu rshunt=1e12", tables=False)


def read_reference(text):
    """The mirror gate's voltage from the reference deck's log."""
    name = f"v(xbias.{REFERENCE_GATE})"
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name and words[1] == "=":
            try:
                values.append(float(words[2]))
            except ValueError:
                raise ValueError(f"garbled line for {name}: {line.strip()}") from None
    if len(values) != 1:
        raise ValueError(f"expected one printed {name}, found {len(values)}")
    if not 0.0 < values[0] < 2.0:
        raise ValueError(f"{name} = {values[0]} lies outside the supply")
    return values[0]


# ------------------------------------------------------------------------------
# The lane
# ------------------------------------------------------------------------------

def lane_deck(env, band, vctrl, ring, victim_points, aggressor_points, noise, start, stop, reference=None):
    held = {net: vctrl for net in filter_nets(env)}
    if reference is not None:
        held[f"xlane.xbias.{REFERENCE_GATE}"] = reference
    return preamble(env, f"* Incleva lane, band {band}, vctrl {vctrl:.4f}, start {start:.6e}") + supply(RIPPLE) + \
        controls(band, cp_enable=True) + channel_lines(victim_points, aggressor_points, noise) + f"""
{LANE}
* The park bandgap's mirror gate is held at the bias cell's own operating point
* while the lane's is solved, and released at the first time point. Without it
* ngspice's gmin and source stepping both fail on the whole lane at ff_cold, and
* its transient operating point runs for more than half an hour.
{initial_conditions(ring)}{initial_conditions(held)}* keeping only the written vectors saves memory and about a tenth of the time
.save {LANE_SAVED}
* 1 Tohm from every node gives the nodes behind open band switches and the
* keeper-less flip-flop masters a DC path, which halves the operating point at
* ff_cold; 1 pA/V moves no node by a microvolt in a run
""" + transient_control("2p", stop, MAX_STEP, LANE_WRITES, options="klu rshunt=1e12")


# ------------------------------------------------------------------------------
# Capture flop setup and hold
# ------------------------------------------------------------------------------

CAPTURE_PERIOD   = 2 * UI
CAPTURE_FIRST    = 4e-9           # first swept clock crossing at the source
CAPTURE_EDGE     = 60e-12
# Data crossing less clock crossing at the sources, one step a clock period.
# Behind the data path's delay line the flop samples data that leads the
# clock at the sources by 250 ps (ff_cold) to 425 ps (ss_hot, ss_cold), so the
# sweep runs well past both sides. The edge at which the capture changes sides
# leaves the output where it was and shows no delay, so the sweep runs out and
# back and each side is seen whole on the way towards it.
CAPTURE_SWEEP    = np.arange(-900e-12, 101e-12, 20e-12)
CAPTURE_OFFSETS  = np.concatenate([CAPTURE_SWEEP, CAPTURE_SWEEP[::-1]])
CAPTURE_NODES    = "v(xdm.dd) v(xdm.ckd) v(xdm.s0)"


def capture_points(vdd, offsets=CAPTURE_OFFSETS):
    """CML data toggling once a clock period, offsets[k] from the k-th clock crossing."""
    high, low = vdd, vdd - 0.2
    level = low
    points = [(0.0, level)]
    for k, offset in enumerate(offsets):
        cross = CAPTURE_FIRST + k * CAPTURE_PERIOD + offset
        points.append((cross - CAPTURE_EDGE / 2, level))
        level = high if level == low else low
        points.append((cross + CAPTURE_EDGE / 2, level))
    times = [t for t, _ in points]
    if times[1] <= 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("the capture sweep's data edges overlap or start before zero")
    return points


def capture_deck(env, offsets=CAPTURE_OFFSETS):
    """The demultiplexer's first flop under a sweep of data edges against its clock.

    Clock and data come through their own converters with the lane's wire
    loads, as in the lane, and the timing is read at the flop's pins.
    """
    vdd = float(env["SIGNOFF_VDD"])
    data = capture_points(vdd, offsets)
    inverse = [(t, 2 * vdd - 0.2 - v) for t, v in data]
    delay = CAPTURE_FIRST - CAPTURE_EDGE / 2
    stop = CAPTURE_FIRST + (len(offsets) + 1) * CAPTURE_PERIOD
    return "\n".join([
        "* demultiplexer capture flop, data edge swept against the clock",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdd    vdd   0  {vdd}",
        "Ven    en    0  {vdd}",
        f"Vckp   ckps  0  pulse({{vdd-0.2}} {{vdd}} {delay:.4e} {CAPTURE_EDGE:g} {CAPTURE_EDGE:g} "
        f"{CAPTURE_PERIOD / 2 - CAPTURE_EDGE:.4e} {CAPTURE_PERIOD:.4e})",
        f"Vckn   ckns  0  pulse({{vdd}} {{vdd-0.2}} {delay:.4e} {CAPTURE_EDGE:g} {CAPTURE_EDGE:g} "
        f"{CAPTURE_PERIOD / 2 - CAPTURE_EDGE:.4e} {CAPTURE_PERIOD:.4e})",
        "Rckp   ckps  ckp  500",
        "Rckn   ckns  ckn  500",
        f"Vdp    dps   0  pwl(\n{pwl_text(data)})",
        f"Vdn    dns   0  pwl(\n{pwl_text(inverse)})",
        "Rdp    dps   dp   500",
        "Rdn    dns   dn   500",
        "xck    ckp ckn ck en vdd 0 cml2cmos",
        "xdt    dp dn d en vdd 0 cml2cmos",
        "Cw_ck  ck    0  15f",
        "Cw_d   d     0  6f",
        "xdm    d ck 0 q0 q1 q2 q3 vdd 0 demux",
        f".save {CAPTURE_NODES}",
        "",
    ]) + transient_control("2p", stop, "10p", f"wrdata capture.txt {CAPTURE_NODES}", options="klu rshunt=1e12")
