#!/usr/bin/env python3
"""Writes unit-delay SDF annotation for the kit cells of a controller netlist.

The kit's Verilog models give every combinational cell zero delay, and UNIT_DELAY reaches only the
flip-flops, so a replica chain of kit inverters would fire all of its taps in one time step. This script
writes one SDF file for each cell type, with every specify path of the kit's timing model at one time
unit, and an include file for the testbench that annotates each instance and exposes the two chain
sections as vectors.
"""

import argparse
import pathlib
import re
import sys

CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", re.M)
MODULE = re.compile(r"^module\s+(sky130_fd_sc_hd__\w+)\s*\((.*?)^endmodule", re.M | re.S)
SPECIFY = re.compile(r"^\s*specify\b(.*?)^\s*endspecify", re.M | re.S)
PATH = re.compile(r"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*[+-]?=>\s*\(?\s*(\w+)")
CHAINS = ("fast_chain", "slow_chain")


def read_paths(kit_text, cell_types):
    """Returns the specify paths (edge, input, output) of each cell type in the kit's timing models."""
    paths = {cell: [] for cell in cell_types}
    for match in MODULE.finditer(kit_text):
        if match[1] not in paths:
            continue
        for block in SPECIFY.findall(match[2]):
            for line in block.splitlines():
                if line.strip().startswith("$"):
                    continue
                path = PATH.search(line)
                if path and path.groups() not in paths[match[1]]:
                    paths[match[1]].append(path.groups())
    return paths


def sdf_text(cell, paths):
    lines = []
    for edge, source, target in paths:
        port = f"({edge} {source})" if edge else source
        lines.append(f"    (IOPATH {port} {target} (1) (1))")
    body = "\n".join(lines)
    return (f'(DELAYFILE\n  (SDFVERSION "3.0")\n  (TIMESCALE 1ns)\n'
            f'  (CELL (CELLTYPE "{cell}") (INSTANCE)\n   (DELAY (ABSOLUTE\n{body}))))\n')


def reference(prefix, name, style):
    """Hierarchical reference to a netlist name, as the testbench must write it."""
    if name.startswith("\\"):
        name = name[1:]
        if style == "netlist":
            return f"{prefix}.\\{name} "
    return f"{prefix}.{name}"


def chain_wire(netlist, prefix, chain, style):
    vector = re.search(rf"^\s*wire\s+\[(\d+):0\]\s+{chain}\s*;", netlist, re.M)
    if vector:
        return f"  wire [{vector[1]}:0] {chain} = {prefix}.{chain};"
    bits = sorted(int(bit) for bit in re.findall(rf"^\s*wire\s+\\{chain}\[(\d+)\]\s*;", netlist, re.M))
    if not bits or bits != list(range(len(bits))):
        raise SystemExit(f"unit_delay.py: the netlist has no complete {chain}")
    names = ", ".join(reference(prefix, f"\\{chain}[{bit}]", style) for bit in reversed(bits))
    return f"  wire [{bits[-1]}:0] {chain} = {{{names}}};"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=pathlib.Path, help="Yosys netlist of hl_ctrl")
    parser.add_argument("kit", type=pathlib.Path, help="the kit's sky130_fd_sc_hd.v")
    parser.add_argument("out", type=pathlib.Path, help="folder for the SDF files and unit_delays.svh")
    parser.add_argument("--prefix", default="dut.controller")
    parser.add_argument("--style", choices=("rtl", "netlist"), required=True,
                        help="rtl: escaped names are generate scopes; netlist: they are flat names")
    arguments = parser.parse_args()

    netlist = arguments.netlist.read_text()
    instances = CELL.findall(netlist)
    if not instances:
        raise SystemExit(f"unit_delay.py: no kit cell in {arguments.netlist}")
    cell_types = sorted({cell for cell, _ in instances})
    paths = read_paths(arguments.kit.read_text(), cell_types)

    arguments.out.mkdir(parents=True, exist_ok=True)
    lines = [chain_wire(netlist, arguments.prefix, chain, arguments.style) for chain in CHAINS]
    lines.append("  initial begin")
    for cell in cell_types:
        if not paths[cell]:
            # tie cells have no path
            if cell.startswith("sky130_fd_sc_hd__conb"):
                continue
            raise SystemExit(f"unit_delay.py: no timing path for {cell} in {arguments.kit}")
        (arguments.out / f"{cell}.sdf").write_text(sdf_text(cell, paths[cell]))
    for cell, name in instances:
        if paths[cell]:
            sdf = (arguments.out / f"{cell}.sdf").resolve()
            lines.append(f'    $sdf_annotate("{sdf}", {reference(arguments.prefix, name, arguments.style)});')
    lines.append("  end")
    (arguments.out / "unit_delays.svh").write_text("\n".join(lines) + "\n")
    print(f"unit_delay.py: {len(instances)} instances of {len(cell_types)} cell types", file=sys.stderr)


if __name__ == "__main__":
    main()
