#!/usr/bin/env python3
"""Writes the tables of the recorded sweeps (runs/*.md) from a signoff sim's values.csv and run folders."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from check_extracted import CheckError, check_core  # noqa: E402

FIGURE = re.compile(r"(\w+) = (\S+)\Z")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Column:
    heading: str
    figure: str
    row: str = ""          # the specification row in values.csv; empty for a figure that only post.log holds
    changes: tuple = ()    # conditions of the run beyond the swept one, as (name, value)
    fmt: str = ".3f"
    scale: float = 1.0
    swept: bool = False    # the figure must equal the swept value in every run folder


@dataclass(frozen=True)
class Sweep:
    title: str
    target: str
    command: str
    bench: str
    corner: str
    parameter: str
    heading: str
    points: tuple
    netlist: str
    columns: tuple
    routed: bool = True


SWEEPS = {
    "sensestep": Sweep(
        title="Sense step at ss",
        target="sensestep",
        command="signoff sim signoff/hagstone.toml access --corner ss --at sense_step=2,3,4,5 "
                "--at temp=-20,100 --out build/sweeps/sensestep -j 4",
        bench="access",
        corner="ss",
        parameter="sense_step",
        heading="k",
        points=(2, 3, 4, 5),
        netlist="the extracted core with the rows it does not address as loads (hc_core_loads), "
                "the routed sequencer and sleep control as kit cells and the periphery and the power switches "
                "as schematics",
        columns=(
            Column("sense_en step at the pins", "sense_step", fmt=".0f", swept=True, changes=(("temp", 100),)),
            Column("Read access (ns)", "read_access_ns", row="read_access", changes=(("temp", 100),)),
            Column("Read access at -20 C (ns)", "read_access_ns", row="read_access", changes=(("temp", -20),)),
            Column("Split at sense_en (mV)", "split_mv", row="bitline_split", fmt=".1f", changes=(("temp", 100),)),
            Column("Split at -20 C (mV)", "split_mv", row="bitline_split", fmt=".1f", changes=(("temp", -20),)),
            Column("Control delay (ns)", "control_delay_ns", changes=(("temp", 100),)),
        ),
    ),
    "leakagetemp": Sweep(
        title="Leakage against temperature at ff",
        target="leakagetemp",
        command="signoff sim signoff/hagstone.toml leakage --corner ff --at temp=-20,27,100 "
                "--out build/sweeps/leakagetemp -j 3",
        bench="leakage",
        corner="ff",
        parameter="temp",
        heading="Temp (C)",
        points=(-20, 27, 100),
        netlist="the extracted core, the routed sequencer and sleep control as kit cells and the periphery "
                "and the power switches as schematics, asleep",
        columns=(
            Column("Leakage per bit (nA)", "leakage_per_bit_na", row="leakage_per_bit", fmt=".3f"),
            Column("Awake, clocks stopped, per bit (nA)", "awake_per_bit_na", fmt=".3f"),
            Column("Macro, 256 bits (uA)", "leakage_per_bit_na", row="leakage_per_bit", fmt=".3f", scale=256e-3),
            Column("Array, vdd_array (uA)", "array_ua", fmt=".3f"),
            Column("Periphery, vdd (uA)", "periphery_ua", fmt=".3f"),
            Column("Sequencer, vdd_seq (uA)", "sequencer_ua", fmt=".3f"),
        ),
    ),
}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {text}")
    return value


def conditions(words, where):
    """(name, value) pairs of name=value words, sorted by name."""
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise SweepError(f"{where}: {word!r} is not a condition name=value")
        found[name.lower()] = number(value, where)
    return tuple(sorted(found.items()))


def read_values(path):
    """{(row, corner, conditions): value} of a signoff values.csv."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file") from None
    reader = csv.DictReader(text.splitlines())
    absent = [name for name in ("row", "where", "value") if name not in (reader.fieldnames or [])]
    if absent:
        raise SweepError(f"{path}: no column {', '.join(absent)}")
    values = {}
    for line, entry in enumerate(reader, start=2):
        place = f"{path}, line {line}"
        if None in entry or None in entry.values():
            raise SweepError(f"{place}: {len(reader.fieldnames)} fields expected")
        where = entry["where"].split(",")[0].split()
        if not where:
            raise SweepError(f"{place}: no corner in 'where'")
        key = (entry["row"], where[0], conditions(where[1:], place))
        if key in values:
            raise SweepError(f"{place}: a second value for {entry['row']} at {entry['where']}")
        values[key] = number(entry["value"], place)
    return values


def run_folders(bench_folder, corner, names):
    """{conditions: folder} of the run folders, named by signoff as corner_name_value_..."""
    folders = {}
    if not bench_folder.is_dir():
        return folders
    pattern = re.compile(rf"_({'|'.join(map(re.escape, names))})_([-+0-9.e]+)")
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        rest = folder.name.removeprefix(corner)
        pairs = pattern.findall(rest)
        if rest == folder.name or "".join(f"_{name}_{value}" for name, value in pairs) != rest:
            raise SweepError(f"{folder}: not a run folder of {corner} with conditions {', '.join(names)}")
        folders[conditions([f"{name}={value}" for name, value in pairs], folder)] = folder
    return folders


