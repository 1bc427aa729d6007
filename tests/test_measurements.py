"""Known-answer runs of the benches' measurement lines in plain ngspice.

Each test feeds the lines that a bench prints its figures with, taken from the generator or from the
hand-written deck itself, with piecewise-linear sources on the node names those lines use.
"""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import gen_benches  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
EDGE = 0.1e-9


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so the measurement lines cannot be run")
    return path


def run(deck, tmp_path):
    """Runs a deck and returns the figures it printed as name = number, and its whole output."""
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice(), "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, output


class Waves:
    """Piecewise-linear node voltages and a supply load current for a synthetic deck."""

    def __init__(self, vdd, per):
        self.vdd, self.per = vdd, per
        self.nodes = {}
        self.load = [(0.0, 0.0)]

    def level(self, node, value):
        self.nodes[node] = [(0.0, value)]

    def step(self, node, time, value):
        """Moves a node to a new level with a 0.1 ns ramp centred on time."""
        points = self.nodes[node]
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, value)]

    def clock(self, rises):
        """CLK rising through 50 % at each of the given times and falling half a period later."""
        self.level("clk", 0.0)
        for rise in rises:
            self.step("clk", rise, self.vdd)
            self.step("clk", rise + self.per / 2, 0.0)

    def pulse(self, start, width, current):
        """A square supply load current, with 1 ps edges so that its charge is current times width."""
        self.load += [(start - 1e-12, 0.0), (start, current), (start + width, current),
                      (start + width + 1e-12, 0.0)]

    def sources(self):
        lines = []
        for index, (node, points) in enumerate(sorted(self.nodes.items())):
            wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            lines.append(f"vwave{index} {node} 0 pwl({wave})")
        wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in self.load)
        lines += ["vdd vdd 0 {vdd}", f"iload vdd 0 pwl({wave})"]
        return lines


def generated_deck(waves, program, control, extra, stop):
    """A synthetic deck around a generated bench's own saves and measurement lines."""
    return "\n".join([
        "synthetic waveforms for the generated measurements",
        f".param vdd = {waves.vdd}", f".param per = {waves.per}",
        ".csparam per = {per}", ".csparam vdd = {vdd}",
        *waves.sources(),
        *gen_benches.saves(program, extra),
        f".tran 10p {stop:.6g}",
        ".control", "run", *control.lines, ".endc", ".end", ""])


def bits(word):
    return gen_benches.bits(word)


def case_wave(name):
    """(time, value) corners from a waveform in tests/cases/, one pair a line after its comments."""
    lines = (CASES / name).read_text().splitlines()
    return [tuple(float(field) for field in line.split()) for line in lines if line and not line.startswith("*")]


# read bench: idle, read of row 0, read of row 15, idle; 10 ns cycles at 1.8 V
VDD = 1.8
PER = 10e-9
TCLK = 2.5 * PER
BEFORE = gen_benches.READ_WORD ^ gen_benches.FULL
AFTER = gen_benches.READ_WORD


def read_waves(delays=None, last=None, stuck=(), se_end=4.0e-9, pch_end=4.3e-9, bitlines=None):
    """Waveforms of the read of row 15: each toggling Q crosses delays[bit] after the edge."""
    waves = Waves(VDD, PER)
    waves.clock([0.5 * PER, 1.5 * PER, TCLK, 3.5 * PER])
    delays = delays or {}
    for bit, (old, new) in enumerate(zip(bits(BEFORE), bits(AFTER))):
        node = f"q{bit}"
        waves.level(node, VDD * old)
        if bit in stuck:
            continue
        waves.step(node, TCLK + delays.get(bit, 2.0e-9), VDD * new)
        for extra, value in (last or {}).get(bit, []):
            waves.step(node, TCLK + extra, VDD * value)
    waves.level("xdut.se", 0.0)
    waves.step("xdut.se", TCLK + 2.0e-9, VDD)
    waves.step("xdut.se", TCLK + se_end, 0.0)
    waves.level("xdut.pch_b", 0.0)
    waves.step("xdut.pch_b", TCLK + 0.5e-9, VDD)
    waves.step("xdut.pch_b", TCLK + pch_end, 0.0)
    bitlines = bitlines or {}
    for bit in range(gen_benches.WIDTH):
        high, low = bitlines.get(bit, (VDD, VDD - 0.3))
        one = (AFTER >> bit) & 1
        waves.level(f"xdut.bl{bit}", VDD)
        waves.level(f"xdut.blb{bit}", VDD)
        waves.step(f"xdut.bl{bit}", TCLK + 1.0e-9, high if one else low)
        waves.step(f"xdut.blb{bit}", TCLK + 1.0e-9, low if one else high)
    return waves


