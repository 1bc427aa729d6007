import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import decks  # noqa: E402
import hl_model  # noqa: E402


# access path

def test_split_from_current_pulse_and_capacitance():
    assert hl_model.bitline_split(25e-6, 1.3e-9, 65e-15) == pytest.approx(0.5)


def test_sense_split_takes_the_smaller_in_either_order():
    assert hl_model.sense_split(0.65, 0.41) == hl_model.sense_split(0.41, 0.65) == 0.41


def test_resolve_fit_recovers_a_known_latch():
    splits = [0.006, 0.1, 0.4]
    times = [2.0e-9 - 80e-12 * math.log(split) for split in splits]
    offset, tau = hl_model.fit_resolve(splits, times)
    assert tau == pytest.approx(80e-12, rel=1e-9)
    assert offset == pytest.approx(2.0e-9, rel=1e-9)
    assert hl_model.resolve_time(0.05, offset, tau) > hl_model.resolve_time(0.2, offset, tau)


def test_resolve_fit_refuses_bad_points():
    with pytest.raises(ValueError):
        hl_model.fit_resolve([0.1, -0.01], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        hl_model.fit_resolve([0.1, 0.1], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        hl_model.fit_resolve([0.1], [1e-9])


def test_access_sums_the_path_and_takes_the_slower_output():
    resolve = (1e-9, 0.0)
    slow_first = hl_model.access_time(1e-9, 10, 0.2e-9, 0.5e-9, 0.3, resolve, [1.4e-9, 1.2e-9])
    slow_last = hl_model.access_time(1e-9, 10, 0.2e-9, 0.5e-9, 0.3, resolve, [1.2e-9, 1.4e-9])
    assert slow_first == slow_last == pytest.approx(1e-9 + 2e-9 + 0.5e-9 + 1e-9 + 1.4e-9)


# sense margin

def test_normal_tail_and_quantile():
    assert hl_model.normal_tail(6) == pytest.approx(9.8659e-10, rel=1e-4)
    assert hl_model.normal_quantile(0.999) == pytest.approx(3.0902, abs=1e-4)
    assert hl_model.normal_quantile(0.5) == pytest.approx(0, abs=1e-9)


def test_log_tail_is_continuous_where_the_share_underflows():
    exact = math.log10(hl_model.normal_tail(37))
    assert hl_model.log10_normal_tail(37) == pytest.approx(exact, abs=1e-6)
    assert hl_model.log10_normal_tail(40) < hl_model.log10_normal_tail(39) < exact


def test_sense_fail_takes_the_worse_sign_of_the_offset():
    positive = hl_model.sense_fail(0.06, 0.0, 0.005, 0.01)
    negative = hl_model.sense_fail(0.06, 0.0, -0.005, 0.01)
    assert positive[0] == negative[0] == pytest.approx(hl_model.normal_tail(5.5))
    assert positive[2] == pytest.approx(5.5)


def test_sense_fail_adds_the_split_spread():
    alone = hl_model.sense_fail(0.05, 0.0, 0.0, 0.01)
    spread = hl_model.sense_fail(0.05, 0.01, 0.0, 0.01)
    assert spread[2] == pytest.approx(5 / math.sqrt(2))
    assert spread[0] > alone[0]


# leakage

def test_lognormal_fit_recovers_a_known_population():
    mu, sigma = math.log(200e-12), 0.5
    currents = [math.exp(mu + sigma * z) for z in (-1.5, -0.5, 0.0, 0.5, 1.5)]
    fitted_mu, fitted_sigma = hl_model.fit_lognormal(currents)
    assert fitted_mu == pytest.approx(mu)
    # sample spread of the five z values is sqrt(5/4)
    assert fitted_sigma == pytest.approx(sigma * math.sqrt(5 / 4))
    tail = hl_model.lognormal_quantile(mu, sigma, 0.999)
    assert tail == pytest.approx(200e-12 * math.exp(0.5 * 3.0902), rel=1e-3)


def test_larger_arrays_see_a_worse_cell():
    mu, sigma = math.log(100e-12), 0.4
    assert hl_model.worst_of(2048, mu, sigma) > hl_model.worst_of(256, mu, sigma) > 100e-12


def test_lognormal_fit_refuses_a_current_that_is_not_positive():
    with pytest.raises(ValueError):
        hl_model.fit_lognormal([1e-12, 2e-12, -1e-13])


def test_supply_decade_in_either_order():
    assert hl_model.supply_decade(1.2, 100e-12, 1.4, 1e-9) == pytest.approx(0.2)
    assert hl_model.supply_decade(1.4, 1e-9, 1.2, 100e-12) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        hl_model.supply_decade(1.2, 1e-10, 1.4, 1e-10)


# bench parsing

def test_results_are_read_and_meas_lines_ignored():
    text = (CASES / "model_offset.log").read_text()
    figures = bench.parse_figures(text, ["offset0", "gap0", "offset1", "gap1"])
    assert figures["offset0"] == pytest.approx(-14.894)
    assert figures["gap1"] == pytest.approx(0.604)
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, ["bl_on0"])


def test_a_garbled_result_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_figures((CASES / "model_offset_garbled.log").read_text(), ["offset0", "offset1"])


def test_a_missing_result_fails():
    with pytest.raises(bench.BenchError, match="offset1"):
        bench.parse_figures((CASES / "model_offset_short.log").read_text(), ["offset0", "offset1"])


def test_a_repeated_result_fails():
    text = "result split0 = 0.4\nresult split0 = 0.5\n"
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, ["split0"])


