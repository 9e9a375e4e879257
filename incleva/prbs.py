# ==============================================================================
# prbs.py  -  PRBS patterns and PWL source writers
# ==============================================================================

import numpy as np

# ------------------------------------------------------------------------------
# Pattern generators
# ------------------------------------------------------------------------------

POLYNOMIALS = {7: (7, 6), 9: (9, 5), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Fibonacci LFSR sequence x^a + x^b + 1, as a list of 0/1.

    The register starts at all ones unless seed (a non-zero integer) is given.
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order} polynomial here")
    tap_a, tap_b = POLYNOMIALS[order]
    state = (1 << order) - 1 if seed is None else int(seed) & ((1 << order) - 1)
    if state == 0:
        raise ValueError("an all-zero LFSR state never leaves zero")
    bits = []
    for _ in range(count):
        new = ((state >> (tap_a - 1)) ^ (state >> (tap_b - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return bits


# ------------------------------------------------------------------------------
# Piecewise-linear sources
# ------------------------------------------------------------------------------

def nrz_points(bits, ui, edge, high, low, start=0.0, idle=None):
    """Corner points of an NRZ waveform: bit k spans start + k*ui.

    Each transition is a linear ramp of length edge centred on the bit
    boundary, so a 0-1-0 pulse is ui wide at its 50 % points. Before start
    the source holds idle, if given, and otherwise the first bit.
    """
    if edge <= 0 or edge >= ui:
        raise ValueError("the edge must be positive and shorter than a UI")
    if not bits:
        raise ValueError("no bits")
    level = [high if bit else low for bit in bits]
    if idle is None:
        points = [(0.0, level[0])]
    else:
        points = [(0.0, idle), (start - edge / 2, idle), (start + edge / 2, level[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = start + k * ui
            points.append((boundary - edge / 2, level[k - 1]))
            points.append((boundary + edge / 2, level[k]))
    points.append((start + len(bits) * ui, level[-1]))
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("the bit train starts too early for its first edge")
    return points


def pwl_text(points):
    """The body of a SPICE PWL source, one point per line."""
    return "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in points)


def pwl_function(points, hold=1e-9):
    """A behavioural pwl(time, ...) expression through the points, one pair a line.

    A B source sets no breakpoints, unlike a PWL voltage source, so a noise or
    data waveform forces no extra time steps. Its pwl() extrapolates the end
    segments, so the last value is repeated hold seconds later to keep the
    waveform flat after the last point.
    """
    if len(points) < 2:
        raise ValueError("a pwl needs at least two points")
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("pwl times must rise")
    if times[0] > 0:
        raise ValueError("a pwl must start at time zero, or it extrapolates back to it")
    extended = list(points) + [(times[-1] + hold, points[-1][1])]
    pairs = ",\n".join(f"+ {t:.6e}, {v:.6e}" for t, v in extended)
    return f"pwl(time,\n{pairs})"


def write_pwl(path, points):
    """A file of time/value pairs for ngspice's pwl(file=...) form."""
    with open(path, "w") as handle:
        for t, v in points:
            handle.write(f"{t:.6e} {v:.6e}\n")


def noise_points(rms, step, duration, seed):
    """Seeded white Gaussian noise as PWL points, one every step seconds.

    Linear interpolation between independent samples leaves the rms at the
    sample instants equal to rms, with its power below about 1/(2 step).
    """
    if rms < 0 or step <= 0 or duration <= step:
        raise ValueError("noise needs rms >= 0, a positive step and a longer duration")
    count = int(np.ceil(duration / step)) + 1
    samples = np.random.default_rng(seed).normal(0.0, rms, count)
    return [(k * step, float(value)) for k, value in enumerate(samples)]
