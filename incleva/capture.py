# ==============================================================================
# capture.py  -  demultiplexer capture slack at the eye floor
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from incleva import cputime
from incleva.bits import sample_bits
from incleva.decks import UI, controls, supply
from incleva.eye import eye_height
from incleva.lane import capture_timing
from incleva.lane_analysis import DEMUXES, LATENCY_BITS, LaneError, capture_margins, data_phase, instant_bits
from incleva.lane_plan import PARK_V
from incleva.prbs import nrz_points, pwl_function
from incleva.spice import SimulationError, environment, run_deck, subckt_nets, transient_control
from incleva.waves import WaveError, column, crossings, read_wrdata

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

EYE_FLOOR     = 0.060          # V differential at the latch input
EYE_TOLERANCE = 0.003
PHASE_LIMIT   = 0.1            # UI from the detector's zero
WORD_BITS     = 8
RUN           = 4
FRAME         = (1, 1, 0, 0)   # toggles both half-rate streams
LEAD_FRAMES   = 2
TAIL_FRAMES   = 3

# The ring is replaced by its outputs at 625 MHz: a sine at its common mode
# below vdd and differential swing (V) behind its load resistors, as measured
# on the extracted ring at each corner. The ring's own edges take 328 to 337 ps
# from 20 to 80 %, as a sine does.
RING = {
    "tt":      (0.170, 0.373),
    "ss_hot":  (0.165, 0.336),
    "ss_cold": (0.160, 0.366),
    "ff_cold": (0.181, 0.392),
}
RING_OHMS     = 446
CLOCK_START   = 1.0e-9

# The CTLE is replaced by its 170 ohm loads and 0.3 pF output capacitor. A
# 400 ps ramp gives about 280 ps from 20 to 80 % at the latches, inside the
# 177 to 317 ps of the CTLE's edges in the lane, and leaves the isolated bits
# at the eye floor. The data crosses midway between the clock crossings at the
# latches, behind about 100 ps of clock mux.
CTLE_OHMS     = 170
CTLE_FARADS   = 0.3e-12
CTLE_DROP     = 0.17
DATA_EDGE     = 400e-12
DATA_SWING    = 0.0634
DATA_START    = CLOCK_START + 0.4e-9

# a 50 ps cap read the ff_cold slack 13 ps low against 20 ps
MAX_STEP      = 20e-12
WAVES         = "floor.txt"


class CaptureError(ValueError):
    """A capture run that cannot be judged, or whose words are wrong."""


def floor_pattern(run=RUN, width=WORD_BITS):
    """Isolated ones after runs of zeros, then isolated zeros after runs of ones.

    run + 1 must be coprime with width, so that the isolated bits of each
    polarity fall once at every position of a word, whatever the divider's
    phase.
    """
    if run < 1 or math.gcd(run + 1, width) != 1:
        raise ValueError(f"runs of {run} do not bring the isolated bits to every position of a {width}-bit word")
    bits = []
    for level in (0, 1):
        for _ in range(width):
            bits += [level] * run + [1 - level]
        bits.append(level)
    return bits


def sent_bits():
    """Lead, body and tail, with the index and length of the body."""
    lead = list(FRAME) * LEAD_FRAMES
    body = floor_pattern(RUN)
    return lead + body + list(FRAME) * TAIL_FRAMES, len(lead), len(body)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

NODES   = " ".join(f"v(rdata{k})" for k in range(WORD_BITS)) + " v(rclk) " + \
    " ".join(f"v({name}.dd) v({name}.ckd)" for name in DEMUXES)
SAVED   = f"v(dp) v(dn) v(ckp) v(ckn) {NODES}"
WRITTEN = f"v(dp)-v(dn) v(ckp)-v(ckn) {NODES}"

