"""access: read access of the slower polarity and bitline split of the smaller one, far cell of bit 7."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import check_conditions, emit, run_post
from measure.waveform import access_time, crossing, split_at_edge, worst
from measure.wrdata import read_vectors, require
import stimulus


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

    # measured reads: the far word after a read of the opposite data
    accesses, splits, settings, delays = [], [], [], []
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
        splits.append(split_at_edge(t, sense_en, dl, dlb, vdd, starts[index]))

        # the setting is counted at the sequencer's pins from step 0, the rise of precharge_b
        start = crossing(t, precharge_pin, vdd / 2, "rise", after=clock, name="precharge_b")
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
    else:
        emit("read_access_ns", worst(accesses, "max") * 1e9)
    emit("split_mv", worst(splits, "min") * 1e3, ".1f")

    # what each header takes from its switched rail, from the first command on
    window = t >= starts[0]
    for rail, name in (("periphery", "v(xsram.vvdd)"), ("sequencer", "v(xsram.vvdd_seq)")):
        emit(f"{rail}_droop_mv", (vdd - require(vectors, name)[window].min()) * 1e3, ".1f")


if __name__ == "__main__":
    run_post("access", main)
