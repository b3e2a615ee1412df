#!/usr/bin/env python3
"""How far clk8's rising edge may lead or lag CLK's at the macro's pins before the step register takes CLK's edge a step off.

    python3 records/clock_skew.py                 (as signoff's command bench, one corner)
    python3 records/clock_skew.py record SPEC OUT (the table of every corner, from signoff's spec folder)
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from measure.report import emit, fail  # noqa: E402
from measure.waveform import crossing, value_at  # noqa: E402
from measure.wrdata import read_vectors, require  # noqa: E402
from model import simulate  # noqa: E402
from stimulus import EDGE, HOLD, PERIOD, STEP  # noqa: E402

MACRO = ROOT / "spice/hc_sram.sp"
SEQUENCER = ROOT / "build/sequencer/hc_sequencer_routed.sp"
SLEEPCTL = ROOT / "build/sequencer/hc_sleepctl_routed.sp"

# hc_sram's cells on the sequencer's side: the sleep control, the switched
# rail with its headers and decoupling, the delay cell, the sequencer and the
# control buffers that load it
MACRO_INSTANCES = ("xsleepctl", "xinv_clear", "xdrive_seq", "xheader_seq0", "xheader_seq1",
                   "xdecap_seq0", "xdecap_seq1", "xdelay_clk", "xseq",
                   "xbuf_precharge", "xbuf_wl_en", "xbuf_write_en", "xbuf_sense_en")

FIRST = 1e-9          # first clk8 edge at the source
LEAD_IN = 4           # aligned cycles while the sleep control wakes and the register fills
SETTLE = 560e-12      # a step register sample is read this long after its clk8 edge
SIMULATION_TIMEOUT = 2400   # seconds for one sweep, about 35 s a cycle at ss

COARSE = [step * 1e-12 for step in range(-500, 501, 50)]
RESOLUTIONS = (10e-12, 2e-12)

# s1 after the step-0, step-1, step-4 and step-5 edges of a cycle
EXPECTED = {"rise": {0: 0, 1: 1}, "fall": {4: 1, 5: 0}}
SIDES = ("lead", "lag")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.M)

# a write and a read in turn, at words 0 and 31, with data 00 and ff
COMMANDS = [{"we": 1, "address": 0, "data": 0x00}, {"we": 0, "address": 0, "data": 0xFF},
            {"we": 1, "address": 31, "data": 0xFF}, {"we": 0, "address": 31, "data": 0x00}]


def macro_lines():
    """hc_sram's statements for MACRO_INSTANCES, continuation lines joined."""
    statements, current = {}, None
    for line in MACRO.read_text().splitlines():
        if line.startswith("+") and current:
            statements[current] += " " + line[1:].strip()
            continue
        words = line.split()
        current = words[0].lower() if words and words[0].lower() in MACRO_INSTANCES else None
        if current:
            statements[current] = line.strip()
    absent = [name for name in MACRO_INSTANCES if name not in statements]
    if absent:
        raise MeasureError(f"hc_sram has no {', '.join(absent)}")
    return [statements[name] for name in MACRO_INSTANCES]


def clock_rises(skews):
    """CLK's rise at its source in each cycle: the lead-in aligned, then one cycle at each skew
    (clk8's edge minus CLK's, at the sources)."""
    return [FIRST + index * PERIOD - skew for index, skew in enumerate([0.0] * LEAD_IN + list(skews))]


def pwl(name, changes):
    """A source through a kit buffer, from (time, level) changes with the bench's edge."""
    points, level = ["0 {0*vdd}"], 0
    for when, value in changes:
        if value != level:
            points += [f"{when - EDGE / 2:.6e} {{{level}*vdd}}", f"{when + EDGE / 2:.6e} {{{value}*vdd}}"]
            level = value
    size = "8" if name == "clk" else "2"
    return [f"v{name}_source {name}_source 0 pwl(", *[f"+ {point}" for point in points], "+ )",
            f"xbuf_{name} {name} {name}_source vddb vss sg13g2_buf_{size}"]


