#!/usr/bin/env python3
"""Writes the march record (runs/march.md) from the chunks' signoff run folders and build/march/expected.json."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from check_extracted import CheckError, check_core  # noqa: E402

CORNER = "tt"
FIGURE = re.compile(r"(\w+) = (\S+)\Z")
FIGURES = ("reads", "wrong_bits", "wordline_faults", "wrong_cells", "failures")
WRONG_READ = re.compile(r"wrong read: cycle (\d+), (\S+), word (\d+), expected ([01]{8}), got ([01x]{8})\Z")
WORDLINES = re.compile(r"wordlines: cycle (\d+), (\S+), (read|write) of word (\d+) raised (\d+)\Z")
WRONG_CELL = re.compile(r"wrong cell: row (\d+), column (\d+) \(word (\d+), bit (\d+)\), "
                        r"expected ([01]), q (\S+) V, qb (\S+) V\Z")
COSIM = re.compile(r"(?im)^\.model\s+hc_sequencer_rtl\s+d_cosim\b")
INITIAL_DOUT = 0x00


class RecordError(Exception):
    pass


def command(names, jobs):
    return f"signoff sim records/march.toml {' '.join(names)} --corner {CORNER} --out build/march/sim -j {jobs}"


def load_expected(path):
    try:
        setup = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    chunks = setup.get("chunks")
    if not chunks:
        raise RecordError(f"{path}: no chunks")
    for chunk in chunks:
        if not chunk.get("name") or not chunk.get("cycles") or not chunk.get("span"):
            raise RecordError(f"{path}: a chunk without a name, cycles or span")
    return chunks


def corner_text(config):
    setup = tomllib.loads(Path(config).read_text())
    corner = next((corner for corner in setup.get("corner", []) if corner.get("name") == CORNER), None)
    if corner is None:
        raise RecordError(f"{config}: no corner {CORNER}")
    return f"{CORNER} ({corner['process']} devices, {corner['vdd']:.2f} V, {corner['temp']:g} C)"


def moving_reads(cycles):
    """Reads whose data differs from what dout holds before them, so a dead read would fail."""
    held, count = INITIAL_DOUT, 0
    for cycle in cycles:
        if cycle["operation"] == "read":
            count += cycle["data"] != held
            held = cycle["data"]
    return count


def simulator_errors(log):
    """The error lines of ngspice's log, which void a run in signoff."""
    if not log.is_file():
        return ", and no run.log"
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("Error")]
    if not errors:
        return ""
    return f"; signoff voids the run on the {len(errors)} error lines of its run.log, the first: {errors[0]!r}"


def check_netlist(folder):
    try:
        check_core(folder / "cells.spice")
    except (CheckError, OSError) as error:
        return f"not the extracted core ({error})"
    deck = folder / "run.sp"
    if not deck.is_file() or not COSIM.search(deck.read_text()):
        return "run.sp has no co-simulated hc_sequencer RTL"
    return None


