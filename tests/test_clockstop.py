import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import post_clockstop  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_stimulus import edge_times, source_of  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "clockstop"
VDD = 1.32


# stimulus

def rises(text, name):
    return [time + stimulus.EDGE / 2 for time, level in edge_times(source_of(text, name)) if level == 1]


def falls(text, name):
    return [time + stimulus.EDGE / 2 for time, level in edge_times(source_of(text, name)) if level == 0]


def test_clk_is_held_low_for_three_periods_with_clk8_running():
    text = stimulus.clockstop("t")
    start, end = stimulus.CLK_STOP
    assert end - start == pytest.approx(3 * stimulus.PERIOD)
    clk = rises(text, "vclk_source")
    assert not [rise for rise in clk if start - stimulus.STEP < rise < end - stimulus.STEP]
    assert end in [pytest.approx(rise) for rise in clk]
    clk8 = [rise for rise in rises(text, "vclk8_source") if start <= rise < end]
    assert len(clk8) == 24


def test_both_clocks_freeze_in_step_0_of_a_read_and_restart_where_they_stopped():
    text = stimulus.clockstop("t")
    frozen = stimulus.FREEZE_AT
    clk, clk8 = rises(text, "vclk_source"), rises(text, "vclk8_source")
    taken = max(rise for rise in clk if rise < frozen)
    assert 0 < frozen - taken < stimulus.STEP / 2
    assert taken in [pytest.approx(cycle.start(0)) for cycle in stimulus.clockstop_cycles()
                     if cycle.operation == "read"]
    # no clock edge while frozen
    edges = [edge for name in ("vclk_source", "vclk8_source")
             for edge, _ in edge_times(source_of(text, name))]
    assert not [edge for edge in edges if frozen - stimulus.EDGE < edge < frozen + stimulus.FREEZE]
    # clk8's next edge falls, and its next rise starts step 1 one step after the read's rise
    assert min(edge for edge in falls(text, "vclk8_source") if edge > frozen) == pytest.approx(
        taken + stimulus.STEP / 2 + stimulus.FREEZE)
    assert min(rise for rise in clk8 if rise > frozen) == pytest.approx(taken + stimulus.STEP + stimulus.FREEZE)
    assert min(edge for edge in falls(text, "vclk_source") if edge > frozen) == pytest.approx(
        taken + stimulus.PERIOD / 2 + stimulus.FREEZE)


def test_every_clock_rise_after_the_restart_keeps_the_phase_of_clk8():
    text = stimulus.clockstop("t")
    clk8 = rises(text, "vclk8_source")
    for rise in rises(text, "vclk_source"):
        assert min(abs(rise - edge) for edge in clk8) < 1e-15


def test_commands_write_then_read_row_15_in_complementary_words():
    cycles = stimulus.clockstop_cycles()
    assert [cycle.operation for cycle in cycles] == ["write", "read", "read", "read", "read"]
    assert {cycle.word >> 1 for cycle in cycles} == {15}
    assert 15 in stimulus.LIVE_ROWS
    assert 0 < stimulus.STOP_DATA < 0xFF
    contents = stimulus.clockstop_contents()
    written = stimulus.word_cells(stimulus.STOP_WORD, stimulus.STOP_DATA)
    # the write flips every bit, and every read after the first moves every dout
    assert all(contents[cell] != value for cell, value in written.items())
    stored = dict(contents)
    stored.update(written)
    reads = [cycle for cycle in cycles if cycle.operation == "read"]
    for cycle in reads:
        assert stimulus.word_cells(cycle.word, cycle.data).items() <= stored.items()
    for before, after in zip(reads, reads[1:]):
        assert before.data ^ after.data == 0xFF


def test_the_frozen_read_is_sampled_after_its_restart():
    cycles = stimulus.clockstop_cycles()
    samples = [stimulus.clockstop_sample(cycle) for cycle in cycles]
    assert samples == sorted(samples)
    frozen = [cycle for cycle in cycles if cycle.start(0) < stimulus.FREEZE_AT < cycle.start(0) + stimulus.PERIOD]
    assert len(frozen) == 1
    assert stimulus.clockstop_sample(frozen[0]) == pytest.approx(
        frozen[0].start(0) + stimulus.FREEZE + stimulus.SAMPLE)
    after = cycles[cycles.index(frozen[0]) + 1]
    assert after.start(0) == pytest.approx(frozen[0].start(0) + stimulus.FREEZE + stimulus.PERIOD)
    assert stimulus.clockstop_stop() > samples[-1]