def read_figures(tmp_path, waves):
    program, control, extra = gen_benches.read_bench()
    figures, output = run(generated_deck(waves, program, control, extra, 4 * PER), tmp_path)
    return figures, output


def test_access_is_the_latest_bit_in_either_order(tmp_path):
    early, late = read_figures(tmp_path, read_waves({3: 3.0e-9, 12: 2.5e-9}))[0], None
    late = read_figures(tmp_path, read_waves({3: 2.5e-9, 12: 3.0e-9}))[0]
    assert early["access_ns"] == pytest.approx(3.0, abs=0.01)
    assert late["access_ns"] == pytest.approx(3.0, abs=0.01)


def test_access_counts_from_the_last_crossing_before_the_strobe(tmp_path):
    # bit 5 crosses at 1 ns, comes back at 1.5 ns and crosses for good at 3.5 ns; bit 9 moves again only
    # after the next cycle's sample point
    new5, new9 = bits(AFTER)[5], bits(AFTER)[9]
    waves = read_waves({5: 1.0e-9}, last={5: [(1.5e-9, 1 - new5), (3.5e-9, new5)],
                                          9: [(9.8e-9, 1 - new9)]})
    figures = read_figures(tmp_path, waves)[0]
    assert figures["access_ns"] == pytest.approx(3.5, abs=0.01)


def test_access_without_a_crossing_prints_no_figure(tmp_path):
    figures, output = read_figures(tmp_path, read_waves(stuck=(7,)))
    assert "access_ns" not in figures
    assert "access_ns not measured" in output
    # the stuck bit also reads back wrong
    assert figures["errors"] == 1


def test_reads_without_errors(tmp_path):
    figures = read_figures(tmp_path, read_waves())[0]
    assert figures["errors"] == 0


def test_errors_count_wrong_bits_of_either_value(tmp_path):
    # bit 2 of the read word is 1 and bit 0 is 0, and each is left at its old value
    assert bits(AFTER)[2] == 1 and bits(AFTER)[0] == 0
    figures = read_figures(tmp_path, read_waves(stuck=(0, 2)))[0]
    assert figures["errors"] == 2


def test_access_with_a_garbled_clock_prints_no_figure(tmp_path):
    waves = read_waves()
    waves.nodes["clk"] = case_wave("clock_without_edges.pwl")
    figures, output = read_figures(tmp_path, waves)
    assert "access_ns" not in figures
    assert "access_ns not measured" in output


def test_access_end_is_the_later_of_se_and_precharge(tmp_path):
    first = read_figures(tmp_path, read_waves(se_end=4.0e-9, pch_end=4.3e-9))[0]
    second = read_figures(tmp_path, read_waves(se_end=4.3e-9, pch_end=4.0e-9))[0]
    assert first["access_end_ns"] == pytest.approx(4.3, abs=0.01)
    assert second["access_end_ns"] == pytest.approx(4.3, abs=0.01)


def test_split_is_the_smallest_and_swing_the_largest(tmp_path):
    for small, deep in ((2, 13), (13, 2)):
        bitlines = {small: (VDD - 0.02, VDD - 0.1), deep: (VDD, VDD - 0.45)}
        figures = read_figures(tmp_path, read_waves(bitlines=bitlines))[0]
        assert figures["split_mv"] == pytest.approx(80, abs=1)
        assert figures["swing_mv"] == pytest.approx(450, abs=1)


def test_split_of_the_wrong_sign_is_negative(tmp_path):
    figures = read_figures(tmp_path, read_waves(bitlines={6: (VDD - 0.25, VDD - 0.2)}))[0]
    assert figures["split_mv"] == pytest.approx(-50, abs=1)


def test_read_energy_holds_the_whole_cycle_of_the_read(tmp_path):
    waves = read_waves()
    # counted: after the read's own input change, and after its edge
    waves.pulse(2.2 * PER, 1e-9, 1e-3)
    waves.pulse(2.6 * PER, 1e-9, 2e-3)
    # left out: before the input change, and in the next cycle
    waves.pulse(2.0 * PER, 0.5e-9, 5e-3)
    waves.pulse(3.15 * PER, 1e-9, 5e-3)
    figures = read_figures(tmp_path, waves)[0]
    assert figures["read_pj"] == pytest.approx(3e-12 * VDD * 1e12, rel=0.01)


def test_read_energy_without_a_supply_current_prints_no_figure(tmp_path):
    program, control, extra = gen_benches.read_bench()
    deck = generated_deck(read_waves(), program, control, extra, 4 * PER)
    # the supply is left out of the saved vectors
    deck = deck.replace(".save v(clk) i(vdd) ", ".save v(clk) ")
    figures, output = run(deck, tmp_path)
    assert "read_pj" not in figures
    assert "access_ns" in figures


