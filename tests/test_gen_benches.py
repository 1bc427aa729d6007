import pathlib
import re
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_benches  # noqa: E402


def small_program():
    program = gen_benches.Program("small", "small", {2: 0x00FF})
    program.idle()
    program.write(7, 0x8001)
    program.read(7)
    program.read(2)
    program.idle()
    return program


def test_expected_words_follow_writes_and_preload():
    assert gen_benches.contents(small_program()) == [None, None, 0x8001, 0x00FF, None]


def test_read_of_unknown_row_fails():
    program = gen_benches.Program("bad", "bad", {})
    program.idle()
    program.read(4)
    program.idle()
    with pytest.raises(ValueError):
        gen_benches.contents(program)


def test_data_pins_change_only_for_set_bits():
    waves = gen_benches.input_waves(small_program())
    # bits 0 and 15 of 0x8001 rise in the write cycle and stay up
    for bit in (0, 15):
        assert [level for _, level in waves[f"d{bit}"]] == ["0", "0", "vdd"]
        assert waves[f"d{bit}"][1][0] == "{(1*per+0.1*per)}"
    for bit in range(1, 15):
        assert waves[f"d{bit}"] == [("0", "0")]
    # address 7 then 2: a0 and a1 held, a2 falls at the second read
    assert [level for _, level in waves["a2"]] == ["0", "0", "vdd", "vdd", "0"]


def test_clock_rises_at_mid_cycle():
    clock = gen_benches.input_waves(small_program())["clk"]
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == "vdd" and before == "0"]
    assert rises[:2] == ["{(0*per+0.5*per)+0.1n}", "{(1*per+0.5*per)+0.1n}"]


def test_errors_count_each_bit_against_its_word():
    control = gen_benches.Control(small_program())
    control.errors()
    checks = [line for line in control.lines if line.startswith("let wrong = wrong")]
    assert len(checks) == 32
    # 0x8001 read in cycle 2: bit 0 must be high, bit 1 low
    assert "let wrong = wrong + (q2_0 lt half)" in checks
    assert "let wrong = wrong + (q2_1 gt half)" in checks
    # 0x00FF read in cycle 3: bit 8 must be low
    assert "let wrong = wrong + (q3_8 gt half)" in checks


def test_access_uses_only_toggling_bits():
    control = gen_benches.Control(small_program())
    control.access(3)
    measured = sorted(int(bit) for bit in re.findall(r"meas tran tq(\d+) ", "\n".join(control.lines)))
    # 0x8001 then 0x00FF: bits 1 to 7 and 15 change
    assert measured == [1, 2, 3, 4, 5, 6, 7, 15]


def test_split_sign_follows_the_read_word():
    control = gen_benches.Control(small_program())
    control.split(2)
    text = "\n".join(control.lines)
    assert "let candidate = bl0 - blb0" in text
    assert "let candidate = blb1 - bl1" in text


def test_march_words_differ_between_neighbours():
    words = [gen_benches.march_word(row) for row in range(gen_benches.ROWS)]
    assert len(set(words)) == gen_benches.ROWS
    assert all(bin(a ^ b).count("1") >= 4 for a, b in zip(words, words[1:]))


def test_every_kit_cell_is_simulated_from_its_layout():
    config = tomllib.loads((ROOT / "signoff" / "hoard_latch.toml").read_text())
    extracted = {cell["name"] for cell in config["cell"] if cell.get("parasitics") == "c"}
    netlists = [ROOT / "build" / "hl_ctrl.sp", *(ROOT / "benches").rglob("*.sp")]
    used = set()
    for netlist in netlists:
        used |= set(re.findall(r"sky130_fd_sc_hd__\w+", netlist.read_text()))
    assert used, "no kit cell found: build/hl_ctrl.sp missing"
    assert used <= extracted, sorted(used - extracted)


