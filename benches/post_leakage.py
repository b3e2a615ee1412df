"""leakage: standby supply current of the macro over its 512 bits, in nA per bit."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.report import emit, run_post
from measure.waveform import mean_over, value_at
from measure.wrdata import read_vectors, require

BITS = 512
WINDOW = 1e-9
# Within the last window, and from the window before, the current may move by this share at most
SETTLED = 0.05
# Corner cells and the value each was given, from the checkerboard
CORNER_CELLS = {(0, 0): 1, (0, 15): 0, (15, 0): 0, (15, 15): 1}


def main(run, vdd):
    vectors = read_vectors(run / "leakage.dat")
    t = require(vectors, "time")
    supply = -require(vectors, "i(vdd_macro)")
    end = t[-1]

    # The written state must still be there at the end
    for (row, column), bit in CORNER_CELLS.items():
        q = value_at(t, require(vectors, f"v(xsram.xcore.xcell_{row}_{column}_q)"), end)
        if abs(q - bit * vdd) > 0.1 * vdd:
            raise MeasureError(f"cell {row},{column} holds q = {q:.3f} V at the end, it was set to {bit}")

    current = mean_over(t, supply, end - WINDOW, end)
    before = mean_over(t, supply, end - 2 * WINDOW, end - WINDOW)
    last = supply[t >= end - WINDOW]
    if not current > 0:
        raise MeasureError(f"the macro returns {-current:.4g} A to its supply")
    if abs(before - current) > SETTLED * current or np.ptp(last) > SETTLED * current:
        raise MeasureError(f"supply current has not settled: {before:.4g} A, then {current:.4g} A,"
                           f" spanning {last.min():.4g} A to {last.max():.4g} A in the last {WINDOW * 1e9:.0f} ns")
    emit("leakage_per_bit_na", current / BITS * 1e9, ".4f")


if __name__ == "__main__":
    run_post("leakage", main)
