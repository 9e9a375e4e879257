# ==============================================================================
# lane_analysis.py  -  bit errors, eye and power of a lane run
# ==============================================================================

import numpy as np

from incleva.bits import alignment_errors, best_alignment, sample_bits, words_to_stream
from incleva.decks import UI
from incleva.eye import eye_height, eye_width, phase_error
from incleva.spice import SimulationError
from incleva.waves import column, crossings

SETTLE_BITS   = 32
COMPARE_BITS  = 127

# rdata bit that carries each serial position of a word, oldest first
SERIAL_ORDER  = (0, 1, 2, 3, 4, 5, 6, 7)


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
    edges = crossings(time, ck, 0.0, "both")
    instants = edges[(edges > start + (SETTLE_BITS + 2) * UI) & (edges < time[-1] - 2 * UI)]
    samples = np.interp(instants, time, data)
    signs = (samples > 0).astype(int)
    where, _ = best_alignment(signs[8:40], list(sent))
    sample_index = where - 8 + np.arange(len(samples))
    sample_bits_sent = sent[np.clip(sample_index, 0, len(sent) - 1)]
    inside = (sample_index >= SETTLE_BITS) & (sample_index < SETTLE_BITS + COMPARE_BITS)
    height = eye_height(samples[inside], sample_bits_sent[inside])
    width = eye_width(time, data, instants[inside], UI)

    # phase over bits 28 to 32
    early = edges[(edges > start + 27 * UI) & (edges < start + 34 * UI)]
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
