import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import clock_skew  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12


def points(lead, lag, fall_lead=None):
    """Source skews every 50 ps, passing from -lead to lag; the pin skew 5 ps earlier than the source's."""
    fall_lead = lead if fall_lead is None else fall_lead
    return [(skew * PS, (skew - 5) * PS, {"rise": -lead <= skew <= lag, "fall": -fall_lead <= skew <= lag})
            for skew in range(-500, 501, 50)]


def test_window_gives_the_last_passing_and_first_failing_point_on_each_side():
    bounds = clock_skew.window(points(150, 400), "rise")
    assert bounds["lead"][0][0] == pytest.approx(-150 * PS)
    assert bounds["lead"][1][0] == pytest.approx(-200 * PS)
    assert bounds["lag"][0][0] == pytest.approx(400 * PS)
    assert bounds["lag"][1][0] == pytest.approx(450 * PS)


def test_window_in_either_order_of_points():
    assert clock_skew.window(points(150, 400)[::-1], "rise") == clock_skew.window(points(150, 400), "rise")


def test_window_reaching_the_end_of_the_sweep_has_no_failing_point():
    bounds = clock_skew.window(points(150, 600), "rise")
    assert bounds["lag"][0][0] == pytest.approx(500 * PS)
    assert bounds["lag"][1] is None


def test_window_fails_when_the_aligned_clocks_miss_a_step():
    broken = [(skew, pin, {"rise": skew != 0, "fall": True}) for skew, pin, _ in points(150, 400)]
    with pytest.raises(MeasureError):
        clock_skew.window(broken, "rise")


def test_refined_fills_each_bracket_at_the_resolution():
    skews = clock_skew.refined(points(150, 400, fall_lead=100), 10 * PS)
    expected = [-190, -180, -170, -160, -140, -130, -120, -110, 410, 420, 430, 440]
    assert [round(skew / PS) for skew in skews] == expected


def run_folder(spec, name, text):
    folder = spec / "clockskew" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


FIGURES = """clock_skew_coarse.sp: 300.0 s
rise_lead_limit_ps = 170.6
rise_lead_found = 1
rise_lag_limit_ps = 420.0
rise_lag_found = 1
fall_lead_limit_ps = 120.4
fall_lead_found = 1
fall_lag_limit_ps = 491.3
fall_lag_found = 0
clk_d_rise_ps = 255.0
clk_d_fall_ps = 300.0
rail_low_v = 1.040
"""


def test_record_writes_a_row_for_each_run(tmp_path):
    run_folder(tmp_path, "ss_temp_-20.0", FIGURES)
    clock_skew.record(tmp_path, tmp_path / "clock_skew.md")
    text = (tmp_path / "clock_skew.md").read_text()
    assert "| ss, -20 C | 171 | 120 | 420 | over 491 | 255 / 300 | 1.040 |" in text
    assert "lead CLK's by at most 120 ps (ss, -20 C, CLK's fall) and lag it by at most 420 ps (ss, -20 C, CLK's rise)" in text


def test_record_fails_when_the_window_reaches_the_end_of_the_sweep(tmp_path):
    run_folder(tmp_path, "ss_temp_-20.0", FIGURES.replace("fall_lag_limit_ps = 491.3", "fall_lag_limit_ps = 400.0"))
    with pytest.raises(MeasureError):
        clock_skew.record(tmp_path, tmp_path / "clock_skew.md")


def test_record_fails_on_a_run_that_printed_no_limit(tmp_path):
    run_folder(tmp_path, "ss_temp_-20.0", FIGURES.replace("fall_lead_limit_ps = 120.4\n", ""))
    with pytest.raises(KeyError):
        clock_skew.record(tmp_path, tmp_path / "clock_skew.md")


def test_record_fails_with_no_run(tmp_path):
    with pytest.raises(MeasureError):
        clock_skew.record(tmp_path, tmp_path / "clock_skew.md")
