import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pytest  # noqa: E402
import stimulus  # noqa: E402


def test_pattern_words_cover_first_middle_and_last_rows_in_both_phases():
    rows = {word >> 1 for word in stimulus.PATTERN_WORDS}
    phases = {word & 1 for word in stimulus.PATTERN_WORDS}
    assert rows == {0, 7, 8, 15}
    assert phases == {0, 1}


def test_zero_data_is_distinct_and_never_the_inverse_of_another_word():
    zeros = stimulus.PATTERN_ZERO
    assert len(set(zeros)) == len(zeros)
    assert not set(zeros) & {value ^ 0xFF for value in zeros}


def test_every_bit_flips_in_both_write_over_phases():
    cycles = stimulus.pattern_cycles()
    assert len(cycles) == 48
    contents = {word: 0 for word in stimulus.PATTERN_WORDS}
    for word, zero in zip(stimulus.PATTERN_WORDS, stimulus.PATTERN_ZERO):
        contents[word] = zero ^ 0xFF
    flips = []
    for cycle in cycles:
        if cycle.operation == "write":
            flips.append(contents[cycle.word] ^ cycle.data)
            contents[cycle.word] = cycle.data
        else:
            assert cycle.data == contents[cycle.word]
    # write 0 over 1 and write 1 over 0 flip all eight bits; the repeats flip none
    assert flips == [0xFF] * 8 + [0x00] * 8 + [0xFF] * 8 + [0x00] * 8


def test_initial_conditions_hold_the_one_state():
    contents = stimulus.pattern_contents()
    for word, zero in zip(stimulus.PATTERN_WORDS, stimulus.PATTERN_ZERO):
        row, phase = word >> 1, word & 1
        for bit in range(8):
            assert contents[(row, 2 * bit + phase)] == ((zero ^ 0xFF) >> bit) & 1


def test_access_reads_follow_reads_of_the_opposite_data():
    cycles = stimulus.access_cycles()
    reads = [cycle for cycle in cycles if cycle.operation == "read"]
    for before, measured in zip(reads, reads[1:]):
        if measured.word == stimulus.ACCESS_FAR:
            assert before.data == measured.data ^ 0xFF


def test_step_table_of_read_and_write():
    read = stimulus.control_steps("read", 3)
    assert read[("sense_en", 1)] == 3 and read[("wl_en", 0)] == 3 and read[("precharge_b", 0)] == 4
    assert read[("wl_en", 1)] == 1 and read[("sense_en", 0)] == 7 and read[("precharge_b", 1)] == 1
    write = stimulus.control_steps("write")
    assert write[("write_en", 1)] == 1 and write[("write_en", 0)] == 5 and write[("precharge_b", 1)] == 1
    assert write[("wl_en", 0)] == 4 and write[("precharge_b", 0)] == 5
    assert ("sense_en", 1) not in write and ("write_en", 1) not in read
    assert stimulus.control_steps("idle") == {}
    assert all(step > 0 for table in (read, write) for step in table.values())


def test_step_table_of_an_unknown_cycle_fails():
    with pytest.raises(ValueError):
        stimulus.control_steps("refresh")


def _times(edges):
    return [(float(when), level) for when, level in edges]


def test_inputs_change_one_hold_after_the_clock_before_their_cycle():
    cycles = [stimulus.Cycle("write", 5, 0xA5), stimulus.Cycle("read", 30, 0xA5)]
    edges = stimulus.input_edges(cycles)
    half = stimulus.EDGE / 2
    first = stimulus.START - stimulus.PERIOD + stimulus.HOLD
    assert [when + half for when, _ in _times(edges["ce"])] == pytest.approx(
        [first, first + stimulus.PERIOD, first + 2 * stimulus.PERIOD], abs=1e-15)
    assert [level for _, level in _times(edges["ce"])] == [1, 1, 0]
    assert [level for _, level in _times(edges["we"])] == [1, 0]
    assert [level for _, level in _times(edges["a1"])] == [0, 1]
    assert [level for _, level in _times(edges["din0"])] == [1, 0]
    assert stimulus.HOLD > 0


def test_clk_rises_on_a_clk8_rise_and_first_command_comes_a_whole_period_after_reset():
    sources = stimulus.clocks([stimulus.Cycle("read", 0, 0)])
    assert len(sources) == 2
    assert (stimulus.FIRST_CLOCK / stimulus.STEP) == pytest.approx(round(stimulus.FIRST_CLOCK / stimulus.STEP))
    assert stimulus.RESET_RELEASE < stimulus.FIRST_CLOCK
    assert stimulus.START == pytest.approx(stimulus.FIRST_CLOCK + 2 * stimulus.PERIOD)


def test_benches_on_the_loads_core_address_and_set_only_its_live_rows():
    for cycles in (stimulus.pattern_cycles(), stimulus.access_cycles(), stimulus.power_cycles()):
        assert {cycle.word >> 1 for cycle in cycles} <= set(stimulus.LIVE_ROWS)
    text = stimulus.stimulus("t", stimulus.access_cycles(), stimulus.access_contents(), core_loads=True)
    assert ".param core_loads=1" in text
    rows = {int(line.split("xcell_")[1].split("_")[0]) for line in text.splitlines() if "xcell_" in line}
    assert rows == set(stimulus.LIVE_ROWS)


