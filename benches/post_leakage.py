"""leakage: standby current of every supply pin of the macro, and their sum over its 256 bits."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.report import check_conditions, emit, run_post
from measure.waveform import mean_over, value_at
from measure.wrdata import read_vectors, require

BITS = 256
# Supply pins of the macro and the source that feeds each in the bench
PINS = {"array": "vdd_array", "periphery": "vdd_macro", "sequencer": "vdd_sequencer"}
WINDOW = 1e-9
# Within the last window, and from the window before, the current may move by this share at most
SETTLED = 0.05
# Corner cells and the value each was given, from the checkerboard
CORNER_CELLS = {(0, 0): 1, (0, 15): 0, (15, 0): 0, (15, 15): 1}


def main(run, vdd):
    check_conditions(run)
    vectors = read_vectors(run / "leakage.dat")
    t = require(vectors, "time")
    # the source's current is positive into its + node, so the macro draws -i
    supplies = {pin: -require(vectors, f"i({source})") for pin, source in PINS.items()}
    end = t[-1]

    # The written state must still be there at the end
    for (row, column), bit in CORNER_CELLS.items():
        q = value_at(t, require(vectors, f"v(xsram.xcore.xcell_{row}_{column}_q)"), end)
        if abs(q - bit * vdd) > 0.1 * vdd:
            raise MeasureError(f"cell {row},{column} holds q = {q:.3f} V at the end, it was set to {bit}")

    currents = {pin: settled(t, supply, pin) for pin, supply in supplies.items()}
    for pin, current in currents.items():
        emit(f"{pin}_ua", current * 1e6, ".4f")
    emit("leakage_per_bit_na", sum(currents.values()) / BITS * 1e9, ".4f")


def settled(t, supply, pin):
    """Mean current of the last window, once it has settled."""
    end = t[-1]
    current = mean_over(t, supply, end - WINDOW, end)
    before = mean_over(t, supply, end - 2 * WINDOW, end - WINDOW)
    last = supply[t >= end - WINDOW]
    if not current > 0:
        raise MeasureError(f"the {pin} pin returns {-current:.4g} A to its supply")
    if abs(before - current) > SETTLED * current or np.ptp(last) > SETTLED * current:
        raise MeasureError(f"{pin} current has not settled: {before:.4g} A, then {current:.4g} A,"
                           f" spanning {last.min():.4g} A to {last.max():.4g} A in the last {WINDOW * 1e9:.0f} ns")
    return current


if __name__ == "__main__":
    run_post("leakage", main)
