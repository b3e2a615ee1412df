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
    assert read[("wl_en", 1)] == 1 and read[("sense_en", 0)] == 7 and read[("precharge_b", 1)] == 0
    write = stimulus.control_steps("write")
    assert write[("write_en", 1)] == 1 and write[("write_en", 0)] == 5
    assert write[("wl_en", 0)] == 4 and write[("precharge_b", 0)] == 5
    assert ("sense_en", 1) not in write and ("write_en", 1) not in read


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
    assert len(flops) == len(stimulus.SEQUENCER_FLOPS) == 26
    assert ".ic v(xsram.xseq.xrunning__DFF_PN0_.net5)={1*vdd} v(xsram.xseq.xrunning__DFF_PN0_.net2)={0*vdd}" in flops


def test_a_level_from_time_zero_starts_the_source_there():
    source = stimulus.pwl("va", "a", [("0", 1), ("1e-9", 0)], 0)
    assert source.splitlines()[1] == "+ 0 {1*vdd}"
    assert "{1e-9} {1*vdd}" in source


def test_the_flops_started_are_those_of_the_routed_netlist():
    routed = Path(__file__).resolve().parent.parent / "build/sequencer/hc_sequencer_routed.sp"
    if not routed.exists():
        pytest.fail(f"{routed} is not built; make sequencer first")
    names = {line.split()[0][1:] for line in routed.read_text().splitlines()
             if line.split() and line.split()[-1].startswith("sg13g2_dfrbpq_")}
    assert names == set(stimulus.SEQUENCER_FLOPS)
