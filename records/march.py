#!/usr/bin/env python3
"""Full-array march on transistors at tt in chunks: their decks, stimuli and expected data (build/march)."""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stimulus  # noqa: E402

WORDS = 32
COLUMNS = 2 * stimulus.BITS
FOLDER = Path("build/march")
EXPECTED = "expected.json"
INITIAL_DOUT = 0x00      # stimulus.latch_conditions starts every output latch at 0

# (name, order, operations), an operation being (read or write, inverse checkerboard)
ELEMENTS = [
    ("M0", "up", [("write", False)]),
    ("M1", "up", [("read", False)]),
    ("M2", "up", [("write", True)]),
    ("M3", "up", [("read", True)]),
    ("M4", "up", [("read", True), ("write", False)]),
    ("M5", "down", [("read", False), ("write", True)]),
    ("M6", "down", [("read", True)]),
]

# Each chunk is a whole element or half of M4 or M5, so it starts on a word
# boundary and leaves room for a lead-in read.
CHUNK_LENGTH = 32
MAX_CYCLES = 36


def checkerboard_cell(row, column):
    return (row + column) % 2


def checkerboard_word(word):
    row, phase = word >> 1, word & 1
    return sum(checkerboard_cell(row, 2 * bit + phase) << bit for bit in range(stimulus.BITS))


def background(word, inverse):
    return checkerboard_word(word) ^ (0xFF if inverse else 0x00)


@dataclass(frozen=True)
class Access:
    element: str        # M0 to M6, or "lead-in"
    march_cycle: int    # position in the march, -1 for a lead-in read
    cycle: stimulus.Cycle


def march():
    """The 288 accesses of the march, in order."""
    accesses = []
    for name, order, operations in ELEMENTS:
        words = range(WORDS) if order == "up" else range(WORDS - 1, -1, -1)
        for word in words:
            for operation, inverse in operations:
                cycle = stimulus.Cycle(operation, word, background(word, inverse))
                accesses.append(Access(name, len(accesses), cycle))
    return accesses


def power_up():
    """The array before M0: the inverse checkerboard, so every write of M0 flips its cells."""
    return {(row, column): 1 - checkerboard_cell(row, column)
            for row in range(stimulus.ROWS) for column in range(COLUMNS)}


def apply(contents, accesses):
    contents = dict(contents)
    for access in accesses:
        if access.cycle.operation == "write":
            contents.update(stimulus.word_cells(access.cycle.word, access.cycle.data))
    return contents


def word_data(contents, word):
    row, phase = word >> 1, word & 1
    return sum(contents[(row, 2 * bit + phase)] << bit for bit in range(stimulus.BITS))


@dataclass(frozen=True)
class Chunk:
    number: int
    accesses: tuple     # the cycles of the deck, a lead-in read first where needed
    start: dict         # (row, column): value before the first cycle
    end: dict           # after the last

    @property
    def name(self):
        return f"march_{self.number}"

    @property
    def cycles(self):
        return [access.cycle for access in self.accesses]


def lead_in(contents, accesses):
    """A read of the opposite data ahead of the chunk's first read, where that read
    expects bits that dout already holds from its initial latch state."""
    first = next((access for access in accesses if access.cycle.operation == "read"), None)
    if first is None or (first.cycle.data ^ INITIAL_DOUT) == 0xFF:
        return []
    # under either checkerboard the other word of the same row holds the opposite data
    word = first.cycle.word ^ 1
    data = word_data(contents, word)
    if data != first.cycle.data ^ 0xFF:
        raise ValueError(f"word {word} holds {data:02X}, not the inverse of word {first.cycle.word}")
    return [Access("lead-in", -1, stimulus.Cycle("read", word, data))]


def chunks():
    accesses = march()
    contents = power_up()
    result = []
    for number, first in enumerate(range(0, len(accesses), CHUNK_LENGTH)):
        part = accesses[first:first + CHUNK_LENGTH]
        end = apply(contents, part)
        result.append(Chunk(number, tuple(lead_in(contents, part) + part), contents, end))
        contents = end
    return result