# energy bench: reads of row 15 after a read, a write and an idle cycle; 10 ns cycles at 1.8 V
ENERGY_READS = {"after_read": 2, "after_write": 5, "after_idle": 8}


def energy_run(tmp_path, charges, stuck=None, deck_edit=None):
    """The energy bench's lines, with a square load of charges[label] pC in that read's cycle."""
    program, control, extra = gen_benches.energy_bench()
    waves = Waves(VDD, PER)
    waves.clock([(index + 0.5) * PER for index in range(len(program.cycles))])
    for bit in range(gen_benches.WIDTH):
        waves.level(f"q{bit}", 0.0)
    held = 0
    for index, word in enumerate(gen_benches.contents(program)):
        if word is None or word == held:
            continue
        for bit, (old, new) in enumerate(zip(bits(held), bits(word))):
            if old != new and (index, bit) != stuck:
                waves.step(f"q{bit}", (index + 0.7) * PER, VDD * new)
        held = word
    # left out: a pulse before the first read's input change and one in the cycle after the last read
    waves.pulse(2.05 * PER, 0.3e-9, 20e-3)
    for label, index in ENERGY_READS.items():
        # counted: a pulse after the read's input change and one after its edge
        waves.pulse((index + 0.2) * PER, 1e-9, charges[label] * 1e-3 / 2)
        waves.pulse((index + 0.6) * PER, 1e-9, charges[label] * 1e-3 / 2)
    waves.pulse(9.2 * PER, 1e-9, 20e-3)
    deck = generated_deck(waves, program, control, extra, len(program.cycles) * PER)
    if deck_edit:
        deck = deck_edit(deck)
    return run(deck, tmp_path)


def test_energy_bench_reads_raise_every_output_after_each_access():
    program, _, _ = gen_benches.energy_bench()
    expected = gen_benches.contents(program)
    for index in ENERGY_READS.values():
        assert expected[index] == gen_benches.FULL
        assert program.cycles[index].row == 15
        before = next(word for word in reversed(expected[:index]) if word is not None)
        assert before == 0
    assert [program.cycles[index - 1].op for index in ENERGY_READS.values()] == ["read", "write", "idle"]
    # every other row holds the word read
    assert all(program.preload[row] == gen_benches.FULL for row in range(1, 16))


def test_read_energy_of_each_read_and_the_worst_in_either_order(tmp_path):
    for worst in ENERGY_READS:
        charges = {label: 1.0 + 0.5 * position for position, label in enumerate(ENERGY_READS)}
        charges[worst] = 4.0
        figures = energy_run(tmp_path, charges)[0]
        for label, charge in charges.items():
            assert figures[f"read_pj_{label}"] == pytest.approx(charge * VDD, rel=0.01)
        assert figures["read_pj"] == pytest.approx(4.0 * VDD, rel=0.01)
        assert figures["errors"] == 0


def test_energy_bench_counts_a_wrong_bit(tmp_path):
    figures = energy_run(tmp_path, {label: 1.0 for label in ENERGY_READS}, stuck=(5, 9))[0]
    assert figures["errors"] == 1


def test_read_energy_without_a_supply_current_prints_no_worst_figure(tmp_path):
    figures, output = energy_run(tmp_path, {label: 1.0 for label in ENERGY_READS},
                                 deck_edit=lambda deck: deck.replace(".save v(clk) i(vdd) ", ".save v(clk) "))
    assert "read_pj" not in figures
    assert "read_pj not measured" in output
    assert "read_pj_after_write" not in figures


# write bench: two phases of 50 ns cycles at 1.2 V, each from its own array contents
WVDD = 1.2
WPER = 50e-9


def phase_sources(phases):
    """Node voltages and supply loads of every phase, each live only while the deck's phase matches."""
    nodes = sorted({node for waves in phases for node in waves.nodes})
    lines = ["vdd vdd 0 {vdd}"]
    for index, node in enumerate(nodes):
        ends = [node] + [f"chain{index}_{phase}" for phase in range(1, len(phases))] + ["0"]
        for phase, waves in enumerate(phases):
            points = waves.nodes.get(node, [(0.0, 0.0)])
            wave = " ".join(f"{time:.6g} {{phase == {phase} ? {value:.6g} : 0}}" for time, value in points)
            lines.append(f"vwave{index}_{phase} {ends[phase]} {ends[phase + 1]} pwl({wave})")
    for phase, waves in enumerate(phases):
        wave = " ".join(f"{time:.6g} {{phase == {phase} ? {value:.6g} : 0}}" for time, value in waves.load)
        lines.append(f"iload{phase} vdd 0 pwl({wave})")
    return lines