def test_inputs_change_one_hold_after_the_rise_before_their_command():
    cycles = stimulus.clockstop_cycles()
    text = stimulus.clockstop("t")
    a0 = edge_times(source_of(text, "va0_source"))
    changes = [time + stimulus.EDGE / 2 for time, _ in a0]
    words = [cycle.word for cycle in cycles]
    expected = [cycles[index - 1].start(0) + stimulus.HOLD for index in range(1, len(cycles))
                if words[index] & 1 != words[index - 1] & 1]
    assert changes == pytest.approx(expected)
    ce = edge_times(source_of(text, "vce_source"))
    assert len(ce) == 1 and ce[0][1] == 0
    assert ce[0][0] + stimulus.EDGE / 2 == pytest.approx(cycles[-1].start(0) + stimulus.HOLD)
    assert "vwe_source we_source 0 pwl(\n+ 0 {1*vdd}" in text


def test_the_run_starts_from_ic_on_the_loads_core():
    text = stimulus.clockstop("t")
    assert ".param core_loads=1" in text
    rows = {int(line.split("xcell_")[1].split("_")[0]) for line in text.splitlines() if "xcell_" in line}
    assert rows == set(stimulus.LIVE_ROWS)
    flops = [line for line in text.splitlines() if line.startswith(".ic v(xsram.xseq.")]
    assert len(flops) == len(stimulus.SEQUENCER_FLOPS)
    assert "vrst_n_source rst_n_source 0 {vdd}" in text


def test_the_committed_stimulus_is_the_generated_one():
    committed = Path(stimulus.__file__).parent / "clockstop_stimulus.sp"
    assert committed.read_text() == stimulus.clockstop("clockstop stimulus")


# post script

@pytest.fixture
def run(tmp_path):
    shutil.copy(CASE / "clockstop.txt", tmp_path / "clockstop.dat")
    shutil.copy(CASE / "run.log", tmp_path / "run.log")
    return tmp_path


def rewrite(run, change):
    """Replace the run's vectors by change(names, data) and write them back."""
    path = run / "clockstop.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = change(names, np.array([line.split() for line in lines[1:]], dtype=float))
    rows = [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join([lines[0]] + rows) + "\n")


def setter(name, start, stop, value):
    """Hold one vector at value from start to stop, with samples added at both ends."""
    def change(names, data):
        times = np.array([start - 1e-11, start, stop, stop + 1e-11])
        added = np.array([[np.interp(when, data[:, 0], column) for column in data.T] for when in times])
        kept = np.abs(data[:, 0, None] - times).min(axis=1) > 1e-15
        data = np.concatenate([data[kept], added])
        data = data[np.argsort(data[:, 0])]
        column = names.index(name)
        data[(data[:, 0] >= start) & (data[:, 0] <= stop), column] = value
        return data
    return change


def test_good_run(run, capsys):
    post_clockstop.main(run, VDD)
    captured = capsys.readouterr()
    assert captured.out == "bits_wrong = 0\nbitline_low_v = 1.3000\n"
    assert captured.err == ""


def test_lowest_bitline_is_the_same_in_either_window_or_either_side(run, capsys):
    stop_window, frozen = stimulus.clockstop_windows()
    results = []
    for first, second in (("v(xsram.bl3)", "v(xsram.blb15)"), ("v(xsram.blb15)", "v(xsram.bl3)")):
        rewrite(run, setter(first, stop_window[0] + 1e-9, stop_window[1] - 1e-9, 1.25))
        rewrite(run, setter(second, frozen[0] + 1e-9, frozen[1] - 1e-9, 1.1))
        post_clockstop.main(run, VDD)
        results.append(capsys.readouterr().out)
        shutil.copy(CASE / "clockstop.txt", run / "clockstop.dat")
    assert results == ["bits_wrong = 0\nbitline_low_v = 1.1000\n"] * 2


def test_a_bitline_low_outside_the_stops_does_not_count(run, capsys):
    rewrite(run, setter("v(xsram.bl0)", 6.5e-9, 7.5e-9, 0.2))
    post_clockstop.main(run, VDD)
    assert "bitline_low_v = 1.3000" in capsys.readouterr().out