def chunk_result(chunk, folder):
    """(figures, failures, other lines) of one chunk; raises RecordError if it has no valid result."""
    if not folder.is_dir():
        raise RecordError("no run folder")
    post = folder / "post.log"
    if not post.is_file():
        raise RecordError(f"no post.log{simulator_errors(folder / 'run.log')}")
    problem = check_netlist(folder)
    if problem:
        raise RecordError(problem)

    cycles = chunk["cycles"]
    figures, failures, other = {}, [], []
    for line in post.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        figure = FIGURE.match(line)
        if figure:
            try:
                figures[figure[1]] = float(figure[2])
            except ValueError:
                raise RecordError(f"post.log: {figure[1]} is {figure[2]!r}, not a number") from None
            continue
        read, wordlines, cell = WRONG_READ.match(line), WORDLINES.match(line), WRONG_CELL.match(line)
        if read or wordlines:
            match = read or wordlines
            index, element, word = int(match[1]), match[2], int(match[4] if wordlines else match[3])
            if index >= len(cycles) or cycles[index]["element"] != element or cycles[index]["word"] != word:
                raise RecordError(f"post.log: cycle {index} is not {element} of word {word}: {line!r}")
            march_cycle = cycles[index]["march_cycle"]
            where = [str(index), "lead-in" if march_cycle < 0 else str(march_cycle), element, str(word)]
            if read:
                failures.append(("read", where + [match[4], match[5]]))
            else:
                failures.append(("wordlines", where + [match[3], match[5]]))
        elif cell:
            failures.append(("cell", [cell[1], cell[2], cell[3], cell[4], cell[5], cell[6], cell[7]]))
        else:
            other.append(line)

    absent = [name for name in FIGURES if name not in figures]
    if absent:
        last = f" (last line: {other[-1]!r})" if other else ""
        raise RecordError(f"no {', '.join(absent)} in post.log{last}")
    reads = sum(cycle["operation"] == "read" for cycle in cycles)
    if figures["reads"] != reads:
        raise RecordError(f"post.log has {figures['reads']:g} reads, the chunk has {reads}")
    if figures["failures"] != figures["wrong_bits"] + figures["wordline_faults"] + figures["wrong_cells"]:
        raise RecordError("post.log: failures is not the sum of wrong bits, wordline faults and wrong cells")
    listed = {kind: sum(entry[0] == kind for entry in failures) for kind in ("read", "wordlines", "cell")}
    if (listed["wordlines"] != figures["wordline_faults"] or listed["cell"] != figures["wrong_cells"]
            or (listed["read"] == 0) != (figures["wrong_bits"] == 0)):
        raise RecordError("post.log: the failures listed do not add up to its figures")
    return figures, failures, other


ABOUT = """\
The march runs on the whole macro: the extracted core, the periphery as
schematics and the sequencer RTL co-simulated in Icarus through d_cosim, with
CLK, clk8, reset and the inputs driven as in the pattern testbench and
sense_step at its default (sense_en at step 2). Every word is written and read
in both address orders, so every row and column address and the row decoder
are exercised. In the checkerboard (CB) a cell holds (row + column) mod 2, so
a word is 0xFF where its row plus its column phase is odd and 0x00 elsewhere.

| Element | Order | Operations on each word |
|---|---|---|
| M0 | ascending | write CB |
| M1 | ascending | read CB |
| M2 | ascending | write inverse CB |
| M3 | ascending | read inverse CB |
| M4 | ascending | read inverse CB, write CB |
| M5 | descending | read CB, write inverse CB |
| M6 | descending | read inverse CB |

The 288 cycles run as separate decks (chunks) side by side. Each chunk starts
after the usual reset preamble, with the output latches at 0 and the array
set by .ic to what the elements before it leave. The array starts M0 in the
inverse checkerboard, so every write of the march flips its cells. A write is
often read back only in a later chunk, which takes the array over by .ic, so
each chunk also checks every cell at its end against the state that the next
chunk starts from.

A read is sampled 4.8 ns after its cycle starts, and every access must raise
exactly one wordline. A chunk's failures are its wrong bits, its accesses that
raised no wordline or more than one, and its cells not firmly in their
expected state at the end (q and qb beyond 70% and 30% of the supply). Where
a chunk's first read expects the 0x00 that dout holds from the latches'
initial state, a lead-in read of the other word of the same row (0xFF) comes
first. A read that expects what dout already holds from the read before it
would pass even if it were dead, so the table counts the reads that must move
dout.
"""


