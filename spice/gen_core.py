#!/usr/bin/env python3
"""Types out hc_core.sp, the 16 x 16 array with its precharge row.

The netlist is the reference for LVS of the drawn core, so it carries no wire
loads: the benches simulate the extracted core with its own capacitance.
"""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16


def netlist():
    bitlines = " ".join(f"bl{c}" for c in range(COLUMNS))
    complements = " ".join(f"blb{c}" for c in range(COLUMNS))
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = [
        "* hc_core: written by spice/gen_core.py, do not edit",
        "* 256-bit array, 16 rows by 16 columns, with its precharge row",
        f".subckt hc_core {bitlines} {complements} {wordlines} precharge_b vdd vss",
    ]

    lines.append("* cells, row r at wordline r")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xcell_{row}_{column} bl{column} blb{column} wl{row} vdd vss hc_bitcell")

    lines.append("* precharge row")
    for column in range(COLUMNS):
        lines.append(f"xprecharge_{column} bl{column} blb{column} precharge_b vdd hc_precharge")

    lines.append(".ends hc_core")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("hc_core.sp")
    target.write_text(netlist())
