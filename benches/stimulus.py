#!/usr/bin/env python3
"""Clocks, reset and inputs for the pattern, access and power benches, and the standby state.

The sequencer inside hc_sram times the controls. The testbenches drive CLK,
clk8, rst_n, the synchronous inputs and the sense_step pins from PWL sources,
each followed by a kit buffer. clk8 rises every 625 ps and CLK every 5 ns on a
clk8 edge. In the pattern bench rst_n is released before the first CLK rise,
and the first command is taken at the third CLK rise after that, once the
reset synchroniser has set. The access and power benches run the routed
sequencer and start its flops by .ic in the state that reset leaves, so
their first command is taken at the first CLK rise. Every input for a cycle
is applied one fast flop delay after the CLK rise before it and held until
the same delay after its own, so the macro sees zero hold after CLK.

python3 benches/stimulus.py writes the stimulus files
benches/pattern_stimulus.sp, access_stimulus.sp, power_stimulus.sp,
leakage_stimulus.sp and wake_stimulus.sp.
"""

from dataclasses import dataclass
from pathlib import Path

PERIOD = 5e-9
STEP = 625e-12
EDGE = 80e-12
FIRST_CLOCK = 625e-12  # CLK's first rise, with rst_n already released
START = FIRST_CLOCK + 2 * PERIOD   # first command, at the third CLK rise after the release
STARTED = FIRST_CLOCK              # first command of a sequencer started by .ic
RESET_RELEASE = 0.2e-9
HOLD = 100e-12        # inputs change this long after CLK, about a fast flop's clock-to-Q
SENSE_STEP = 2        # sense_en step, 2 + the sense_step pins
SAMPLE = 4.8e-9       # dout is read back this long after its cycle starts

ROWS = 16
BITS = 8
# Rows simulated whole in hc_core_loads; the other rows' cells are loads
# holding 1, so the benches that use it address and set only these rows
LIVE_ROWS = (0, 7, 8, 15)

# Pattern words: rows 0, 7, 8 and 15 in both mux phases.
PATTERN_WORDS = [0, 1, 14, 15, 16, 17, 30, 31]
# P(w), the 0 data of each word; no two are equal or complementary.
PATTERN_ZERO = [0x5A, 0x36, 0x0F, 0x71, 0xD2, 0x2B, 0xE4, 0x93]


@dataclass(frozen=True)
class Cycle:
    operation: str     # "write" or "read"
    word: int
    data: int          # written data, or the data a read must return
    origin: float = START   # start of the first cycle

    def start(self, index):
        return self.origin + index * PERIOD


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
ACCESS_ONES = 14     # row 7, even column, holds 0xFF from the start
ACCESS_FAR = 31      # row 15, odd column: the far cell of bit 7, holds 0xFF from the start


def access_cycles():
    """Each measured read of the far word follows a read of the opposite data, so dout must move.

    The words start in their state by .ic, so no cycle is spent writing them
    first, and each measured read is followed by a write that dout must not
    follow. A write of the far word right before its measured read raised
    the split at ss by 67 mV, so a read of another word comes between them.
    """
    return [
        Cycle("read", ACCESS_NEAR, 0x00, STARTED),
        Cycle("read", ACCESS_FAR, 0xFF, STARTED),     # dout rises
        Cycle("write", ACCESS_FAR, 0x00, STARTED),    # dout must hold 1
        Cycle("read", ACCESS_ONES, 0xFF, STARTED),
        Cycle("read", ACCESS_FAR, 0x00, STARTED),     # dout falls, reading the written word
        Cycle("write", ACCESS_FAR, 0xFF, STARTED),    # dout must hold 0
    ]


def access_contents():
    return word_cells(ACCESS_NEAR, 0x00)


# rows 0, 15, 7 and 8, the rows that hc_core_loads keeps whole
POWER_WORDS = [1, 30, 15, 16]
POWER_DATA = [0x5A, 0xA5, 0x3C, 0xC3]
POWER_FIRST = 2      # cycles before this one only settle the bench


def power_cycles():
    """Alternating write and read, each read returning the word just written."""
    cycles = []
    for word, data in zip(POWER_WORDS, POWER_DATA):
        cycles.append(Cycle("write", word, data, STARTED))
        cycles.append(Cycle("read", word, data, STARTED))
    return cycles


def stop_time(cycles):
    return cycles[0].start(len(cycles)) + 1e-9


