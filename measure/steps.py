"""Steps of the sequencer's control edges, read from a transient.

    control_edges(t, clk, controls, vdd, after, period, step) -> (delay, {(name, level): [step, ...]})

Step 0 is the rise of precharge_b, which starts every command. The other
edges of the cycle are counted in 625 ps steps from it, so a control that comes
one step early or late shows, whatever the sequencer's own delay.
"""

import numpy as np

from measure import MeasureError
from measure.waveform import _checked, _half, crossing, find_crossing


def _edges(t, v, level, start, stop):
    """Every crossing of level in [start, stop), with its direction (1 rising, 0 falling)."""
    found = []
    when = start
    while True:
        hit = find_crossing(t, v, level, "either", after=when, before=stop)
        if hit is None:
            return found
        index = np.searchsorted(t, hit)
        before = v[max(index - 1, 0)]
        found.append((hit, 0 if before > level else 1))
        when = hit + 1e-15


def control_edges(t, clk, controls, vdd, after, period, step):
    """Edges of one command cycle: the CLK rise after `after` starts it.

    controls maps a name to its waveform and must hold precharge_b. Returns
    the delay from CLK to precharge_b rising, and for each (name, level) the
    steps at which that control went to that level before the next command's
    precharge_b rise could come.
    """
    t, clk = _checked(t, clk)
    if "precharge_b" not in controls:
        raise MeasureError("the controls need precharge_b, whose rise is step 0")
    half = _half(vdd)
    clock = crossing(t, clk, half, "rise", after=after, name="CLK")
    precharge = crossing(t, controls["precharge_b"], half, "rise", after=clock, before=clock + period,
                         name="precharge_b")
    delay = precharge - clock
    # The previous command's last edge (step 7) can come after CLK when the
    # sequencer's delay is long, so the window opens half a step before step 0.
    start, stop = precharge - step / 2, precharge + period - step / 2
    found = {}
    for name, v in controls.items():
        _, v = _checked(t, v)
        for when, level in _edges(t, v, half, start, stop):
            found.setdefault((name, level), []).append(round((when - precharge) / step))
    return delay, found
