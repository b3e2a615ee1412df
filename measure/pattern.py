"""Read-back checks of the pattern bench.

    sample_bits(t, douts, vdd, when) -> list[int | None]
    bit_errors(reads, expected, total_bits=128) -> int
    count_wordline_pulses(t, wordlines, vdd, windows) -> list[int]

A read is a pair (read number, bits), and expected maps each read number of
the pattern to its bits. Bits are 0, 1 or None (no valid level), in the order
of the data outputs.
"""

from measure import MeasureError
from measure.waveform import _half, find_crossing, value_at

LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7


def sample_bits(t, douts, vdd, when):
    """Logic level of every output at time when: 0 up to 0.3 vdd, 1 from 0.7 vdd, else None."""
    _half(vdd)
    bits = []
    for dout in douts:
        value = value_at(t, dout, when)
        if value <= LOW_FRACTION * vdd:
            bits.append(0)
        elif value >= HIGH_FRACTION * vdd:
            bits.append(1)
        else:
            bits.append(None)
    return bits


def bit_errors(reads, expected, total_bits=128):
    """Bits of the pattern not read back correctly; a missing read counts in full."""
    pattern_bits = sum(len(bits) for bits in expected.values())
    if pattern_bits != total_bits:
        raise MeasureError(f"the expected pattern holds {pattern_bits} bits, not {total_bits}")
    for number, bits in expected.items():
        if any(bit not in (0, 1) for bit in bits):
            raise MeasureError(f"expected bits of read {number} are not all 0 or 1: {bits}")

    correct = 0
    seen = set()
    for number, bits in reads:
        if number not in expected:
            raise MeasureError(f"read {number} is not in the pattern")
        if number in seen:
            raise MeasureError(f"read {number} appears twice")
        seen.add(number)
        if len(bits) != len(expected[number]):
            raise MeasureError(f"read {number} has {len(bits)} bits, expected {len(expected[number])}")
        if any(bit not in (0, 1, None) for bit in bits):
            raise MeasureError(f"read {number} holds bits other than 0, 1 or None: {bits}")
        correct += sum(bit == want for bit, want in zip(bits, expected[number]))
    return total_bits - correct


def count_wordline_pulses(t, wordlines, vdd, windows):
    """For every window (t0, t1), how many wordlines rise through vdd/2 within it."""
    half = _half(vdd)
    counts = []
    for start, stop in windows:
        if not stop > start:
            raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is empty")
        rising = [find_crossing(t, wordline, half, "rise", after=start, before=stop) for wordline in wordlines]
        counts.append(sum(when is not None for when in rising))
    return counts
