# ==============================================================================
# lane_analysis.py  -  bit errors, eye, phase and power of a lane run
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from incleva.bits import alignment_errors, best_alignment, sample_bits, words_to_stream
from incleva.decks import UI
from incleva.eye import crossing_offsets, eye_height, eye_width
from incleva.spice import SimulationError
from incleva.waves import WaveError, column, crossings

SETTLE_BITS   = 32
COMPARE_BITS  = 127
END_BITS      = 16
ALIGN_SKIP    = 8
ALIGN_SPAN    = 32

# rdata bit that carries each serial position of a word, oldest first
SERIAL_ORDER  = (0, 1, 2, 3, 4, 5, 6, 7)


class LaneError(ValueError):
    """A lane or model result that cannot be measured from what was given."""


# ------------------------------------------------------------------------------
# Sampling instants and their bits
# ------------------------------------------------------------------------------

def instant_bits(time, data, instants, sent, skip=ALIGN_SKIP, span=ALIGN_SPAN):
    """Index into sent of the bit sampled at each instant.

    The signs at instants skip to skip + span are matched against sent. A
    match with more than a quarter of those bits wrong is no alignment.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size < skip + span:
        raise LaneError(f"{instants.size} sampling instants, fewer than the {skip + span} needed to align")
    signs = (np.interp(instants, time, data) > 0).astype(int)
    where, errors = best_alignment(signs[skip:skip + span], list(sent))
    if errors > span // 4:
        raise LaneError(f"the sampled bits match the sent pattern with {errors} of {span} wrong at best")
    return where - skip + np.arange(instants.size)


def compared(index, first=SETTLE_BITS, count=COMPARE_BITS):
    """Mask of the instants whose bits are the compared ones."""
    mask = (index >= first) & (index < first + count)
    if np.count_nonzero(mask) < count:
        raise LaneError(f"only {np.count_nonzero(mask)} of the {count} compared bits were sampled")
    return mask


def data_phase(time, data, instants, zero_ui, ui=UI):
    """Data phase against the detector's zero, in UI.

    As in bench pdgain, a positive phase is early data, so the clock samples
    late. Each crossing counts from the midpoint of the instants around it.
    """
    since, until = crossing_offsets(time, data, instants)
    return float(((until - since) / 2).mean() / ui - zero_ui)


def eye_figures(time, data, instants, sent, zero_ui):
    """Height, width and end phase of the latch-input eye over the compared bits."""
    instants = np.asarray(instants, dtype=float)
    index = instant_bits(time, data, instants, sent)
    inside = compared(index)
    chosen = instants[inside]
    bits = np.asarray(sent)[index[inside]]
    return {
        "eye_height_mv": eye_height(np.interp(chosen, time, data), bits) * 1e3,
        "eye_width_ui": eye_width(time, data, chosen, UI),
        "phase_error_end_ui": data_phase(time, data, chosen[-END_BITS:], zero_ui),
    }


def model_eye_error(model_width, lane_width):
    """|model - transistors| / transistors, in percent."""
    if not (math.isfinite(model_width) and math.isfinite(lane_width)) or lane_width <= 0:
        raise LaneError(f"no eye-width error from a model width {model_width} and a transistor width {lane_width}")
    return abs(model_width - lane_width) / lane_width * 100


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

MODEL_KEYS = ("band", "vctrl_v", "lock_us", "pd_zero_ui", "data_phase_ui", "start_phase_ui", "ui_s", "bits",
              "step_s", "noise_v_rms", "rj_ps_rms")


def read_model_lane(path):
    """Figures, clock instants and waveform of the model's lane output."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no model lane output")
    figures, clock, wave = {}, [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable number in {raw!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise WaveError(f"{path}:{number}: NaN or infinity")
        if key == "clock" and len(numbers) == 1:
            clock.append(numbers[0])
        elif key == "wave" and len(numbers) == 2:
            wave.append(numbers)
        elif key in MODEL_KEYS and len(numbers) == 1 and key not in figures:
            figures[key] = numbers[0]
        else:
            raise WaveError(f"{path}:{number}: unexpected record {raw!r}")
    missing = [key for key in MODEL_KEYS if key not in figures]
    if missing:
        raise WaveError(f"{path}: no " + ", ".join(missing))
    if len(wave) < 2 or len(clock) < 2:
        raise WaveError(f"{path}: {len(wave)} waveform points and {len(clock)} clock instants")
    wave = np.array(wave)
    if np.any(np.diff(wave[:, 0]) <= 0) or np.any(np.diff(clock) <= 0):
        raise WaveError(f"{path}: times do not rise")
    return figures, np.array(clock), wave[:, 0], wave[:, 1]


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def analyse(table, victim, start, vdd, zero_ui):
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
    chosen = np.nonzero(usable)[0][:((COMPARE_BITS + 7) // 8) * 8]
    if chosen.size < COMPARE_BITS:
        raise SimulationError(f"only {chosen.size} bits after settling reached the demultiplexers")
    errors = int(np.count_nonzero(np.array(stream)[chosen] != sent[index[chosen]]))

    # latch-input eye and phase at the detector clock edges
    edges = crossings(time, ck, 0.0, "both")
    instants = edges[(edges > start + 2 * UI) & (edges < time[-1] - 2 * UI)]
    figures = eye_figures(time, data, instants, sent, zero_ui)
    index = instant_bits(time, data, instants, sent)
    early = instants[(index >= ALIGN_SKIP) & (index < ALIGN_SKIP + END_BITS)]
    phase_start = data_phase(time, data, early, zero_ui)

    # board power over the compared bits
    span = (time >= start + SETTLE_BITS * UI) & (time <= start + (SETTLE_BITS + COMPARE_BITS) * UI)
    power = -np.trapezoid(column(table, "v(vboard)")[span] * column(table, "i(vboard)")[span], time[span]) \
        / (time[span][-1] - time[span][0])
    return {
        "bit_errors": errors,
        "bits_compared": int(chosen.size),
    } | figures | {
        "energy_pj_per_bit": power / 1.25e9 * 1e12,
        "phase_error_start_ui": phase_start,
    }


# ------------------------------------------------------------------------------
# Demultiplexer capture timing
# ------------------------------------------------------------------------------

PUSH_OUT       = 0.10          # clock-to-output growth that bounds setup and hold
REFERENCE_AWAY = 200e-12       # data this far from the last capture leaves clock-to-output settled
LATENCY_BITS   = 24            # longest delay from the source to a capture flop, in bits
DEMUXES        = ("xdmodd", "xdmeven")


def sweep_points(time, data, clock, output, level):
    """Data change less clock edge, clock to output and output level of each edge of a sweep.

    Each clock edge must see at most one data change within half a period.
    Edges that caught the new data go to the first list, edges that kept the
    old data to the second. An edge whose output did not move is the one
    where the capture changed sides, and is left out. An output that crosses
    more than once after an edge has an infinite delay.
    """
    edges = crossings(time, clock, level, "rise")
    changes = crossings(time, data, level, "both")
    moves = crossings(time, output, level, "both")
    if edges.size < 3 or changes.size < 2:
        raise LaneError(f"{edges.size} clock edges and {changes.size} data changes in the sweep")
    caught, kept = [], []
    for edge, following in zip(edges, edges[1:]):
        half = (following - edge) / 2
        near = changes[np.abs(changes - edge) < half]
        if near.size > 1:
            raise LaneError(f"{near.size} data changes within half a period of the clock edge at {edge:.4e} s")
        after = moves[(moves > edge) & (moves < following)]
        if near.size == 0 or after.size == 0:
            continue
        new = np.interp(near[0] + half / 2, time, data) > level
        held = np.interp(following, time, output) > level
        delay = after[0] - edge if after.size == 1 else math.inf
        (caught if held == new else kept).append((near[0] - edge, delay, int(held)))
    return caught, kept


def push_out_point(points, push=PUSH_OUT):
    """Offset at which clock-to-output first exceeds (1 + push) times its settled value.

    points run from the data change farthest from the clock edge to the
    nearest. The settled value is the median delay of the points at least
    REFERENCE_AWAY from the nearest one. Where no point exceeds the limit
    the nearest offset is returned, which can only overstate setup or hold.
    """
    if len(points) < 2:
        raise LaneError(f"{len(points)} sweep points on one side of the capture; the sweep misses the flop")
    offsets = np.array([point[0] for point in points])
    delays = np.array([point[1] for point in points])
    far = np.abs(offsets - offsets[-1]) >= REFERENCE_AWAY
    if np.count_nonzero(far) < 3 or not np.all(np.isfinite(delays[far])):
        raise LaneError("fewer than three settled sweep points on one side of the capture")
    limit = (1 + push) * float(np.median(delays[far]))
    over = np.nonzero(delays > limit)[0]
    if over.size == 0:
        return float(offsets[-1])
    k = int(over[0])
    if k == 0:
        raise LaneError("the farthest sweep point already exceeds the clock-to-output limit")
    if not math.isfinite(delays[k]):
        return float(offsets[k - 1])
    share = (limit - delays[k - 1]) / (delays[k] - delays[k - 1])
    return float(offsets[k - 1] + share * (offsets[k] - offsets[k - 1]))


def flop_timing(time, data, clock, output, level, push=PUSH_OUT):
    """Setup and hold of a flop, in seconds, from a sweep of its data edge against its clock.

    Setup is how long before the clock edge the data must change, hold how
    long after it the data must stay, each where the clock-to-output delay
    has grown by push. Rising and falling outputs differ in delay, so each
    is judged on its own and the larger setup and hold are kept.
    """
    caught, kept = sweep_points(time, data, clock, output, level)
    setup, hold = [], []
    for value in (0, 1):
        setup.append(-push_out_point(sorted(point[:2] for point in caught if point[2] == value), push))
        hold.append(push_out_point(sorted((point[:2] for point in kept if point[2] == value), reverse=True), push))
    return max(setup), max(hold)


def capture_index(time, data, edges, level, sent, start, ui=UI, latency=LATENCY_BITS):
    """Index into sent of the bit that each clock edge captures.

    One edge captures every second bit. Of the lags up to latency bits after
    the edge's own bit at the source, the one whose captured levels best
    match sent is taken; more than a quarter wrong is no alignment.
    """
    edges = np.asarray(edges, dtype=float)
    sent = np.asarray(sent, dtype=int)
    if edges.size < SETTLE_BITS:
        raise LaneError(f"only {edges.size} capture edges")
    values = (np.interp(edges, time, data) > level).astype(int)
    count = np.arange(edges.size)
    latest = int(math.floor((edges[0] - start) / ui))
    best = None
    for lag in range(latency + 1):
        index = latest - lag + 2 * count
        valid = (index >= 0) & (index < sent.size)
        if np.count_nonzero(valid) < SETTLE_BITS:
            continue
        errors = np.count_nonzero(values[valid] != sent[index[valid]]) / np.count_nonzero(valid)
        if best is None or errors < best[0]:
            best = (errors, index)
    if best is None or best[0] > 0.25:
        raise LaneError("the captured levels match the sent pattern at no lag")
    return best[1]


def capture_margins(time, data, clock, level, sent, start, setup, hold, first=SETTLE_BITS, count=COMPARE_BITS):
    """Least setup and least hold slack of one capture flop over the compared bits, in seconds.

    Setup slack is the time from the last data change to the clock edge less
    the flop's setup, hold slack the time from the edge to the next change
    less its hold.
    """
    edges = crossings(time, clock, level, "rise")
    changes = crossings(time, data, level, "both")
    index = capture_index(time, data, edges, level, sent, start)
    chosen = edges[(index >= first) & (index < first + count)]
    if chosen.size < count // 4:
        raise LaneError(f"only {chosen.size} capture edges fall on the compared bits")
    after = np.searchsorted(changes, chosen)
    if after.min() == 0 or after.max() == changes.size:
        raise LaneError("a compared capture edge has no data change before or after it")
    return float((chosen - changes[after - 1]).min() - setup), float((changes[after] - chosen).min() - hold)


def capture_figures(table, victim, start, vdd, setup, hold):
    """Least setup and hold slack over both demultiplexers' capture flops, in ps."""
    time = table["time"]
    margins = [capture_margins(time, column(table, f"v(xlane.{name}.dd)"), column(table, f"v(xlane.{name}.ckd)"),
                               vdd / 2, victim, start, setup, hold) for name in DEMUXES]
    setup_slack = min(margin[0] for margin in margins)
    hold_slack = min(margin[1] for margin in margins)
    return {
        "capture_slack_ps": min(setup_slack, hold_slack) * 1e12,
        "capture_setup_slack_ps": setup_slack * 1e12,
        "capture_hold_slack_ps": hold_slack * 1e12,
        "capture_setup_ps": setup * 1e12,
        "capture_hold_ps": hold * 1e12,
    }