def test_a_started_sequencer_takes_its_first_command_at_the_first_clock():
    cycles = stimulus.access_cycles()
    assert cycles[0].start(0) == pytest.approx(stimulus.FIRST_CLOCK)
    edges = stimulus.input_edges(cycles)
    assert edges["ce"][0] == ("0", 1)
    assert float(edges["ce"][1][0]) + stimulus.EDGE / 2 == pytest.approx(
        stimulus.FIRST_CLOCK + stimulus.HOLD, abs=1e-15)
    text = stimulus.stimulus("t", cycles, {})
    assert "vrst_n_source rst_n_source 0 {vdd}" in text
    flops = [line for line in text.splitlines() if line.startswith(".ic v(xsram.xseq.")]
    assert len(flops) == len(stimulus.SEQUENCER_FLOPS) == 22
    kept = [line for line in text.splitlines() if line.startswith(".ic v(xsram.xsleepctl.")]
    assert len(kept) == len(stimulus.SLEEPCTL_FLOPS) == 3
    assert (".ic v(xsram.xsleepctl.xrunning__DFF_PN0_.net5)={1*vdd} v(xsram.xsleepctl.xrunning__DFF_PN0_.net2)={0*vdd}"
            in kept)
    assert ".ic v(xsram.xsleepctl.xasleep__DFF_PN0_.net5)={0*vdd} v(xsram.xsleepctl.xasleep__DFF_PN0_.net2)={1*vdd}" in kept


def test_a_level_from_time_zero_starts_the_source_there():
    source = stimulus.pwl("va", "a", [("0", 1), ("1e-9", 0)], 0)
    assert source.splitlines()[1] == "+ 0 {1*vdd}"
    assert "{1e-9} {1*vdd}" in source


@pytest.mark.parametrize("block, flops", [("hc_sequencer", stimulus.SEQUENCER_FLOPS),
                                          ("hc_sleepctl", stimulus.SLEEPCTL_FLOPS)])
def test_the_flops_started_are_those_of_the_routed_netlist(block, flops):
    routed = Path(__file__).resolve().parent.parent / f"build/sequencer/{block}_routed.sp"
    if not routed.exists():
        pytest.fail(f"{routed} is not built; make sequencer first")
    names = {line.split()[0][1:] for line in routed.read_text().splitlines()
             if line.split() and line.split()[-1].startswith("sg13g2_dfrbpq_")}
    assert names == set(flops)


def edge_times(source):
    """(time, level) of every ramp in a PWL source written by stimulus.pwl."""
    points = []
    for line in source.splitlines()[1:]:
        match = re.match(r"\+ \{?([-0-9.e]+)(\+[0-9.e-]+)?\}? \{(\d)\*vdd\}", line)
        assert match, line
        points.append((float(match.group(1)), int(match.group(3))))
    return [(points[i][0], points[i + 1][1]) for i in range(len(points) - 1) if points[i + 1][1] != points[i][1]]


def source_of(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join(lines[start:end])


def test_sleep_is_taken_at_an_idle_clock_rise_and_dropped_before_the_wake():
    text = stimulus.standby("t")
    clk = edge_times(source_of(text, "vclk_source"))
    rises = [time + stimulus.EDGE / 2 for time, level in clk if level == 1]
    assert rises[0] == pytest.approx(stimulus.SLEEP_RISE)
    # no CLK rise from the end of the idle cycle to the wake
    assert not [rise for rise in rises if stimulus.SLEEP_RISE < rise < stimulus.WAKE]
    assert rises[1] == pytest.approx(stimulus.WAKE)
    sleep = edge_times(source_of(text, "vsleep_source"))
    assert sleep == [(pytest.approx(stimulus.SLEEP_FALL - stimulus.EDGE / 2), 0)]
    assert stimulus.ASLEEP_END < stimulus.SLEEP_FALL < stimulus.WAKE
    # ce stays low until the reads, the first at the third CLK rise after the wake
    ce = edge_times(source_of(text, "vce_source"))
    assert ce[0][1] == 1 and ce[0][0] > stimulus.WAKE + 2 * stimulus.PERIOD
    assert "vsleep_source sleep_source 0 pwl(\n+ 0 {1*vdd}" in text


def test_clk8_restarts_four_steps_before_the_first_read():
    clk8 = edge_times(source_of(stimulus.standby("t"), "vclk8_source"))
    rises = [time + stimulus.EDGE / 2 for time, level in clk8 if level == 1]
    first_read = stimulus.WAKE + 3 * stimulus.PERIOD
    before = [rise for rise in rises if stimulus.CLOCKS_STOP < rise <= first_read]
    assert before == pytest.approx([first_read - k * stimulus.STEP for k in (4, 3, 2, 1, 0)])


def test_wake_reads_return_the_checkerboard():
    reads = stimulus.wake_reads(stimulus.WAKE)
    assert [read.data for read in reads] == [0xFF, 0x00]
    assert reads[0].start(0) == pytest.approx(stimulus.WAKE + 3 * stimulus.PERIOD)
    assert reads[1].start(1) == pytest.approx(stimulus.WAKE + 4 * stimulus.PERIOD)


def test_wake_starts_asleep_with_a_write_in_its_wordline_step():
    text = stimulus.wake("t")
    assert ".ic v(xsram.vvdd)=0 v(xsram.vvdd_seq)=0" in text
    assert ".ic v(xsram.xsleepctl.xasleep__DFF_PN0_.net5)={1*vdd}" in text
    for flop in ("write__DFF_PN0_", "s_1___DFF_P_", "s_2___DFF_P_"):
        assert f".ic v(xsram.xseq.x{flop}.net5)={{1*vdd}}" in text
    for flop in ("s_3___DFF_P_", "read_at_0___DFF_PN0_"):
        assert f".ic v(xsram.xseq.x{flop}.net5)={{0*vdd}}" in text
    sleep = edge_times(source_of(text, "vsleep_source"))
    assert sleep[0][0] < stimulus.WAKE_FIRST
