from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.model_params import (bitline_slope, cell_read, edge_delay, mismatch_header, offset_sigma, read_figures,
                                  sense_delay, sense_table, step_edge, write_time)

CASES = Path(__file__).parent / "cases" / "model"
VDD = 1.2
NS = 1e-9
PS = 1e-12
FF = 1e-15


def ramp(t, start, edge=40 * PS, low=0.0, high=VDD):
    return np.interp(t, [start, start + edge], [low, high])


def pulse(t, rise, fall, edge=40 * PS):
    return np.interp(t, [rise, rise + edge, fall, fall + edge], [0.0, VDD, VDD, 0.0])


# bitline slope and cell read

def read_waveforms(slope, start=1 * NS, t=None):
    t = np.linspace(0, 3 * NS, 3001) if t is None else t
    wl = ramp(t, start - 20 * PS)
    bl = VDD - slope * np.clip(t - start, 0, None)
    blb = np.full_like(t, VDD - 0.01)
    return t, wl, np.clip(bl, 0, None), blb


def test_slope_of_a_known_split():
    t, wl, bl, blb = read_waveforms(2e9)
    assert bitline_slope(t, wl, bl, blb, VDD) == pytest.approx(2e9, rel=1e-6)


def test_slope_needs_precharged_bitlines_and_a_split():
    t, wl, bl, blb = read_waveforms(2e9)
    with pytest.raises(MeasureError, match="not precharged"):
        bitline_slope(t, wl, bl - 0.2, blb, VDD)
    with pytest.raises(MeasureError, match="split over 50 mV never rises"):
        bitline_slope(t, wl, blb, blb, VDD)
    with pytest.raises(MeasureError, match="wordline never rises"):
        bitline_slope(t, np.zeros_like(t), bl, blb, VDD)


def test_cell_read_recovers_current_and_capacitance():
    current, capacitance = 50e-6, 20 * FF
    slopes = [current / (capacitance + extra) for extra in (1 * FF, 11 * FF)]
    assert cell_read(*slopes, 1 * FF, 11 * FF) == pytest.approx((current, capacitance), rel=1e-9)


def test_cell_read_refuses_slopes_in_the_wrong_order():
    with pytest.raises(MeasureError, match="does not slow"):
        cell_read(1e9, 2e9, 1 * FF, 11 * FF)
    with pytest.raises(MeasureError, match="two rising loads"):
        cell_read(2e9, 1e9, 11 * FF, 1 * FF)
    with pytest.raises(MeasureError, match="not a number"):
        cell_read(float("nan"), 1e9, 1 * FF, 11 * FF)


# delays

def test_edge_delay_and_step_edge():
    t = np.linspace(0, 12 * NS, 12001)
    step = 625 * PS
    clk = pulse(t, 1 * NS - 20 * PS, 3.5 * NS - 20 * PS) + pulse(t, 6 * NS - 20 * PS, 8.5 * NS - 20 * PS)
    clk8 = sum(pulse(t, 1 * NS - 20 * PS + n * step, 1 * NS - 20 * PS + (n + 0.5) * step) for n in range(16))
    edge = step_edge(t, clk, clk8, VDD, 0.5 * NS, 2)
    assert edge == pytest.approx(1 * NS + 2 * step, abs=0.5 * PS)
    control = ramp(t, edge + 400 * PS - 20 * PS)
    assert edge_delay(t, clk8, control, VDD, after=edge - 1 * PS) == pytest.approx(400 * PS, abs=0.5 * PS)
    with pytest.raises(MeasureError, match="step 8"):
        step_edge(t, clk, clk8, VDD, 0.5 * NS, 8)
    with pytest.raises(MeasureError, match="no clk8 edge"):
        step_edge(t, clk, np.zeros_like(t), VDD, 0.5 * NS, 2)
    with pytest.raises(MeasureError, match="signal output never rises"):
        edge_delay(t, clk8, np.zeros_like(t), VDD)


def test_sense_delay_in_both_directions():
    t = np.linspace(0, 1.2 * NS, 1201)
    sense_en = ramp(t, 0.3 * NS)
    falling = VDD - ramp(t, 0.5 * NS)
    rising = ramp(t, 0.55 * NS)
    assert sense_delay(t, sense_en, falling, VDD) == pytest.approx((200 * PS, "fall"))
    assert sense_delay(t, sense_en, rising, VDD)[0] == pytest.approx(250 * PS)
    assert sense_delay(t, sense_en, rising, VDD)[1] == "rise"


def test_sense_delay_refuses_a_stuck_or_early_output():
    t = np.linspace(0, 1.2 * NS, 1201)
    sense_en = ramp(t, 0.3 * NS)
    with pytest.raises(MeasureError, match="not from one rail"):
        sense_delay(t, sense_en, np.full_like(t, VDD), VDD)
    with pytest.raises(MeasureError, match="before sense_en"):
        sense_delay(t, sense_en, ramp(t, 0.1 * NS), VDD)


def test_sense_table_takes_the_worse_direction_in_either_order():
    points = [(0.05, {"rise": 300 * PS, "fall": 280 * PS}),
              (0.2, {"fall": 230 * PS, "rise": 220 * PS}),
              (1.2, {"rise": 150 * PS, "fall": 120 * PS})]
    splits, senses, rise, fall = sense_table(points)
    assert splits == [0.05, 0.2, 1.2]
    assert senses == pytest.approx([160 * PS, 110 * PS, 0.0])
    assert (rise, fall) == pytest.approx((150 * PS, 120 * PS))
    swapped = [(split, {"rise": delays["fall"], "fall": delays["rise"]}) for split, delays in points]
    assert sense_table(swapped)[1] == pytest.approx([160 * PS, 110 * PS, 0.0])


