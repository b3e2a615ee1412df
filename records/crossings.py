#!/usr/bin/env python3
"""Writes the crossings table (runs/crossings.md) from a signoff sim of records/crossings.toml."""

import csv
import sys
import tomllib
from pathlib import Path

COMMAND = ("signoff sim records/crossings.toml rnm writedelay saoffset access leakage wake "
           "--samples 0 --out build/crossings")


class CrossingsError(Exception):
    pass


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def table(config, values, verdicts):
    setup = tomllib.loads(Path(config).read_text())
    specs = {spec["name"]: spec for spec in setup["spec"]}
    corners = {corner["name"]: corner for corner in setup["corner"]}
    rows = list(csv.DictReader(Path(values).open()))
    if not rows:
        raise CrossingsError(f"{values}: no figures")

    found = {}
    for row in rows:
        corner = row["where"].split()[0]
        if row["row"] not in specs or corner not in corners:
            raise CrossingsError(f"{values}: unknown row or corner in {row}")
        found[(row["row"], corner)] = row
    missing = [f"{name} at {corner}" for name in specs for corner in corners if (name, corner) not in found]
    if missing:
        raise CrossingsError(f"{values}: no figure for {', '.join(missing)}")

    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench, run once at the crossings of the specification's",
        "supply, temperature and passives ranges, outside CI. Written by",
        f"`python3 records/crossings.py` from `{COMMAND}`",
        "(`make crossings`). The core is the extracted layout (in the access bench",
        "with the rows it does not address as loads), the periphery its schematic,",
        "and the access, leakage and wake benches run the sequencer's routed netlist.",
        "The passives corners move the kit's resistor and capacitor models,",
        "which carry the periphery's estimated wire loads; the core's extracted",
        "capacitors are one set at every corner.",
        "",
        "| Corner | Process | VDD (V) | Temp (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | {corner.get('cap', 'typ')} |")
    lines += ["", "## Every figure", "", "| Row | Corner | Value | Limit | Unit | Netlist |", "|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        for corner in corners:
            row = found[(name, corner)]
            lines.append(f"| {name} | {row['where']} | {float(row['value']):.4g} | {limit_text(spec)} "
                         f"| {spec['unit']} | {row['netlist']} |")
    verdict = Path(verdicts).read_text().strip()
    if not verdict.startswith("|"):
        raise CrossingsError(f"{verdicts}: not a table")
    lines += ["", "## Each row at its worst crossing, as signoff judged it", "", verdict]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        sys.stdout.write(table(*sys.argv[1:4]))
    except (CrossingsError, OSError, KeyError, ValueError, TypeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