def phased_deck(phases, control, extra):
    """A synthetic deck that runs a generated bench's phases, one Waves each, through its own lines."""
    stops = [len(program.cycles) * phases[0].per for program in control.programs]
    stop = gen_benches.by_phase([f"{value:.6g}" for value in stops])
    return "\n".join([
        "synthetic waveforms for the generated measurements, by phase",
        ".param phase = 0", f".param vdd = {phases[0].vdd}", f".param per = {phases[0].per}",
        f".param stop = {{{stop}}}", ".csparam per = {per}", ".csparam vdd = {vdd}",
        *phase_sources(phases),
        *gen_benches.saves(control.program, extra),
        ".tran 10p {stop}",
        ".control", "run", *control.lines, ".endc", ".end", ""])


def write_phase(program, row, words=None):
    """Waveforms of the writes of one phase of a generated bench.

    words[index] may set, for the write in that cycle: rise and fall, the times after the clock edge
    at which a flipping cell's rising node reaches 90 % and its falling node 10 % (by column); high
    and low, each driven bitline's level (by bit); bounce, a (bit, level) that a low bitline visits
    from 1 to 1.5 ns after it is down; wl_low and wden_low, when WL and WDEN are back down.
    """
    waves = Waves(WVDD, WPER)
    waves.clock([(index + 0.5) * WPER for index in range(len(program.cycles))])
    waves.level("xdut.wden", 0.0)
    waves.level(f"xdut.wl{row}", 0.0)
    for bit in range(gen_benches.WIDTH):
        waves.level(f"xdut.bl{bit}", WVDD)
        waves.level(f"xdut.blb{bit}", WVDD)
        waves.level(f"q{bit}", 0.0)
    held = bits(program.preload[row])
    for column, one in enumerate(held):
        waves.level(f"xdut.xarray.xr{row}c{column}_q", WVDD * one)
        waves.level(f"xdut.xarray.xr{row}c{column}_qb", WVDD * (1 - one))
    words = words or {}
    for index, cycle in enumerate(program.cycles):
        if cycle.op != "write":
            continue
        settings = words.get(index, {})
        edge = (index + 0.5) * WPER
        waves.step("xdut.wden", edge + 0.5e-9, WVDD)
        waves.step("xdut.wden", edge + settings.get("wden_low", 4.0e-9), 0.0)
        waves.step(f"xdut.wl{row}", edge + 1.0e-9, WVDD)
        waves.step(f"xdut.wl{row}", edge + settings.get("wl_low", 3.5e-9) - 0.04e-9, 0.0)
        new = bits(cycle.word)
        for column, (was, one) in enumerate(zip(held, new)):
            if was == one:
                continue
            cell = f"xdut.xarray.xr{row}c{column}"
            rising, falling = (f"{cell}_q", f"{cell}_qb") if one else (f"{cell}_qb", f"{cell}_q")
            # 0.1 ns ramps, placed so that 90 % and 10 % fall on the given times
            waves.step(rising, edge + settings.get("rise", {}).get(column, 3.0e-9) - 0.04e-9, WVDD)
            waves.step(falling, edge + settings.get("fall", {}).get(column, 2.0e-9) - 0.04e-9, 0.0)
        held = new
        bounce = settings.get("bounce")
        for bit, one in enumerate(new):
            high, low = (f"xdut.bl{bit}", f"xdut.blb{bit}") if one else (f"xdut.blb{bit}", f"xdut.bl{bit}")
            waves.step(high, edge + 1.0e-9, WVDD - settings.get("high", {}).get(bit, 0.02))
            waves.step(low, edge + 1.0e-9, settings.get("low", {}).get(bit, 0.03))
            if bounce and bounce[0] == bit:
                waves.step(low, edge + 2.0e-9, bounce[1])
                waves.step(low, edge + 2.5e-9, settings.get("low", {}).get(bit, 0.03))
            restore = edge + settings.get("wden_low", 4.0e-9) + 0.5e-9
            waves.step(high, restore, WVDD)
            waves.step(low, restore, WVDD)
    return waves


def write_run(tmp_path, zeros=None, ones=None, garble=None):
    """The write bench's lines on its two phases; zeros and ones give the words' settings by cycle."""
    program, control, extra = gen_benches.write_bench()
    phases = [write_phase(part, 15, words) for part, words in zip(control.programs, (zeros, ones))]
    if garble:
        garble(phases)
    return run(phased_deck(phases, control, extra), tmp_path)


