"""wake: controls idle until the third CLK rise after a wake from the worst flop state, then a read."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import check_conditions, emit, run_post
from measure.waveform import crossing
from measure.wrdata import read_vectors, require
import stimulus

# Controls inside the macro that must stay low until the first command:
# every wordline, and the buffered precharge_b (high turns precharge off),
# write and sense enables
ACTIVE_HIGH = [f"v(xsram.wl{row})" for row in range(stimulus.ROWS)]
ACTIVE_HIGH += ["v(xsram.precharge_bi)", "v(xsram.write_eni)", "v(xsram.sense_eni)"]


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "wake.dat")
    t = require(vectors, "time")
    clk = require(vectors, "v(clk)")
    reads = stimulus.wake_cycles()

    # the third CLK rise after the wake takes the first command
    wake = crossing(t, clk, vdd / 2, "rise", after=0.0, name="CLK")
    third = crossing(t, clk, vdd / 2, "rise", after=wake + 2.5 * stimulus.PERIOD, name="third CLK rise")
    if abs(third - (wake + 3 * stimulus.PERIOD)) > stimulus.STEP:
        raise MeasureError(f"the third CLK rise after the wake is at {third * 1e9:.3f} ns")

    # the highest any control reaches before it
    before = t < third
    highest = max(require(vectors, name)[before].max() for name in ACTIVE_HIGH)
    emit("early_control_mv", max(highest, 0.0) * 1e3, ".1f")

    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    wrong = 0
    for index, cycle in enumerate(reads):
        bits = sample_bits(t, douts, vdd, cycle.start(index) + stimulus.SAMPLE)
        wrong += sum(got != want for got, want in zip(bits, stimulus.data_bits(cycle.data)))
    emit("bits_wrong", wrong, ".0f")

    # both switched rails come up within the first CLK period
    for rail in ("vvdd", "vvdd_seq"):
        level = require(vectors, f"v(xsram.{rail})")
        if np.interp(wake + stimulus.PERIOD, t, level) < 0.95 * vdd:
            raise MeasureError(f"{rail} is below 95% of the supply one CLK period after the wake")


if __name__ == "__main__":
    run_post("wake", main)
