"""Steps of the sequencer's control edges, read from a transient.

    control_edges(t, clk, controls, vdd, after, period, step, delay=None)
        -> (delay, {(name, level): [step, ...]})

Step 0 is the step of CLK's rise, in which no control moves. Every command
raises precharge_b at step 1, through the same step decode whatever the
command, so step 0 is taken one step before precharge_b's rise, and its
delay after CLK is the sequencer's own. A read's wordline and a write's
driver rise at step 1 too, and a write's wordline at step 2, each through
other gates, so a precharge release a step early shows as every other
control a step late. Each edge is then given the last step edge at most
three quarters of a step before it. An idle cycle raises nothing, so its
step 0 is taken at a delay found in the commands around it.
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


def control_edges(t, clk, controls, vdd, after, period, step, delay=None):
    """Edges of one CLK cycle: the CLK rise after `after` starts it.

    controls maps a name to its waveform. Without a delay, the cycle must be
    a command and controls must hold precharge_b, whose rise is step 1.
    Returns the delay from CLK to step 0, and for each (name, level) the
    steps at which that control went to that level within the cycle.
    """
    t, clk = _checked(t, clk)
    half = _half(vdd)
    clock = crossing(t, clk, half, "rise", after=after, name="CLK")
    if delay is None:
        if "precharge_b" not in controls:
            raise MeasureError("the controls need precharge_b, whose rise is step 1")
        release = crossing(t, controls["precharge_b"], half, "rise", after=clock, before=clock + period,
                           name="precharge_b")
        delay = release - step - clock
    elif not -step < delay < period:
        raise MeasureError(f"a step-0 delay of {delay * 1e9:.3f} ns is not within the cycle")
    start = clock + delay
    # The previous command's last edge (step 7) can come after CLK when the
    # sequencer's delay is long, so the window opens a quarter step before step 0.
    found = {}
    for name, v in controls.items():
        _, v = _checked(t, v)
        for when, level in _edges(t, v, half, start - step / 4, start + period - step / 4):
            found.setdefault((name, level), []).append(int(np.floor((when - start) / step + 1 - LAG)))
    return delay, found