def state_rows(contents):
    """The array as one string of 0 and 1 for each row, column 0 first."""
    return ["".join(str(contents[(row, column)]) for column in range(COLUMNS)) for row in range(stimulus.ROWS)]


def span(chunk):
    """The elements and words of a chunk, in march order."""
    parts = []
    for access in chunk.accesses:
        if access.element == "lead-in":
            continue
        if parts and parts[-1][0] == access.element:
            parts[-1][2] = access.cycle.word
        else:
            parts.append([access.element, access.cycle.word, access.cycle.word])
    return ", ".join(f"{element} words {first} to {last}" for element, first, last in parts)


def expected(chunk_list):
    return {
        "written_by": "records/march.py",
        "sample_ns": stimulus.SAMPLE * 1e9,
        "chunks": [{
            "name": chunk.name,
            "span": span(chunk),
            "cycles": [{"element": access.element, "march_cycle": access.march_cycle,
                        "operation": access.cycle.operation, "word": access.cycle.word,
                        "data": access.cycle.data} for access in chunk.accesses],
            "start": state_rows(chunk.start),
            "end": state_rows(chunk.end),
        } for chunk in chunk_list],
    }


def state_nodes():
    return [f"v(xsram.xcore.xcell_{row}_{column}_{node})"
            for row in range(stimulus.ROWS) for column in range(COLUMNS) for node in ("q", "qb")]


def continued(command, names, per_line=8):
    lines = []
    for index in range(0, len(names), per_line):
        lead = command if index == 0 else "+"
        lines.append(f"{lead} {' '.join(names[index:index + per_line])}")
    return lines


def deck(chunk, folder):
    vectors = ["v(clk)"] + [f"v(dout{bit})" for bit in range(stimulus.BITS)]
    vectors += [f"v(xsram.wl{row})" for row in range(stimulus.ROWS)]
    vectors += ["v(xsram.precharge_b)", "v(xsram.wl_en)", "v(xsram.write_en)", "v(xsram.sense_en)"]
    cells = state_nodes()
    lines = [
        f"* {chunk.name}: march chunk {chunk.number} ({span(chunk)}), sequencer RTL co-simulated,"
        " written by records/march.py, do not edit",
        ".include spice/hc_core.sp",
        ".include spice/hc_rowdec.sp",
        ".include spice/hc_io.sp",
        ".include spice/hc_sram.sp",
        ".include benches/sequencer_cosim.sp",
        '.model hc_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/hc_sequencer.vvp"] delay=1p',
        f".include {folder.as_posix()}/{chunk.name}_stimulus.sp",
        ".include benches/macro_drive.sp",
        "",
        ".tran 50p {stop_time}",
        "",
        ".control",
        *continued("save time", vectors + cells),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        *continued(f"wrdata {chunk.name}.dat", vectors),
        "",
        "* every storage node at the last time point, for the state the next chunk starts from",
        "let last = length(time) - 1",
        *continued("print time[last]", [f"{name}[last]" for name in cells]),
        f"+ > {chunk.name}_state.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chunk_stimulus(chunk):
    text = stimulus.stimulus(f"{chunk.name} stimulus", chunk.cycles, chunk.start, clk8_pin=False)
    body = text.partition("\n")[2]
    return (f"* {chunk.name} stimulus: written by records/march.py with the functions of"
            f" benches/stimulus.py, do not edit\n{body}")


def write(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chunk_list = chunks()
    for chunk in chunk_list:
        if len(chunk.accesses) > MAX_CYCLES:
            raise ValueError(f"{chunk.name} has {len(chunk.accesses)} cycles, more than {MAX_CYCLES}")
        (folder / f"{chunk.name}.sp").write_text(deck(chunk, folder))
        (folder / f"{chunk.name}_stimulus.sp").write_text(chunk_stimulus(chunk))
    (folder / EXPECTED).write_text(json.dumps(expected(chunk_list), indent=1) + "\n")
    return chunk_list


if __name__ == "__main__":
    written = write(Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER)
    print(f"march: {len(written)} chunks, {sum(len(chunk.accesses) for chunk in written)} cycles "
          f"in {sys.argv[1] if len(sys.argv) > 1 else FOLDER}")
