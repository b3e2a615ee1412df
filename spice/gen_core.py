#!/usr/bin/env python3
"""Types out hc_core.sp, the 16 x 16 array with its precharge row."""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16

# Wire estimates until the core is drawn and extracted. The thin cell is
# taken as 3.8 um along the wordline and 1.3 um along the bitline.
BITLINE_WIRE_FF = 5.0   # 16 x 1.3 um plus 3 um of precharge row on Metal2, 0.2 fF/um with both neighbours
WORDLINE_WIRE_FF = 9.0  # 16 x 3.8 um on Metal3, 0.15 fF/um


def netlist():
    bitlines = " ".join(f"bl{c}" for c in range(COLUMNS))
    complements = " ".join(f"blb{c}" for c in range(COLUMNS))
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = [
        "* hc_core: written by spice/gen_core.py, do not edit",
        f".subckt hc_core {bitlines} {complements} {wordlines} precharge_b vdd vss",
    ]

    lines.append("* cells, row r at wordline r")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xcell_{row}_{column} bl{column} blb{column} wl{row} vdd vss hc_bitcell")

    lines.append("* precharge row")
    for column in range(COLUMNS):
        lines.append(f"xprecharge_{column} bl{column} blb{column} precharge_b vdd hc_precharge")

    lines.append("* estimated wire loads")
    for column in range(COLUMNS):
        lines.append(f"xcbl{column} bl{column} vss cparasitic c={BITLINE_WIRE_FF}f")
        lines.append(f"xcblb{column} blb{column} vss cparasitic c={BITLINE_WIRE_FF}f")
    for row in range(ROWS):
        lines.append(f"xcwl{row} wl{row} vss cparasitic c={WORDLINE_WIRE_FF}f")

    lines.append(".ends hc_core")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("hc_core.sp")
    target.write_text(netlist())