def test_line_capacitance_of_the_extracted_array():
    caps = decks.line_caps((CASES / "model_array_caps.spice").read_text())
    assert caps["BL0"] == pytest.approx(3.08201e-15)
    assert caps["BLB0"] == pytest.approx(3.15e-15)
    lines = decks.array_lines(caps)
    assert lines["bitline"] == pytest.approx(3.15e-15)
    assert lines["word_line"] == pytest.approx(1.7e-15)
    assert lines["row_ground"] == pytest.approx(4.632e-15)


def test_bitline_takes_the_larger_side_in_either_order():
    assert decks.array_lines({"BL0": 3e-15, "BLB0": 4e-15, "WL15": 1e-15, "RWLB15": 1e-15})["bitline"] == 4e-15
    assert decks.array_lines({"BL0": 4e-15, "BLB0": 3e-15, "WL15": 1e-15, "RWLB15": 1e-15})["bitline"] == 4e-15


def test_an_array_without_capacitors_fails():
    text = ".subckt hl_array BL0 BLB0 VDD VSS\nX0 BL0 A B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(ValueError):
        decks.array_lines(decks.line_caps(text))


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        decks.line_caps(".subckt hl_array BL0 VSS\nC0 BL0 VSS 3x5f\n.ends\n")


def test_mismatch_is_switched_on_with_the_seed():
    header = decks.mismatch_header((CASES / "model_header.spice").read_text(), 7)
    assert ".param MC_MM_SWITCH=1" in header
    assert ".option seed=7 klu" in header
    with pytest.raises(ValueError):
        decks.mismatch_header("* nokit\n.param vdd=1.2\n", 7)


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# decks

def test_macro_read_preloads_the_latches_opposite_to_the_word():
    text = bench.macro_read_deck(ROOT, Path("header.spice"), Path("cells.spice"), 1.2)
    # bit 0 of the word read is 0 and bit 2 is 1
    assert ".ic v(xdut.xcolumn0.xlatch.qi)={vdd} v(xdut.xcolumn0.xlatch.qbi)=0" in text
    assert ".ic v(xdut.xcolumn2.xlatch.qi)=0 v(xdut.xcolumn2.xlatch.qbi)={vdd}" in text
    assert "vspeed speed_src 0 0" in text


def test_path_deck_follows_the_mode_of_the_supply():
    lines = {"bitline": 9e-15, "word_line": 3e-14, "row_ground": 2e-14}
    slow = decks.path_deck("h", "n", ROOT, 1.2, lines)
    fast = decks.path_deck("h", "n", ROOT, 1.62, lines)
    assert "v(xctrl.slow_chain8)" in slow and "/8" in slow
    assert "v(xctrl.fast_chain10)" in fast and "/10" in fast
    assert ".param speed_level = 0" in slow and ".param speed_level = 1.62" in fast
