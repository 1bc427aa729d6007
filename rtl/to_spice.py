#!/usr/bin/env python3
"""Type out build/hl_ctrl.sp from Yosys's gate-level netlist of hl_ctrl."""

import argparse
import os
import re
import sys

# Wire capacitance estimate: every net gets WIRE_BASE_FF plus WIRE_PER_SINK_FF for each cell pin
# beyond its driver, as a capacitor to VSS. The controller is about 30 um across, so a local net
# is 10 to 20 um of met1 and li at about 0.15 fF/um, and each extra pin adds a few um of wire.
# Each value is scaled by the kit's sw_fox_cap, so that it follows the corner's cap setting.
WIRE_BASE_FF = 1.5
WIRE_PER_SINK_FF = 0.7

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# tie cell outputs that Yosys may leave open
OPTIONAL_PINS = {("sky130_fd_sc_hd__conb_1", "HI"), ("sky130_fd_sc_hd__conb_1", "LO")}

CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}

DEFAULT_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENT}|1'[bh][01])"


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def spice_name(name):
    name = unescape(name)
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bus:
        return bus.group(1) + bus.group(2)
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return cleaned if cleaned[:1].isalpha() else "n" + cleaned


def parse_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statements = [s for s in _split_statements(text) if s]

    module = None
    ports = []
    directions = {}
    instances = []
    aliases = []
    for statement in statements:
        flat = " ".join(statement.split())
        if flat == "endmodule":
            continue
        head = re.match(rf"module\s+({IDENT})\s*\((.*)\)$", flat)
        if head:
            module = unescape(head.group(1))
            ports = [unescape(p.strip()) for p in head.group(2).split(",") if p.strip()]
            continue
        decl = re.fullmatch(rf"(input|output|inout|wire)\s+({IDENT})", flat)
        if decl:
            if decl.group(1) != "wire":
                directions[unescape(decl.group(2))] = decl.group(1)
            continue
        assign = re.fullmatch(rf"assign\s+({IDENT})\s*=\s*({NET})", flat)
        if assign:
            aliases.append((unescape(assign.group(1)), unescape(assign.group(2))))
            continue
        cell = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", flat)
        if cell and cell.group(1) not in ("module", "assign"):
            connections = {}
            body = cell.group(3).strip()
            if body:
                for item in _split_commas(body):
                    pin = re.fullmatch(rf"\.({IDENT})\s*\(\s*({NET})?\s*\)", item.strip())
                    if not pin:
                        raise NetlistError(f"cannot parse connection '{item.strip()}' in: {flat}")
                    if pin.group(2) is not None:
                        connections[unescape(pin.group(1))] = unescape(pin.group(2))
            instances.append((unescape(cell.group(1)), unescape(cell.group(2)), connections))
            continue
        raise NetlistError(f"cannot parse line: {flat}")

    if module is None:
        raise NetlistError("no module found")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, instances, aliases


def _split_statements(text):
    statements, current, escaped = [], [], False
    for char in text:
        if escaped:
            current.append(char)
            escaped = not char.isspace()
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    tail = "".join(current).strip()
    if tail:
        statements.append(tail)
    return statements


def _split_commas(body):
    items, current, depth, escaped = [], [], 0, False
    for char in body:
        if escaped:
            current.append(char)
            escaped = not char.isspace()
            continue
        if char == "\\":
            escaped = True
        elif char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "," and depth == 0:
            items.append("".join(current))
            current = []
            continue
        current.append(char)
    items.append("".join(current))
    return items


def convert(verilog_text, kit_pins, source="build/hl_ctrl.v"):
    module, ports, instances, aliases = parse_verilog(verilog_text)

    # nets joined by assign statements take one name, a port's if there is one
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if b in CONSTANTS or a in CONSTANTS:
            if a in CONSTANTS and b in CONSTANTS:
                raise NetlistError(f"assign joins two constants, {left} and {right}")
            net, constant = (a, b) if b in CONSTANTS else (b, a)
            if net in ports:
                raise NetlistError(f"port {net} is tied to a constant")
            parent[net] = constant
        elif a in ports and b in ports:
            raise NetlistError(f"assign joins two ports, {left} and {right}")
        elif a in ports:
            parent[b] = a
        else:
            parent[a] = b

    def node(net):
        net = find(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        return spice_name(net)

    names = {}
    for net in set(ports) | {n for _, _, c in instances for n in c.values()}:
        if find(net) in CONSTANTS:
            continue
        spice = node(net)
        if spice in ("VDD", "VSS") or names.setdefault(spice, find(net)) != find(net):
            raise NetlistError(f"net {net} clashes with another net as {spice}")

    lines = []
    pin_count = {}
    seen_instances = set()
    for cell, name, connections in instances:
        if cell not in kit_pins:
            raise NetlistError(f"unknown cell {cell} (instance {name})")
        order = kit_pins[cell]
        for pin in connections:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"pin {pin} of {cell} (instance {name}) is not a signal pin of the kit cell")
        instance = "X" + spice_name(name)
        if instance in seen_instances:
            raise NetlistError(f"instance name {instance} is used twice")
        seen_instances.add(instance)
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                spice = node(connections[pin])
                nodes.append(spice)
                if spice not in ("VDD", "VSS"):
                    pin_count[spice] = pin_count.get(spice, 0) + 1
            elif (cell, pin) in OPTIONAL_PINS:
                nodes.append(f"{instance}_{pin}_open")
            else:
                raise NetlistError(f"pin {pin} of {cell} (instance {name}) is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    port_nodes = [node(p) for p in ports]
    for spice in port_nodes:
        pin_count.setdefault(spice, 0)

    caps = []
    for spice in sorted(pin_count):
        sinks = max(pin_count[spice] - 1, 0)
        caps.append(f"Cwire_{spice} {spice} VSS {{{WIRE_BASE_FF + WIRE_PER_SINK_FF * sinks:.2f}f*sw_fox_cap}}")

    out = [f"* generated by rtl/to_spice.py from {source}, do not edit",
           f"* wire capacitance {WIRE_BASE_FF} fF a net plus {WIRE_PER_SINK_FF} fF a sink pin, times sw_fox_cap",
           "",
           f".subckt {module} {' '.join(port_nodes)} VDD VSS",
           *lines,
           "",
           *caps,
           f".ends {module}",
           ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", nargs="?", default="build/hl_ctrl.v")
    parser.add_argument("spice", nargs="?", default="build/hl_ctrl.sp")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--ports", default="CLK CE WE SPEED A0 A1 A2 A3 "
                        + " ".join(f"D{i}" for i in range(16)) + " A_Q0 A_Q1 A_Q2 A_Q3 "
                        + " ".join(f"D_Q{i}" for i in range(16)) + " PCH_B WLEN_W WLEN_R WDEN SE",
                        help="expected port order, checked against the netlist")
    args = parser.parse_args(argv)

    with open(args.verilog) as source:
        text = source.read()
    try:
        spice = convert(text, read_kit_pins(args.kit), source=args.verilog)
        header = next(l for l in spice.splitlines() if l.startswith(".subckt"))
        found = header.split()[2:-2]
        if args.ports and sorted(found) != sorted(args.ports.split()):
            raise NetlistError(f"ports differ from the interface: {sorted(set(found) ^ set(args.ports.split()))}")
        if args.ports:
            spice = spice.replace(header, f".subckt {header.split()[1]} {args.ports} VDD VSS")
    except NetlistError as error:
        sys.exit(f"to_spice: {error}")
    with open(args.spice, "w") as target:
        target.write(spice)


if __name__ == "__main__":
    main()
