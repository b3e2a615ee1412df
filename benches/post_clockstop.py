"""clockstop: reads of row 15 after stopped clocks, and the lowest bitline while they were stopped."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import check_conditions, emit, run_post
from measure.waveform import find_crossing, lowest
from measure.wrdata import read_vectors, require
import stimulus

BITLINES = [f"v(xsram.{side}{column})" for side in ("bl", "blb") for column in range(2 * stimulus.BITS)]
WORDLINES = [f"v(xsram.wl{row})" for row in stimulus.LIVE_ROWS]
CONTROLS = ["v(xsram.precharge_bi)", "v(xsram.wl_eni)", "v(xsram.write_eni)", "v(xsram.sense_eni)"]

# Each stop is read from two steps after it begins. Until then the bitlines
# still carry the end of the read before it: as sense_en falls, the data lines
# share their charge back onto the read columns (down to 1.08 V at tt and
# 1.21 V at ff in the first runs of this bench, extracted core), and the column
# select switches at the CLK rise. Precharge restored both within 1 ns.
SETTLE = 2 * stimulus.STEP


def check_clocks(t, clk, clk8, vdd):
    """The stimulus must have stopped the clocks as planned: CLK alone in the first
    window, with clk8 rising on, and neither clock crossing in the second."""
    (clk_start, clk_end), (freeze_start, freeze_end) = stimulus.clockstop_windows()
    half = vdd / 2
    if find_crossing(t, clk, half, "rise", after=clk_start - stimulus.STEP, before=clk_end - stimulus.STEP) is not None:
        raise MeasureError("CLK rises while it should be held low")
    if find_crossing(t, clk8, half, "rise", after=clk_start, before=clk_end) is None:
        raise MeasureError("clk8 does not run while CLK is held low")
    for name, clock in (("CLK", clk), ("clk8", clk8)):
        if find_crossing(t, clock, half, "either", after=freeze_start, before=freeze_end) is not None:
            raise MeasureError(f"{name} moves while both clocks should be frozen")


def read_errors(t, douts, vdd, cycles):
    """Bits wrong over every read, each sampled once it has completed; a bit with
    no valid level counts as wrong. The wrong reads are listed on stderr."""
    wrong = 0
    for index, cycle in enumerate(cycles):
        if cycle.operation != "read":
            continue
        bits = sample_bits(t, douts, vdd, stimulus.clockstop_sample(cycle))
        want = stimulus.data_bits(cycle.data)
        missed = sum(got != expected for got, expected in zip(bits, want))
        if missed:
            shown = "".join("x" if bit is None else str(bit) for bit in reversed(bits))
            print(f"cycle {index} (read word {cycle.word}): dout {shown}, expected {cycle.data:08b}",
                  file=sys.stderr)
        wrong += missed
    return wrong


def stop_notes(t, vectors, vdd):
    """Controls and wordlines that moved while the clocks were stopped, once the
    command before has ended, for stderr."""
    notes = []
    for start, stop in stimulus.clockstop_windows():
        window = (t >= start + SETTLE) & (t <= stop)
        for name in CONTROLS + WORDLINES:
            highest = require(vectors, name)[window].max()
            if highest > 0.1 * vdd:
                notes.append(f"{name} reaches {highest:.3f} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return notes


def rises(t, v, vdd, start, stop):
    """How many times v rises through vdd/2 between start and stop."""
    count, when = 0, start
    while (when := find_crossing(t, v, vdd / 2, "rise", after=when, before=stop)) is not None:
        count += 1
        when = np.nextafter(when, np.inf)
    return count


def wordline_notes(t, vectors, vdd, cycles):
    """Every command must raise its own wordline once and no other; wordline
    pulses that break this are listed on stderr."""
    notes = []
    frozen = stimulus.clockstop_windows()[1]
    for index, cycle in enumerate(cycles):
        start = cycle.start(0)
        stop = start + stimulus.PERIOD + (stimulus.FREEZE if start < frozen[0] < start + stimulus.PERIOD else 0)
        addressed = f"v(xsram.wl{cycle.word >> 1})"
        for name in WORDLINES:
            pulses = rises(t, require(vectors, name), vdd, start, min(stop, t[-1]))
            if pulses != int(name == addressed):
                notes.append(f"cycle {index} ({cycle.operation} word {cycle.word}): {name} rises {pulses} times")
    return notes


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "clockstop.dat")
    t = require(vectors, "time")
    clk = require(vectors, "v(clk)")
    clk8 = require(vectors, "v(clk8)")
    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    cycles = stimulus.clockstop_cycles()
    if t[-1] < stimulus.clockstop_sample(cycles[-1]):
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the last read is sampled")
    check_clocks(t, clk, clk8, vdd)

    emit("bits_wrong", read_errors(t, douts, vdd, cycles), ".0f")

    # each stop with its ends interpolated, where a falling bitline is lowest
    emit("bitline_low_v", min(lowest(t, require(vectors, name), start + SETTLE, stop)
                              for start, stop in stimulus.clockstop_windows() for name in BITLINES), ".4f")

    for note in stop_notes(t, vectors, vdd) + wordline_notes(t, vectors, vdd, cycles):
        print(note, file=sys.stderr)


if __name__ == "__main__":
    run_post("clockstop", main)
