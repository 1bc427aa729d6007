#!/usr/bin/env python3
"""Types out the sense-enable network of benches/sa_offset.sp from the controller's netlist.

Usage: python3 benches/gen_sense_network.py CONTROLLER_SPICE MACRO_SPICE BENCH OUTPUT

The lines between the network's heading and the column under test are replaced by the fan-in cone
of SE in build/hl_ctrl.sp, cut where the bench drives the buffered clock and where each chain
section starts, with the controller's own wire estimates and every gate outside the cone that a
cone net drives as its load. The rest of the bench is copied unchanged.
"""

import re
import sys

BEGIN = "* sense-enable network"
END = "* column under test"

# nets of the controller that the bench sets
# A read with the macro enabled holds we_q low and ce_q high for the whole window.
TIED = {"VSS": "0", "VDD": "VDD", "we_q": "0", "ce_q": "VDD"}
CLOCK = "clk_buf"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
CHAIN = re.compile(r"^(fast|slow)_chain(\d+)$")


class NetworkError(Exception):
    pass


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    if not pins:
        raise NetworkError(f"no .subckt lines in {path}")
    return pins


def read_controller(text, kit_pins):
    """Instances as (name, cell, {pin: net}) and wire capacitors as {net: value} of hl_ctrl."""
    instances, wires = [], {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "hl_ctrl":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("X"):
            cell = words[-1]
            if cell not in kit_pins:
                raise NetworkError(f"{words[0]}: unknown cell {cell}")
            if len(words) - 2 != len(kit_pins[cell]):
                raise NetworkError(f"{words[0]}: {len(words) - 2} nets for {len(kit_pins[cell])} pins of {cell}")
            instances.append((words[0][1:], cell, dict(zip(kit_pins[cell], words[1:-1]))))
        elif inside and words[0].startswith("Cwire_"):
            wires[words[1]] = words[3]
    if not instances:
        raise NetworkError("no hl_ctrl instances found")
    return instances, wires


def outputs(kit_pins, cell):
    pins = kit_pins[cell]
    return pins[pins.index("VPWR") + 1:]


def inputs(kit_pins, cell):
    pins = kit_pins[cell]
    return [pin for pin in pins[:pins.index("VPWR") + 1] if pin not in SUPPLY_PINS]


def cone(instances, kit_pins, target="SE"):
    """Instances in the fan-in of target, the chain nets that the bench drives, and the chain taps."""
    drivers = {}
    for name, cell, nets in instances:
        for pin in outputs(kit_pins, cell):
            drivers[nets[pin]] = (name, cell, nets)

    # logic first, stopping at the chains, so that the first tap of each section is known
    taps = {}
    logic, todo, seen = [], [target], set()
    while todo:
        net = todo.pop()
        if net in seen or net in TIED or net == CLOCK:
            continue
        seen.add(net)
        chain = CHAIN.match(net)
        if chain:
            taps.setdefault(chain.group(1), set()).add(int(chain.group(2)))
            continue
        if net not in drivers:
            raise NetworkError(f"net {net} in the fan-in of {target} has no driver")
        name, cell, nets = drivers[net]
        logic.append(drivers[net])
        todo.extend(nets[pin] for pin in inputs(kit_pins, cell))

    # each section from one stage ahead of its first tap to its last tap
    stages, starts = [], {}
    for section in ("fast", "slow"):
        if section not in taps:
            raise NetworkError(f"SE does not depend on the {section} chain")
        first, last = min(taps[section]), max(taps[section])
        if first < 1:
            raise NetworkError(f"the {section} section's first tap is its input")
        starts[section] = first - 1
        for index in range(first, last + 1):
            net = f"{section}_chain{index}"
            if net not in drivers:
                raise NetworkError(f"chain net {net} has no driver")
            stages.append(drivers[net])
    return sorted(logic, key=lambda item: item[0]) + stages, starts


def loads(instances, kit_pins, members, driven):
    """Gates outside the cone that a cone net drives, as (name, cell, {pin: net}) on those nets."""
    inside = {name for name, _, _ in members}
    found = []
    for name, cell, nets in instances:
        if name in inside:
            continue
        pins = {pin: nets[pin] for pin in inputs(kit_pins, cell) if nets[pin] in driven}
        if pins:
            found.append((name, cell, pins))
    return found


def instance_line(name, cell, nets, kit_pins):
    mapped = [TIED.get(nets[pin], nets[pin]) for pin in kit_pins[cell]]
    return f"X{name} {' '.join(mapped)} {cell}"


def load_line(name, cell, pins, kit_pins):
    # the other inputs are held low, and the outputs left on nets of their own
    mapped = []
    for kit_pin in kit_pins[cell]:
        if kit_pin in pins:
            mapped.append(pins[kit_pin])
        elif kit_pin in ("VPB", "VPWR"):
            mapped.append("VDD")
        elif kit_pin in outputs(kit_pins, cell):
            mapped.append(f"fanout_{name}_{kit_pin}")
        else:
            mapped.append("0")
    return f"Xfanout_{name} {' '.join(mapped)} {cell}"


def macro_params(text, names=("column_pitch", "controller_hop", "wire_per_um")):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in values]
    if missing:
        raise NetworkError(f"macro netlist has no .param {', '.join(missing)}")
    return values