CIRCUIT = """
xbias    en vbn vbp vcm vpark vdd 0                                       bias

* loads on the ring outputs
xdiv2    vcop vcon halfp halfn half vdd 0                                 div2
xmux     vcop vcon halfp halfn half ckp ckn en vdd 0                      clk_mux
xc2cvco  vcop vcon vcocmos en vdd 0                                       cml2cmos
Cw_vcocmos  vcocmos  0  20f

* detector, pump and filter
xpd      dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0   detector
xcp      errp errn refp refn fll_up fll_dn sel vctrl cp_en vbn vbp vdd 0  cp
xlf      vctrl park vpark 0                                               loop_filter

* converters
xc2ceven evp evn even en vdd 0                                            cml2cmos
xc2codd  odp odn odd en vdd 0                                             cml2cmos
xc2cck   ckp ckn ckcmos en vdd 0                                          cml2cmos
xc2cckn  ckn ckp ckcmosn en vdd 0                                         cml2cmos
Cw_even     even     0  6f
Cw_odd      odd      0  6f
Cw_ckcmos   ckcmos   0  15f
Cw_ckcmosn  ckcmosn  0  10f

* demultiplexers and word divider
xdmodd   odd  ckcmosn load rdata0 rdata2 rdata4 rdata6 vdd 0              demux
xdmeven  even ckcmos  load rdata1 rdata3 rdata5 rdata7 vdd 0              demux
xwdiv    ckcmos en load rclk vdd 0                                        wdiv
"""


def ring_lines(corner):
    if corner not in RING:
        raise SimulationError(f"no ring output is recorded for corner {corner!r}")
    drop, swing = RING[corner]
    return "".join(f"Vring{side} ring{side} 0 sin({{vdd-{drop:g}}} {sign * swing / 4:g} {0.5 / UI:g} {CLOCK_START:g})\n"
                   f"Rring{side} ring{side} vco{side} {RING_OHMS}\n" for side, sign in (("p", 1), ("n", -1)))


def data_lines(sent):
    points = nrz_points(sent, UI, DATA_EDGE, DATA_SWING / 4, -DATA_SWING / 4, DATA_START)
    lines = ""
    for side, sign in (("p", 1), ("n", -1)):
        wave = pwl_function([(t, sign * v) for t, v in points])
        lines += f"Bd{side} ds{side} 0 v = {{vdd-{CTLE_DROP:g}}} + {wave}\nRd{side} ds{side} d{side} {CTLE_OHMS}\n"
    return lines + f"Cdata dp dn {CTLE_FARADS:g}\n"


def floor_deck(env, sent):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    _, internal = subckt_nets(netlist, "loop_filter")
    held = " ".join(f"v({net})={PARK_V}" for net in ["vctrl"] + [f"xlf.{net}" for net in internal])
    stop = DATA_START + len(sent) * UI
    head = "\n".join([
        f"* capture at the eye floor, {EYE_FLOOR * 1e3:g} mVppd at the latch input",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {Path.cwd() / 'levels' / 'detector.spice'}",
        "",
    ])
    return head + supply(0) + controls(None, cp_enable=True) + ring_lines(env["SIGNOFF_CORNER"]) + \
        data_lines(sent) + CIRCUIT + f".ic {held}\n.save {SAVED}\n" + \
        transient_control("2p", stop, MAX_STEP, f"wrdata {WAVES} {WRITTEN}\nrusage all", options="klu rshunt=1e12")


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

def word_index(time, rclk, level, start, ui=UI, width=WORD_BITS):
    """rclk's rising edges, and the index of the bit that the source was sending at each."""
    captures = crossings(time, rclk, level, "rise")
    if captures.size < 4:
        raise CaptureError(f"only {captures.size} rising edges of rclk")
    if np.any(np.abs(np.diff(captures) / (width * ui) - 1) > 0.1):
        raise CaptureError("rclk's rising edges are not one word apart")
    return captures, int(math.floor((captures[0] - start) / ui)) + width * np.arange(captures.size)