def control_steps(operation, sense_step=SENSE_STEP):
    """The step at which each control edge must come, as (control, level): step.

    Step 0 is the step of CLK's rise, and an idle cycle moves nothing.
    """
    if operation == "write":
        return {("precharge_b", 1): 1, ("wl_en", 1): 2, ("write_en", 1): 1,
                ("wl_en", 0): 4, ("write_en", 0): 5, ("precharge_b", 0): 5}
    if operation == "read":
        return {("precharge_b", 1): 1, ("wl_en", 1): 1, ("sense_en", 1): sense_step,
                ("wl_en", 0): sense_step, ("precharge_b", 0): sense_step + 1, ("sense_en", 0): 7}
    if operation == "idle":
        return {}
    raise ValueError(f"no step table for a {operation!r} cycle")


def input_edges(cycles):
    """ce, we, address and data for each cycle, from HOLD after the CLK rise before it.

    A cycle at the first CLK rise has no rise before it, so its levels are
    given from time 0.
    """
    times = [cycle.start(index - 1) + HOLD - EDGE / 2 for index, cycle in enumerate(cycles)]
    times = [f"{when:.6e}" if when > 0 else "0" for when in times]
    return command_inputs(cycles, times, f"{cycles[0].start(len(cycles) - 1) + HOLD - EDGE / 2:.6e}")


def command_inputs(cycles, times, end):
    """ce, we, address and data of each cycle from its time in times, and ce low from end."""
    lines = {"ce": [], "we": []}
    lines.update({f"a{bit}": [] for bit in range(5)})
    lines.update({f"din{bit}": [] for bit in range(BITS)})
    for when, cycle in zip(times, cycles):
        lines["ce"].append((when, 1))
        lines["we"].append((when, int(cycle.operation == "write")))
        for bit in range(5):
            lines[f"a{bit}"].append((when, (cycle.word >> bit) & 1))
        for bit in range(BITS):
            level = (cycle.data >> bit) & 1 if cycle.operation == "write" else 0
            lines[f"din{bit}"].append((when, level))
    lines["ce"].append((end, 0))
    return lines


def pwl(name, node, edges, initial):
    level = initial
    if edges and edges[0][0] == "0":
        level = edges[0][1]
        edges = edges[1:]
    points = [f"0 {{{level}*vdd}}"]
    for time, new in edges:
        if new == level:
            continue
        points.append(f"{{{time}}} {{{level}*vdd}}")
        points.append(f"{{{time}+{EDGE:.3e}}} {{{new}*vdd}}")
        level = new
    body = "\n+ ".join(points)
    return f"{name} {node} 0 pwl(\n+ {body})"


def clocks(cycles):
    """CLK at 200 MHz and clk8 at 1.6 GHz, their rising edges crossing 50% together."""
    stop = stop_time(cycles)
    clk, clk8 = [], []
    rise = FIRST_CLOCK
    while rise < stop:
        clk.append((f"{rise - EDGE / 2:.6e}", 1))
        clk.append((f"{rise + PERIOD / 2 - EDGE / 2:.6e}", 0))
        rise += PERIOD
    count = 1
    while count * STEP < stop:
        rise = count * STEP
        clk8.append((f"{rise - EDGE / 2:.6e}", 1))
        clk8.append((f"{rise + STEP / 2 - EDGE / 2:.6e}", 0))
        count += 1
    return [pwl("vclk_source", "clk_source", clk, 0), pwl("vclk8_source", "clk8_source", clk8, 0)]


def reset():
    return pwl("vrst_n_source", "rst_n_source", [(f"{RESET_RELEASE - EDGE / 2:.6e}", 1)], 0)


# Routed flops of the sequencer and of hc_sleepctl, and the state that reset
# and the synchroniser leave them in, awake. The names are those that the flow
# gives the flops.
SLEEPCTL_FLOPS = {"asleep__DFF_PN0_": 0, "clear_n__DFF_PN0_": 1, "running__DFF_PN0_": 1}
SEQUENCER_FLOPS = {"write__DFF_PN0_": 0}
SEQUENCER_FLOPS.update({f"read_at_{k}___DFF_PN0_": 0 for k in range(4)})
SEQUENCER_FLOPS.update({f"addr_q_{bit}___DFF_PN0_": 0 for bit in range(5)})
SEQUENCER_FLOPS.update({f"din_q_{bit}___DFF_PN0_": 0 for bit in range(BITS)})
SEQUENCER_FLOPS.update({f"s_{k}___DFF_P_": 0 for k in range(1, 5)})


