import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tb" / "hoard_latch_tb.sv"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"


def run_logic(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(ROOT / "tb" / "logic.sh"), str(bench)], env=environment,
                          capture_output=True, text=True)


def assert_refused(result):
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_missing_bench_fails(tmp_path):
    assert_refused(run_logic(tmp_path / "no_such_tb.sv", tmp_path))


def test_garbled_bench_fails(tmp_path):
    assert_refused(run_logic(CASES / "logic_garbled_tb.sv", tmp_path))


def test_bench_cut_short_fails(tmp_path):
    # the last five planned cycles are left out, so fewer accesses run than were planned
    text = BENCH.read_text()
    loop = "for (int step = 0; step < plan_cycles; step++)"
    assert loop in text
    bench = tmp_path / "short_tb.sv"
    bench.write_text(text.replace(loop, "for (int step = 0; step < plan_cycles - 5; step++)"))
    result = run_logic(bench, tmp_path)
    assert_refused(result)
    assert "ran " in result.stderr


def test_unit_delays_of_a_small_netlist(tmp_path):
    if not KIT.is_file():
        pytest.fail(f"the kit's cell models are missing: {KIT}")
    subprocess.run(["python3", str(ROOT / "tb" / "unit_delay.py"), str(CASES / "logic_chain.v"), str(KIT),
                    str(tmp_path), "--style", "netlist", "--prefix", "top.cells"], check=True)
    include = (tmp_path / "unit_delays.svh").read_text()
    assert "wire [2:0] fast_chain = {top.cells.\\fast_chain[2] , top.cells.\\fast_chain[1] , " \
           "top.cells.\\fast_chain[0] };" in include
    assert "wire [1:0] slow_chain = top.cells.slow_chain;" in include
    assert include.count("$sdf_annotate(") == 3
    assert "top.cells.\\fast_stage[1].inverter );" in include
    inverter = (tmp_path / "sky130_fd_sc_hd__inv_1.sdf").read_text()
    assert "(IOPATH A Y (1) (1))" in inverter
    latch = (tmp_path / "sky130_fd_sc_hd__dlrtp_1.sdf").read_text()
    assert "(IOPATH (posedge GATE) Q (1) (1))" in latch
    assert "(IOPATH (negedge RESET_B) Q (1) (1))" in latch
    assert not (tmp_path / "sky130_fd_sc_hd__conb_1.sdf").exists()


def test_unit_delays_refuse_a_broken_chain(tmp_path):
    text = (CASES / "logic_chain.v").read_text().replace("wire \\fast_chain[1] ;", "")
    netlist = tmp_path / "broken.v"
    netlist.write_text(text)
    result = subprocess.run(["python3", str(ROOT / "tb" / "unit_delay.py"), str(netlist), str(KIT), str(tmp_path),
                             "--style", "netlist"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no complete fast_chain" in result.stderr
