#!/usr/bin/env python3
"""hc_core_loads: the extracted core with the rows that a bench does not address reduced to loads.

A cell of a row outside LIVE_ROWS keeps its two access devices and all of its
extracted wiring, so the bitlines and its wordline see the same devices and
capacitance. Its four latch devices go, and its storage nodes are tied to the
rails as a stored 1 (q to vdd, qb to vss), the state that the benches give
every cell outside the rows they address.

python3 benches/core_loads.py EXTRACTED OUTPUT writes the subcircuit.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stimulus import LIVE_ROWS  # noqa: E402

STORAGE = re.compile(r"^xcell_(\d+)_(\d+)_(q|qb)$")
HELD = {"q": "vdd", "qb": "vss"}


class LoadsError(Exception):
    pass


def subcircuit(text, name):
    """(header line, body lines) of .subckt name in a netlist."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.lower().startswith(f".subckt {name} "):
            break
    else:
        raise LoadsError(f"no .subckt {name}")
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start], lines[start + 1:end]
    raise LoadsError(f".subckt {name} has no .ends")


def held(net, live_rows):
    """The rail that a load cell's storage node is tied to, or None for any other net."""
    match = STORAGE.match(net)
    if match and int(match.group(1)) not in live_rows:
        return HELD[match.group(3)]
    return None


def derive(text, live_rows=LIVE_ROWS):
    """The hc_core_loads subcircuit from a netlist that holds the flat, extracted hc_core."""
    header, body = subcircuit(text, "hc_core")
    ports = header.split()[2:]
    out = [f".subckt hc_core_loads {' '.join(ports)}"]
    dropped = 0
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
                raise LoadsError(f"unexpected device line: {line}")
            if held(fields[2], live_rows):
                dropped += 1
                continue
            terminals = [held(net, live_rows) or net for net in fields[1:5]]
            out.append(" ".join([fields[0], *terminals, *fields[5:]]))
        elif kind == "C":
            if len(fields) != 4:
                raise LoadsError(f"unexpected capacitor line: {line}")
            first, second = (held(net, live_rows) or net for net in fields[1:3])
            if first == second:
                continue
            out.append(" ".join([fields[0], first, second, fields[3]]))
        else:
            raise LoadsError(f"unexpected line in hc_core: {line}")
    load_rows = 16 - len(live_rows)
    if dropped != load_rows * 16 * 4:
        raise LoadsError(f"dropped {dropped} latch devices, {load_rows} rows of loads have {load_rows * 64}")
    out.append(".ends hc_core_loads")
    return out


def main(source, target):
    lines = derive(Path(source).read_text())
    rows = " ".join(str(row) for row in LIVE_ROWS)
    text = [f"* hc_core_loads: written by benches/core_loads.py from {source}, do not edit",
            f"* rows {rows} whole, the others access devices and wiring on held storage nodes",
            *lines]
    Path(target).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core_loads.py EXTRACTED OUTPUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except (LoadsError, OSError) as error:
        sys.exit(f"core_loads: {error}")