def flop_conditions(instance, flops):
    """.ic lines that set the slaves of a routed block's flops, with CLK low.

    In the kit's dfrbpq flops the slave holds Q on net5 and its inverse on
    net2. With the clock low the master follows D, so only the slave is set.
    """
    lines = []
    for flop, value in flops.items():
        slave = f"xsram.{instance}.x{flop}"
        lines.append(f".ic v({slave}.net5)={{{value}*vdd}} v({slave}.net2)={{{1 - value}*vdd}}")
    return lines


def sequencer_conditions():
    """The routed sequencer and hc_sleepctl out of reset and awake."""
    return flop_conditions("xsleepctl", SLEEPCTL_FLOPS) + flop_conditions("xseq", SEQUENCER_FLOPS)


def sense_pins():
    """The sense_step pins from the deck parameter sense_step, the step number 2 to 5."""
    return ["vsense_step0_source sense_step0_source 0 {vdd*(sense_step-2-2*floor((sense_step-2)/2))}",
            "vsense_step1_source sense_step1_source 0 {vdd*floor((sense_step-2)/2)}"]


def latch_conditions():
    """Output latches start at 0. Nothing sets them before the first read, and from
    the operating point they sit metastable, drawing about 100 uA at sf."""
    lines = []
    for bit in range(BITS):
        latch = f"xsram.xio.xlatch{bit}"
        lines.append(f".ic v({latch}.hold)=0 v({latch}.hold_b)={{vdd}}")
    return lines


def cell_conditions(contents, rows=range(ROWS)):
    """.ic lines for the cells of rows: contents maps (row, column) to 0 or 1; other cells hold 1.

    The names are those of the extracted core, which is flat: the storage node
    q of instance xcell_R_C is the net xcell_R_C_q.
    """
    lines = []
    for row in rows:
        for column in range(2 * BITS):
            value = contents.get((row, column), 1)
            cell = f"xsram.xcore.xcell_{row}_{column}"
            lines.append(f".ic v({cell}_q)={{{value}*vdd}} v({cell}_qb)={{{1 - value}*vdd}}")
    return lines


def word_cells(word, data):
    row, phase = word >> 1, word & 1
    return {(row, 2 * bit + phase): (data >> bit) & 1 for bit in range(BITS)}


# The bench's clk8 reaches the pin through a kit buffer, on a meter of its own
CLK8_DRIVER = ["xbuf_clk8 clk8_drive clk8_source vddb 0 sg13g2_buf_8", "vclk8_meter clk8_drive clk8 0"]


def stimulus(title, cycles, contents, clk8_pin=True, core_loads=False):
    lines = [f"* {title}: written by benches/stimulus.py, do not edit", ""]
    lines.append(f".param sense_step={SENSE_STEP}")
    lines.append(f".param stop_time={stop_time(cycles):.6e}")
    lines.append(f".param core_loads={int(core_loads)}")
    lines.append("")
    lines.append("* clocks, CLK the reference for read access")
    clk, clk8 = clocks(cycles)
    lines.append(clk)
    if clk8_pin:
        lines.append(clk8)
        lines.extend(CLK8_DRIVER)
    else:
        lines.append("* In co-simulation clk8 feeds only the sequencer's input bridge, so it comes")
        lines.append("* straight from the generator as a sine crossing vdd/2 on every step edge:")
        lines.append("* a kit buffer's edges, or a pulse source's corners, doubled the run time.")
        lines.append(f"vclk8_source clk8_source 0 sin({{vdd/2}} {{vdd/2}} {1 / STEP:.6e} 0 0 0)")
        lines.append("vclk8_meter clk8_source clk8 0")
    lines.append("")
    started = cycles[0].origin == STARTED
    if started:
        lines.append("* reset not asserted, the sequencer's flops start by .ic")
        lines.append("vrst_n_source rst_n_source 0 {vdd}")
    else:
        lines.append("* reset, released in the first CLK period")
        lines.append(reset())
    lines.extend(awake_inputs(input_edges(cycles), contents, LIVE_ROWS if core_loads else range(ROWS), started))
    return "\n".join(lines) + "\n"


