#!/usr/bin/env python3
"""Writes doc/datasheet_tables.rst, the datasheet's electrical and area tables, from a signoff run.

    python3 doc/datasheet_tables.py --run "TEXT" --spec BUILD/signoff/hagstone/spec
        --core BUILD/signoff/hc_core/report.json --flow-report BUILD/flow/logs/.../6_report.json
        --cells BUILD/cells --out doc/datasheet_tables.rst
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# What each bench simulates, for the table's source column
SOURCES = {
    "pattern": "extracted core with unaddressed rows as loads, schematic periphery, sequencer RTL co-simulated",
    "access": "extracted core with unaddressed rows as loads, schematic periphery, routed sequencer",
    "power": "extracted core with unaddressed rows as loads, schematic periphery, routed sequencer",
    "leakage": "extracted core, schematic periphery and power switches, routed sequencer and sleep control",
    "wake": "extracted core with unaddressed rows as loads, schematic periphery and power switches, routed sequencer and sleep control",
    "clockstop": "extracted core with unaddressed rows as loads, schematic periphery and power switches, routed sequencer and sleep control",
    "rnm": "schematic cell",
    "writedelay": "schematic cell on a wordline loaded by one cell and 9 fF, and bit slice, controls through "
                  "their buffers and a wordline driver",
    "saoffset": "schematic sense amplifier and bit slice",
    "model": "model, parameters from block runs at the corner",
    "sequencer": "sequencer RTL in Icarus",
    "sequencerflow": "routed sequencer, slow and fast Liberty",
    "coresplit": "extracted core",
}

# What a reader must know of a bench's rows, printed under the table
NOTES = {
    "writedelay": "The write delay rows are of the schematic cell on a wordline loaded by one cell and 9 fF. "
                  "On the macro with the drawn, extracted core, the write delay at ss misses the 150 ps "
                  "stretch row.",
}

# Periphery estimate: every device drawn as W x (L + 2 x 0.48 um of
# contacted diffusion), and as much again for wells, spacing and wiring.
CONTACTED_DIFFUSION_UM = 0.48
LAYOUT_FACTOR = 2.0
PERIPHERY_BLOCKS = ("hc_rowdec", "hc_io", "hc_colsel", "hc_ctlbuf")


class TableError(Exception):
    pass


def load_config(path):
    config = tomllib.loads(Path(path).read_text())
    rows, goals = [], list(config.get("goal", []))
    include = config.get("include")
    if include:
        included = load_config(ROOT / include)
        rows += included[0]
        goals += included[1]
    rows += config.get("spec", [])
    return rows, goals


def read_values(spec_folder):
    path = Path(spec_folder) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no values from the run")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (KeyError, ValueError) as error:
                raise TableError(f"{path}: unreadable value in {entry}") from error
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return ""


def number(value):
    return f"{value:.4g}"


def missed(row, value):
    """Whether a value lies outside its row's limit."""
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def electrical(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 16 10 32", "",
             "   * - Row", "     - Limit", "     - Where", "     - Value", "     - Source"]
    missing = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            missing.append(row["name"])
            continue
        bench = row["figure"].split(".")[0]
        kind = " (stretch)" if row.get("stretch") else ""
        # signoff gives a 3sigma row as mean minus and mean plus three sigma, under one condition
        spread = {}
        for where, value, _ in found:
            spread.setdefault(where, []).append(value)
        for index, (where, value, unit) in enumerate(found):
            if "3sigma" in where and len(spread[where]) == 2:
                where = where.replace("3sigma", "mean minus 3 sigma" if value == min(spread[where])
                                      else "mean plus 3 sigma")
            title = f"{row['about']}{kind}" if index == 0 else ""
            bound = limit_text(row)
            limit = (f"{bound} {row.get('unit', '')}".strip() if bound else "no limit") if index == 0 else ""
            verdict = ", not met" if missed(row, value) else ""
            lines += [f"   * - {title}", f"     - {limit}", f"     - {where}",
                      f"     - {number(value)} {unit}{verdict}", f"     - {SOURCES[bench]}"]
    return lines, missing


def goal_lines(goals, values):
    """Each goal worked out from the worst value of the rows that it names."""
    lines = []
    for goal in goals:
        names = re.findall(r"spec\.(\w+)", goal["value"])
        scope = {}
        for name in names:
            if name not in values:
                raise TableError(f"goal {goal['figure']} needs row {name}, which has no value")
            scope[name] = values[name][0][1]
        expression = re.sub(r"spec\.(\w+)", r"\1", goal["value"])
        result = eval(expression, {"abs": abs}, scope)  # noqa: S307, the locked file's own formula
        bound = limit_text(goal)
        lines.append(f"* {goal['figure']} = {goal['value'].replace('spec.', '')} = {result:.3g} "
                     f"(goal {bound})")
    return lines


