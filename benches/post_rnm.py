"""rnm: Seevinck read noise margin of the bitcell from its two forced sweeps, in mV."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.butterfly import read_noise_margin
from measure.report import emit, run_post
from measure.wrdata import read_vectors, require


def sweep(path, forced, measured, vdd):
    """Forced and measured node of one sweep, checked to be an inverting transfer curve of the cell."""
    vectors = read_vectors(path)
    x = require(vectors, forced)
    y = require(vectors, measured)

    # A force that missed the cell's node would leave the other node flat
    if not (x[0] < 0.05 * vdd and x[-1] > 0.95 * vdd):
        raise MeasureError(f"{path.name}: {forced} runs from {x[0]:.3f} V to {x[-1]:.3f} V, not across the supply")
    if not (y[0] > vdd / 2 > y[-1]):
        raise MeasureError(f"{path.name}: {measured} goes from {y[0]:.3f} V to {y[-1]:.3f} V, it does not invert")
    return x, y


def main(run, vdd):
    q1, qb1 = sweep(run / "rnm_q.dat", "v(xcell.q)", "v(xcell.qb)", vdd)
    qb2, q2 = sweep(run / "rnm_qb.dat", "v(xcell.qb)", "v(xcell.q)", vdd)
    emit("rnm_mv", read_noise_margin(q1, qb1, qb2, q2) * 1e3, ".1f")


if __name__ == "__main__":
    run_post("rnm", main)
