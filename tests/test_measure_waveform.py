import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import (access_time, crossing, difference_at_edge, find_crossing, lowest, mean_over, rise_time,
                              split_at_edge, split_time, value_at, widest_split, worst, write_delay)

VDD = 1.2
NS = 1e-9
PS = 1e-12


def trapezoid(t, rise_start, fall_start, edge=100 * PS, low=0.0, high=VDD):
    """Low, ramping up at rise_start and down at fall_start, each edge lasting edge."""
    return np.interp(t, [rise_start, rise_start + edge, fall_start, fall_start + edge], [low, high, high, low])


def test_ramp_crossing_is_interpolated():
    t = np.linspace(0, 10 * NS, 101)
    v = VDD * t / (10 * NS)
    assert crossing(t, v, 0.31) == pytest.approx(0.31 / VDD * 10 * NS, rel=1e-12)
    assert find_crossing(t, v, 0.31, "fall") is None
    with pytest.raises(MeasureError, match="signal never falls through 0.31 V"):
        crossing(t, v, 0.31, "fall")


def test_rise_and_fall_are_told_apart():
    t = np.linspace(0, 10 * NS, 1001)
    v = trapezoid(t, 2 * NS, 6 * NS)
    assert crossing(t, v, VDD / 2, "rise") == pytest.approx(2.05 * NS)
    assert crossing(t, v, VDD / 2, "fall") == pytest.approx(6.05 * NS)
    assert crossing(t, v, VDD / 2, "either") == pytest.approx(2.05 * NS)
    assert crossing(t, v, VDD / 2, "either", after=3 * NS) == pytest.approx(6.05 * NS)


def test_high_at_window_start_is_not_a_rise():
    t = np.linspace(0, 10 * NS, 1001)
    v = trapezoid(t, 2 * NS, 4 * NS) + trapezoid(t, 7 * NS, 9 * NS)
    assert crossing(t, v, VDD / 2, "rise", after=3 * NS) == pytest.approx(7.05 * NS)


def test_window_end_excludes_later_crossing():
    t = np.linspace(0, 10 * NS, 1001)
    v = trapezoid(t, 5 * NS, 8 * NS)
    with pytest.raises(MeasureError, match="before"):
        crossing(t, v, VDD / 2, after=1 * NS, before=4 * NS)
    with pytest.raises(MeasureError, match="empty"):
        crossing(t, v, VDD / 2, after=4 * NS, before=1 * NS)


def test_touching_the_level_is_not_a_crossing():
    t = np.arange(5.0)
    assert find_crossing(t, [0.0, 0.6, 0.0, 0.0, 0.0], 0.6) is None
    assert find_crossing(t, [0.0, 0.6, 0.6, 1.0, 1.0], 0.6) == 1.0


