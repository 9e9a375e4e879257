# ==============================================================================
# bits.py  -  bit alignment and error counting
# ==============================================================================

import numpy as np


class CompareError(ValueError):
    """Received bits that cannot be compared with what was sent."""


def alignment_errors(received, sent):
    """Errors of received against sent at every offset into sent."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0:
        raise CompareError("no received bits")
    if not np.isin(received, (0, 1)).all() or not np.isin(sent, (0, 1)).all():
        raise CompareError("bits must be 0 or 1")
    span = sent.size - received.size + 1
    if span < 1:
        raise CompareError("fewer bits sent than received")
    return [int(np.count_nonzero(sent[k:k + received.size] != received)) for k in range(span)]


def best_alignment(received, sent):
    """First offset into sent at which received matches best, and its errors."""
    errors = alignment_errors(received, sent)
    offset = int(np.argmin(errors))
    return offset, errors[offset]


def words_to_stream(words, width):
    """Serial order of parallel words whose bit 0 came first."""
    stream = []
    for word in words:
        stream.extend((int(word) >> bit) & 1 for bit in range(width))
    return stream


def sample_bits(time, traces, instants, threshold):
    """Logic levels of each trace at each instant, by linear interpolation.

    traces is a list of arrays; returns an array of shape (instants, traces).
    """
    if len(instants) == 0:
        raise CompareError("no sampling instants")
    levels = [np.interp(instants, time, trace) > threshold for trace in traces]
    return np.array(levels, dtype=int).T
