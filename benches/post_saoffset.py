"""saoffset: input offset of the sense amplifier from the bisection trials, signed, in mV."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.report import emit, run_post
from measure.waveform import crossing, value_at
from measure.wrdata import read_vectors, require

TRIALS = 12
SEARCH = (-100e-3, 100e-3)
# The search must end with the flip bracketed this closely
RESOLUTION = 0.5e-3


def trial(path, vdd):
    """(difference dl - dlb, q - q_b at the end of the trial) of one trial."""
    vectors = read_vectors(path)
    t = require(vectors, "time")
    difference = require(vectors, "difference")
    if np.ptp(difference) > 1e-9:
        raise MeasureError(f"{path.name}: the difference moves during the trial")
    sensed = crossing(t, require(vectors, "v(sense_en)"), vdd / 2, "rise", name="sense_en")
    if sensed > t[-1] - 0.5e-9:
        raise MeasureError(f"{path.name}: sense_en rises at {sensed * 1e9:.3f} ns, too late to resolve")
    split = value_at(t, require(vectors, "v(q)"), t[-1]) - value_at(t, require(vectors, "v(q_b)"), t[-1])
    return float(difference[0]), split


def main(run, vdd):
    trials = [trial(run / f"saoffset_{number}.dat", vdd) for number in range(TRIALS)]

    # The ends of the search must resolve fully, and each its own way
    (low, low_split), (high, high_split) = trials[:2]
    if (low, high) != SEARCH:
        raise MeasureError(f"the search runs from {low * 1e3:.1f} mV to {high * 1e3:.1f} mV, not {SEARCH}")
    if not (low_split < -vdd / 2 and high_split > vdd / 2):
        raise MeasureError(f"the search does not bracket a flip: q - q_b is {low_split:.3f} V at"
                           f" {low * 1e3:.0f} mV and {high_split:.3f} V at {high * 1e3:.0f} mV")

    # A trial near the offset may still be small at the end, so its sign decides
    below = max(difference for difference, split in trials if split < 0)
    above = min(difference for difference, split in trials if split > 0)
    if not below < above:
        raise MeasureError(f"q resolves high at {above * 1e3:.3f} mV but low at {below * 1e3:.3f} mV")
    if above - below > RESOLUTION:
        raise MeasureError(f"the flip is bracketed only to {(above - below) * 1e3:.3f} mV")
    emit("offset_mv", (below + above) / 2 * 1e3, ".2f")


if __name__ == "__main__":
    run_post("saoffset", main)
