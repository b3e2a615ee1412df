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


def test_controls_follow_the_step_table():
    cycles = [stimulus.Cycle("read", 0, 0), stimulus.Cycle("write", 0, 0)]
    edges = stimulus.control_edges(cycles)
    step = stimulus.STEP
    start = stimulus.START

    def times(name, level):
        return [eval(when, {"sense_step": stimulus.SENSE_STEP, "launch": 0}) for when, new in edges[name] if new == level]

    assert times("sense_en", 1) == pytest.approx([start + 2 * step], abs=1e-15)
    assert times("wl_en", 1) == pytest.approx([start + step, start + stimulus.PERIOD + step], abs=1e-15)
    assert times("wl_en", 0) == pytest.approx([start + 2 * step, start + stimulus.PERIOD + 4 * step], abs=1e-15)
    assert times("precharge_b", 0) == pytest.approx([start + 3 * step, start + stimulus.PERIOD + 5 * step], abs=1e-15)
    assert times("write_en", 1) == pytest.approx([start + stimulus.PERIOD], abs=1e-15)