def post_figures(folder):
    """{figure: value} printed by the post script, and the other lines it wrote."""
    path = folder / "post.log"
    if not path.is_file():
        return None, []
    figures, other = {}, []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1].lower()] = number(match[2], f"{path}, {match[1]}")
        elif line.strip():
            other.append(line.strip())
    return figures, other


def check_netlist(sweep, folder):
    try:
        check_core(folder / "cells.spice")
    except (CheckError, OSError) as error:
        raise SweepError(f"{folder}: not the extracted core ({error})") from None
    if sweep.routed:
        deck = folder / "run.sp"
        text = deck.read_text() if deck.is_file() else ""
        body = re.search(r"(?ims)^\.subckt hc_sequencer\b(.*?)^\.ends", text)
        if not body or not re.search(r"(?im)^x\S*\s.*\bsg13g2_\w+\s*$", body[1]):
            raise SweepError(f"{deck}: no routed hc_sequencer of kit cells")


def corner_text(limits, name, swept):
    setup = tomllib.loads(Path(limits).read_text())
    corner = next((corner for corner in setup.get("corner", []) if corner.get("name") == name), None)
    if corner is None:
        raise SweepError(f"{limits}: no corner {name}")
    words = [f"{corner['process']} devices"]
    words += [f"{corner['vdd']:.2f} V"] * (swept != "vdd") + [f"{corner['temp']:g} C"] * (swept != "temp")
    words += [f"{corner['cap']} passives"] * ("cap" in corner)
    return f"{name} ({', '.join(words)})"


def table(sweep, out, limits):
    """The Markdown table and the list of missing figures."""
    spec = Path(out) / "spec"
    values = read_values(spec / "values.csv")
    names = sorted({sweep.parameter} | {name for column in sweep.columns for name, _ in column.changes})
    folders = run_folders(spec / sweep.bench, sweep.corner, names)
    checked, missing, messages = set(), [], []

    def folder_of(key, label, point):
        folder = folders.get(key)
        if folder is not None and folder not in checked:
            check_netlist(sweep, folder)
            checked.add(folder)
            figures, other = post_figures(folder)
            messages.extend(f"{label}: {line}" for line in other)
            for column in sweep.columns:
                value = (figures or {}).get(column.figure)
                if column.swept and value is not None and abs(value - point) > 1e-9:
                    raise SweepError(f"{folder}: {column.figure} = {value:g}, but the sweep asked for {point:g}")
        return folder

    rows = []
    for point in sweep.points:
        cells = [f"{point:g}"]
        for column in sweep.columns:
            key = conditions([f"{sweep.parameter}={point}"] + [f"{name}={value}" for name, value in column.changes], out)
            label = ", ".join(f"{name} = {value:g}" for name, value in key)
            folder = folder_of(key, label, point)
            value, reason = None, ""
            if column.row:
                value = values.get((column.row, sweep.corner, key))
                if value is None:
                    reason = f"no {column.row} in values.csv" + (", and no run folder" if folder is None else f" (see {folder.name})")
            elif folder is None:
                reason = "no run folder"
            else:
                figures = post_figures(folder)[0]
                if figures is None:
                    reason = f"no post.log in {folder.name}"
                else:
                    value = figures.get(column.figure)
                    reason = f"no {column.figure} in {folder.name}/post.log"
            if value is None:
                cells.append("missing")
                missing.append(f"{label}, {column.heading}: {reason}")
                continue
            cells.append(format(value * column.scale, column.fmt))
        rows.append("| " + " | ".join(cells) + " |")

    lines = [
        f"# {sweep.title}",
        "",
        f"Generated by `records/sweep_table.py` (`make {sweep.target}`) from `{sweep.command}`. Do not edit.",
        "",
        f"Bench {sweep.bench} at {corner_text(limits, sweep.corner, sweep.parameter)}, on {sweep.netlist}.",
        "",
        "| " + " | ".join([sweep.heading] + [column.heading for column in sweep.columns]) + " |",
        "|" + "---|" * (len(sweep.columns) + 1),
        *rows,
    ]
    if missing:
        lines += ["", "Missing figures:", ""] + [f"- {text}" for text in missing]
    if messages:
        lines += ["", "Other lines of the post scripts:", ""] + [f"- {text}" for text in messages]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of a recorded sweep from its signoff sim folder.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("out", help="the --out folder of the signoff sim")
    parser.add_argument("table", help="the Markdown file to write")
    parser.add_argument("--limits", default="signoff/hagstone.limits.toml")
    args = parser.parse_args(argv)
    try:
        text, missing = table(SWEEPS[args.sweep], args.out, args.limits)
    except (SweepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    Path(args.table).write_text(text)

    # The table is kept with its gaps marked, and the missing points fail the target
    if missing:
        print(f"sweep_table: {args.table}: {len(missing)} figures missing", file=sys.stderr)
        for text in missing:
            print(f"  {text}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
