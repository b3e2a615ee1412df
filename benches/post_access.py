"""access: read access of the slower polarity and bitline split of the smaller one, far cell of bit 7."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import check_conditions, emit, run_post
from measure.waveform import (access_time, crossing, difference_at_edge, lowest, rise_time, split_at_edge, split_time,
                              widest_split, worst)
from measure.wrdata import read_vectors, require
import stimulus

# Offset sigma of the sense amplifier, 12.0 mV from the saoffset bench at ss,
# 100 C over 40 mismatch samples, schematic cells; split_time_ns is taken to a
# split of six of these.
OFFSET_SIGMA = 12.0e-3


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "access.dat")
    t = require(vectors, "time")
    clk = require(vectors, "v(clk)")
    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    sense_en = require(vectors, "v(xsram.sense_eni)")
    dl, dlb = require(vectors, "v(xsram.xio.dl7)"), require(vectors, "v(xsram.xio.dlb7)")
    sense_pin = require(vectors, "v(xsram.sense_en)")
    precharge_pin = require(vectors, "v(xsram.precharge_b)")
    datalines = [(require(vectors, f"v(xsram.xio.dl{bit})"), require(vectors, f"v(xsram.xio.dlb{bit})"))
                 for bit in range(stimulus.BITS)]

    cycles = stimulus.access_cycles()
    starts = [cycle.start(index) for index, cycle in enumerate(cycles)]

    # every read returns its word, and dout holds across the writes that follow (DR1)
    problems = []
    for index, cycle in enumerate(cycles):
        want = cycle.data if cycle.operation == "read" else None
        if want is None:
            last_read = max((i for i in range(index) if cycles[i].operation == "read"), default=None)
            if last_read is None:
                continue
            want = cycles[last_read].data
        bits = sample_bits(t, douts, vdd, starts[index] + stimulus.SAMPLE)
        if bits != stimulus.data_bits(want):
            problems.append(f"cycle {index} ({cycle.operation} word {cycle.word}): dout {bits}, expected {want:08b}")

    # Every read must start with its data lines equal, whatever the cycle before
    # it left. They are compared as the wordline passes 10% of vdd, before its
    # access devices conduct, because at vdd/2 the fast-NMOS corners already
    # show the read's own split.
    starting = []
    for index, cycle in enumerate(cycles):
        if cycle.operation == "read":
            wordline = require(vectors, f"v(xsram.wl{cycle.word >> 1})")
            starting.append(widest_split(t, wordline, datalines, vdd, starts[index], 0.1))

    # measured reads: the far word after a read of the opposite data
    accesses, splits, settings, delays = [], [], [], []
    sense_delays, lows, split_times, sense_rises, latch_splits = [], [], [], [], []
    q, q_b = require(vectors, "v(xsram.xio.q7)"), require(vectors, "v(xsram.xio.qb7)")
    far_wordline = require(vectors, f"v(xsram.wl{stimulus.ACCESS_FAR >> 1})")
    for index, cycle in enumerate(cycles):
        if cycle.operation != "read" or cycle.word != stimulus.ACCESS_FAR:
            continue
        edge = starts[index] - stimulus.PERIOD / 4
        clock = crossing(t, clk, vdd / 2, "rise", after=edge, name="clock")
        sensed = crossing(t, sense_en, vdd / 2, "rise", after=starts[index], name="sense_en")
        try:
            access = access_time(t, clk, douts[7], vdd, edge, stimulus.PERIOD)
        except MeasureError as error:
            problems.append(f"cycle {index} (read word {cycle.word}): {error}")
        else:
            if clock + access < sensed:
                problems.append(f"cycle {index} (read word {cycle.word}): dout moved before sense_en")
            accesses.append(access)
            sense_delays.append(access_time(t, sense_en, douts[7], vdd, starts[index], stimulus.PERIOD))
        splits.append(split_at_edge(t, sense_en, dl, dlb, vdd, starts[index]))
        sense_rises.append(rise_time(t, sense_en, vdd, starts[index]))

        # lowest data line of any bit while sense_en is high
        released = crossing(t, sense_en, vdd / 2, "fall", after=sensed, name="sense_en")
        lows.append(worst([lowest(t, line, sensed, released) for pair in datalines for line in pair], "min"))

        # far wordline to six offset sigmas, dl above dlb when bit 7 reads 1
        high, low = (dl, dlb) if cycle.data >> 7 & 1 else (dlb, dl)
        split_times.append(split_time(t, far_wordline, high, low, 6 * OFFSET_SIGMA, vdd, starts[index], sensed))

        # what the latch holds at the tail's edge, q above q_b when bit 7 reads 1
        sign = 1 if cycle.data >> 7 & 1 else -1
        latch_splits.append(sign * difference_at_edge(t, sense_en, q, q_b, vdd, starts[index]))

        # precharge_b rises at step 1, so the setting is counted from one step before it
        start = crossing(t, precharge_pin, vdd / 2, "rise", after=clock, name="precharge_b") - stimulus.STEP
        pin = crossing(t, sense_pin, vdd / 2, "rise", after=clock, name="sense_en pin")
        settings.append(round((pin - start) / stimulus.STEP))
        delays.append(start - clock)

    if len(set(settings)) != 1:
        raise MeasureError(f"sense_en came at different steps {settings}")
    emit("sense_step", settings[0], ".0f")
    emit("control_delay_ns", worst(delays, "max") * 1e9, ".3f")

    # A read path that returns no data, wrong data, or lets dout move outside
    # sensing has no access time. We report it as one whole cycle, which fails
    # every limit, and log why, so that it can never pass as a number.
    if problems:
        for problem in problems:
            print(problem, file=sys.stderr)
        emit("read_access_ns", stimulus.PERIOD * 1e9)
        emit("sense_to_dout_ns", stimulus.PERIOD * 1e9)
    else:
        emit("read_access_ns", worst(accesses, "max") * 1e9)
        emit("sense_to_dout_ns", worst(sense_delays, "max") * 1e9)
    emit("split_mv", worst(splits, "min") * 1e3, ".1f")
    emit("dataline_start_mv", worst(starting, "max") * 1e3, ".1f")
    emit("dataline_low_v", worst(lows, "min"), ".3f")
    emit("split_time_ns", worst(split_times, "max") * 1e9)
    emit("latch_split_mv", worst(latch_splits, "min") * 1e3, ".1f")
    emit("sense_en_rise_ps", worst(sense_rises, "max") * 1e12, ".1f")

    # what each header takes from its switched rail, from the first command on
    window = t >= starts[0]
    for rail, name in (("periphery", "v(xsram.vvdd)"), ("sequencer", "v(xsram.vvdd_seq)")):
        emit(f"{rail}_droop_mv", (vdd - require(vectors, name)[window].min()) * 1e3, ".1f")


if __name__ == "__main__":
    run_post("access", main)
