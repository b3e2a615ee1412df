"""leakage: standby current of every supply pin, awake and asleep, over 256 bits, and the read-back after the wake."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import sample_bits
from measure.report import check_conditions, emit, run_post
from measure.waveform import crossing, mean_over, value_at
from measure.wrdata import read_vectors, require
import stimulus

BITS = 256
# Supply pins of the macro and the source that feeds each in the bench
PINS = {"array": "vdd_array", "periphery": "vdd_macro", "sequencer": "vdd_sequencer"}
RAILS = {"periphery": "v(xsram.vvdd)", "sequencer": "v(xsram.vvdd_seq)"}
HEADERS = {"periphery": "header_periphery", "sequencer": "header_sequencer"}
# Within the last window, and from the window before, the current may move by this share at most
SETTLED = 0.05
# Corner cells and the value each was given, from the checkerboard
CORNER_CELLS = {(0, 0): 1, (0, 15): 0, (15, 0): 0, (15, 15): 1}
# A switched rail is up once it is within this share of the supply
RAIL_UP = 0.95


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "leakage.dat")
    t = require(vectors, "time")
    # the source's current is positive into its + node, so the macro draws -i
    supplies = {pin: -require(vectors, f"i({source})") for pin, source in PINS.items()}
    end = t[-1]

    # the written state must still be there at the end
    for (row, column), bit in CORNER_CELLS.items():
        q = value_at(t, require(vectors, f"v(xsram.xcore.xcell_{row}_{column}_q)"), end)
        if abs(q - bit * vdd) > 0.1 * vdd:
            raise MeasureError(f"cell {row},{column} holds q = {q:.3f} V at the end, it was set to {bit}")

    # asleep through the second window, with the sequencer held cleared
    for name, level in (("asleep", 1), ("clear_n", 0), ("running", 0)):
        value = value_at(t, require(vectors, f"v(xsram.{name})"), stimulus.ASLEEP_END)
        if abs(value - level * vdd) > 0.1 * vdd:
            raise MeasureError(f"{name} is {value:.3f} V in sleep, expected {level * vdd:.2f} V")

    awake = {pin: settled(t, supply, pin, stimulus.AWAKE_END) for pin, supply in supplies.items()}
    asleep = {pin: settled(t, supply, pin, stimulus.ASLEEP_END) for pin, supply in supplies.items()}
    for pin, current in awake.items():
        emit(f"{pin}_awake_ua", current * 1e6)
    emit("awake_per_bit_na", sum(awake.values()) / BITS * 1e9)
    for pin, current in asleep.items():
        emit(f"{pin}_ua", current * 1e6)
    emit("leakage_per_bit_na", sum(asleep.values()) / BITS * 1e9)

    # the switched rails and the headers' own current in sleep
    window = (stimulus.ASLEEP_END - stimulus.STANDBY_WINDOW, stimulus.ASLEEP_END)
    for rail, name in RAILS.items():
        emit(f"{rail}_rail_mv", mean_over(t, require(vectors, name), *window) * 1e3, ".2f")
    for rail, name in HEADERS.items():
        emit(f"{rail}_header_na", abs(mean_over(t, require(vectors, name), *window)) * 1e9, ".3f")

    # wake: the rails come up after the first CLK rise, then two reads
    clk = require(vectors, "v(clk)")
    wake = crossing(t, clk, vdd / 2, "rise", after=stimulus.SLEEP_FALL, name="CLK after the wake")
    for rail, name in RAILS.items():
        up = crossing(t, require(vectors, name), RAIL_UP * vdd, "rise", after=stimulus.SLEEP_FALL,
                      name=f"{rail} rail")
        emit(f"{rail}_wake_ns", (up - wake) * 1e9, ".3f")

    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    reads = stimulus.wake_reads(stimulus.WAKE)
    wrong = 0
    for index, cycle in enumerate(reads):
        bits = sample_bits(t, douts, vdd, cycle.start(index) + stimulus.SAMPLE)
        wrong += sum(got != want for got, want in zip(bits, stimulus.data_bits(cycle.data)))
    emit("wake_bits_wrong", wrong, ".0f")


def settled(t, supply, pin, end):
    """Mean current of the window before end, once it has settled."""
    width = stimulus.STANDBY_WINDOW
    current = mean_over(t, supply, end - width, end)
    before = mean_over(t, supply, end - 2 * width, end - width)
    last = supply[(t >= end - width) & (t <= end)]
    if not current > 0:
        raise MeasureError(f"the {pin} pin returns {-current:.4g} A to its supply before {end * 1e9:.0f} ns")
    if abs(before - current) > SETTLED * current or np.ptp(last) > SETTLED * current:
        raise MeasureError(f"{pin} current has not settled before {end * 1e9:.0f} ns: {before:.4g} A, "
                           f"then {current:.4g} A, spanning {last.min():.4g} A to {last.max():.4g} A")
    return current


if __name__ == "__main__":
    run_post("leakage", main)
