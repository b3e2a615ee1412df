"""march: one chunk's reads, wordline counts and final cell states against build/march/expected.json."""

import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError
from measure.pattern import HIGH_FRACTION, LOW_FRACTION, count_wordline_pulses, sample_bits
from measure.report import emit, run_post
from measure.wrdata import read_vectors, require
import stimulus

EXPECTED = Path("build/march/expected.json")
CHUNK = re.compile(r"march_\d+\Z")
STATE = re.compile(r"v\(xsram\.xcore\.xcell_(\d+)_(\d+)_(q|qb)\)\[last\]\s*=\s*(\S+)\Z", re.IGNORECASE)
LAST_TIME = re.compile(r"time\[last\]\s*=\s*(\S+)\Z", re.IGNORECASE)


def chunk_name(run):
    """The bench's name, from signoff's run folder BENCH/CORNER."""
    name = Path(run).resolve().parent.name
    if not CHUNK.match(name):
        raise MeasureError(f"{run}: not a run folder of a march chunk (its bench folder is {name!r})")
    return name


def expected_chunk(path, name):
    try:
        setup = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file; run records/march.py first") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    found = [chunk for chunk in setup.get("chunks", []) if chunk.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} entries for {name}, expected one")
    return found[0]


def bits_text(bits):
    return "".join("x" if bit is None else str(bit) for bit in reversed(bits))


def final_state(path):
    """{(row, column, node): volts} and the time of the last point, from the deck's print."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    nodes, last = {}, None
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line:
            continue
        state, time = STATE.match(line), LAST_TIME.match(line)
        text = state[4] if state else time[1] if time else None
        if text is None:
            raise MeasureError(f"{path}, line {number}: not a node value: {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {text}")
        if time:
            last = value
        else:
            key = (int(state[1]), int(state[2]), state[3].lower())
            if key in nodes:
                raise MeasureError(f"{path}, line {number}: a second value for {key}")
            nodes[key] = value
    if last is None:
        raise MeasureError(f"{path}: no time of the last point")
    return nodes, last


def wrong_cells(nodes, rows, vdd):
    """(row, column, expected, q, qb) of every cell not firmly in its expected state."""
    wrong = []
    for row, text in enumerate(rows):
        for column, want in enumerate(text):
            q, qb = nodes.get((row, column, "q")), nodes.get((row, column, "qb"))
            if q is None or qb is None:
                raise MeasureError(f"no final value of cell {row}, {column}")
            high, low = (q, qb) if want == "1" else (qb, q)
            if not (high >= HIGH_FRACTION * vdd and low <= LOW_FRACTION * vdd):
                wrong.append((row, column, int(want), q, qb))
    return wrong


def main(run, vdd):
    name = chunk_name(run)
    chunk = expected_chunk(EXPECTED, name)
    cycles = chunk["cycles"]
    rows = chunk["end"]
    if not cycles or len(rows) != stimulus.ROWS or any(len(text) != 2 * stimulus.BITS for text in rows):
        raise MeasureError(f"{name}: no cycles, or an end state that is not {stimulus.ROWS} rows of {2 * stimulus.BITS}")

    vectors = read_vectors(run / f"{name}.dat")
    t = require(vectors, "time")
    douts = [require(vectors, f"v(dout{bit})") for bit in range(stimulus.BITS)]
    wordlines = [require(vectors, f"v(xsram.wl{row})") for row in range(stimulus.ROWS)]
    starts = [stimulus.START + index * stimulus.PERIOD for index in range(len(cycles))]
    if t[-1] < starts[-1] + stimulus.PERIOD:
        raise MeasureError(f"{name}: the vectors end at {t[-1]:.4g} s, before the last cycle ends")

    # one wordline for every access
    windows = [(start, start + stimulus.PERIOD) for start in starts]
    counts = count_wordline_pulses(t, wordlines, vdd, windows)
    wordline_faults = 0
    for index, (cycle, count) in enumerate(zip(cycles, counts)):
        if count != 1:
            wordline_faults += 1
            print(f"wordlines: cycle {index}, {cycle['element']}, {cycle['operation']} of word {cycle['word']} "
                  f"raised {count}")

    # reads
    reads = wrong_bits = 0
    for index, cycle in enumerate(cycles):
        if cycle["operation"] != "read":
            continue
        reads += 1
        bits = sample_bits(t, douts, vdd, starts[index] + stimulus.SAMPLE)
        want = stimulus.data_bits(cycle["data"])
        wrong = sum(bit != expected for bit, expected in zip(bits, want))
        if wrong:
            wrong_bits += wrong
            print(f"wrong read: cycle {index}, {cycle['element']}, word {cycle['word']}, "
                  f"expected {bits_text(want)}, got {bits_text(bits)}")

    # the array as the next chunk takes it over
    nodes, last = final_state(run / f"{name}_state.txt")
    if abs(last - t[-1]) > 1e-12:
        raise MeasureError(f"{name}: the state was printed at {last:.4g} s, the vectors end at {t[-1]:.4g} s")
    cells = wrong_cells(nodes, rows, vdd)
    for row, column, want, q, qb in cells:
        print(f"wrong cell: row {row}, column {column} (word {2 * row + column % 2}, bit {column // 2}), "
              f"expected {want}, q {q:.3f} V, qb {qb:.3f} V")

    emit("reads", reads, ".0f")
    emit("wrong_bits", wrong_bits, ".0f")
    emit("wordline_faults", wordline_faults, ".0f")
    emit("wrong_cells", len(cells), ".0f")
    emit("failures", wrong_bits + wordline_faults + len(cells), ".0f")


if __name__ == "__main__":
    run_post("march", main)