def test_bad_waveform_raises():
    with pytest.raises(MeasureError, match="points"):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError, match="nan"):
        crossing([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError, match="increasing"):
        crossing([0.0, 1.0, 1.0], [0.0, 0.2, 1.0], 0.5)
    with pytest.raises(MeasureError, match="edge"):
        crossing([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_value_at():
    t = np.array([0.0, 1 * NS, 2 * NS])
    v = np.array([0.0, 1.0, 0.2])
    assert value_at(t, v, 0.25 * NS) == pytest.approx(0.25)
    assert value_at(t, v, 1.5 * NS) == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="outside"):
        value_at(t, v, 2.5 * NS)


def read_cycle(dout_start, polarity):
    """Clock crossing at 1.05 ns, a stale output edge at 0.35 ns and the read edge at dout_start + 50 ps."""
    t = np.linspace(0, 5 * NS, 5001)
    clk = trapezoid(t, 1 * NS, 3 * NS)
    dout = trapezoid(t, 0.3 * NS, 0.6 * NS) + trapezoid(t, dout_start, 10 * NS)
    return t, clk, dout if polarity == 1 else VDD - dout


def test_access_time_both_polarities():
    one = access_time(*read_cycle(2.2 * NS, 1), VDD, 0.5 * NS, 3 * NS)
    zero = access_time(*read_cycle(2.5 * NS, 0), VDD, 0.5 * NS, 3 * NS)
    assert one == pytest.approx(1.2 * NS)
    assert zero == pytest.approx(1.5 * NS)
    assert worst([one, zero]) == worst([zero, one]) == zero


def test_access_without_output_change_raises():
    t, clk, rising = read_cycle(2.2 * NS, 1)
    with pytest.raises(MeasureError, match="data output never crosses"):
        access_time(t, clk, np.zeros_like(t), VDD, 0.5 * NS, 3 * NS)
    with pytest.raises(MeasureError, match="data output never crosses"):
        access_time(t, clk, rising, VDD, 0.5 * NS, 1 * NS)
    with pytest.raises(MeasureError, match="clock never rises"):
        access_time(t, clk, rising, VDD, 2 * NS, 3 * NS)


def test_split_at_strobe():
    t = np.linspace(0, 4 * NS, 4001)
    bl = np.full_like(t, VDD)
    blb = VDD - 0.1 * t / NS
    strobe = trapezoid(t, 2 * NS, 3.5 * NS)
    assert split_at_edge(t, strobe, bl, blb, VDD, 0.0) == pytest.approx(0.205)
    assert split_at_edge(t, strobe, blb, bl, VDD, 0.0) == pytest.approx(0.205)
    with pytest.raises(MeasureError, match="strobe never rises"):
        split_at_edge(t, strobe, bl, blb, VDD, 2.5 * NS)


def test_difference_at_strobe_keeps_its_sign():
    t = np.linspace(0, 4 * NS, 4001)
    q = np.full_like(t, VDD)
    q_b = VDD - 0.1 * t / NS
    strobe = trapezoid(t, 2 * NS, 3.5 * NS)
    assert difference_at_edge(t, strobe, q, q_b, VDD, 0.0) == pytest.approx(0.205)
    assert difference_at_edge(t, strobe, q_b, q, VDD, 0.0) == pytest.approx(-0.205)
    with pytest.raises(MeasureError, match="strobe never rises"):
        difference_at_edge(t, strobe, q, q_b, VDD, 2.5 * NS)
    with pytest.raises(MeasureError, match="points"):
        difference_at_edge(t, strobe, q[:-1], q_b, VDD, 0.0)


def test_widest_split_in_either_order():
    t = np.linspace(0, 4 * NS, 4001)
    strobe = trapezoid(t, 2 * NS, 3.5 * NS)
    high = np.full_like(t, VDD)
    narrow = VDD - 0.01 * t / NS
    wide = VDD - 0.03 * t / NS
    pairs = [(high, narrow), (wide, high)]
    assert widest_split(t, strobe, pairs, VDD, 0.0) == pytest.approx(0.0615)
    assert widest_split(t, strobe, pairs[::-1], VDD, 0.0) == pytest.approx(0.0615)
    # at the foot of the strobe's rise, 10% of the supply, 12 ps after 2 ns
    assert widest_split(t, strobe, pairs, VDD, 0.0, 0.1) == pytest.approx(0.03 * 2.01)
    assert widest_split(t, strobe, pairs[::-1], VDD, 0.0, 0.1) == pytest.approx(0.03 * 2.01)


def test_widest_split_needs_pairs_and_a_strobe():
    t = np.linspace(0, 4 * NS, 4001)
    high = np.full_like(t, VDD)
    with pytest.raises(MeasureError, match="no signal pairs"):
        widest_split(t, trapezoid(t, 2 * NS, 3.5 * NS), [], VDD, 0.0)
    with pytest.raises(MeasureError, match="strobe never rises"):
        widest_split(t, np.zeros_like(t), [(high, high)], VDD, 0.0)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        widest_split(t, trapezoid(t, 2 * NS, 3.5 * NS), [(high, high)], VDD, 0.0, 1.5)


def test_split_time_from_a_split_the_wrong_way():
    # starts 60 mV the wrong way, then opens at 100 mV/ns from the strobe's crossing at 1.05 ns
    t = np.linspace(0, 4 * NS, 4001)
    strobe = trapezoid(t, 1 * NS, 3.5 * NS)
    dl = np.full_like(t, VDD - 0.06)
    dlb = VDD - 0.1 * np.clip(t - 1.05 * NS, 0, None) / NS
    assert split_time(t, strobe, dl, dlb, 0.066, VDD, 0.0, 3 * NS) == pytest.approx(1.26 * NS)
    # the same pair read the other way never reaches the level
    with pytest.raises(MeasureError, match="split never rises"):
        split_time(t, strobe, dlb, dl, 0.066, VDD, 0.0, 3 * NS)
    with pytest.raises(MeasureError, match="split never rises"):
        split_time(t, strobe, dl, dlb, 0.066, VDD, 0.0, 2 * NS)


def test_split_time_rejects_a_bad_level_and_a_short_signal():
    t = np.linspace(0, 4 * NS, 4001)
    strobe = trapezoid(t, 1 * NS, 3.5 * NS)
    with pytest.raises(MeasureError, match="not a positive voltage"):
        split_time(t, strobe, strobe, strobe, -0.066, VDD, 0.0, 3 * NS)
    with pytest.raises(MeasureError, match="points"):
        split_time(t, strobe, strobe[:-1], strobe, 0.066, VDD, 0.0, 3 * NS)


def test_lowest_in_a_window():
    t = np.linspace(0, 4 * NS, 401)
    dip = VDD - trapezoid(t, 1 * NS, 1.5 * NS, low=0.0, high=1.1) - trapezoid(t, 3 * NS, 3.2 * NS, high=0.5)
    assert lowest(t, dip, 0.5 * NS, 2.5 * NS) == pytest.approx(0.1)
    assert lowest(t, dip, 2.5 * NS, 3.9 * NS) == pytest.approx(0.7)
    # the window's ends are interpolated, not rounded to samples
    assert lowest(t, dip, 1.005 * NS, 1.035 * NS) == pytest.approx(VDD - 1.1 * 0.35)


def test_lowest_rejects_a_window_outside_and_garbled_samples():
    t = np.linspace(0, 4 * NS, 401)
    with pytest.raises(MeasureError, match="leaves the span"):
        lowest(t, np.zeros_like(t), 1 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="empty"):
        lowest(t, np.zeros_like(t), 2 * NS, 1 * NS)
    garbled = np.zeros_like(t)
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        lowest(t, garbled, 0.5 * NS, 2 * NS)


def test_rise_time_of_a_ramp_after_a_runt():
    t = np.linspace(0, 4 * NS, 4001)
    runt = trapezoid(t, 0.2 * NS, 0.4 * NS, high=0.3)
    edge = trapezoid(t, 2 * NS, 3.5 * NS, edge=150 * PS)
    assert rise_time(t, runt + edge, VDD, 1 * NS) == pytest.approx(120 * PS, rel=1e-3)
    with pytest.raises(MeasureError, match="falls back"):
        rise_time(t, runt + edge, VDD, 0.0)


def test_rise_time_without_a_full_rise_raises():
    t = np.linspace(0, 4 * NS, 4001)
    with pytest.raises(MeasureError, match="90%"):
        rise_time(t, trapezoid(t, 2 * NS, 3.5 * NS, high=0.9), VDD, 0.0)
    with pytest.raises(MeasureError, match="10%"):
        rise_time(t, np.zeros_like(t), VDD, 0.0)
    with pytest.raises(MeasureError, match="positive voltage"):
        rise_time(t, trapezoid(t, 2 * NS, 3.5 * NS), float("nan"), 0.0)


def test_write_delay_both_transitions():
    t = np.linspace(0, 4 * NS, 4001)
    wl = trapezoid(t, 1 * NS, 3 * NS)
    q_falls = VDD - trapezoid(t, 1.08 * NS, 10 * NS, edge=40 * PS)
    q_rises = trapezoid(t, 1.12 * NS, 10 * NS, edge=40 * PS) + trapezoid(t, 0.2 * NS, 0.4 * NS)
    assert write_delay(t, wl, q_falls, VDD, 0.0) == pytest.approx(50 * PS)
    assert write_delay(t, wl, q_rises, VDD, 0.0) == pytest.approx(90 * PS)
    with pytest.raises(MeasureError, match="storage node never crosses"):
        write_delay(t, wl, np.full_like(t, VDD), VDD, 0.0)
    with pytest.raises(MeasureError, match="wordline never rises"):
        write_delay(t, np.zeros_like(t), q_falls, VDD, 0.0)


def test_worst_does_not_depend_on_order():
    assert worst([1.0, 2.0]) == worst([2.0, 1.0]) == 2.0
    assert worst([1.0, 2.0], "min") == worst([2.0, 1.0], "min") == 1.0
    with pytest.raises(MeasureError, match="no values"):
        worst([])
    with pytest.raises(MeasureError, match="nan"):
        worst([1.0, float("nan")])
    with pytest.raises(MeasureError, match="kind"):
        worst([1.0], "mean")


def test_mean_of_a_pulse_train():
    # 1 mA for 1 ns of every 5 ns: 0.2 mA on average, whatever the sampling
    t = np.linspace(0, 20 * NS, 4001)
    current = np.where((t % (5 * NS)) < 1 * NS, 1e-3, 0.0)
    assert mean_over(t, current, 0, 20 * NS) == pytest.approx(0.2e-3, rel=0.01)
    ramp = t / (20 * NS)
    assert mean_over(t, ramp, 5 * NS, 15 * NS) == pytest.approx(0.5, rel=1e-9)
    assert mean_over(t, -ramp, 5 * NS, 15 * NS) == pytest.approx(-0.5, rel=1e-9)


def test_mean_window_must_lie_inside():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError, match="leaves the span"):
        mean_over(t, t, 5 * NS, 11 * NS)
    with pytest.raises(MeasureError, match="empty"):
        mean_over(t, t, 5 * NS, 5 * NS)
