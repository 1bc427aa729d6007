import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
CORNER_LINE = re.compile(r"(setup|hold) (\w+) (-?\d+\.\d+)")
INSTANCE = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]+)?\s*\)")
RTL_INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(", re.M)
STAGE = re.compile(r"(\w+)_stage\[(\d+)\]\.inverter")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError:
        raise ReportError(f"{path}: not JSON") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        total += value
    return total


def corner_slacks(path):
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}: unread line '{line}'")
        check, corner, value = match.groups()
        if (check, corner) in slacks:
            raise ReportError(f"{path}: {check} at {corner} given twice")
        slacks[check, corner] = float(value)
    wanted = {(check, corner) for check in CHECKS for corner in CORNERS}
    if set(slacks) != wanted:
        raise ReportError(f"{path}: expected setup and hold at {' and '.join(CORNERS)}")
    return slacks


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def netlist_instances(path):
    instances = {}
    for statement in read_text(path).split(";"):
        match = INSTANCE.search(statement)
        if match:
            cell, name, body = match.groups()
            pins = {pin: unescape(net) if net else "" for pin, net in CONNECTION.findall(body)}
            instances[unescape(name)] = (cell, pins)
    if not instances:
        raise ReportError(f"{path}: no kit cell found")
    return instances


def check_kept(rtl_path, synthesized_path, final_path):
    """Each named kit cell of the RTL and each chain stage must stay as drawn, stage to stage."""
    synthesized = netlist_instances(synthesized_path)
    final = netlist_instances(final_path)
    expected = {name: cell for cell, name in RTL_INSTANCE.findall(read_text(rtl_path))}
    expected.pop("inverter", None)
    chains = {}
    for name, (cell, _) in synthesized.items():
        stage = STAGE.fullmatch(name)
        if stage:
            expected[name] = cell
            chains.setdefault(stage.group(1), []).append(int(stage.group(2)))
    if not chains:
        raise ReportError(f"{synthesized_path}: no chain stage")
    for name, cell in expected.items():
        if name not in final:
            raise ReportError(f"{final_path}: kept cell {name} is missing")
        if final[name][0] != cell:
            raise ReportError(f"{final_path}: kept cell {name} is {final[name][0]}, not {cell}")
        if name in synthesized and final[name][1] != synthesized[name][1]:
            raise ReportError(f"{final_path}: kept cell {name} is connected otherwise than after synthesis")
    for chain, indices in chains.items():
        indices.sort()
        if indices != list(range(len(indices))):
            raise ReportError(f"{synthesized_path}: {chain} chain stages are not consecutive")
        for index in indices:
            cell, pins = final[f"{chain}_stage[{index}].inverter"]
            if cell != "sky130_fd_sc_hd__inv_1":
                raise ReportError(f"{final_path}: {chain} stage {index} is {cell}")
            if index + 1 < len(indices):
                following = final[f"{chain}_stage[{index + 1}].inverter"][1]
                if not pins.get("Y") or pins["Y"] != following.get("A"):
                    raise ReportError(f"{final_path}: {chain} stage {index} does not drive stage {index + 1}")
    return len(expected), sum(len(indices) for indices in chains.values())


def main(argv):
    if len(argv) < 4:
        print("usage: report.py WORK_HOME RTL VARIANT...", file=sys.stderr)
        return 2
    work, rtl, variants = Path(argv[1]), argv[2], argv[3:]
    violations = 0
    worst = {}
    try:
        for variant in variants:
            logs = work / "logs/sky130hd/hl_ctrl" / variant
            reports = work / "reports/sky130hd/hl_ctrl" / variant
            results = work / "results/sky130hd/hl_ctrl" / variant
            kept, stages = check_kept(rtl, results / "1_2_yosys.v", results / "6_final.v")
            print(f"{variant}: {kept} kept cells in place, {stages} of them chain stages")
            violations += route_violations(logs / "5_2_route.json")
            slacks = corner_slacks(reports / "6_corners.rpt")
            for corner in CORNERS:
                print(f"{variant} mode, {corner} corner: setup {slacks['setup', corner]:.4f} ns, "
                      f"hold {slacks['hold', corner]:.4f} ns")
            for (check, _), value in slacks.items():
                worst[check] = min(worst.get(check, value), value)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
