import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402


def make_run(work, variant, corners, route="route.json", final="final.v"):
    folders = {
        "logs": [(route, "5_2_route.json")],
        "reports": [(corners, "6_corners.rpt")],
        "results": [("synthesized.v", "1_2_yosys.v"), (final, "6_final.v")],
    }
    for folder, files in folders.items():
        target = work / folder / "sky130hd" / "hl_ctrl" / variant
        target.mkdir(parents=True)
        for case, name in files:
            shutil.copy(CASES / case, target / name)


def run(work, capsys, *variants):
    code = report.main(["report.py", str(work), str(CASES / "rtl.sv"), *variants])
    return code, capsys.readouterr()


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_route_violations_add_drc_and_antenna():
    assert report.route_violations(CASES / "route.json") == 3


@pytest.mark.parametrize("case", ["corners_slow_worst.rpt", "corners_fast_worst.rpt"])
def test_corner_slacks_known_answer(case):
    slacks = report.corner_slacks(CASES / case)
    assert min(value for (check, _), value in slacks.items() if check == "setup") == 0.25
    assert min(value for (check, _), value in slacks.items() if check == "hold") == 0.15


@pytest.mark.parametrize("first, second", [
    ("corners_slow_worst.rpt", "corners_negative.rpt"),
    ("corners_negative.rpt", "corners_slow_worst.rpt"),
])
def test_worst_over_modes_and_corners_in_either_order(tmp_path, capsys, first, second):
    make_run(tmp_path, "fast", first)
    make_run(tmp_path, "low_power", second)
    code, output = run(tmp_path, capsys, "fast", "low_power")
    assert code == 0
    assert figures(output.out) == {
        "violations": "6", "setup_slack_ns": "-0.3000", "hold_slack_ns": "-0.0200"}


def test_kept_cells_known_answer():
    kept, stages = report.check_kept(CASES / "rtl.sv", CASES / "synthesized.v", CASES / "final.v")
    assert (kept, stages) == (4, 2)


@pytest.mark.parametrize("final, message", [
    ("final_resized.v", "is sky130_fd_sc_hd__inv_2"),
    ("final_buffered.v", "connected otherwise"),
    ("final_missing.v", "out_driver is missing"),
])
def test_changed_kept_cell_fails(final, message):
    with pytest.raises(report.ReportError, match=message):
        report.check_kept(CASES / "rtl.sv", CASES / "synthesized.v", CASES / final)


@pytest.mark.parametrize("route, corners, message", [
    ("route_garbled.json", "corners_slow_worst.rpt", "not JSON"),
    ("route_no_antenna.json", "corners_slow_worst.rpt", "antenna"),
    ("route.json", "corners_garbled.rpt", "unread line"),
    ("route.json", "corners_missing_hold.rpt", "expected setup and hold"),
])
def test_bad_report_fails(tmp_path, capsys, route, corners, message):
    make_run(tmp_path, "fast", corners, route=route)
    code, output = run(tmp_path, capsys, "fast")
    assert code == 1
    assert message in output.err
    assert " = " not in output.out


def test_missing_run_fails(tmp_path, capsys):
    make_run(tmp_path, "fast", "corners_slow_worst.rpt")
    code, output = run(tmp_path, capsys, "fast", "low_power")
    assert code == 1
    assert "No such file" in output.err
    assert " = " not in output.out