def awake_inputs(edges, contents, rows, started):
    """The deck lines of an awake macro: inputs, sense pins, stored words and, when started by .ic, the sequencer."""
    lines = ["", "* awake throughout", "vsleep_source sleep_source 0 0", ""]
    lines.append("* synchronous inputs, zero hold after CLK")
    for name, line in edges.items():
        lines.append(pwl(f"v{name}_source", f"{name}_source", line, 0))
    lines.append("")
    lines.append("* static sense_step pins")
    lines.extend(sense_pins())
    lines.append("")
    lines.append("* initial cell and output latch contents")
    lines.extend(cell_conditions(contents, rows))
    lines.extend(latch_conditions())
    if started:
        lines.append("")
        lines.append("* sequencer out of reset, no command, step register at step 0")
        lines.extend(sequencer_conditions())
    return lines


def checkerboard():
    return {(row, column): (row + column + 1) % 2 for row in range(ROWS) for column in range(2 * BITS)}


# Standby and sleep, in the leakage bench. The macro starts awake with its
# clocks stopped, for the standby current without sleep. Sleep is then taken
# at the CLK rise of an idle cycle, the clocks stop, and the current is taken
# again once the switched rails are down. Sleep falls, the clocks restart,
# and the third and fourth CLK rises after the wake read two stored words.
AWAKE_END = 3e-9            # standby without sleep, measured before this
SLEEP_RISE = 5e-9           # CLK rise that takes sleep, with ce low
CLOCKS_STOP = 10e-9         # clocks held low from here through sleep
ASLEEP_END = 45e-9          # standby in sleep, measured before this
SLEEP_FALL = 46e-9
WAKE = 50e-9                # first CLK rise after sleep falls
STANDBY_WINDOW = 1e-9
WAKE_READS = (ACCESS_FAR, 1)   # 0xFF on row 15 and 0x00 on row 0 of the checkerboard


def read_back_stop(reads):
    """End of a run that only reads back: just after the last read's sample."""
    return reads[-1].start(len(reads) - 1) + SAMPLE + 0.2e-9


def wake_reads(wake):
    """The reads after a wake, at its third and fourth CLK rise."""
    return [Cycle("read", word, checkerboard_word(word), wake + 3 * PERIOD) for word in WAKE_READS]


def checkerboard_word(word):
    cells = checkerboard()
    row, phase = word >> 1, word & 1
    return sum(cells[(row, 2 * bit + phase)] << bit for bit in range(BITS))


def clock_edges(periods, step):
    """Rising and falling edges of a clock of the given period, high for half of
    it, over each (first rise, stop) span."""
    edges = []
    for first, stop in periods:
        rise = first
        while rise < stop:
            edges.append((f"{rise - EDGE / 2:.6e}", 1))
            edges.append((f"{rise + step / 2 - EDGE / 2:.6e}", 0))
            rise += step
    return edges


def wake_inputs(heading, reads):
    """The synchronous inputs of the reads after a wake, each source at 0 until its
    first edge, and the static sense_step pins."""
    lines = [heading]
    for name, edges in input_edges(reads).items():
        lines.append(pwl(f"v{name}_source", f"{name}_source", [e for e in edges if e[0] != "0"], 0))
    lines.append("")
    lines.append("* static sense_step pins")
    lines.extend(sense_pins())
    return lines


def sleep_clocks(spans, stop):
    """CLK from the first rise of each (CLK's first rise, end, clk8's first rise)
    span, and clk8 from its own first rise. The step register has no supply in
    sleep and needs only its last four samples, so clk8 may start four steps
    before the first command."""
    clk = clock_edges([(first, min(end, stop)) for first, end, _ in spans], PERIOD)
    clk8 = clock_edges([(start, min(end, stop)) for _, end, start in spans], STEP)
    return [pwl("vclk_source", "clk_source", clk, 0), pwl("vclk8_source", "clk8_source", clk8, 0)]


