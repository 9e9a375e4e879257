# ==============================================================================
# test_bits.py  -  alignment, word order and sampling
# ==============================================================================

import numpy as np
import pytest

from incleva.bits import CompareError, best_alignment, sample_bits, words_to_stream
from incleva.prbs import prbs


def test_alignment_finds_offset_and_counts_errors():
    sent = prbs(7, 127 * 3)
    received = list(sent[40:40 + 127])
    assert best_alignment(received, sent) == (40, 0)
    received[5] ^= 1
    received[90] ^= 1
    assert best_alignment(received, sent) == (40, 2)


def test_inverted_stream_is_all_errors_not_a_match():
    sent = prbs(7, 127 * 3)
    received = [1 - b for b in sent[10:137]]
    offset, errors = best_alignment(received, sent)
    assert errors > 50


def test_alignment_rejects_bad_input():
    with pytest.raises(CompareError):
        best_alignment([], [0, 1])
    with pytest.raises(CompareError):
        best_alignment([0, 2], [0, 1, 0])
    with pytest.raises(CompareError):
        best_alignment([0, 1, 1], [0, 1])


def test_words_are_serialised_lsb_first():
    assert words_to_stream([0b00000001, 0b10000000], 8) == [1] + [0] * 7 + [0] * 7 + [1]
    assert words_to_stream([0b0110], 4) == [0, 1, 1, 0]


def test_sampling_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.0, 1.8, 1.8])
    falling = rising[::-1]
    got = sample_bits(time, [rising, falling], [0.5, 1.4, 1.6, 2.5], 0.9)
    assert got.tolist() == [[0, 1], [0, 1], [1, 0], [1, 0]]
    with pytest.raises(CompareError):
        sample_bits(time, [rising], [], 0.9)
