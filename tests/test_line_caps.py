import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import line_caps  # noqa: E402


@pytest.fixture
def totals():
    return line_caps.net_capacitance((CASES / "line_caps.spice").read_text())


def test_known_totals(totals):
    assert totals["BL0"] == pytest.approx(3.5e-15)
    assert totals["BL1"] == pytest.approx(2.5e-15)
    assert totals["WL0"] == pytest.approx(3.5e-15)


def test_prefix_keeps_true_and_complement_apart(totals):
    assert line_caps.largest(totals, "BL") == ("BL0", pytest.approx(3.5e-15))
    assert line_caps.largest(totals, "BLB") == ("BLB0", pytest.approx(4e-15))


@pytest.mark.parametrize("first, second, wanted", [(1e-15, 2e-15, "BL1"), (2e-15, 1e-15, "BL0")])
def test_largest_in_both_orders(first, second, wanted):
    assert line_caps.largest({"BL0": first, "BL1": second}, "BL")[0] == wanted


def test_command_prints_femtofarads():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "line_caps.py"), str(CASES / "line_caps.spice"), "BL", "WL"],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["bl_ff = 3.50  (BL0)", "wl_ff = 3.50  (WL0)"]


@pytest.mark.parametrize("case, prefix, message", [
    ("line_caps_garbled.spice", "BL", "unreadable capacitance"),
    ("line_caps.spice", "RWLB", "no capacitor touches"),
    ("missing.spice", "BL", "No such file"),
])
def test_bad_input_fails(case, prefix, message):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "line_caps.py"), str(CASES / case), prefix],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