def deck(run, includes, skews, name):
    rises = clock_rises(skews)
    stop = FIRST + len(rises) * PERIOD
    clock = [(when, level) for rise in rises for when, level in ((rise, 1), (rise + PERIOD / 2, 0))]
    inputs = []
    for field, bits in (("we", ["we"]), ("address", [f"a{bit}" for bit in range(5)]),
                        ("data", [f"din{bit}" for bit in range(8)])):
        for bit, pin in enumerate(bits):
            changes = [(rises[index - 1] + HOLD if index else EDGE, (COMMANDS[index % 4][field] >> bit) & 1)
                       for index in range(len(rises))]
            inputs += pwl(pin, changes)
    lines = [
        "* clock_skew: CLK and clk8 skewed at the pins, CLK through the delay cell to the step register",
        *[f".include {include}" for include in includes + [SLEEPCTL, SEQUENCER]],
        "",
        "vground vss 0 0",
        "vdd_sequencer vdd_seq 0 {vdd}",
        "vdd_periphery vvdd 0 {vdd}",
        "vdd_bench vddb 0 {vdd}",
        "",
        "* clocks from the generator through kit buffers, clk8 regular and CLK moved cycle by cycle",
        f"vclk8_source clk8_source 0 pulse(0 {{vdd}} {FIRST - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{STEP / 2 - EDGE:.6e} {STEP:.6e})",
        "xbuf_clk8 clk8 clk8_source vddb vss sg13g2_buf_8",
        *pwl("clk", clock),
        "",
        "* a command in every cycle, each input changed just after CLK's rise",
        "xbuf_rst_n rst_n vddb vddb vss sg13g2_buf_2",
        "xbuf_ce ce vddb vddb vss sg13g2_buf_2",
        "xbuf_sleep sleep vss vddb vss sg13g2_buf_2",
        "xbuf_sense_step0 sense_step0 vss vddb vss sg13g2_buf_2",
        "xbuf_sense_step1 sense_step1 vss vddb vss sg13g2_buf_2",
        *inputs,
        "",
        "* as in hc_sram",
        *macro_lines(),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk) v(clk8) v(clk_d) v(xseq.n_s_1_) v(vvdd_seq)",
        f"tran 5p {stop:.6e}",
        f"wrdata {name}.dat v(clk) v(clk8) v(clk_d) v(xseq.n_s_1_) v(vvdd_seq)",
        ".endc",
        ".end",
    ]
    path = run / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def logic_level(value, vdd, where):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MeasureError(f"{where}: the step register's first flop sits at {value:.3f} V")


def cycles(run, vdd, skews, name):
    """For each cycle: the skew at the pins, whether the register took CLK's rise and fall at their steps, and the
    delay cell's delays; and the switched rail's lowest point over the cycles."""
    vectors = read_vectors(run / f"{name}.dat")
    t = require(vectors, "time")
    clk, clk8, clk_d = require(vectors, "v(clk)"), require(vectors, "v(clk8)"), require(vectors, "v(clk_d)")
    first = require(vectors, "v(xseq.n_s_1_)")
    rail = require(vectors, "v(vvdd_seq)")
    results = []
    for index, skew in enumerate([0.0] * LEAD_IN + list(skews)):
        start = FIRST + index * PERIOD
        clock = crossing(t, clk, vdd / 2, "rise", after=start - skew - EDGE, before=start - skew + STEP,
                         name=f"CLK in cycle {index}")
        edges = {step: crossing(t, clk8, vdd / 2, "rise", after=start + step * STEP - EDGE / 2,
                                before=start + (step + 0.5) * STEP, name=f"clk8 at step {step} of cycle {index}")
                 for step in (0, 1, 4, 5)}
        taken = {}
        for kind, expected in EXPECTED.items():
            seen = {}
            for step in expected:
                when = edges[step] + SETTLE
                try:
                    seen[step] = logic_level(value_at(t, first, when), vdd, f"cycle {index}, step {step}")
                except MeasureError:
                    seen[step] = None
            taken[kind] = seen == expected
        delays = (crossing(t, clk_d, vdd / 2, "rise", after=clock, name="clk_d") - clock,
                  crossing(t, clk_d, vdd / 2, "fall", after=clock + PERIOD / 4, name="clk_d")
                  - crossing(t, clk, vdd / 2, "fall", after=clock, name="CLK"))
        results.append((edges[0] - clock, taken, delays))
    if not all(results[LEAD_IN - 1][1].values()):
        raise MeasureError(f"aligned lead-in cycle {LEAD_IN - 1}: the register did not take CLK at its steps")
    return results[LEAD_IN:], float(rail[t > FIRST + LEAD_IN * PERIOD].min())


def window(points, kind):
    """(last passing, first failing) source skews on each side of the passing span that holds 0."""
    points = sorted(points, key=lambda point: point[0])
    middle = min(range(len(points)), key=lambda index: abs(points[index][0]))
    if not points[middle][2][kind]:
        raise MeasureError(f"the register misses CLK's {kind} with the clocks aligned")
    bounds = {}
    for side, direction in (("lead", -1), ("lag", 1)):
        index = middle
        while 0 <= index + direction < len(points) and points[index + direction][2][kind]:
            index += direction
        beyond = index + direction
        bounds[side] = (points[index], points[beyond] if 0 <= beyond < len(points) else None)
    return bounds


def sweep(run, vdd, includes, skews, name):
    simulate(deck(run, includes, skews, name), [f"{name}.dat"], SIMULATION_TIMEOUT)
    return cycles(run, vdd, skews, name)


def refined(points, resolution):
    """Skews at resolution between the last passing and the first failing point of each edge and side."""
    skews = set()
    for kind in EXPECTED:
        for inside, outside in window(points, kind).values():
            if outside is not None:
                count = round(abs(outside[0] - inside[0]) / resolution)
                skews |= {round(inside[0] + (outside[0] - inside[0]) * step / count, 15) for step in range(1, count)}
    return sorted(skews)


