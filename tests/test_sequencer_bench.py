import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sequencer  # noqa: E402

GOOD = ("FAIL commands at sense_step 2, cycle 3 (read, addr 0x1e, din 0x5f), step 6: sense_en is 0, expected 1\n"
        "Checks run: 34233 of 34233 planned\n"
        "sequencer.failures = 1\n"
        "sequencer.unknown_outputs = 0\n")


def test_good_log():
    assert sequencer.figures(GOOD) == {"sequencer.failures": 1, "sequencer.unknown_outputs": 0}


@pytest.mark.parametrize("log", [
    GOOD.replace("sequencer.unknown_outputs = 0\n", ""),
    GOOD.replace("sequencer.failures = 1\n", ""),
    "Checks run: 120 of 34233 planned\n",
    "",
], ids=["no unknown_outputs", "no failures", "neither", "empty"])
def test_missing_line(log):
    with pytest.raises(sequencer.BenchError, match="no sequencer"):
        sequencer.figures(log)


@pytest.mark.parametrize("line", [
    "sequencer.failures = x",
    "sequencer.failures = -3",
    "sequencer.failures = 2.5",
    "sequencer.failures =",
    "sequencer.failures: 0",
])
def test_garbled_value(line):
    with pytest.raises(sequencer.BenchError, match="unparsable"):
        sequencer.figures(GOOD.replace("sequencer.failures = 1", line))


def test_printed_twice():
    with pytest.raises(sequencer.BenchError, match="twice"):
        sequencer.figures(GOOD + "sequencer.failures = 0\n")


def test_log_goes_on():
    with pytest.raises(sequencer.BenchError, match="after the figures"):
        sequencer.figures(GOOD + "FAIL the run did not reach its end\n")