def test_write_bench_words_and_phases():
    program, control, _ = gen_benches.write_bench()
    zeros, ones = control.programs
    assert [(cycle.op, cycle.word) for cycle in zeros.cycles] == [
        ("idle", 0), ("write", gen_benches.READ_WORD), ("write", 0x0001), ("write", 0xFFFE), ("idle", 0)]
    assert [(cycle.op, cycle.word) for cycle in ones.cycles] == [
        ("idle", 0), ("write", 0xFFFE), ("write", 0x0001), ("idle", 0)]
    assert all(zeros.preload[row] == 0 for row in range(15)) and zeros.preload[15] == 0xA5C3
    assert all(word == 0xFFFF for word in ones.preload.values())


def test_write_time_is_the_latest_flip_of_every_word_in_either_order(tmp_path):
    # column 0 is the only cell that flips in the first single-bit write of each phase
    late_zeros = write_run(tmp_path, zeros={2: {"rise": {0: 7.5e-9}}}, ones={1: {"fall": {0: 6.0e-9}}})[0]
    late_ones = write_run(tmp_path, zeros={2: {"rise": {0: 6.0e-9}}}, ones={1: {"fall": {0: 7.5e-9}}})[0]
    assert late_zeros["write_ns"] == pytest.approx(7.5, abs=0.02)
    assert late_ones["write_ns"] == pytest.approx(7.5, abs=0.02)
    assert late_zeros["write_ns_one_over_zeros"] == pytest.approx(7.5, abs=0.02)
    assert late_zeros["write_ns_zero_over_ones"] == pytest.approx(6.0, abs=0.02)
    assert late_ones["write_ns_zero_over_ones"] == pytest.approx(7.5, abs=0.02)
    # cells that hold their bit already are not waited for: the default flips take 3 ns
    assert late_zeros["write_ns_mixed"] == pytest.approx(3.0, abs=0.02)
    assert late_zeros["write_ns_zero_over_zeros"] == pytest.approx(3.0, abs=0.02)


def test_write_time_of_a_cell_that_never_flips_prints_no_figure(tmp_path):
    def stuck(phases):
        # column 0 of row 15 never leaves the 1s background in the second phase
        phases[1].level("xdut.xarray.xr15c0_q", WVDD)
        phases[1].level("xdut.xarray.xr15c0_qb", 0.0)

    figures, output = write_run(tmp_path, garble=stuck)
    assert "write_ns" not in figures
    assert "write_ns not measured" in output
    assert "write_ns_zero_over_ones" not in figures
    assert "write_end_ns" not in figures
    assert figures["write_ns_one_over_zeros"] == pytest.approx(3.0, abs=0.02)
    assert "write_pj" in figures and "bl_fight_mv" in figures


def test_write_end_is_the_latest_of_flip_word_line_and_drive(tmp_path):
    cases = [({"wl_low": 4.6e-9, "wden_low": 4.2e-9}, 4.6), ({"wl_low": 4.2e-9, "wden_low": 4.6e-9}, 4.6),
             ({"rise": {0: 4.8e-9}, "wl_low": 4.2e-9, "wden_low": 4.6e-9}, 4.8)]
    for settings, expected in cases:
        figures = write_run(tmp_path, ones={2: settings})[0]
        assert figures["write_end_ns"] == pytest.approx(expected, abs=0.05)
        assert figures["write_end_ns_one_over_ones"] == pytest.approx(expected, abs=0.05)
    # one word whose drive ends late sets the bench's figure, whichever phase it is in
    early = write_run(tmp_path, zeros={3: {"wden_low": 4.7e-9}})[0]
    late = write_run(tmp_path, ones={1: {"wden_low": 4.7e-9}})[0]
    assert early["write_end_ns"] == pytest.approx(4.7, abs=0.02)
    assert late["write_end_ns"] == pytest.approx(4.7, abs=0.02)


def test_bitline_levels_take_the_worst_line_of_the_worst_word_in_either_order(tmp_path):
    first = write_run(tmp_path, zeros={2: {"high": {0: 0.07}}}, ones={2: {"low": {9: 0.05}}})[0]
    second = write_run(tmp_path, zeros={2: {"low": {9: 0.05}}}, ones={2: {"high": {0: 0.07}}})[0]
    assert first["bl_fight_mv"] == pytest.approx(70, abs=1)
    assert second["bl_fight_mv"] == pytest.approx(70, abs=1)
    assert first["bl_high_mv_one_over_zeros"] == pytest.approx(70, abs=1)
    assert first["bl_low_mv_one_over_zeros"] == pytest.approx(30, abs=1)
    assert first["bl_low_mv_one_over_ones"] == pytest.approx(50, abs=1)
    assert second["bl_high_mv_one_over_ones"] == pytest.approx(70, abs=1)


