"""pattern: bits read back wrong out of 128, and a check that each access raises one wordline."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import bit_errors, count_wordline_pulses, sample_bits
from measure.report import check_conditions, emit, run_post
from measure.wrdata import read_vectors, require
import stimulus


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "pattern.dat")
    t = require(vectors, "time")
    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    wordlines = [require(vectors, f"v(xsram.wl{row})") for row in range(stimulus.ROWS)]

    cycles = stimulus.pattern_cycles()
    starts = [cycle.start(index) for index, cycle in enumerate(cycles)]

    # every access, read or write, must raise exactly one wordline (DR6)
    windows = [(start, start + stimulus.PERIOD) for start in starts]
    counts = count_wordline_pulses(t, wordlines, vdd, windows)
    wrong = [index for index, count in enumerate(counts) if count != 1]

    reads, expected = [], {}
    for index, cycle in enumerate(cycles):
        if cycle.operation != "read":
            continue
        bits = sample_bits(t, douts, vdd, starts[index] + stimulus.SAMPLE)
        reads.append((index, bits))
        expected[index] = stimulus.data_bits(cycle.data)
        if bits != expected[index]:
            got = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
            print(f"cycle {index}: read word {cycle.word} as {got}, wrote {cycle.data:08b}", file=sys.stderr)

    errors = bit_errors(reads, expected)
    if wrong:
        print(f"cycles {wrong} raised {[counts[i] for i in wrong]} wordlines, not one", file=sys.stderr)
        # a decoder that raises more or fewer rows makes every read suspect
        errors = 128
    emit("wordline_faults", len(wrong), ".0f")
    emit("bit_errors", errors, ".0f")


if __name__ == "__main__":
    run_post("pattern", main)
