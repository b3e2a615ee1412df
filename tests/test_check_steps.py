import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import check_steps  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
STEP = stimulus.STEP


def pulses(t, spans, edge=20e-12):
    v = np.zeros_like(t)
    for rise, fall in spans:
        v = np.maximum(v, np.clip((t - rise) / edge, 0, 1) * np.clip((fall - t) / edge, 0, 1))
    return v * VDD


def vectors(cycles, delay, shift=None):
    """The controls of a run in which every step of cycle `shift` comes one step late."""
    stop = cycles[-1].start(len(cycles) - 1) + 2 * stimulus.PERIOD
    t = np.linspace(0, stop, int(stop / 2e-12))
    clocks = [(cycle.start(index), cycle.start(index) + stimulus.PERIOD / 2) for index, cycle in enumerate(cycles)]
    spans = {name: [] for name in check_steps.CONTROLS}
    for index, cycle in enumerate(cycles):
        late = STEP if index == shift else 0.0
        steps = stimulus.control_steps(cycle.operation)
        for name in check_steps.CONTROLS:
            if (name, 1) in steps:
                at = cycle.start(index) + delay + late
                spans[name].append((at + steps[(name, 1)] * STEP, at + steps[(name, 0)] * STEP))
    found = {"time": t, "v(clk)": pulses(t, clocks)}
    found.update({f"v(xsram.{name})": pulses(t, spans[name]) for name in check_steps.CONTROLS})
    return found


CYCLES = [stimulus.Cycle("read", 31, 0xFF), stimulus.Cycle("write", 31, 0x00), stimulus.Cycle("read", 2, 0xFF)]
WITH_IDLE = CYCLES[:2] + [stimulus.Cycle("idle", 0, 0x00)] + CYCLES[2:]


@pytest.mark.parametrize("delay", [0.07e-9, 0.9e-9])
def test_controls_at_their_steps(delay):
    worst, problems = check_steps.run_steps(vectors(CYCLES, delay), CYCLES, VDD)
    assert problems == []
    assert worst == pytest.approx(delay, abs=5e-12)


def test_a_control_one_step_late_is_reported():
    data = vectors(CYCLES, 0.3e-9)
    t = data["time"]
    start = CYCLES[2].start(2)
    sense = data["v(xsram.sense_en)"]
    # sense_en of the last read rises at step 3, not 2
    late = (t > start + 0.3e-9 + 2 * STEP - 30e-12) & (t < start + 0.3e-9 + 3 * STEP)
    sense[late] = 0.0
    _, problems = check_steps.run_steps(data, CYCLES, VDD)
    assert len(problems) == 1 and problems[0].startswith("cycle 2 (read)")


def test_idle_cycle_between_commands():
    worst, problems = check_steps.run_steps(vectors(WITH_IDLE, 0.35e-9), WITH_IDLE, VDD)
    assert problems == []
    assert worst == pytest.approx(0.35e-9, abs=5e-12)


def test_precharge_pulse_in_an_idle_cycle_is_reported():
    data = vectors(WITH_IDLE, 0.35e-9)
    t = data["time"]
    start = WITH_IDLE[2].start(2) + 0.35e-9
    data["v(xsram.precharge_b)"] = np.maximum(data["v(xsram.precharge_b)"], pulses(t, [(start, start + STEP)]))
    _, problems = check_steps.run_steps(data, WITH_IDLE, VDD)
    assert len(problems) == 1 and problems[0].startswith("cycle 2 (idle)")


def test_precharge_at_step_0_is_reported():
    data = vectors(CYCLES, 0.35e-9)
    t = data["time"]
    start = CYCLES[1].start(1) + 0.35e-9
    data["v(xsram.precharge_b)"] = np.maximum(data["v(xsram.precharge_b)"], pulses(t, [(start, start + STEP)]))
    _, problems = check_steps.run_steps(data, CYCLES, VDD)
    assert problems[0].startswith("cycle 1 (write)") and "more than" in problems[1]


def test_a_command_a_whole_step_late_is_reported():
    _, problems = check_steps.run_steps(vectors(CYCLES, 0.35e-9, 2), CYCLES, VDD)
    assert len(problems) == 1 and "more than" in problems[0]


def test_a_late_command_spills_into_the_next():
    _, problems = check_steps.run_steps(vectors(CYCLES, 0.35e-9, 0), CYCLES, VDD)
    assert problems[0].startswith("cycle 1 (write)") and "more than" in problems[1]


def test_run_of_idle_cycles_only_fails():
    idle = [stimulus.Cycle("idle", 0, 0x00)] * 2
    with pytest.raises(MeasureError):
        check_steps.run_steps(vectors(idle, 0.35e-9), idle, VDD)


def test_missing_vector_fails():
    data = vectors(CYCLES, 0.3e-9)
    del data["v(xsram.wl_en)"]
    with pytest.raises(MeasureError):
        check_steps.run_steps(data, CYCLES, VDD)