def test_low_bitline_counts_after_its_fall_and_keeps_a_later_bounce(tmp_path):
    figures = write_run(tmp_path)[0]
    assert figures["bl_low_mv_mixed"] == pytest.approx(30, abs=1)
    assert figures["bl_fight_mv"] == pytest.approx(30, abs=1)
    figures = write_run(tmp_path, ones={1: {"bounce": (4, 0.16)}})[0]
    assert figures["bl_low_mv_zero_over_ones"] == pytest.approx(160, abs=1)
    assert figures["bl_fight_mv"] == pytest.approx(160, abs=1)


def test_high_bitline_counts_once_its_pair_is_held(tmp_path):
    # a 150 mV kick of every high bitline 0.2 ns before its partner falls is left out; the same kick
    # 0.5 ns after the partner falls counts
    def kick(at):
        def garble(phases):
            edge = 2.5 * WPER
            for bit, one in enumerate(bits(0x0001)):
                high = f"xdut.{'bl' if one else 'blb'}{bit}"
                points = [point for point in phases[0].nodes[high] if not edge < point[0] < edge + 5e-9]
                later = [point for point in phases[0].nodes[high] if point[0] >= edge + 5e-9]
                points = [point for point in points if point[0] <= edge]
                points += [(edge + at - 0.05e-9, WVDD), (edge + at, WVDD - 0.15), (edge + at + 0.05e-9, WVDD),
                           (edge + 1.5e-9, WVDD), (edge + 1.6e-9, WVDD - 0.02)]
                phases[0].nodes[high] = sorted(points) + later
        return garble

    before = write_run(tmp_path, garble=kick(0.8e-9))[0]
    after = write_run(tmp_path, garble=kick(1.5e-9 + 0.3e-9))[0]
    assert before["bl_high_mv_one_over_zeros"] == pytest.approx(20, abs=1)
    assert after["bl_high_mv_one_over_zeros"] == pytest.approx(150, abs=2)


def test_bitline_levels_without_the_drive_enable_print_no_figure(tmp_path):
    def flat(phases):
        phases[0].level("xdut.wden", 0.0)

    figures, output = write_run(tmp_path, garble=flat)
    assert "bl_fight_mv" not in figures
    assert "bl_fight_mv not measured" in output
    assert "bl_high_mv_zero_over_ones" in figures


def test_write_energy_and_peak_current_of_the_mixed_word(tmp_path):
    for first, second in ((3e-3, 7e-3), (7e-3, 3e-3)):
        def load(phases):
            phases[0].pulse(1.2 * WPER, 2e-9, first)
            phases[0].pulse(1.6 * WPER, 1e-9, second)
            # the next write's current is neither counted nor the peak
            phases[0].pulse(2.2 * WPER, 1e-9, 12e-3)
            phases[1].pulse(1.2 * WPER, 1e-9, 15e-3)

        figures = write_run(tmp_path, garble=load)[0]
        charge = first * 2e-9 + second * 1e-9
        assert figures["write_pj"] == pytest.approx(charge * WVDD * 1e12, rel=0.01)
        assert figures["peak_ma"] == pytest.approx(7.0, rel=0.01)
        assert figures["write_pj_one_over_zeros"] == pytest.approx(12e-12 * WVDD * 1e12, rel=0.01)
        assert figures["peak_ma_zero_over_ones"] == pytest.approx(15.0, rel=0.01)


def test_standby_current_a_bit(tmp_path):
    program, control, extra = gen_benches.standby_bench()
    waves = Waves(WVDD, WPER)
    waves.clock([(cycle + 0.5) * WPER for cycle in range(4)])
    waves.pulse(1e-9, 4 * WPER - 2e-9, 25.6e-9)
    # a clock-edge spike at the end of the window is left out
    waves.pulse(3.49 * WPER, 0.2e-9, 1e-3)
    figures = run(generated_deck(waves, program, control, extra, 4 * WPER), tmp_path)[0]
    assert figures["standby_pa"] == pytest.approx(100, rel=0.01)


def checkerboard_run(tmp_path, levels, wrong=None, load=False):
    """The checkerboard's lines on its three phases; levels maps (phase, cycle) to a driven line's offset."""
    program, control, extra = gen_benches.checkerboard_bench()
    phases = []
    for phase, part in enumerate(control.programs):
        row = 5
        words = {}
        for index, cycle in enumerate(part.cycles):
            if cycle.op == "write":
                off = levels.get((phase, index), 0.03)
                words[index] = {"high": {bit: off for bit in range(16)}, "low": {bit: off / 2 for bit in range(16)}}
        waves = write_phase(part, row, words)
        # the stripes phase also writes row 6
        if phase == 0:
            edge = 2.5 * WPER
            waves.level("xdut.wl6", 0.0)
            waves.step("xdut.wl6", edge + 1.0e-9, WVDD)
            waves.step("xdut.wl6", edge + 3.5e-9, 0.0)
        for index, word in enumerate(gen_benches.contents(part)):
            if word is None:
                continue
            for bit, one in enumerate(bits(word)):
                if wrong == (phase, index, bit):
                    one = 1 - one
                waves.step(f"q{bit}", (index + 0.7) * WPER, WVDD * one)
        phases.append(waves)
    if load:
        # the first write's cycle draws 2 pC, the second's is not counted
        phases[0].pulse(1.3 * WPER, 1e-9, 2e-3)
        phases[0].pulse(2.3 * WPER, 1e-9, 9e-3)
    return run(phased_deck(phases, control, extra), tmp_path)