def standby(title):
    """Standby without sleep, sleep entered from a running macro, and the wake."""
    reads = wake_reads(WAKE)
    stop = read_back_stop(reads)
    lines = [f"* {title}: written by benches/stimulus.py, do not edit", ""]
    lines.append(".param sense_step=2")
    lines.append(f".param stop_time={stop:.6e}")
    lines.append(".param core_loads=0")
    lines.append("")
    lines.append("* clocks: stopped, one idle cycle that takes sleep, stopped through sleep, then CLK")
    lines.append("* from the wake and clk8 from four steps before the first read")
    first_read = reads[0].start(0)
    lines.extend(sleep_clocks([(SLEEP_RISE, CLOCKS_STOP, SLEEP_RISE - 2 * STEP),
                               (WAKE, stop, first_read - 4 * STEP)], stop))
    lines.extend(CLK8_DRIVER)
    lines.append("")
    lines.append("* reset not asserted, the sequencer's flops start by .ic")
    lines.append("vrst_n_source rst_n_source 0 {vdd}")
    lines.append("")
    lines.append("* sleep, taken at the idle cycle's CLK rise and dropped before the wake")
    lines.append(pwl("vsleep_source", "sleep_source", [(f"{SLEEP_FALL - EDGE / 2:.6e}", 0)], 1))
    lines.append("")
    lines.extend(wake_inputs("* two reads from the third CLK rise after the wake, zero hold after CLK", reads))
    lines.append("")
    lines.append("* checkerboard, q high where row plus column is even")
    lines.extend(cell_conditions(checkerboard()))
    lines.extend(latch_conditions())
    lines.append("")
    lines.append("* sequencer out of reset and awake, no command, step register at step 0")
    lines.extend(sequencer_conditions())
    return "\n".join(lines) + "\n"


# Wake from the worst state, in the wake bench. The switched flops start as a
# write of the far word in its wordline step, the state that a rail coming up
# at random could leave, and hc_sleepctl starts asleep. Sleep falls before the
# first CLK rise, which wakes the macro, and the far word, written 0x00 by
# that state if it ever acted, is read at the third CLK rise.
WAKE_FIRST = FIRST_CLOCK
WAKE_SLEEP_FALL = 0.1e-9
WORST_SEQUENCER = dict(SEQUENCER_FLOPS)
WORST_SEQUENCER.update({"write__DFF_PN0_": 1, "s_1___DFF_P_": 1, "s_2___DFF_P_": 1})
WORST_SEQUENCER.update({f"addr_q_{bit}___DFF_PN0_": (ACCESS_FAR >> bit) & 1 for bit in range(5)})
ASLEEP = {"asleep__DFF_PN0_": 1, "clear_n__DFF_PN0_": 0, "running__DFF_PN0_": 0}


def wake_cycles():
    return [Cycle("read", ACCESS_FAR, 0xFF, WAKE_FIRST + 3 * PERIOD)]


def wake(title):
    reads = wake_cycles()
    stop = read_back_stop(reads)
    lines = [f"* {title}: written by benches/stimulus.py, do not edit", ""]
    lines.append(".param sense_step=2")
    lines.append(f".param stop_time={stop:.6e}")
    lines.append(".param core_loads=1")
    lines.append("")
    lines.append("* clocks running from the start, CLK's first rise the wake")
    lines.extend(sleep_clocks([(WAKE_FIRST, stop, WAKE_FIRST)], stop))
    lines.extend(CLK8_DRIVER)
    lines.append("")
    lines.append("* reset not asserted; asleep, then sleep falls before the first CLK rise")
    lines.append("vrst_n_source rst_n_source 0 {vdd}")
    lines.append(pwl("vsleep_source", "sleep_source", [(f"{WAKE_SLEEP_FALL:.6e}", 0)], 1))
    lines.append("")
    lines.extend(wake_inputs("* a read of the far word at the third CLK rise, zero hold after CLK", reads))
    lines.append("")
    lines.append("* initial cell and output latch contents")
    lines.extend(cell_conditions(access_contents(), LIVE_ROWS))
    lines.extend(latch_conditions())
    lines.append("")
    lines.append("* asleep, the switched rails down and the sequencer's flops in a write's wordline step")
    lines.append(".ic v(xsram.vvdd)=0 v(xsram.vvdd_seq)=0")
    lines.extend(flop_conditions("xsleepctl", ASLEEP) + flop_conditions("xseq", WORST_SEQUENCER))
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
        stimulus("pattern stimulus", pattern_cycles(), pattern_contents(), clk8_pin=False, core_loads=True))
    (here / "access_stimulus.sp").write_text(
        stimulus("access stimulus", access_cycles(), access_contents(), core_loads=True))
    (here / "power_stimulus.sp").write_text(
        stimulus("power stimulus", power_cycles(), {}, core_loads=True))
    (here / "leakage_stimulus.sp").write_text(standby("leakage stimulus"))
    (here / "wake_stimulus.sp").write_text(wake("wake stimulus"))
    (here / "clockstop_stimulus.sp").write_text(clockstop("clockstop stimulus"))


