#!/usr/bin/env python3
"""Checks that the macro benches of a signoff run simulated the extracted core.

Kind models does not say which netlist of a block ran, so we read the
netlist that signoff wrote into every run folder of the macro benches: hc_core
must be flat (no hc_bitcell or hc_precharge instance left), hold every device
of the drawn array with its junction areas, and carry extracted capacitors.
A run that set core_loads simulated hc_core_loads, which must then be exactly
what benches/core_loads.py derives from that run's own hc_core.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_loads  # noqa: E402

BENCHES = ("pattern", "access", "leakage", "power", "wake", "clockstop")
DEVICES = 16 * 16 * 6 + 16 * 3
JUNCTION = re.compile(r"\b(as|ad|ps|pd)=([0-9.eE+-]+)([a-zA-Z]*)")
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.IGNORECASE)
LOADS_PARAM = re.compile(r"^\.param\s+core_loads\s*=\s*(\S+)", re.IGNORECASE)


class CheckError(Exception):
    pass


def core_lines(netlist):
    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt hc_core "):
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise CheckError(f"{netlist}: no complete .subckt hc_core")


def check_core(netlist):
    lines = core_lines(netlist)
    instances = [line for line in lines if re.search(r"\b(hc_bitcell|hc_precharge)\s*$", line)]
    if instances:
        raise CheckError(f"{netlist}: hc_core still instantiates {instances[0].split()[-1]}, so it is the schematic")
    devices = [line for line in lines if re.search(r"\bsg13_lv_[np]mos\b", line)]
    if len(devices) != DEVICES:
        raise CheckError(f"{netlist}: hc_core has {len(devices)} MOS, the drawn core has {DEVICES}")
    for line in devices:
        found = {name: float(value) for name, value, _ in JUNCTION.findall(line)}
        if set(found) != {"as", "ad", "ps", "pd"} or min(found.values()) <= 0:
            raise CheckError(f"{netlist}: a device without junction areas: {line.split()[0]}")
    capacitors = [line for line in lines if line[:1].lower() == "c"]
    if not capacitors:
        raise CheckError(f"{netlist}: hc_core carries no extracted capacitance")
    return len(capacitors)


def uses_loads(deck):
    """Whether a run deck sets core_loads, from its one .param line."""
    values = [match.group(1) for line in deck.read_text().splitlines()
              if (match := LOADS_PARAM.match(line.strip()))]
    if len(values) != 1 or values[0] not in ("0", "1"):
        raise CheckError(f"{deck}: core_loads is set {len(values)} times ({', '.join(values) or 'never'}), not once to 0 or 1")
    return values[0] == "1"


def loads_body(netlist, text):
    """The body of hc_core_loads, from the cells file itself or from a file it includes."""
    sources = [text]
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            included = Path(match.group(1))
            sources.append((included if included.is_absolute() else netlist.parent / included).read_text())
    for source in sources:
        try:
            return core_loads.subcircuit(source, "hc_core_loads")[1]
        except core_loads.LoadsError:
            continue
    raise CheckError(f"{netlist}: no .subckt hc_core_loads, though the run set core_loads")


def check_loads(netlist):
    """hc_core_loads of a run against the one derived from the run's own hc_core."""
    text = netlist.read_text()
    try:
        expected = core_loads.derive(text)
    except core_loads.LoadsError as error:
        raise CheckError(f"{netlist}: {error}") from None
    body = loads_body(netlist, text)
    simulated = [line.split() for line in body if line.strip() and not line.startswith("*")]
    derived = [line.split() for line in expected[1:-1]]
    if simulated != derived:
        first = next((index for index, (a, b) in enumerate(zip(simulated, derived)) if a != b),
                     min(len(simulated), len(derived)))
        raise CheckError(f"{netlist}: hc_core_loads is not the one derived from this run's hc_core "
                         f"({len(simulated)} lines against {len(derived)}, first difference at line {first + 1})")
    return sum(1 for fields in simulated if fields[0][0].upper() == "X")


def main(root):
    folders = [folder for bench in BENCHES for folder in sorted((root / bench).glob("*")) if folder.is_dir()]
    missing = [bench for bench in BENCHES if not any(folder.parent.name == bench for folder in folders)]
    if missing:
        raise CheckError(f"{root}: no run folder for {', '.join(missing)}")
    loads, devices = [], None
    for folder in folders:
        capacitors = check_core(folder / "cells.spice")
        if uses_loads(folder / "run.sp"):
            devices = check_loads(folder / "cells.spice")
            loads.append(f"{folder.parent.name}/{folder.name}")
    print(f"extracted hc_core in all {len(folders)} run folders of {', '.join(BENCHES)}: "
          f"{DEVICES} MOS with junction areas, {capacitors} capacitors")
    if loads:
        print(f"hc_core_loads derived from the run's own hc_core in {len(loads)} of them "
              f"({devices} MOS): {', '.join(loads)}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/hagstone/spec"))
    except (CheckError, OSError) as error:
        print(f"check_extracted: {error}", file=sys.stderr)
        sys.exit(1)
