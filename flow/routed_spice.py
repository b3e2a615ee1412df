#!/usr/bin/env python3
"""Writes a routed block of the flow (hc_sequencer, hc_sleepctl) as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

# subcircuit ports of each block, in the order that hc_sram places them
PORTS = {
    "hc_sequencer": ("clk clk8 clk_d clear_n running ce we addr0 addr1 addr2 addr3 addr4 "
                     "din0 din1 din2 din3 din4 din5 din6 din7 sense_step0 sense_step1 "
                     "addr_q0 addr_q1 addr_q2 addr_q3 addr_q4 "
                     "din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 "
                     "precharge_b wl_en write_en sense_en vdd vss").split(),
    "hc_sleepctl": "clk rst_n sleep ce asleep clear_n running vdd vss".split(),
}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
KIT_LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[sS]?[bBoOdDhH][\w]+|\d+|\S")


class NetlistError(Exception):
    pass


# kit views

def read_kit_subckts(path):
    """Cell name to (pins in SPICE order, whether it holds any device)."""
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = [[w for w in words[2:] if "=" not in w], False]
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1] = True
    return {cell: (pins, devices) for cell, (pins, devices) in cells.items()}


def read_directions(path):
    """Cell name to {pin: direction} from a Liberty file."""
    text = Path(path).read_text()
    directions = {}
    cell = None
    pin = None
    for match in re.finditer(r'\b(cell|pin)\s*\(\s*"?([\w$]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)', text):
        if match.group(1) == "cell":
            cell = match.group(2)
            directions[cell] = {}
            pin = None
        elif match.group(1) == "pin":
            pin = match.group(2)
        elif cell and pin and pin not in directions[cell]:
            directions[cell][pin] = match.group(3)
    return directions


# Verilog

def strip_name(token):
    return token[1:] if token.startswith("\\") else token


def parse_net(tokens, where):
    if not tokens:
        return None
    if tokens[0] in ("{", "'") or re.match(r"\d", tokens[0]):
        raise NetlistError(f"{where}: constant or concatenation {' '.join(tokens)} is not supported")
    name = strip_name(tokens[0])
    rest = tokens[1:]
    if rest:
        if len(rest) != 3 or rest[0] != "[" or rest[2] != "]" or not rest[1].isdigit():
            raise NetlistError(f"{where}: cannot read net {' '.join(tokens)}")
        name = f"{name}[{rest[1]}]"
    return name


def parse_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statements = []
    current = []
    for token in TOKEN.findall(text):
        if token == ";":
            statements.append(current)
            current = []
        elif token == "endmodule":
            statements.append([token])
        else:
            current.append(token)
    if any(t for t in current):
        raise NetlistError("netlist ends inside a statement")

    module = None
    ports = {}
    instances = []
    for words in statements:
        if not words:
            continue
        head = words[0]
        if head == "module":
            if module is not None:
                raise NetlistError("more than one module in the netlist")
            module = strip_name(words[1])
        elif head in ("input", "output", "inout", "wire"):
            body = words[1:]
            width = None
            if body and body[0] == "[":
                high, low = int(body[1]), int(body[3])
                width = range(min(high, low), max(high, low) + 1)
                body = body[5:]
            for name in (strip_name(w) for w in body if w != ","):
                if head == "wire":
                    continue
                bits = [f"{name}[{i}]" for i in width] if width else [name]
                for bit in bits:
                    ports[bit] = head
        elif head == "assign":
            raise NetlistError(f"assign {' '.join(words[1:])}: the netlist must be cells only")
        elif head == "endmodule":
            pass
        else:
            instances.append(parse_instance(words))
    if module is None:
        raise NetlistError("no module in the netlist")
    return module, ports, instances


def parse_instance(words):
    cell, name = words[0], strip_name(words[1])
    where = f"instance {name} ({cell})"
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise NetlistError(f"{where}: cannot read the connection list")
    pins = {}
    body = words[3:-1]
    index = 0
    while index < len(body):
        if body[index] == ",":
            index += 1
            continue
        if body[index] != "." or body[index + 2] != "(":
            raise NetlistError(f"{where}: connections must be by name")
        pin = body[index + 1]
        depth = 1
        end = index + 3
        while depth:
            if body[end] == "(":
                depth += 1
            elif body[end] == ")":
                depth -= 1
            end += 1
        pins[pin] = parse_net(body[index + 3:end - 1], where)
        index = end
    return cell, name, pins


# parasitics

def read_spef_caps(path):
    """Net name to total capacitance in farad, coupling counted to ground."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit:
        raise NetlistError(f"{path}: no *C_UNIT")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12}[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]
    caps = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(match.group(1), match.group(1)).replace("\\", "")
        caps[name] = float(match.group(2)) * scale
    if not caps:
        raise NetlistError(f"{path}: no *D_NET")
    return caps