def measure(run, vdd, includes):
    coarse, rail_low = sweep(run, vdd, includes, COARSE, "clock_skew_coarse")
    points = [(skew, pin, taken) for skew, (pin, taken, _) in zip(COARSE, coarse)]
    for index, resolution in enumerate(RESOLUTIONS):
        skews = refined(points, resolution)
        if skews:
            found, low = sweep(run, vdd, includes, skews, f"clock_skew_fine{index}")
            points += [(skew, pin, taken) for skew, (pin, taken, _) in zip(skews, found)]
            rail_low = min(rail_low, low)

    for kind in EXPECTED:
        for side, (inside, outside) in window(points, kind).items():
            emit(f"{kind}_{side}_limit_ps", abs(inside[1]) * 1e12, ".1f")
            emit(f"{kind}_{side}_found", float(outside is not None), ".0f")
    pin, _, delays = min(zip(COARSE, coarse), key=lambda item: abs(item[0]))[1]
    emit("clk_d_rise_ps", delays[0] * 1e12, ".1f")
    emit("clk_d_fall_ps", delays[1] * 1e12, ".1f")
    emit("aligned_skew_ps", pin * 1e12, ".1f")
    emit("rail_low_v", rail_low, ".3f")


def record(spec, out):
    """runs/clock_skew.md from the figures that each run of signoff's spec folder printed."""
    values = {}
    for log in sorted(Path(spec).glob("clockskew/*/command.log")):
        corner = re.fullmatch(r"(\w+?)_temp_(-?[0-9.]+)", log.parent.name)
        if not corner:
            raise MeasureError(f"{log.parent}: not a run folder of a corner and a temperature")
        figures = dict(FIGURE.findall(log.read_text()))
        values[f"{corner[1]}, {float(corner[2]):g} C"] = {name: float(value) for name, value in figures.items()}
    if not values:
        raise MeasureError(f"{spec}: no run of clockskew")
    rows, window_ends = [], {side: [] for side in SIDES}
    for where, figures in values.items():
        cells = []
        for side in SIDES:
            for kind in EXPECTED:
                value = figures[f"{kind}_{side}_limit_ps"]
                found = bool(figures[f"{kind}_{side}_found"])
                cells.append(f"{value:.0f}" if found else f"over {value:.0f}")
                window_ends[side].append((value, not found, where, kind))
        rows.append(f"| {where} | {' | '.join(cells)} | {figures['clk_d_rise_ps']:.0f} / "
                    f"{figures['clk_d_fall_ps']:.0f} | {figures['rail_low_v']:.3f} |")
    (lead, lead_open, lead_where, lead_kind), (lag, lag_open, lag_where, lag_kind) = (
        min(window_ends[side]) for side in SIDES)
    if lead_open or lag_open:
        raise MeasureError("the window reaches the end of the sweep")
    steps = ", ".join(f"{step * 1e12:.0f}" for step in (COARSE[1] - COARSE[0],) + RESOLUTIONS)
    Path(out).write_text("\n".join([
        "# Skew between CLK and clk8",
        "",
        "Generated by `records/clock_skew.py` (`make clockskew`, corners of `records/clock_skew.toml`:",
        "ss at 1.08 V with wcs passives, ff at 1.32 V with bcs). Do not edit.",
        "",
        "The sequencer's side of hc_sram, as its netlist places it: the sleep control, the switched",
        "rail vvdd_seq behind its two headers with its decoupling, the CLK delay cell, the routed",
        "sequencer as kit cells and the four control buffers. CLK and clk8 come each through a kit",
        "sg13g2_buf_8, and a write and a read alternate at words 0 and 31, every input changed 100 ps",
        "after CLK's rise. The periphery's rail is an ideal source and the array is left out. Each CLK",
        "cycle is moved against the regular clk8, and the step register's first flop must read 0",
        "after the clk8 edge at CLK's rise and 1 after the next one, and 1 after the edge at CLK's fall",
        "and 0 after the next one. A limit is the largest skew at the pins, clk8's rising edge before",
        "or after CLK's, at which that edge of CLK is still taken at its step, found in steps of",
        f"{steps} ps; the next step out fails. \"Over\" marks an edge still taken at the end of the",
        "sweep. The delay cell's rise and fall are with the clocks aligned, and the rail's lowest",
        "point is over every measured cycle.",
        "",
        "| Corner | Lead, CLK's rise (ps) | Lead, CLK's fall (ps) | Lag, CLK's rise (ps) | Lag, CLK's fall (ps) "
        "| clk_d rise / fall (ps) | Lowest vvdd_seq (V) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"Over these runs clk8's rising edge may lead CLK's by at most {lead:.0f} ps ({lead_where}, CLK's "
        f"{lead_kind}) and lag it by at most {lag:.0f} ps ({lag_where}, CLK's {lag_kind}).",
        "",
    ]))


def main():
    if sys.argv[1:2] == ["record"]:
        record(*sys.argv[2:4])
        return
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for netlist in (SEQUENCER, SLEEPCTL):
        if not netlist.is_file():
            raise MeasureError(f"no routed netlist {netlist.relative_to(ROOT)} (make sequencer)")
    measure(run, vdd, [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        fail(f"clock_skew: {error}")
