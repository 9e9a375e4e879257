# ==============================================================================
# eye.py  -  inner eye at the recovered sampling instants
# ==============================================================================

import numpy as np

from incleva.waves import crossings


class EyeError(ValueError):
    """An eye that cannot be measured from what was given."""


# ------------------------------------------------------------------------------
# Height
# ------------------------------------------------------------------------------

def eye_height(samples, bits):
    """Inner eye height: lowest sampled one less highest sampled zero.

    samples are the differential voltages at the sampling instants and bits
    the values sent in those bits. A closed eye gives a negative height.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if samples.size != bits.size or samples.size == 0:
        raise EyeError("samples and bits must be equal, non-empty lists")
    if not (bits == 1).any() or not (bits == 0).any():
        raise EyeError("an eye needs both ones and zeros")
    return float(samples[bits == 1].min() - samples[bits == 0].max())


# ------------------------------------------------------------------------------
# Width and phase
# ------------------------------------------------------------------------------

def crossing_offsets(time, value, instants):
    """Each data crossing between the instants, timed from its neighbours.

    Crossings of value through 0 V between the first and last instant are
    returned as two arrays in seconds: time since the instant before each
    crossing, and time to the instant after it.
    """
    instants = np.sort(np.asarray(instants, dtype=float))
    if instants.size < 2:
        raise EyeError("fewer than two sampling instants")
    edges = crossings(time, value, 0.0, "both")
    edges = edges[(edges > instants[0]) & (edges < instants[-1])]
    if edges.size == 0:
        raise EyeError("no data crossing between the sampling instants")
    index = np.searchsorted(instants, edges, side="right")
    return edges - instants[index - 1], instants[index] - edges


def eye_width(time, value, instants, ui):
    """Inner eye width at 0 V around the sampling instants, in UI.

    The right margin of an instant is the least time to the crossing after
    it, the left margin the least time from the crossing before the next
    instant; the width is their sum.
    """
    since, until = crossing_offsets(time, value, instants)
    return float((since.min() + until.min()) / ui)


def phase_error(time, value, instants, ui):
    """Mean crossing position less half the instant spacing, in UI.

    Positive when the data crossings come late, so the clock samples early.
    """
    since, until = crossing_offsets(time, value, instants)
    return float(((since - until) / 2).mean() / ui)