# SPICE

def port_node(bit):
    return re.sub(r"\[(\d+)\]$", r"\1", bit)


def convert(verilog, spef=None, kit_spice=KIT_SPICE, liberty=KIT_LIBERTY, top="hc_sequencer", source=None):
    module, ports, instances = parse_verilog(Path(verilog).read_text())
    if module != top:
        raise NetlistError(f"module is {module}, not {top}")
    if top not in PORTS:
        raise NetlistError(f"no port order for {top}")
    top_ports = PORTS[top]
    subckts = read_kit_subckts(kit_spice)
    directions = read_directions(liberty)

    nodes = {}
    for bit in ports:
        nodes[bit] = port_node(bit)
    expected = [p for p in top_ports if p not in SUPPLIES.values()]
    if sorted(nodes.values()) != sorted(expected):
        missing = sorted(set(expected) - set(nodes.values()))
        extra = sorted(set(nodes.values()) - set(expected))
        raise NetlistError(f"ports differ from the subcircuit's: missing {missing}, extra {extra}")

    used = set(top_ports)

    def node_of(net):
        if net not in nodes:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            node = base
            count = 1
            while node in used:
                count += 1
                node = f"{base}_{count}"
            nodes[net] = node
            used.add(node)
        return nodes[net]

    cards = []
    loads = {}
    dropped = 0
    names = set()
    for cell, name, pins in instances:
        if cell not in subckts:
            raise NetlistError(f"instance {name}: cell {cell} is not in {kit_spice}")
        order, devices = subckts[cell]
        if not devices:
            dropped += 1
            continue
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
        cell_dirs = directions.get(cell, {})
        terminals = []
        for pin in order:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
                continue
            net = pins.get(pin)
            direction = cell_dirs.get(pin)
            if direction is None:
                raise NetlistError(f"instance {name}: no direction for {cell}/{pin} in {liberty}")
            if net is None:
                if direction != "output":
                    raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
                node = node_of(f"{name}/{pin}")
                terminals.append(node)
                continue
            terminals.append(node_of(net))
            loads[net] = loads.get(net, 0) + 1
        card = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if card in names:
            raise NetlistError(f"instance {name}: SPICE name {card} is taken")
        names.add(card)
        cards.append(f"{card} {' '.join(terminals)} {cell}")

    wires = []
    if spef is not None:
        caps = read_spef_caps(spef)
        for net in sorted(loads):
            if net not in caps:
                raise NetlistError(f"net {net} has no capacitance in {spef}")
        for net in sorted(caps):
            if net not in nodes:
                raise NetlistError(f"{spef} has net {net}, which the netlist lacks")
            if caps[net] > 0:
                wires.append(f"xc{len(wires) + 1} {nodes[net]} vss cparasitic c={caps[net] * 1e15:.4g}f")

    origin = source or f"{verilog}" + (f" and {spef}" if spef else "")
    lines = [f"* generated by flow/routed_spice.py from {origin}",
             "* Kit cells in the pin order of the kit's SPICE library. Cells without devices",
             f"* (fill) are left out ({dropped} here). Wire capacitance per net is the total",
             "* from the flow's SPEF (OpenRCX extract_parasitics with the platform's",
             "* rcx_patterns.rules, nominal corner), coupling counted to ground.", ""]
    header = f".subckt {top}"
    for port in top_ports:
        if len(header) + len(port) > 90:
            lines.append(header)
            header = "+"
        header += " " + port
    lines.append(header)
    lines.extend(cards)
    if wires:
        lines.append("* wire capacitance")
        lines.extend(wires)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(cards), len(wires)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--spef")
    parser.add_argument("--kit-spice", default=KIT_SPICE)
    parser.add_argument("--liberty", default=KIT_LIBERTY)
    parser.add_argument("--top", default="hc_sequencer", choices=sorted(PORTS))
    args = parser.parse_args()
    try:
        text, cells, wires = convert(args.verilog, args.spef, args.kit_spice, args.liberty, args.top)
    except (NetlistError, OSError) as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"routed_spice: {cells} cells and {wires} wire capacitors in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
