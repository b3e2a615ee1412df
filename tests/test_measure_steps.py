import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.steps import control_edges  # noqa: E402

STEP = 625e-12
PERIOD = 8 * STEP
VDD = 1.2


def pulses(t, spans, edge=20e-12):
    v = np.zeros_like(t)
    for rise, fall in spans:
        v = np.maximum(v, np.clip((t - rise) / edge, 0, 1) * np.clip((fall - t) / edge, 0, 1))
    return v * VDD


def read_cycle(delay, sense=2):
    t = np.linspace(0, 3 * PERIOD, 30001)
    clk = pulses(t, [(PERIOD, 1.5 * PERIOD), (2 * PERIOD, 2.5 * PERIOD)])
    at = lambda n: PERIOD + n * STEP + delay  # noqa: E731
    controls = {
        "precharge_b": pulses(t, [(at(1), at(sense + 1))]),
        "wl_en": pulses(t, [(at(1), at(sense))]),
        "sense_en": pulses(t, [(at(sense), at(7))]),
    }
    return t, clk, controls


def test_read_steps_with_a_short_and_a_long_control_delay():
    for delay in (0.1e-9, 0.9e-9):
        t, clk, controls = read_cycle(delay)
        found_delay, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)
        assert found_delay == pytest.approx(delay, abs=5e-12)
        assert steps == {("precharge_b", 1): [1], ("precharge_b", 0): [3], ("wl_en", 1): [1],
                         ("wl_en", 0): [2], ("sense_en", 1): [2], ("sense_en", 0): [7]}


def test_a_later_sense_setting_moves_its_edges():
    t, clk, controls = read_cycle(0.3e-9, sense=4)
    _, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)
    assert steps[("sense_en", 1)] == [4]
    assert steps[("precharge_b", 0)] == [5]


def test_precharge_ahead_of_the_wordline_keeps_its_step():
    t, clk, controls = read_cycle(0.57e-9)
    controls["precharge_b"] = pulses(t, [(PERIOD + 0.57e-9 + STEP - 45e-12, PERIOD + 0.57e-9 + 3 * STEP)])
    _, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)
    assert steps[("precharge_b", 1)] == [1]
    assert steps[("wl_en", 1)] == [1]


def test_precharge_released_a_step_early_is_seen():
    t, clk, controls = read_cycle(0.35e-9)
    controls["precharge_b"] = pulses(t, [(PERIOD + 0.35e-9, PERIOD + 0.35e-9 + 3 * STEP)])
    _, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)
    assert steps[("precharge_b", 1)] == [1] and steps[("wl_en", 1)] == [2]


def idle_cycle(delay):
    t = np.linspace(0, 3 * PERIOD, 30001)
    clk = pulses(t, [(PERIOD, 1.5 * PERIOD), (2 * PERIOD, 2.5 * PERIOD)])
    controls = {name: np.zeros_like(t) for name in ("precharge_b", "wl_en", "write_en", "sense_en")}
    return t, clk, controls


def test_idle_cycle_moves_nothing():
    t, clk, controls = idle_cycle(0.35e-9)
    delay, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP, delay=0.35e-9)
    assert delay == 0.35e-9
    assert steps == {}


def test_idle_cycle_pulse_is_seen():
    t, clk, controls = idle_cycle(0.35e-9)
    controls["precharge_b"] = pulses(t, [(PERIOD + 0.40e-9, PERIOD + 0.65e-9)])
    _, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP, delay=0.35e-9)
    assert steps == {("precharge_b", 1): [0], ("precharge_b", 0): [0]}


@pytest.mark.parametrize("delay", [-STEP, PERIOD, float("nan")])
def test_idle_delay_outside_the_cycle_fails(delay):
    t, clk, controls = idle_cycle(0.35e-9)
    with pytest.raises(MeasureError):
        control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP, delay=delay)


def test_a_whole_step_late_is_seen():
    t, clk, controls = read_cycle(0.3e-9)
    controls["sense_en"] = pulses(t, [(PERIOD + 0.3e-9 + 3 * STEP, PERIOD + 0.3e-9 + 7 * STEP)])
    _, steps = control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)
    assert steps[("sense_en", 1)] == [3]


def test_missing_precharge_release_fails():
    t, clk, controls = read_cycle(0.2e-9)
    controls["precharge_b"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)


def test_without_precharge_b_fails():
    t, clk, controls = read_cycle(0.2e-9)
    del controls["precharge_b"]
    with pytest.raises(MeasureError):
        control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)


def test_garbled_waveform_fails():
    t, clk, controls = read_cycle(0.2e-9)
    controls["wl_en"] = controls["wl_en"][:-3]
    with pytest.raises(MeasureError):
        control_edges(t, clk, controls, VDD, PERIOD / 2, PERIOD, STEP)
