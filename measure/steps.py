"""Steps of the sequencer's control edges, read from a transient.

    control_edges(t, clk, controls, vdd, after, period, step) -> (delay, {(name, level): [step, ...]})

Every command raises wl_en at step 1 through a step decode alone, since the
command flops have settled by then, so step 0 is taken one step before that
rise. Each edge is then given the last step edge at most three quarters of a
step before it. Edges that a command flop drives at step 0 come through the
CLK tree and can trail the decoded ones by up to about 0.4 ns at the slow
corner, and a control one step early or late still shows.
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


LAG = 0.75   # of a step: how late after its step edge a control may come


def control_edges(t, clk, controls, vdd, after, period, step):
    """Edges of one command cycle: the CLK rise after `after` starts it.

    controls maps a name to its waveform and must hold wl_en. Returns the
    delay from CLK to step 0, and for each (name, level) the steps at which
    that control went to that level within the command's cycle.
    """
    t, clk = _checked(t, clk)
    if "wl_en" not in controls:
        raise MeasureError("the controls need wl_en, whose rise is step 1")
    half = _half(vdd)
    clock = crossing(t, clk, half, "rise", after=after, name="CLK")
    wordline = crossing(t, controls["wl_en"], half, "rise", after=clock, before=clock + period, name="wl_en")
    start = wordline - step
    delay = start - clock
    # The previous command's last edge (step 7) can come after CLK when the
    # sequencer's delay is long, so the window opens a quarter step before step 0.
    found = {}
    for name, v in controls.items():
        _, v = _checked(t, v)
        for when, level in _edges(t, v, half, start - step / 4, start + period - step / 4):
            found.setdefault((name, level), []).append(int(np.floor((when - start) / step + 1 - LAG)))
    return delay, found