def record(expected, out, config, jobs):
    """The Markdown record and the list of chunks without a valid result."""
    chunks = load_expected(expected)
    names = [chunk["name"] for chunk in chunks]
    rows, failures, other, missing = [], [], [], []
    totals = {"cycles": 0, "reads": 0, "failures": 0}
    for chunk in chunks:
        cycles = chunk["cycles"]
        reads = sum(cycle["operation"] == "read" for cycle in cycles)
        lead = "lead-in read, " if cycles[0]["element"] == "lead-in" else ""
        cells = [chunk["name"], lead + chunk["span"], str(len(cycles)), str(reads), str(moving_reads(cycles))]
        folder = Path(out) / "spec" / chunk["name"] / CORNER
        try:
            figures, found, lines = chunk_result(chunk, folder)
        except (RecordError, OSError) as error:
            missing.append(f"{chunk['name']}: {error}")
            rows.append("| " + " | ".join(cells + ["not run", "not run"]) + " |")
            continue
        count = int(figures["failures"])
        result = "pass" if count == 0 else (f"{int(figures['wrong_bits'])} bits, "
                                            f"{int(figures['wordline_faults'])} wordline counts, "
                                            f"{int(figures['wrong_cells'])} cells")
        rows.append("| " + " | ".join(cells + [str(count), result]) + " |")
        failures += [(chunk["name"], kind, fields) for kind, fields in found]
        other += [f"{chunk['name']}: {line}" for line in lines]
        totals["cycles"] += len(cycles)
        totals["reads"] += reads
        totals["failures"] += count

    lines = [
        "# March at tt",
        "",
        f"Generated by `records/march_record.py` (`make march`) from `{command(names, jobs)}`. Do not edit.",
        "",
        f"Corner {corner_text(config)}, netlist: the extracted core with the sequencer RTL co-simulated.",
        "",
        ABOUT.rstrip(),
        "",
        "## Chunks",
        "",
        "| Chunk | Elements | Cycles | Reads | Reads that must move dout | Failures | Result |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Failures",
        "",
    ]
    if missing:
        lines += [f"{len(missing)} of {len(chunks)} chunks have no result, so the march is incomplete:", ""]
        lines += [f"- {text}" for text in missing] + [""]
    ran = len(chunks) - len(missing)
    if not failures and not missing:
        lines.append(f"No failure in any of the {len(chunks)} chunks: {totals['reads']} reads, "
                     f"{totals['cycles']} accesses each with one wordline, and every cell in its expected state at the end of its chunk.")
    elif ran == 0:
        lines.append("No chunk ran.")
    elif not failures:
        lines.append(f"No failure in the {ran} of {len(chunks)} chunks that ran.")
    elif missing:
        lines.append(f"{totals['failures']} failures in the {ran} of {len(chunks)} chunks that ran.")
    else:
        lines.append(f"{totals['failures']} failures in the {len(chunks)} chunks.")
    reads = [(name, fields) for name, kind, fields in failures if kind == "read"]
    if reads:
        lines += ["", "Wrong reads (bit 7 first):", "",
                  "| Chunk | Cycle | March cycle | Element | Word | Expected | Got |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {name} | " + " | ".join(fields) + " |" for name, fields in reads]
    wordlines = [(name, fields) for name, kind, fields in failures if kind == "wordlines"]
    if wordlines:
        lines += ["", "Accesses that raised no wordline or more than one:", "",
                  "| Chunk | Cycle | March cycle | Element | Word | Access | Wordlines |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {name} | " + " | ".join(fields) + " |" for name, fields in wordlines]
    cells = [(name, fields) for name, kind, fields in failures if kind == "cell"]
    if cells:
        lines += ["", "Cells not in their expected state at the end of the chunk:", "",
                  "| Chunk | Row | Column | Word | Bit | Expected | q (V) | qb (V) |", "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {name} | " + " | ".join(fields) + " |" for name, fields in cells]
    if other:
        lines += ["", "Other lines of the post scripts:", ""] + [f"- {text}" for text in other]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="The march record from its signoff sim folder.")
    parser.add_argument("expected", help="the folder of records/march.py's decks and expected.json")
    parser.add_argument("out", help="the --out folder of the signoff sim")
    parser.add_argument("record", help="the Markdown file to write")
    parser.add_argument("--config", default="records/march.toml")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        text, missing = record(Path(args.expected) / "expected.json", args.out, args.config, args.jobs)
    except (RecordError, OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        print(f"march_record: {error}", file=sys.stderr)
        return 1
    Path(args.record).write_text(text)

    # The record keeps the chunks that did not run, and they fail the target
    if missing:
        print(f"march_record: {args.record}: {len(missing)} chunks without a result", file=sys.stderr)
        for text in missing:
            print(f"  {text}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
