"""power: mean supply power of the macro and its sequencer over whole write-read pairs, reads checked."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import check_conditions, emit, run_post
from measure.waveform import mean_over
from measure.wrdata import read_vectors, require
import stimulus


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "power.dat")
    t = require(vectors, "time")
    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    array_supply = require(vectors, "i(vdd_array)")
    periphery_supply = require(vectors, "i(vdd_macro)")
    sequencer_supply = require(vectors, "i(vdd_sequencer)")
    clock_pins = [require(vectors, f"i(v{name}_meter)") for name in ("clk", "clk8")]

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
    array = -vdd * mean_over(t, array_supply, start, stop)
    periphery = -vdd * mean_over(t, periphery_supply, start, stop)
    sequencer = -vdd * mean_over(t, sequencer_supply, start, stop)
    # the generator's supply pays for the charge that flows into the clock pins
    clocks = vdd * sum(mean_over(t, np.maximum(current, 0.0), start, stop) for current in clock_pins)
    emit("array_mw", array * 1e3)
    emit("periphery_mw", periphery * 1e3)
    emit("sequencer_mw", sequencer * 1e3)
    emit("clock_pins_mw", clocks * 1e3)
    emit("power_mw", (array + periphery + sequencer + clocks) * 1e3)


if __name__ == "__main__":
    run_post("power", main)
