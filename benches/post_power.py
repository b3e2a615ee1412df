"""power: mean macro supply power over whole write-read pairs, reads checked."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import emit, run_post
from measure.waveform import mean_over
from measure.wrdata import read_vectors, require
import stimulus


def main(run, vdd):
    vectors = read_vectors(run / "power.dat")
    t = require(vectors, "time")
    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    supply = require(vectors, "i(vdd_macro)")

    # a macro that does not read back is not drawing the power of a read
    cycles = stimulus.power_cycles()
    for index, cycle in enumerate(cycles):
        if cycle.operation == "read":
            bits = sample_bits(t, douts, vdd, cycle.start(index) + stimulus.SAMPLE)
            if bits != stimulus.data_bits(cycle.data):
                raise MeasureError(f"cycle {index} read word {cycle.word} as {bits}, wrote {cycle.data:08b}")

    start = cycles[stimulus.POWER_FIRST].start(stimulus.POWER_FIRST)
    stop = cycles[-1].start(len(cycles) - 1) + stimulus.PERIOD
    # the source's current is positive into its + node, so the macro draws -i
    power = -vdd * mean_over(t, supply, start, stop)
    emit("power_mw", power * 1e3)


if __name__ == "__main__":
    run_post("power", main)
