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
