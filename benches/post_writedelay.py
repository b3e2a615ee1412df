"""writedelay: wordline to storage node delay of a write 0 over 1 and a write 1 over 0, mean in ps."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.report import emit, run_post
from measure.waveform import crossing, find_crossing, value_at, write_delay
from measure.wrdata import read_vectors, require

# The first wordline pulse sets the cell to 1, the next two write 0 and 1
WRITTEN = [1, 0, 1]


def wordline_pulses(t, wl, vdd):
    """(rise, fall) times of every wordline pulse through vdd/2."""
    pulses = []
    after = t[0]
    while (rise := find_crossing(t, wl, vdd / 2, "rise", after=after)) is not None:
        fall = crossing(t, wl, vdd / 2, "fall", after=rise, name="wordline")
        pulses.append((rise, fall))
        after = fall
    return pulses


def level(value, vdd):
    """Logic level of a storage node, or None between 20% and 80% of the supply."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    return None


def main(run, vdd):
    vectors = read_vectors(run / "writedelay.dat")
    t = require(vectors, "time")
    wl = require(vectors, "v(wl)")
    q = require(vectors, "v(xcell.q)")

    pulses = wordline_pulses(t, wl, vdd)
    if len(pulses) != len(WRITTEN):
        raise MeasureError(f"{len(pulses)} wordline pulses, expected {len(WRITTEN)}")

    delays = []
    for (rise, fall), bit, before in zip(pulses[1:], WRITTEN[1:], WRITTEN[:-1]):
        held = value_at(t, q, rise)
        if level(held, vdd) != before:
            raise MeasureError(f"q is at {held:.3f} V when the wordline rises at {rise * 1e9:.3f} ns, expected {before}")
        delay = write_delay(t, wl, q, vdd, after=rise - 1e-12)
        if rise + delay > fall:
            raise MeasureError(f"write {bit}: q crosses only after the wordline falls at {fall * 1e9:.3f} ns")
        stored = value_at(t, q, fall + 0.5e-9)
        if level(stored, vdd) != bit:
            raise MeasureError(f"write {bit}: q is at {stored:.3f} V after the wordline falls")
        delays.append(delay)

    emit("write_delay_ps", float(np.mean(delays)) * 1e12, ".1f")


if __name__ == "__main__":
    run_post("writedelay", main)
