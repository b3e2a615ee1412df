"""coresplit: split of blb15 over bl15 one 625 ps step after wl15 rises through vdd/2, in mV."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.report import emit, run_post
from measure.waveform import crossing, value_at
from measure.wrdata import read_vectors, require

STEP = 625e-12

# Both bitlines must still be near the supply when the wordline rises
PRECHARGED = 0.95


def main(run, vdd):
    vectors = read_vectors(run / "coresplit.dat")
    t = require(vectors, "time")
    wl = require(vectors, "v(wl15)")
    precharge_b = require(vectors, "v(precharge_b)")
    bl = require(vectors, "v(bl15)")
    blb = require(vectors, "v(blb15)")

    rise = crossing(t, wl, vdd / 2, "rise", name="wl15")
    crossing(t, precharge_b, vdd / 2, "rise", before=rise, name="precharge_b before wl15")
    for name, line in (("bl15", bl), ("blb15", blb)):
        level = value_at(t, line, rise)
        if level < PRECHARGED * vdd:
            raise MeasureError(f"{name} is at {level:.3f} V when wl15 rises, not precharged")

    strobe = rise + STEP
    split = value_at(t, blb, strobe) - value_at(t, bl, strobe)
    emit("split_mv", split * 1e3, ".1f")


if __name__ == "__main__":
    run_post("coresplit", main)
