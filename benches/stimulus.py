#!/usr/bin/env python3
"""Bench-timed controls for the pattern, access and power benches, and the standby state.

Until the sequencer exists the testbenches drive precharge_b, wl_en, write_en,
sense_en, the address and the data from PWL sources, each followed by a kit
buffer. Every control reaches its macro pin ARRIVAL (0.95 ns) after its 625 ps
step edge, taken from CLK as the macro sees it, at every corner. This is the
sequencer's delay at the slow corner. The source edges are written relative to
the deck parameter launch, which each deck sets from the delays of the control
and clock buffers, measured at its own corner before the main transient.

python3 benches/stimulus.py writes the stimulus files
benches/pattern_stimulus.sp, access_stimulus.sp, power_stimulus.sp and
leakage_stimulus.sp.
"""

from dataclasses import dataclass
from pathlib import Path

PERIOD = 5e-9
STEP = 625e-12
ARRIVAL = 0.95e-9     # control at the macro pin, after its step edge
BUFFER_GUESS = 70e-12  # kit buffer delay before the deck measures it
EDGE = 80e-12
START = 2e-9
SENSE_STEP = 2
SAMPLE = 4.8e-9       # dout is read back this long after its cycle starts

ROWS = 16
BITS = 8

# Pattern words: rows 0, 7, 8 and 15 in both mux phases.
PATTERN_WORDS = [0, 1, 14, 15, 16, 17, 30, 31]
# P(w), the 0 data of each word; no two are equal or complementary.
PATTERN_ZERO = [0x5A, 0x36, 0x0F, 0x71, 0xD2, 0x2B, 0xE4, 0x93]


@dataclass(frozen=True)
class Cycle:
    operation: str     # "write" or "read"
    word: int
    data: int          # written data, or the data a read must return

    def start(self, index):
        return START + index * PERIOD


def data_bits(data):
    """The bits of a data word, bit 0 first, in the order of dout."""
    return [(data >> bit) & 1 for bit in range(BITS)]


def pattern_cycles():
    """Write 0 over 1, write 0 over 0, read 0, write 1 over 0, write 1 over 1, read 1."""
    cycles = []
    for operation, inverse in (("write", False), ("write", False), ("read", False),
                               ("write", True), ("write", True), ("read", True)):
        for word, zero in zip(PATTERN_WORDS, PATTERN_ZERO):
            data = zero ^ 0xFF if inverse else zero
            cycles.append(Cycle(operation, word, data))
    return cycles


ACCESS_NEAR = 0      # row 0, even column, holds 0x00 from the start
ACCESS_ONES = 2      # row 1, even column, holds 0xFF from the start
ACCESS_FAR = 31      # row 15, odd column: the far cell of bit 7, holds 0xFF from the start


def access_cycles():
    """Each measured read of the far word follows a read of the opposite data, so dout must move.

    The words start in their state by .ic, so no cycle is spent writing them
    first, and each measured read is followed by a write that dout must not
    follow.
    """
    return [
        Cycle("read", ACCESS_NEAR, 0x00),
        Cycle("read", ACCESS_FAR, 0xFF),     # dout rises
        Cycle("write", ACCESS_FAR, 0x00),    # dout must hold 1
        Cycle("read", ACCESS_ONES, 0xFF),
        Cycle("read", ACCESS_FAR, 0x00),     # dout falls, reading the written word
        Cycle("write", ACCESS_FAR, 0xFF),    # dout must hold 0
    ]


def access_contents():
    return word_cells(ACCESS_NEAR, 0x00)


POWER_WORDS = [3, 20, 9, 26]
POWER_DATA = [0x5A, 0xA5, 0x3C, 0xC3]
POWER_FIRST = 2      # cycles before this one only settle the bench


def power_cycles():
    """Alternating write and read, each read returning the word just written."""
    cycles = []
    for word, data in zip(POWER_WORDS, POWER_DATA):
        cycles.append(Cycle("write", word, data))
        cycles.append(Cycle("read", word, data))
    return cycles


def stop_time(cycles):
    return START + len(cycles) * PERIOD + 1e-9


def control_edges(cycles):
    """(time expression, level) lists for each control. Times are ngspice expressions of launch and sense_step."""
    edges = {"precharge_b": [], "wl_en": [], "write_en": [], "sense_en": []}
    for index, cycle in enumerate(cycles):
        start = START + index * PERIOD

        def at(step, start=start):
            return f"launch+{start + step * STEP:.6e}"

        def at_sense(offset, start=start):
            return f"launch+{start + offset * STEP:.6e}+sense_step*{STEP:.6e}"

        edges["precharge_b"].append((at(0), 1))
        edges["wl_en"].append((at(1), 1))
        if cycle.operation == "write":
            edges["write_en"].append((at(0), 1))
            edges["wl_en"].append((at(4), 0))
            edges["write_en"].append((at(5), 0))
            edges["precharge_b"].append((at(5), 0))
        else:
            edges["sense_en"].append((at_sense(0), 1))
            edges["wl_en"].append((at_sense(0), 0))
            edges["precharge_b"].append((at_sense(1), 0))
            edges["sense_en"].append((at(7), 0))
    return edges