def test_checkerboard_fight_takes_the_worst_write_of_any_phase(tmp_path):
    for worst in ((0, 2), (1, 1), (2, 2)):
        figures = checkerboard_run(tmp_path, {worst: 0.08, (0, 1): 0.05})[0]
        assert figures["bl_fight_mv"] == pytest.approx(80, abs=1)
        assert figures["errors"] == 0


def test_checkerboard_errors_add_up_over_its_phases(tmp_path):
    figures = checkerboard_run(tmp_path, {}, wrong=(2, 3, 0))[0]
    assert figures["errors"] == 1
    figures = checkerboard_run(tmp_path, {}, wrong=(0, 4, 7))[0]
    assert figures["errors"] == 1


def test_checkerboard_energy_and_peak_of_its_first_write(tmp_path):
    figures = checkerboard_run(tmp_path, {}, load=True)[0]
    assert figures["write_pj"] == pytest.approx(2e-12 * WVDD * 1e12, rel=0.01)
    assert figures["peak_ma"] == pytest.approx(2.0, rel=0.01)


# hand-written decks: their own .control lines after run, on synthetic waveforms

def control_lines(deck):
    """The measurement lines that follow run in a deck's .control block."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    start = lines.index(".control")
    end = lines.index(".endc")
    block = lines[start + 1:end]
    return block[block.index("run") + 1:]


def param_lines(deck, names):
    text = (ROOT / "benches" / deck).read_text()
    return [line for line in text.splitlines() if re.match(rf"\.(cs)?param ({'|'.join(names)}) ", line)]


def ramp():
    """The bench's own ramp start and end, in seconds."""
    values = {}
    for line in param_lines("write_margin.sp", ["ramp_start", "ramp_time", "ramp_end"]):
        name, expression = line.split()[1], line.split("=", 1)[1].strip().strip("{}")
        for known, number in values.items():
            expression = re.sub(rf"\b{known}\b", repr(number), expression)
        values[name] = eval(re.sub(r"(\d)n\b", r"\1e-9", expression))
    return values["ramp_start"], values["ramp_end"]


def flips_at(fraction):
    """Every column of row 15 flipping at the same fraction of the ramp."""
    start, end = ramp()
    return {column: start + fraction * (end - start) for column in range(16)}


def margin_deck(columns, vdd=1.2, word_line=None):
    """Row 15 cells on synthetic waveforms; columns[c] lists (time, q) corners, with qb = vdd - q.

    Column 0 is written to 1 and columns 1 to 15 to 0, as in the bench. The word line ramps straight
    from 0 at the ramp start to the supply at the ramp end unless word_line gives its (time, fraction)
    corners.
    """
    start, end = ramp()
    word_line = word_line or [(0.0, 0.0), (start, 0.0), (end, 1.0)]
    lines = ["synthetic waveforms for the write margin", f".param vdd = {vdd}",
             *param_lines("write_margin.sp", ["ramp_start", "ramp_time", "ramp_end"]),
             "vdd vdd 0 {vdd}", "vblb0 blb0 0 0.05",
             "vwl wl15 0 pwl(" + " ".join(f"{time:.6g} {vdd * value:.6g}" for time, value in word_line) + ")"]
    for column in range(16):
        points = columns[column]
        q = " ".join(f"{time:.6g} {vdd * value:.6g}" for time, value in points)
        qb = " ".join(f"{time:.6g} {vdd * (1 - value):.6g}" for time, value in points)
        lines += [f"vq{column} xr15c{column}.q 0 pwl({q})", f"vqb{column} xr15c{column}.qb 0 pwl({qb})"]
    lines += [f".tran 0.1n {end:.6g}", ".control", "save all", "run",
              *control_lines("write_margin.sp"), ".endc", ".end", ""]
    return "\n".join(lines)


def flipping(flips, held=()):
    """Each cell holds its old value and flips at flips[column]; a held column never flips."""
    columns = {}
    for column in range(16):
        old, new = (0, 1) if column == 0 else (1, 0)
        flip = flips[column]
        columns[column] = [(0.0, old)] if column in held else [(0.0, old), (flip - 0.5e-9, old),
                                                                (flip + 0.5e-9, new)]
    return columns