def network(controller_text, macro_text, kit_pins):
    instances, wires = read_controller(controller_text, kit_pins)
    members, starts = cone(instances, kit_pins)
    driven = {nets[pin] for _, cell, nets in members for pin in outputs(kit_pins, cell)}
    driven -= set(TIED)
    params = macro_params(macro_text)

    lines = [
        BEGIN,
        "* generated by benches/gen_sense_network.py from build/hl_ctrl.sp; edit rtl/hl_ctrl.sv or the",
        "* generator, not these lines",
        "* SE comes from the controller's own cells: the fan-in cone of its driver, with the controller's wire",
        "* estimates and every other gate that a cone net drives as its load. Each chain section starts one",
        "* stage ahead of its first tap, from a buffer, so that the tap sees an inv_1 edge, and the section",
        "* of the other mode stays at rest. The bench drives the buffered clock, and a read holds we_q low",
        "* and ce_q high.",
        "Vclk_in CLK_IN 0 PWL(0 0 20p 0 30p {vdd})",
        f"Xclk_buf CLK_IN 0 0 VDRV VDRV {CLOCK} sky130_fd_sc_hd__buf_2",
        f"Cclk_buf {CLOCK} 0 {{1.5f + 12f*sw_fox_cap}}",
    ]
    for section in ("fast", "slow"):
        start = starts[section]
        net = f"{section}_chain{start}"
        # a chain net rests low at even stages and high at odd ones, and flips when its section runs
        rest, run = ("vdd", "0") if start % 2 else ("0", "vdd")
        level = f"fast ? {run} : {rest}" if section == "fast" else f"fast ? {rest} : {run}"
        lines.append(f"V{section}_in {section}_in 0 PWL(0 {{{rest}}} {{tap_at}} {{{rest}}} {{tap_at+10p}} {{{level}}})")
        lines.append(f"X{section}_buf {section}_in 0 0 VDRV VDRV {net} sky130_fd_sc_hd__buf_2")
        driven.add(net)

    lines.append("")
    lines.append("* cone of SE")
    for name, cell, nets in members:
        lines.append(instance_line(name, cell, nets, kit_pins))

    lines.append("")
    lines.append("* gates outside the cone on its nets")
    for name, cell, pins in loads(instances, kit_pins, members, driven):
        lines.append(load_line(name, cell, pins, kit_pins))

    lines.append("")
    lines.append("* controller wires, and the SE line from the controller across 16 columns")
    for net in sorted(driven):
        # to_spice.py leaves a tie cell's unused output open, with no wire
        if net.endswith("_open"):
            continue
        if net not in wires:
            raise NetworkError(f"no wire capacitor for {net}")
        lines.append(f"Cwire_{net} {net} 0 {wires[net]}")
    lines.append(f"Cse_line SE 0 {{{params['wire_per_um']}*sw_fox_cap*({params['controller_hop']} + "
                 f"16*{params['column_pitch']})}}")
    lines.append("")
    return lines


def splice(bench_text, lines):
    old = bench_text.splitlines()
    try:
        begin = next(index for index, line in enumerate(old) if line.startswith(BEGIN))
        end = next(index for index, line in enumerate(old) if line.startswith(END))
    except StopIteration:
        raise NetworkError(f"the bench has no '{BEGIN}' or '{END}' line")
    if end < begin:
        raise NetworkError("the column under test comes before the sense-enable network")
    return "\n".join(old[:begin] + lines + old[end:]) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    import os
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(argv[1]) as controller, open(argv[2]) as macro, open(argv[3]) as bench:
        text = splice(bench.read(), network(controller.read(), macro.read(), read_kit_pins(kit)))
    with open(argv[4], "w") as output:
        output.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetworkError, OSError) as error:
        sys.exit(f"gen_sense_network: {error}")
