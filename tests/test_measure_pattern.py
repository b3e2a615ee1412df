import numpy as np
import pytest

from measure import MeasureError
from measure.pattern import bit_errors, count_wordline_pulses, sample_bits

VDD = 1.2
NS = 1e-9

WORDS = {read: [(read >> bit) & 1 for bit in range(16)] for read in range(8)}


def test_sample_bits():
    t = np.array([0.0, 1 * NS, 2 * NS])
    douts = [np.full(3, 0.1 * VDD), np.full(3, 0.5 * VDD), np.array([0.0, 0.0, VDD])]
    assert sample_bits(t, douts, VDD, 0.5 * NS) == [0, None, 0]
    assert sample_bits(t, douts, VDD, 1.8 * NS) == [0, None, 1]


def test_every_bit_right():
    reads = [(read, list(bits)) for read, bits in WORDS.items()]
    assert bit_errors(reads, WORDS) == 0
    assert bit_errors(reversed(reads), WORDS) == 0


def test_wrong_unsettled_and_missing_bits_count():
    reads = [(read, list(bits)) for read, bits in WORDS.items()]
    reads[2][1][0] ^= 1
    reads[5][1][15] = None
    assert bit_errors(reads, WORDS) == 2
    assert bit_errors(reads[:-1], WORDS) == 2 + 16
    assert bit_errors([], WORDS) == 128


def test_inconsistent_reads_raise():
    with pytest.raises(MeasureError, match="twice"):
        bit_errors([(0, WORDS[0]), (0, WORDS[0])], WORDS)
    with pytest.raises(MeasureError, match="not in the pattern"):
        bit_errors([(9, WORDS[0])], WORDS)
    with pytest.raises(MeasureError, match="15 bits"):
        bit_errors([(0, WORDS[0][:15])], WORDS)
    with pytest.raises(MeasureError, match="holds 64 bits, not 128"):
        bit_errors([], {read: WORDS[read] for read in range(4)})


def test_wordline_pulses_per_window():
    t = np.linspace(0, 4 * NS, 401)
    first = np.interp(t, [1.0 * NS, 1.1 * NS, 1.5 * NS, 1.6 * NS], [0.0, VDD, VDD, 0.0])
    second = np.interp(t, [2.0 * NS, 2.1 * NS, 2.5 * NS, 2.6 * NS], [0.0, VDD, VDD, 0.0])
    stuck = np.full_like(t, VDD)
    windows = [(0.5 * NS, 1.9 * NS), (1.9 * NS, 2.9 * NS), (2.9 * NS, 3.9 * NS), (0.5 * NS, 2.9 * NS)]
    assert count_wordline_pulses(t, [first, second, stuck], VDD, windows) == [1, 1, 0, 2]