def two_phases():
    first = gen_benches.Program("two", "two", {3: 0x0000})
    first.idle()
    first.write(3, 0x0001)
    first.idle()
    second = gen_benches.Program("two", "two", {3: 0xFFFF})
    second.idle()
    second.write(3, 0xFFFE)
    second.write(3, 0x0001)
    second.idle()
    return first, second


def test_phase_expressions():
    assert gen_benches.by_phase(["vdd", "vdd"]) == "vdd"
    assert gen_benches.by_phase(["vdd", "0"]) == "(phase == 0 ? vdd : 0)"
    assert gen_benches.by_phase(["a", "b", "c"]) == "(phase == 0 ? a : (phase == 1 ? b : c))"


def test_pins_of_two_phases_share_the_clock_and_differ_by_phase():
    waves = gen_benches.input_waves(*two_phases())
    # bit 0: high in the first phase's write, low then high in the second's
    assert [level for _, level in waves["d0"]] == ["0", "0", "(phase == 0 ? vdd : 0)",
                                                    "(phase == 0 ? vdd : 0)", "vdd"]
    # bit 1: only the second phase's first write sets it
    assert [level for _, level in waves["d1"]] == ["0", "0", "(phase == 0 ? 0 : vdd)", "(phase == 0 ? 0 : vdd)", "0"]
    # CE stays high in the third cycle in the second phase only
    assert waves["ce"][-3] == ("{(2*per+0.1*per)+0.1n}", "(phase == 0 ? 0 : vdd)")
    rises = [time for (time, level), (_, before) in zip(waves["clk"][1:], waves["clk"]) if level == "vdd" and before == "0"]
    assert len(rises) == 4


def test_preload_and_stop_follow_the_phase():
    first, second = two_phases()
    control = gen_benches.Control(first, second)
    deck = gen_benches.deck(first, control, [])
    assert "v(xdut.xarray.xr3c0_q)={(phase == 0 ? 0 : vdd)}" in deck
    assert ".param stop = {(phase == 0 ? (2*per+0.5*per) : (3*per+0.5*per))}" in deck


def test_phases_carry_their_worst_figures():
    first, second = two_phases()
    control = gen_benches.Control(first, second)
    control.start_worst("worst_write")
    control.write_time(1)
    control.fold("worst_write", "written")
    control.next_phase()
    text = "\n".join(control.lines)
    assert 'set kept_worst_write = "$&worst_write"' in text
    assert text.index("alterparam phase = 1") < text.index("reset") < text.index("let worst_write = $kept_worst_write")


def test_write_time_waits_only_for_cells_that_flip():
    first, second = two_phases()
    control = gen_benches.Control(second)
    control.write_time(2)
    measured = sorted(int(column) for column in re.findall(r"meas tran trise(\d+) ", "\n".join(control.lines)))
    # 0xFFFE then 0x0001: every cell flips
    assert measured == list(range(16))
    control = gen_benches.Control(first)
    control.write_time(1)
    assert re.findall(r"meas tran trise(\d+) ", "\n".join(control.lines)) == ["0"]


def test_write_that_flips_nothing_is_refused():
    program = gen_benches.Program("same", "same", {3: 0x0001})
    program.idle()
    program.write(3, 0x0001)
    program.idle()
    with pytest.raises(ValueError):
        gen_benches.Control(program).write_time(1)


def test_read_bench_caps_its_step_for_the_read_pulse():
    """The split is the integral of a pulse of one chain stage, so the read bench alone runs trap with
    a fine cap; the other macro benches keep gear at a hundredth of the period."""
    read = gen_benches.deck(*gen_benches.read_bench())
    assert ".options method=trap" in read.splitlines()
    assert ".tran {vdd >= 1.5 ? 20p : 50p} {stop} uic" in read.splitlines()
    march = gen_benches.deck(*gen_benches.march_bench())
    assert ".options method=gear" in march.splitlines()
    assert ".tran {per/100} {stop} uic" in march.splitlines()