# Stopped clocks, in the clockstop bench. A word of row 15 is written and read
# back, CLK is held low for three periods with clk8 running, and the other word
# of the row is read. Both clocks are then frozen together in step 0 of a read
# of the written word, just after the CLK rise that takes it and before clk8's
# next edge, for three periods. They restart where they stopped, the read
# completes, and the other word is read once more. The two words hold
# complementary data, so every read after the first moves every dout.
STOP_WORD = 31         # row 15, odd column: the far cell of bit 7
STOP_OTHER = 30        # row 15, even column
STOP_DATA = 0xA5
CLK_STOP = (FIRST_CLOCK + 2 * PERIOD, FIRST_CLOCK + 5 * PERIOD)   # CLK rises left out
FREEZE_AT = FIRST_CLOCK + 6 * PERIOD + 0.2e-9
FREEZE = 3 * PERIOD


def restarted(when):
    """Real time of a clock edge due at when on clocks that were never frozen."""
    return when + FREEZE if when > FREEZE_AT else when


def clockstop_cycles():
    """The commands, each with its own CLK rise as origin."""
    rises = [FIRST_CLOCK + k * PERIOD for k in (0, 1, 5, 6, 7)]
    operations = [("write", STOP_WORD, STOP_DATA), ("read", STOP_WORD, STOP_DATA),
                  ("read", STOP_OTHER, STOP_DATA ^ 0xFF), ("read", STOP_WORD, STOP_DATA),
                  ("read", STOP_OTHER, STOP_DATA ^ 0xFF)]
    return [Cycle(operation, word, data, restarted(rise)) for (operation, word, data), rise in zip(operations, rises)]


def clockstop_sample(cycle):
    """When a read's dout is sampled: SAMPLE after its CLK rise, later by the freeze if it spans it."""
    start = cycle.start(0)
    return start + SAMPLE + (FREEZE if start < FREEZE_AT < start + PERIOD else 0)


def clockstop_windows():
    """The spans with the clocks stopped: CLK alone from its first missing rise, then both."""
    return [CLK_STOP, (FREEZE_AT, FREEZE_AT + FREEZE)]


def clockstop_stop():
    return clockstop_sample(clockstop_cycles()[-1]) + 0.2e-9


def clockstop_clocks(stop):
    """CLK and clk8 on a time line without the stops, each edge then moved past the freeze."""
    end = stop - FREEZE - EDGE
    clk, clk8 = [], []
    rise = FIRST_CLOCK
    while rise < end:
        if not CLK_STOP[0] <= rise < CLK_STOP[1]:
            clk.append((rise - EDGE / 2, 1))
            clk.append((rise + PERIOD / 2 - EDGE / 2, 0))
        rise += PERIOD
    count = 1
    while count * STEP < end:
        clk8.append((count * STEP - EDGE / 2, 1))
        clk8.append((count * STEP + STEP / 2 - EDGE / 2, 0))
        count += 1
    sources = []
    for name, edges in (("clk", clk), ("clk8", clk8)):
        shifted = [(f"{restarted(when):.6e}", level) for when, level in edges]
        sources.append(pwl(f"v{name}_source", f"{name}_source", shifted, 0))
    return sources


def clockstop_inputs(cycles):
    """Each command's inputs from HOLD after the CLK rise before it, ce low after the last."""
    times = ["0"] + [f"{cycle.start(0) + HOLD - EDGE / 2:.6e}" for cycle in cycles]
    return command_inputs(cycles, times, times[-1])


def clockstop_contents():
    """Both words of row 15 start as the inverse of the written data."""
    contents = word_cells(STOP_WORD, STOP_DATA ^ 0xFF)
    contents.update(word_cells(STOP_OTHER, STOP_DATA ^ 0xFF))
    return contents


def clockstop(title):
    cycles = clockstop_cycles()
    stop = clockstop_stop()
    lines = [f"* {title}: written by benches/stimulus.py, do not edit", ""]
    lines.append(".param sense_step=2")
    lines.append(f".param stop_time={stop:.6e}")
    lines.append(".param core_loads=1")
    lines.append("")
    lines.append("* clocks: CLK held low for three periods with clk8 running, then both frozen")
    lines.append("* in step 0 of a read for three periods")
    lines.extend(clockstop_clocks(stop))
    lines.extend(CLK8_DRIVER)
    lines.append("")
    lines.append("* reset not asserted, the sequencer's flops start by .ic")
    lines.append("vrst_n_source rst_n_source 0 {vdd}")
    lines.extend(awake_inputs(clockstop_inputs(cycles), clockstop_contents(), LIVE_ROWS, True))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