def word_errors(time, rdata, rclk, level, sent, start, first, count, ui=UI, latency=LATENCY_BITS):
    """Words that hold only bits first to first + count - 1 of sent, and how many of them are wrong.

    rdata[0] holds the oldest bit of a word. Of the lags up to latency bits
    behind rclk, the one whose words best match sent is taken.
    """
    width = len(rdata)
    sent = np.asarray(sent, dtype=int)
    captures, newest = word_index(time, rclk, level, start, ui, width)
    words = sample_bits(time, rdata, captures, level)
    best = None
    for lag in range(latency + 1):
        oldest = newest - lag - (width - 1)
        inside = (oldest >= first) & (oldest + width <= first + count)
        if not inside.any():
            continue
        expected = sent[oldest[inside, None] + np.arange(width)]
        wrong = int(np.count_nonzero((words[inside] != expected).any(axis=1)))
        checked = int(np.count_nonzero(inside))
        if best is None or wrong / checked < best[1] / best[0]:
            best = (checked, wrong)
    needed = count // width - 1
    if best is None or best[0] < needed:
        raise CaptureError(f"{0 if best is None else best[0]} captured words hold only checked bits, "
                           f"against the {needed} that fit")
    return best


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def latch_input(time, data, clock, sent, first, count, start=DATA_START):
    """Eye height in V and data phase in UI at the detector's clock crossings over the checked bits."""
    instants = crossings(time, clock, 0.0, "both")
    instants = instants[(instants > start + UI) & (instants < time[-1] - UI)]
    index = instant_bits(time, data, instants, sent)
    inside = (index >= first) & (index < first + count)
    if np.count_nonzero(inside) < count - 1:
        raise CaptureError(f"only {np.count_nonzero(inside)} of the {count} checked bits were sampled at the latches")
    chosen = instants[inside]
    height = eye_height(np.interp(chosen, time, data), np.asarray(sent)[index[inside]])
    return height, data_phase(time, data, chosen, 0.0)


def judge(table, sent, first, count, vdd, setup, hold, start=DATA_START):
    """Figures of a floor run. A wrong word, or a stimulus off the floor or the detector's zero, fails."""
    time = table["time"]
    level = vdd / 2

    height, phase = latch_input(time, column(table, "v(dp)-v(dn)"), column(table, "v(ckp)-v(ckn)"), sent, first,
                                count, start)
    if abs(height - EYE_FLOOR) > EYE_TOLERANCE:
        raise CaptureError(f"the latch-input eye is {height * 1e3:.1f} mVppd, off the {EYE_FLOOR * 1e3:g} mVppd floor")
    if abs(phase) > PHASE_LIMIT:
        raise CaptureError(f"the data sits {phase:+.3f} UI from the detector's zero")

    rdata = [column(table, f"v(rdata{k})") for k in range(WORD_BITS)]
    words, wrong = word_errors(time, rdata, column(table, "v(rclk)"), level, sent, start, first, count)
    if wrong:
        raise CaptureError(f"{wrong} of {words} words differ from the bits sent")

    margins = [capture_margins(time, column(table, f"v({name}.dd)"), column(table, f"v({name}.ckd)"), level, sent,
                               start, setup, hold, first, count) for name in DEMUXES]
    setup_slack = min(margin[0] for margin in margins)
    hold_slack = min(margin[1] for margin in margins)
    return {
        "capture_slack_ps": min(setup_slack, hold_slack) * 1e12,
        "capture_setup_slack_ps": setup_slack * 1e12,
        "capture_hold_slack_ps": hold_slack * 1e12,
        "capture_setup_ps": setup * 1e12,
        "capture_hold_ps": hold * 1e12,
        "bits_checked": words * WORD_BITS,
        "latch_eye_mv": height * 1e3,
        "data_phase_ui": phase,
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    meter = cputime.Meter()

    setup, hold = capture_timing(env, folder)
    flop_seconds = meter.lap()

    sent, first, count = sent_bits()
    run_deck(folder, "floor", floor_deck(env, sent), [WAVES])
    figures = judge(read_wrdata(folder / WAVES), sent, first, count, float(env["SIGNOFF_VDD"]), setup, hold)
    figures |= {
        "cpu_seconds_flop": flop_seconds,
        "cpu_seconds_floor": meter.lap(),
        "cpu_seconds": meter.total(own=True),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (CaptureError, LaneError, SimulationError, WaveError, OSError, ValueError) as error:
        print(f"capture: {error}", file=sys.stderr)
        sys.exit(1)