def test_write_margin_from_the_latest_flip_in_either_order(tmp_path):
    start, end = ramp()
    length = end - start
    # the later flip, at 75 % of the ramp, sets the trip at 0.9 V, 300 mV below the 1.2 V supply
    for late, other in ((0, 9), (9, 0)):
        flips = {column: start + 0.6 * length for column in range(16)}
        flips[late] = start + 0.75 * length
        flips[other] = start + 0.65 * length
        figures, output = run(margin_deck(flipping(flips)), tmp_path)
        assert figures["margin_mv"] == pytest.approx(300, abs=1), output


def test_write_margin_follows_the_supply(tmp_path):
    start, end = ramp()
    length = end - start
    flips = {column: start + 0.5 * length for column in range(16)}
    figures = run(margin_deck(flipping(flips), vdd=1.4), tmp_path)[0]
    assert figures["margin_mv"] == pytest.approx(700, abs=1)


def test_write_margin_is_read_from_the_word_line_level(tmp_path):
    start, end = ramp()
    # the word line steps to half the supply and then ramps to it, as in the bench; the latest flip,
    # halfway along the slow part, is at 0.75 of the supply
    knee = start + 5e-9
    flips = {column: knee + 0.4 * (end - knee) for column in range(16)}
    flips[6] = knee + 0.5 * (end - knee)
    word_line = [(0.0, 0.0), (start, 0.0), (knee, 0.5), (end, 1.0)]
    figures = run(margin_deck(flipping(flips), word_line=word_line), tmp_path)[0]
    assert figures["margin_mv"] == pytest.approx(300, abs=1)


def test_write_margin_fails_a_cell_already_written_before_the_ramp(tmp_path):
    flips = flips_at(0.6)
    for column in (0, 12):
        columns = flipping(flips)
        new = columns[column][-1][1]
        columns[column] = [(0.0, new)]
        figures, output = run(margin_deck(columns), tmp_path)
        assert "margin_mv" not in figures
        assert "new state before the word line rose" in output


def test_write_margin_ignores_a_flip_before_the_ramp_starts(tmp_path):
    start, _ = ramp()
    flips = flips_at(0.6)
    columns = flipping(flips, held=(4,))
    # column 4 swings through the crossing during start-up and settles back before the ramp
    columns[4] = [(0.0, 1), (start / 4, 1), (start / 2, 0), (3 * start / 4, 1)]
    figures, output = run(margin_deck(columns), tmp_path)
    assert "margin_mv" not in figures
    assert "did not flip" in output


def test_write_margin_of_a_cell_that_never_flips_prints_no_figure(tmp_path):
    flips = flips_at(0.6)
    figures, output = run(margin_deck(flipping(flips, held=(15,))), tmp_path)
    assert "margin_mv" not in figures
    assert "did not flip" in output


def test_write_margin_without_a_cell_node_prints_no_figure(tmp_path):
    flips = flips_at(0.6)
    deck = margin_deck(flipping(flips)).replace("vqb7 xr15c7.qb", "vqb7 xr15c7.qbar")
    figures, output = run(deck, tmp_path)
    assert "margin_mv" not in figures


def test_write_margin_of_a_cell_that_flips_back_prints_no_figure(tmp_path):
    start, end = ramp()
    flips = flips_at(0.6)
    columns = flipping(flips)
    columns[3] = [(0.0, 1.0)] + [(start + fraction * (end - start), value)
                                 for fraction, value in case_wave("cell_flips_back.pwl")]
    figures, output = run(margin_deck(columns), tmp_path)
    assert "margin_mv" not in figures
    assert "back in its old state" in output


def leakage_deck(current, source="varray"):
    return "\n".join(["synthetic array ground current", ".param vdd = 1.4", f"{source} array_ground 0 0",
                      f"iarray 0 array_ground {current}", f".save i({source})", ".tran 1n 200n",
                      ".control", "run", *control_lines("leakage.sp"), ".endc", ".end", ""])


def test_leakage_a_bit(tmp_path):
    figures = run(leakage_deck("dc 25.6n"), tmp_path)[0]
    assert figures["per_bit_pa"] == pytest.approx(100, rel=0.001)


def test_leakage_takes_the_late_window(tmp_path):
    # a settling current that has died out by 150 ns is left out
    figures = run(leakage_deck("pwl(0 1u 140n 1u 141n 25.6n)"), tmp_path)[0]
    assert figures["per_bit_pa"] == pytest.approx(100, rel=0.001)


def test_leakage_without_the_ground_current_prints_no_figure(tmp_path):
    figures, output = run(leakage_deck("dc 25.6n", source="vground"), tmp_path)
    assert "per_bit_pa" not in figures