def test_the_end_of_the_read_before_a_stop_does_not_count(run, capsys):
    for start, _ in stimulus.clockstop_windows():
        rewrite(run, setter("v(xsram.blb15)", start, start + post_clockstop.SETTLE - 1e-11, 1.0))
    post_clockstop.main(run, VDD)
    assert "bitline_low_v = 1.3000" in capsys.readouterr().out


def test_a_bitline_still_falling_at_the_restart_counts_at_the_end_of_the_stop(run, capsys):
    end = stimulus.clockstop_windows()[1][1]

    def sparse(names, data):
        data = data[(data[:, 0] < end - 0.5e-9) | (data[:, 0] > end + 1e-11)]
        after = np.flatnonzero(data[:, 0] > end)[0]
        data[after, names.index("v(xsram.bl2)")] = 1.0
        return data
    rewrite(run, sparse)
    post_clockstop.main(run, VDD)
    lines = (run / "clockstop.dat").read_text().splitlines()
    data = np.array([line.split() for line in lines[1:]], dtype=float)
    at_end = np.interp(end, data[:, 0], data[:, lines[0].split().index("v(xsram.bl2)")])
    assert at_end < 1.3
    assert f"bitline_low_v = {at_end:.4f}" in capsys.readouterr().out


def test_wrong_and_unsettled_bits_count(run, capsys):
    cycles = stimulus.clockstop_cycles()
    frozen_sample = stimulus.clockstop_sample(cycles[3])
    rewrite(run, setter("v(dout7)", frozen_sample - 1e-9, frozen_sample + 0.1e-9, 0.0))
    rewrite(run, setter("v(dout0)", frozen_sample - 1e-9, frozen_sample + 0.1e-9, VDD / 2))
    post_clockstop.main(run, VDD)
    captured = capsys.readouterr()
    assert "bits_wrong = 2" in captured.out
    assert "cycle 3 (read word 31): dout 0010010x, expected 10100101" in captured.err


def test_a_wordline_in_a_stop_and_a_second_pulse_are_reported(run, capsys):
    rewrite(run, setter("v(xsram.wl15)", 35e-9, 36e-9, VDD))
    post_clockstop.main(run, VDD)
    err = capsys.readouterr().err
    assert "v(xsram.wl15) reaches 1.320 V between 30.825 and 45.825 ns" in err
    assert "cycle 3 (read word 31): v(xsram.wl15) rises 2 times" in err


@pytest.mark.parametrize("name, start, stop, value, message", [
    ("v(clk)", 15e-9, 16e-9, VDD, "CLK rises while it should be held low"),
    ("v(clk8)", 10e-9, 25e-9, 0.0, "clk8 does not run"),
    ("v(clk8)", 40e-9, 41e-9, 0.0, "clk8 moves while both clocks should be frozen"),
])
def test_clocks_that_did_not_stop_as_planned_fail(run, name, start, stop, value, message):
    rewrite(run, setter(name, start, stop, value))
    with pytest.raises(MeasureError, match=message):
        post_clockstop.main(run, VDD)


def test_a_short_run_fails(run):
    def cut(names, data):
        return data[data[:, 0] < 50e-9]
    rewrite(run, cut)
    with pytest.raises(MeasureError, match="before the last read"):
        post_clockstop.main(run, VDD)


def test_a_missing_vector_fails(run):
    path = run / "clockstop.dat"
    path.write_text(path.read_text().replace("v(xsram.blb9)", "v(xsram.blb9x)", 1))
    with pytest.raises(MeasureError, match="no vector v\\(xsram.blb9\\)"):
        post_clockstop.main(run, VDD)


def test_a_garbled_line_fails(run):
    path = run / "clockstop.dat"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].rsplit(" ", 1)[0] + " 1.3x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 21"):
        post_clockstop.main(run, VDD)


def test_an_ic_on_no_node_fails(run):
    (run / "run.log").write_text("Warning: IC on non-existent node xsram.xseq.xcommand__dff_pn0_.net5\n")
    with pytest.raises(MeasureError, match=".ic lines name no node"):
        post_clockstop.main(run, VDD)


def test_the_script_fails_the_bench_without_its_vectors(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as exit_info:
        post_clockstop.run_post("clockstop", post_clockstop.main)
    assert exit_info.value.code == 1
    assert "clockstop.dat: no such file" in capsys.readouterr().err
