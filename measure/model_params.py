"""Parameters of the real-number model from the block runs of the model bench.

    bitline_slope(t, wl, bl, blb, vdd, low=0.05, high=0.15) -> float
    cell_read(slope_low, slope_high, extra_low, extra_high) -> (float, float)
    edge_delay(t, start, end, vdd, start_edge="rise", end_edge="rise", after=0.0, name=...) -> float
    step_edge(t, clk, clk8, vdd, after, step) -> float
    sense_delay(t, sense_en, dout, vdd) -> (float, str)
    sense_table(points) -> (list, list, float, float)
    write_time(t, wl, q, vdd, written) -> float
    offset_sigma(offsets) -> float
    mismatch_header(text, seed) -> str
    read_figures(text, names) -> (dict, list)

Times are in seconds, voltages in volts, currents in amperes and capacitances
in farads.
"""

import math
import re

import numpy as np

from measure import MeasureError
from measure.waveform import _half, crossing, find_crossing, value_at, worst, write_delay

# Both bitlines must still be near the supply when the wordline rises
PRECHARGED = 0.95

# A sense delay may beat the one at the full split by this much (solver noise)
SENSE_NOISE = 2e-12

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*) = (-?[0-9]+(?:\.[0-9]+)?)\Z")
NOTE = "note: "


def bitline_slope(t, wl, bl, blb, vdd, low=0.05, high=0.15):
    """Rate of the split blb - bl between low and high volts after the wordline rises, in V/s.

    The slope leaves out the wordline's own edge, which the model counts in t_decode.
    """
    if not 0 < low < high:
        raise MeasureError(f"split window {low} V to {high} V is not rising from above zero")
    rise = crossing(t, wl, _half(vdd), "rise", name="wordline")
    for name, line in (("bl", bl), ("blb", blb)):
        level = value_at(t, line, rise)
        if level < PRECHARGED * vdd:
            raise MeasureError(f"{name} is at {level:.3f} V when the wordline rises, not precharged")
    split = np.asarray(blb, dtype=float) - np.asarray(bl, dtype=float)
    first = crossing(t, split, low, "rise", after=rise, name=f"split over {low * 1e3:.0f} mV")
    second = crossing(t, split, high, "rise", after=first, name=f"split over {high * 1e3:.0f} mV")
    return (high - low) / (second - first)


def cell_read(slope_low, slope_high, extra_low, extra_high):
    """(cell current, bitline capacitance) from the split slopes with two known loads added.

    1 / slope = (C_bitline + extra) / I_cell, so two loads give both.
    """
    for name, value in (("slope", slope_low), ("slope", slope_high), ("load", extra_low), ("load", extra_high)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} {value} is not a number")
    if not extra_high > extra_low >= 0:
        raise MeasureError(f"added loads {extra_low:.3g} F and {extra_high:.3g} F are not two rising loads")
    if not slope_low > slope_high > 0:
        raise MeasureError(f"the split does not slow with the larger load ({slope_low:.4g} V/s, then {slope_high:.4g} V/s)")
    current = (extra_high - extra_low) / (1 / slope_high - 1 / slope_low)
    capacitance = current / slope_low - extra_low
    if not capacitance > 0:
        raise MeasureError(f"bitline capacitance comes out at {capacitance:.3g} F")
    return current, capacitance


def edge_delay(t, start, end, vdd, start_edge="rise", end_edge="rise", after=0.0, name="signal"):
    """From start's first crossing of vdd/2 after after to end's next crossing, in seconds."""
    half = _half(vdd)
    begin = crossing(t, start, half, start_edge, after=after, name=f"{name} input")
    return crossing(t, end, half, end_edge, after=begin, name=f"{name} output") - begin


def step_edge(t, clk, clk8, vdd, after, step):
    """Time of clk8's rising edge that starts step of the CLK cycle rising after after.

    Step 0 is the clk8 edge closest to the CLK edge; the two rise together.
    """
    half = _half(vdd)
    if step not in range(8):
        raise MeasureError(f"step {step} is not one of 0 to 7")
    clock = crossing(t, clk, half, "rise", after=after, name="CLK")
    before = find_crossing(t, clk8, half, "rise", after=max(after, clock - 0.3e-9), before=clock + 0.3e-9)
    if before is None:
        raise MeasureError(f"no clk8 edge within 0.3 ns of CLK rising at {clock * 1e9:.3f} ns")
    edge = before
    for _ in range(step):
        edge = crossing(t, clk8, half, "rise", after=edge + 1e-12, name="clk8")
    return edge


def sense_delay(t, sense_en, dout, vdd):
    """(delay, "rise" or "fall") from sense_en rising through vdd/2 to dout crossing it.

    dout must start on one rail and end on the other.
    """
    half = _half(vdd)
    start, end = value_at(t, dout, t[0]), value_at(t, dout, t[-1])
    if start > 0.8 * vdd and end < 0.2 * vdd:
        direction = "fall"
    elif start < 0.2 * vdd and end > 0.8 * vdd:
        direction = "rise"
    else:
        raise MeasureError(f"dout goes from {start:.3f} V to {end:.3f} V, not from one rail to the other")
    sensed = crossing(t, sense_en, half, "rise", name="sense_en")
    if find_crossing(t, dout, half, "either", before=sensed) is not None:
        raise MeasureError("dout moves before sense_en rises")
    return crossing(t, dout, half, direction, after=sensed, name="dout") - sensed, direction