def address_edges(cycles):
    """Address and data change at each step 0, as the input registers would launch them."""
    lines = {f"a{bit}": [] for bit in range(5)}
    lines.update({f"din{bit}": [] for bit in range(BITS)})
    for index, cycle in enumerate(cycles):
        start = f"launch+{START + index * PERIOD:.6e}"
        for bit in range(5):
            lines[f"a{bit}"].append((start, (cycle.word >> bit) & 1))
        for bit in range(BITS):
            level = (cycle.data >> bit) & 1 if cycle.operation == "write" else 0
            lines[f"din{bit}"].append((start, level))
    return lines


def pwl(name, node, edges, initial):
    points = [f"0 {{{initial}*vdd}}"]
    level = initial
    for time, new in edges:
        if new == level:
            continue
        points.append(f"{{{time}}} {{{level}*vdd}}")
        points.append(f"{{{time}+{EDGE:.3e}}} {{{new}*vdd}}")
        level = new
    body = "\n+ ".join(points)
    return f"{name} {node} 0 pwl(\n+ {body})"


def clock(cycles):
    """CLK at 200 MHz, its rising edge crossing 50% at each cycle start."""
    edges = []
    for index in range(len(cycles) + 1):
        start = START + index * PERIOD - EDGE / 2
        edges.append((f"{start:.6e}", 1))
        edges.append((f"{start + PERIOD / 2:.6e}", 0))
    return pwl("vclk_source", "clk_source", edges, 0)


def latch_conditions():
    """Output latches start at 0. Nothing sets them before the first read, and from
    the operating point they sit metastable, drawing about 100 uA at sf."""
    lines = []
    for bit in range(BITS):
        latch = f"xsram.xio.xlatch{bit}"
        lines.append(f".ic v({latch}.hold)=0 v({latch}.hold_b)={{vdd}}")
    return lines


def cell_conditions(contents):
    """.ic lines: contents maps (row, column) to 0 or 1; other cells hold 1.

    The names are those of the extracted core, which is flat: the storage node
    q of instance xcell_R_C is the net xcell_R_C_q.
    """
    lines = []
    for row in range(ROWS):
        for column in range(2 * BITS):
            value = contents.get((row, column), 1)
            cell = f"xsram.xcore.xcell_{row}_{column}"
            lines.append(f".ic v({cell}_q)={{{value}*vdd}} v({cell}_qb)={{{1 - value}*vdd}}")
    return lines


def word_cells(word, data):
    row, phase = word >> 1, word & 1
    return {(row, 2 * bit + phase): (data >> bit) & 1 for bit in range(BITS)}


def stimulus(title, cycles, contents):
    lines = [f"* {title}: written by benches/stimulus.py, do not edit", ""]
    lines.append(f".param sense_step={SENSE_STEP}")
    lines.append(f".param launch={ARRIVAL - EDGE / 2 - BUFFER_GUESS:.6e}")
    lines.append(f".csparam arrival={ARRIVAL:.6e}")
    lines.append(f".csparam half_edge={EDGE / 2:.6e}")
    lines.append(f".param stop_time={stop_time(cycles):.6e}")
    lines.append("")
    lines.append("* bench clock, the reference for read access")
    lines.append(clock(cycles))
    lines.append("")
    lines.append("* controls, launched after their step edge")
    initial = {"precharge_b": 0, "wl_en": 0, "write_en": 0, "sense_en": 0}
    for name, edges in control_edges(cycles).items():
        lines.append(pwl(f"v{name}_source", f"{name}_source", edges, initial[name]))
    lines.append("")
    lines.append("* address and data, launched at step 0")
    for name, edges in address_edges(cycles).items():
        lines.append(pwl(f"v{name}_source", f"{name}_source", edges, 0))
    lines.append("")
    lines.append("* initial cell and output latch contents")
    lines.extend(cell_conditions(contents))
    lines.extend(latch_conditions())
    return "\n".join(lines) + "\n"


def checkerboard():
    return {(row, column): (row + column + 1) % 2 for row in range(ROWS) for column in range(2 * BITS)}


def standby(title):
    """Static inputs: precharge on, wordlines, write and sense off, a checkerboard stored."""
    lines = [f"* {title}: written by benches/stimulus.py, do not edit", ""]
    lines.append("* standby inputs")
    names = ["clk", "precharge_b", "wl_en", "write_en", "sense_en"]
    names += [f"a{bit}" for bit in range(5)] + [f"din{bit}" for bit in range(BITS)]
    for name in names:
        lines.append(f"v{name}_source {name}_source 0 0")
    lines.append("")
    lines.append("* checkerboard, q high where row plus column is even")
    lines.extend(cell_conditions(checkerboard()))
    lines.extend(latch_conditions())
    return "\n".join(lines) + "\n"


def pattern_contents():
    """The pattern words start in their 1 state, the inverse of P(w)."""
    contents = {}
    for word, zero in zip(PATTERN_WORDS, PATTERN_ZERO):
        contents.update(word_cells(word, zero ^ 0xFF))
    return contents


def main():
    here = Path(__file__).parent
    (here / "pattern_stimulus.sp").write_text(
        stimulus("pattern stimulus", pattern_cycles(), pattern_contents()))
    (here / "access_stimulus.sp").write_text(
        stimulus("access stimulus", access_cycles(), access_contents()))
    (here / "power_stimulus.sp").write_text(
        stimulus("power stimulus", power_cycles(), {}))
    (here / "leakage_stimulus.sp").write_text(standby("leakage stimulus"))


if __name__ == "__main__":
    main()