@pytest.mark.parametrize("points, message", [
    ([(0.05, {"rise": 1e-10, "fall": 1e-10})], "at least two"),
    ([(0.2, {"rise": 2e-10, "fall": 2e-10}), (0.05, {"rise": 1e-10, "fall": 1e-10})], "do not rise"),
    ([(0.05, {"rise": 2e-10}), (1.2, {"rise": 1e-10, "fall": 1e-10})], "need rise and fall"),
    ([(0.05, {"rise": 0.5e-10, "fall": 0.5e-10}), (1.2, {"rise": 1e-10, "fall": 1e-10})], "faster than the full"),
    ([(0.05, {"rise": 2e-10, "fall": 2e-10}), (0.1, {"rise": 3e-10, "fall": 3e-10}),
      (1.2, {"rise": 1e-10, "fall": 1e-10})], "grows with the split"),
    ([(0.05, {"rise": float("nan"), "fall": 2e-10}), (1.2, {"rise": 1e-10, "fall": 1e-10})], "nan"),
])
def test_sense_table_refuses(points, message):
    with pytest.raises(MeasureError, match=message):
        sense_table(points)


# write

def write_waveforms(first, second):
    """Wordline pulses at 1, 4 and 7 ns, each 1 ns long; q set to 1, then written to 0 and 1."""
    t = np.linspace(0, 9 * NS, 9001)
    wl = pulse(t, 1 * NS, 2 * NS) + pulse(t, 4 * NS, 5 * NS) + pulse(t, 7 * NS, 8 * NS)
    q = (ramp(t, 1.02 * NS) - ramp(t, 4 * NS + 20 * PS + first - 20 * PS)
         + ramp(t, 7 * NS + 20 * PS + second - 20 * PS))
    return t, wl, q


def test_write_time_is_the_slower_write_in_either_order():
    t, wl, q = write_waveforms(60 * PS, 90 * PS)
    assert write_time(t, wl, q, VDD, [1, 0, 1]) == pytest.approx(90 * PS, abs=0.5 * PS)
    t, wl, q = write_waveforms(90 * PS, 60 * PS)
    assert write_time(t, wl, q, VDD, [1, 0, 1]) == pytest.approx(90 * PS, abs=0.5 * PS)


def test_write_time_refuses_a_missed_write():
    t, wl, q = write_waveforms(60 * PS, 90 * PS)
    with pytest.raises(MeasureError, match="wordline pulses"):
        write_time(t, wl, q, VDD, [1, 0])
    stuck = np.where(t > 4 * NS, VDD, q)
    with pytest.raises(MeasureError, match="storage node never crosses|after the wordline"):
        write_time(t, wl, stuck, VDD, [1, 0, 1])
    with pytest.raises(MeasureError, match="does not flip"):
        write_time(t, wl, q, VDD, [1, 1, 0])


# offset

def test_offset_sigma_of_known_samples():
    assert offset_sigma([-2.0, 0.0, 2.0]) == pytest.approx(2.0)
    assert offset_sigma([0.01, -0.01, 0.01, -0.01]) == pytest.approx(0.011547, rel=1e-4)


@pytest.mark.parametrize("offsets, message", [
    ([1.0, 2.0], "at least three"),
    ([1.0, float("nan"), 2.0], "nan"),
    (["a", 1.0, 2.0], "not numbers"),
])
def test_offset_sigma_refuses(offsets, message):
    with pytest.raises(MeasureError, match=message):
        offset_sigma(offsets)


def test_mismatch_header_from_the_corner_header():
    header = (CASES / "header_ss.spice").read_text()
    text = mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert "cornerCAP.lib cap_wcs_mismatch\n" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 method=gear klu\n" in text
    assert text.count("_mismatch") == 5


@pytest.mark.parametrize("case, message", [
    ("header_no_seed.spice", "seed 0 times"),
    ("header_garbled.spice", "not '.lib FILE SECTION'"),
    ("header_mismatch.spice", "already has mismatch"),
    ("empty.txt", "no cornerMOSlv.lib"),
])
def test_mismatch_header_refuses(case, message):
    with pytest.raises(MeasureError, match=message):
        mismatch_header((CASES / case).read_text(), 3)
    with pytest.raises(MeasureError, match="seed"):
        mismatch_header((CASES / "header_ss.spice").read_text(), 0)


# tool output

def test_read_figures_and_notes():
    text = (CASES / "access_output.txt").read_text()
    figures, notes = read_figures(text, ["read_access_ns", "split_mv", "read_failures"])
    assert figures == {"read_access_ns": 1.959, "split_mv": 1085.8, "read_failures": 0.0}
    assert notes == []
    figures, notes = read_figures((CASES / "march_failing.txt").read_text(), ["march_reads", "march_failures"])
    assert figures == {"march_reads": 160.0, "march_failures": 1.0}
    assert notes == ["read 40 of word 8: dout xxxxxxxx, expected 11111111"]


@pytest.mark.parametrize("case, message", [
    ("access_garbled.txt", "neither a figure nor a note"),
    ("access_twice.txt", "given twice"),
    ("access_missing.txt", "no read_failures"),
    ("empty.txt", "no read_access_ns"),
])
def test_read_figures_refuses(case, message):
    with pytest.raises(MeasureError, match=message):
        read_figures((CASES / case).read_text(), ["read_access_ns", "split_mv", "read_failures"])
    with pytest.raises(MeasureError, match="unexpected figure"):
        read_figures("read_access_ns = 1.0\n", ["split_mv"])
