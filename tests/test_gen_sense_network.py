import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_sense_network as gen  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MACRO = ".param column_pitch = 6.82\n.param controller_hop = 10\n.param wire_per_um = 0.16f\n"
BENCH = "title\n* sense-enable network\nold lines\n* column under test\nXsense BL BLB SE SAO SAOB VDD 0 hl_sense_amp\n"


@pytest.fixture(scope="module")
def kit_pins():
    if not KIT.exists():
        pytest.fail(f"missing kit netlist {KIT}")
    return gen.read_kit_pins(KIT)


def controller():
    return (CASES / "sense_network_controller.sp").read_text()


def test_cone_taps_and_starts(kit_pins):
    instances, _ = gen.read_controller(controller(), kit_pins)
    members, starts = gen.cone(instances, kit_pins)
    names = {name for name, _, _ in members}
    # SE's driver, go, done, the tie and both tap gates, and each section from one stage ahead of its first tap
    assert {"se_driver", "go_gate", "done_latch", "tie", "sense_start_gate", "read_end"} <= names
    assert starts == {"fast": 1, "slow": 1}
    assert {"fast_stage_1__inverter", "slow_stage_1__inverter", "slow_stage_3__inverter"} <= names
    assert "fast_stage_0__inverter" not in names and "slow_stage_0__inverter" not in names
    assert "pch_b_driver" not in names and "start_fast" not in names


def test_network_lines(kit_pins):
    lines = gen.network(controller(), MACRO, kit_pins)
    text = "\n".join(lines)
    # a read holds we_q low and ce_q high
    assert "Xse_driver 0 go sense_start 0 0 VDD VDD SE sky130_fd_sc_hd__and3b_4" in lines
    assert "Xgo_gate done VDD clk_buf 0 0 VDD VDD go sky130_fd_sc_hd__and3b_4" in lines
    # gates outside the cone load go, with their other inputs low
    assert "Xfanout_pch_b_driver go 0 0 VDD VDD fanout_pch_b_driver_X sky130_fd_sc_hd__buf_8" in lines
    assert "Xfanout_start_fast go 0 0 0 VDD VDD fanout_start_fast_X sky130_fd_sc_hd__and2_0" in lines
    # stage 1 rests high, so the fast section's start falls when fast mode runs and the slow one's otherwise
    assert "Vfast_in fast_in 0 PWL(0 {vdd} {tap_at} {vdd} {tap_at+10p} {fast ? 0 : vdd})" in lines
    assert "Vslow_in slow_in 0 PWL(0 {vdd} {tap_at} {vdd} {tap_at+10p} {fast ? vdd : 0})" in lines
    assert "Cwire_go go 0 {4.30f*sw_fox_cap}" in lines
    assert "Cse_line SE 0 {0.16f*sw_fox_cap*(10 + 16*6.82)}" in lines
    assert "Xtie_LO_open" not in text.split("* controller wires")[1]


def test_even_start_rests_low(kit_pins):
    text = controller().replace("fast_chain2 slow_chain2 VSS VSS VDD VDD sense_start",
                                "fast_chain1 slow_chain2 VSS VSS VDD VDD sense_start")
    text = text.replace("Xread_end fast_chain2", "Xread_end fast_chain1")
    text = text.replace(
        "Cwire_fast_chain2 fast_chain2 VSS {2.90f*sw_fox_cap}", "Cwire_fast_chain0 fast_chain0 VSS {2.20f*sw_fox_cap}")
    lines = gen.network(text, MACRO, kit_pins)
    assert "Vfast_in fast_in 0 PWL(0 {0} {tap_at} {0} {tap_at+10p} {fast ? vdd : 0})" in lines


def test_splice_keeps_the_rest(kit_pins):
    lines = gen.network(controller(), MACRO, kit_pins)
    spliced = gen.splice(BENCH, lines)
    assert spliced.startswith("title\n* sense-enable network\n")
    assert "old lines" not in spliced
    assert spliced.endswith("* column under test\nXsense BL BLB SE SAO SAOB VDD 0 hl_sense_amp\n")


def test_missing_wire_fails(kit_pins):
    text = controller().replace("Cwire_go go VSS {4.30f*sw_fox_cap}\n", "")
    with pytest.raises(gen.NetworkError, match="no wire capacitor for go"):
        gen.network(text, MACRO, kit_pins)


def test_undriven_net_fails(kit_pins):
    text = controller().replace("Xgo_gate done ce_q clk_buf VSS VSS VDD VDD go sky130_fd_sc_hd__and3b_4\n", "")
    with pytest.raises(gen.NetworkError, match="go"):
        gen.network(text, MACRO, kit_pins)


def test_garbled_instance_fails(kit_pins):
    text = controller().replace("Xse_driver we_q go sense_start", "Xse_driver we_q go")
    with pytest.raises(gen.NetworkError, match="se_driver"):
        gen.network(text, MACRO, kit_pins)


def test_missing_macro_param_fails(kit_pins):
    with pytest.raises(gen.NetworkError, match="controller_hop"):
        gen.network(controller(), MACRO.replace(".param controller_hop = 10\n", ""), kit_pins)


def test_bench_without_markers_fails(kit_pins):
    with pytest.raises(gen.NetworkError, match="no"):
        gen.splice("title\nXsense BL BLB SE SAO SAOB VDD 0 hl_sense_amp\n", gen.network(controller(), MACRO, kit_pins))
