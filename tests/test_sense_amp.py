import os
import pathlib
import re
import string
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

# the simulator settings of the sign-off runs, so that the kit's models read the same
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

pytestmark = pytest.mark.skipif(not (pathlib.Path(PDK) / "sky130A").is_dir(), reason="the SKY130 kit is not installed")


def shifted_amplifier(device, shift):
    lines = (ROOT / "spice" / "hl_sense_amp.sp").read_text().splitlines()
    matches = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    assert len(matches) == 1, f"{device} is not in hl_sense_amp exactly once"
    words = lines[matches[0]].split()
    gate = words[2]
    words[2] = f"{gate}_SHIFTED"
    lines[matches[0]] = " ".join(words)
    lines.insert(matches[0] + 1, f"Vshift {gate}_SHIFTED {gate} {shift}")
    return "\n".join(lines) + "\n"


def bench_body(steps=None):
    lines = (ROOT / "benches" / "sa_offset.sp").read_text().splitlines()[1:]
    if steps is not None:
        matches = [index for index, line in enumerate(lines) if line.startswith("let steps = ")]
        assert len(matches) == 1, "the search's step limit is not in sa_offset exactly once"
        lines[matches[0]] = f"let steps = {steps}"
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def run_offset(folder, device, shift, vdd, steps=None):
    folder.mkdir(parents=True, exist_ok=True)
    amplifier = folder / "amplifier.sp"
    amplifier.write_text(shifted_amplifier(device, shift))
    header = string.Template((CASES / "sa_known_offset.sp").read_text())
    deck = header.substitute(pdk=PDK, root=ROOT, vdd=vdd, amplifier=amplifier) + "\n" + bench_body(steps)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=900)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    found = re.findall(r"^offset_mv = (\S+)$", log, re.M)
    return (float(found[-1]) if found else None), log


# a source in series with the BL input's gate reads as BL higher, so the search finds the offset at minus the shift
@pytest.mark.parametrize("vdd, shift_mv", [(1.2, 20), (1.2, -20), (1.8, 20)])
def test_known_shift_reads_back(tmp_path, vdd, shift_mv):
    offset, log = run_offset(tmp_path, "Xin_bl", shift_mv / 1000, vdd)
    assert offset is not None, log[-2000:]
    assert offset == pytest.approx(-shift_mv, abs=0.1 * abs(shift_mv))


# the precharge is off before the tail turns on, so its mismatch stays out of the offset
def test_precharge_shift_stays_out(tmp_path):
    reference, log = run_offset(tmp_path / "reference", "Xin_bl", 0, 1.8)
    assert reference is not None, log[-2000:]
    offset, log = run_offset(tmp_path / "shifted", "Xpre_decide", 0.02, 1.8)
    assert offset is not None, log[-2000:]
    assert abs(offset - reference) < 2


def test_offset_beyond_the_search_prints_nothing(tmp_path):
    offset, log = run_offset(tmp_path, "Xin_bl", 1.0, 1.2)
    assert offset is None
    assert "sa_offset: the offset lies beyond the largest read of the search" in log


# three steps cannot bring the bracket of a 20 mV offset down to a millivolt
def test_unresolved_search_prints_nothing(tmp_path):
    offset, log = run_offset(tmp_path, "Xin_bl", 0.02, 1.8, steps=3)
    assert offset is None
    assert "sa_offset: the splits around the decision are still more than 1 mV apart" in log


def test_missing_device_fails():
    with pytest.raises(AssertionError):
        shifted_amplifier("Xin_missing", 0.02)