def devices(netlist_text):
    """{subckt: [(kind, w_um, l_um, ng) or ('x', child)]} from SPICE text."""
    blocks, current = {}, None
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            blocks[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            model = plain[-1]
            if model.startswith(("sg13_lv_", "sg13_hv_")):
                sizes = dict(word.split("=", 1) for word in words if "=" in word)
                width = float(sizes["w"].rstrip("u"))
                length = float(sizes["l"].rstrip("u"))
                blocks[current].append(("mos", width, length, int(sizes.get("ng", "1"))))
            else:
                blocks[current].append(("x", model))
    return blocks


def device_area(blocks, name, seen=()):
    if name not in blocks:
        raise TableError(f"no netlist for {name}")
    if name in seen:
        raise TableError(f"{name} contains itself")
    total = 0.0
    for item in blocks[name]:
        if item[0] == "mos":
            _, width, length, _ = item
            total += width * (length + 2 * CONTACTED_DIFFUSION_UM)
        elif item[1] != "cparasitic":
            total += device_area(blocks, item[1], seen + (name,))
    return total


def periphery_area(cell_folder):
    text = "\n".join(Path(path).read_text() for path in sorted(Path(cell_folder).glob("*.spice")))
    for upper in ("spice/hc_rowdec.sp", "spice/hc_io.sp"):
        text += "\n" + (ROOT / upper).read_text()
    blocks = devices(text)
    counts = {"hc_rowdec": 1, "hc_io": 1, "hc_colsel": 1, "hc_ctlbuf": 4}
    return sum(LAYOUT_FACTOR * count * device_area(blocks, name) for name, count in counts.items())


def switches(macro=ROOT / "spice/hc_sram.sp"):
    """Power switches and MIM decoupling (um2) as hc_sram places them."""
    headers, decoupling = 0, 0.0
    for line in Path(macro).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1] == "hc_header":
            headers += 1
        if "cap_cmim" in words:
            size = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line))
            if set(size) != {"w", "l"}:
                raise TableError(f"hc_sram: cannot read the size of {words[0]}")
            decoupling += float(size["w"]) * float(size["l"])
    if not headers or not decoupling:
        raise TableError("hc_sram places no power switch or no decoupling")
    return headers, decoupling


def header_area(cell_folder, headers):
    blocks = devices("\n".join(Path(path).read_text() for path in sorted(Path(cell_folder).glob("*.spice"))))
    return LAYOUT_FACTOR * headers * device_area(blocks, "hc_header")


def stdcell_area(flow_report):
    found = re.search(r'"finish__design__instance__area__stdcell":\s*([0-9.]+)', Path(flow_report).read_text())
    if not found:
        raise TableError(f"{flow_report}: no standard-cell area")
    return float(found.group(1))


def area_lines(core_report, flow_report, sleepctl_report, cell_folder):
    figures = json.loads(Path(core_report).read_text()).get("figures", {})
    if "hc_core.area_um2" not in figures:
        raise TableError(f"{core_report}: no hc_core.area_um2")
    core_area = float(figures["hc_core.area_um2"])
    sequencer = stdcell_area(flow_report)
    sleepctl = stdcell_area(sleepctl_report)
    periphery = periphery_area(cell_folder)
    count, decoupling = switches()
    headers = header_area(cell_folder, count)
    total = core_area + periphery + headers + sequencer + sleepctl
    return [
        ".. list-table::", "   :header-rows: 1", "   :widths: 40 15 45", "",
        "   * - Part", "     - Area (um2)", "     - Source",
        "   * - Bitcell, 3.40 x 1.20 um", "     - 4.08", "     - drawn (``layout/hc_core.tcl``)",
        "   * - hc_core: array, precharge row and tap rows", f"     - {core_area:.1f}",
        "     - drawn, the layout's bounding box",
        "   * - Periphery: decoder, bit slices, column select, control buffers", f"     - {periphery:.0f}",
        f"     - estimated, not drawn: {LAYOUT_FACTOR:g} x the sum over its devices of W x (L + "
        f"{2 * CONTACTED_DIFFUSION_UM:g} um)",
        f"   * - Power switches: {count} x hc_header, thick-oxide header and discharge device",
        f"     - {headers:.0f}", "     - estimated as the periphery",
        "   * - Sequencer, standard cells", f"     - {sequencer:.0f}",
        "     - routed by the flow, cell area without fill",
        "   * - Sleep control, standard cells", f"     - {sleepctl:.0f}",
        "     - routed by the flow, cell area without fill",
        "   * - Macro", f"     - {total:.0f}", "     - sum of the above, without wiring between the parts",
        "", f"The switched rails' decoupling, {decoupling:.0f} um2 of MIM between Metal5 and TopMetal1, "
        "is not drawn; it is meant to sit above the macro's devices, so it is not counted in the area, "
        "and it blocks TopMetal1 routing over that area.",
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--spec", required=True, help="signoff's spec folder of signoff/hagstone.toml")
    parser.add_argument("--core", required=True, help="signoff's report.json of signoff/hc_core.toml")
    parser.add_argument("--flow-report", required=True)
    parser.add_argument("--sleepctl-report", required=True)
    parser.add_argument("--cells", required=True, help="folder of the leaf netlists")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    rows, goals = load_config(ROOT / "signoff/hagstone.toml")
    values = read_values(arguments.spec)
    table, missing = electrical(rows, values)
    text = [f".. Generated by doc/datasheet_tables.py from {arguments.run}; do not edit.", "",
            "Electrical characteristics", "--------------------------", "",
            f"Every row of the specification and of our own, at every corner and condition where it "
            f"ran, from {arguments.run}. The source column says what was simulated. Rows with mismatch "
            f"give the statistic of their row (sigma, or mean plus or minus three sigma) over fixed-seed "
            f"samples.", ""]
    text += table
    benches = {row["figure"].split(".")[0] for row in rows if row["name"] in values}
    text += [line for bench, note in NOTES.items() if bench in benches for line in ("", note)]
    text += ["", "Goals, worked out from the worst value of each row:", ""]
    text += goal_lines(goals, values)
    if missing:
        text += ["", "Rows with no value in this run: " + ", ".join(missing) + "."]
    text += ["", "Area", "----", ""]
    text += area_lines(arguments.core, arguments.flow_report, arguments.sleepctl_report, arguments.cells)
    Path(arguments.out).write_text("\n".join(text) + "\n")
    if missing:
        print(f"datasheet_tables: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
