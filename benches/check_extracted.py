#!/usr/bin/env python3
"""Checks that the macro benches of a signoff run simulated the extracted core.

Kind models does not say which netlist of a block ran, so we read the
netlist that signoff wrote into every run folder of the macro benches: hc_core
must be flat (no hc_bitcell or hc_precharge instance left), hold every device
of the drawn array with its junction areas, and carry extracted capacitors.
"""

import re
import sys
from pathlib import Path

BENCHES = ("pattern", "access", "leakage", "power")
DEVICES = 16 * 16 * 6 + 16 * 3
JUNCTION = re.compile(r"\b(as|ad|ps|pd)=([0-9.eE+-]+)([a-zA-Z]*)")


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


def main(root):
    folders = [folder for bench in BENCHES for folder in sorted((root / bench).glob("*")) if folder.is_dir()]
    missing = [bench for bench in BENCHES if not any(folder.parent.name == bench for folder in folders)]
    if missing:
        raise CheckError(f"{root}: no run folder for {', '.join(missing)}")
    for folder in folders:
        capacitors = check_core(folder / "cells.spice")
    print(f"extracted hc_core in all {len(folders)} run folders of {', '.join(BENCHES)}: "
          f"{DEVICES} MOS with junction areas, {capacitors} capacitors")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/hagstone/spec"))
    except (CheckError, OSError) as error:
        print(f"check_extracted: {error}", file=sys.stderr)
        sys.exit(1)