def sense_table(points):
    """Split the sense-to-dout delays into t_sense(split) and t_out for each dout direction.

    points is a list of (split, {"rise": delay, "fall": delay}), splits
    rising, the last one the full supply. t_out is the delay at the full split,
    where the sense amplifier has nothing left to resolve, and t_sense(split)
    is the larger of the two directions' excess over it. Returns (splits,
    t_sense, t_out_rise, t_out_fall).
    """
    if len(points) < 2:
        raise MeasureError(f"{len(points)} sense points, need at least two")
    splits = [split for split, _ in points]
    if not all(math.isfinite(split) and split > 0 for split in splits):
        raise MeasureError(f"splits {splits} are not positive voltages")
    if any(later <= earlier for earlier, later in zip(splits, splits[1:])):
        raise MeasureError(f"splits {splits} do not rise")
    for split, delays in points:
        if sorted(delays) != ["fall", "rise"]:
            raise MeasureError(f"split {split * 1e3:.0f} mV: delays for {sorted(delays)}, need rise and fall")
        worst(list(delays.values()))

    full = points[-1][1]
    senses = []
    for split, delays in points:
        excess = max(delays[direction] - full[direction] for direction in ("rise", "fall"))
        if excess < -SENSE_NOISE:
            raise MeasureError(f"split {split * 1e3:.0f} mV senses {-excess * 1e12:.1f} ps faster than the full split")
        senses.append(max(excess, 0.0))
    if any(later > earlier + SENSE_NOISE for earlier, later in zip(senses, senses[1:])):
        raise MeasureError(f"t_sense grows with the split: {[round(s * 1e12, 1) for s in senses]} ps")
    return splits, senses, full["rise"], full["fall"]


def write_time(t, wl, q, vdd, written):
    """Longest wordline-to-storage-node delay of the writes after the first.

    written lists the bit of every wordline pulse; the first pulse only sets the
    cell, and each later one must flip it and hold it after the wordline falls.
    """
    half = _half(vdd)
    pulses = []
    after = t[0]
    while (rise := find_crossing(t, wl, half, "rise", after=after)) is not None:
        fall = crossing(t, wl, half, "fall", after=rise, name="wordline")
        pulses.append((rise, fall))
        after = fall
    if len(pulses) != len(written):
        raise MeasureError(f"{len(pulses)} wordline pulses, expected {len(written)}")

    delays = []
    for (rise, fall), bit, before in zip(pulses[1:], written[1:], written[:-1]):
        if bit == before:
            raise MeasureError(f"write {bit} over {before} does not flip the cell")
        held = value_at(t, q, rise)
        if (held > half) != bool(before):
            raise MeasureError(f"q is at {held:.3f} V when the wordline rises, expected {before}")
        delay = write_delay(t, wl, q, vdd, after=rise - 1e-12)
        if rise + delay > fall:
            raise MeasureError(f"write {bit}: q crosses only after the wordline falls")
        stored = value_at(t, q, min(fall + 0.5e-9, t[-1]))
        if (stored > half) != bool(bit):
            raise MeasureError(f"write {bit}: q is at {stored:.3f} V after the wordline falls")
        delays.append(delay)
    return worst(delays, "max")


def offset_sigma(offsets):
    """Sample standard deviation of the offsets, which must be at least three numbers."""
    try:
        values = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{offsets!r} are not numbers") from None
    if values.ndim != 1 or values.size < 3:
        raise MeasureError(f"{values.size} offsets, need at least three for a sigma")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"offsets hold nan or inf: {values.tolist()}")
    return float(np.std(values, ddof=1))


def mismatch_header(text, seed):
    """The corner header with the kit's mismatch sections and the given seed.

    Every .lib section but the diode's gets its _mismatch twin, as signoff's own
    mismatch runs do, and the seed replaces the one on the .option line.
    """
    if not (isinstance(seed, int) and seed > 0):
        raise MeasureError(f"seed {seed!r} is not a positive integer")
    lines, sections, seeds = [], 0, 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".lib"]:
            if len(fields) != 3:
                raise MeasureError(f"header line {line!r} is not '.lib FILE SECTION'")
            if fields[2].endswith("_mismatch"):
                raise MeasureError(f"header line {line!r} already has mismatch")
            if not fields[1].endswith("cornerDIO.lib"):
                line = f"{line.rstrip()}_mismatch"
                sections += 1
        elif fields[:1] == [".option"]:
            line, count = re.subn(r"\bseed=\d+", f"seed={seed}", line)
            seeds += count
        lines.append(line)
    if not any("cornerMOSlv.lib" in line for line in lines):
        raise MeasureError("the header has no cornerMOSlv.lib section")
    if seeds != 1:
        raise MeasureError(f"the header sets the seed {seeds} times, expected once on its .option line")
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    """Figures "name = number" from a tool's output, and its "note: " lines.

    Every other non-blank line is an error, as is a figure given twice, one
    not asked for, or one missing.
    """
    figures, notes = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith(NOTE):
            notes.append(line[len(NOTE):])
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"line {number} is neither a figure nor a note: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name not in names:
            raise MeasureError(f"line {number}: unexpected figure {name}")
        if name in figures:
            raise MeasureError(f"line {number}: {name} given twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the output")
    return figures, notes
