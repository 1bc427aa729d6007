#!/usr/bin/env python3
"""Types out the macro testbenches in benches/macro/ from short access programs.

Usage: python3 benches/gen_benches.py [OUTPUT_FOLDER]
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

WIDTH = 16
ROWS = 16
EDGE = "0.1n"

# the bench's inputs change this far into a cycle, well after the previous falling edge
INPUT_AT = 0.1
# rising edge at mid-cycle; read data is sampled just before the next one
EDGE_AT = 0.5
SAMPLE_AT = 0.45


@dataclass
class Cycle:
    op: str
    row: int = 0
    word: int = 0
    start: str = "0"
    period: str = "per"
    level: str = "vdd"
    speed: bool = True
    ramp_from: str = ""


@dataclass
class Program:
    name: str
    title: str
    preload: dict
    cycles: list = field(default_factory=list)
    uniform: bool = True
    step: str = "{per/100}"
    method: str = "gear"

    def add(self, op, row=0, word=0, **fixed):
        cycle = Cycle(op, row, word, **fixed)
        if self.uniform:
            cycle.start = f"{len(self.cycles)}*per"
        self.cycles.append(cycle)
        return cycle

    def idle(self, **fixed):
        return self.add("idle", **fixed)

    def write(self, row, word, **fixed):
        return self.add("write", row, word, **fixed)

    def read(self, row, **fixed):
        return self.add("read", row, **fixed)


def bits(word):
    return [(word >> bit) & 1 for bit in range(WIDTH)]


def at(cycle, fraction):
    return f"({cycle.start}+{fraction}*{cycle.period})"


def word_before(program, index):
    """The word that a cycle's row holds before that cycle."""
    memory = dict(program.preload)
    for cycle in program.cycles[:index]:
        if cycle.op == "write":
            memory[cycle.row] = cycle.word
    row = program.cycles[index].row
    if row not in memory:
        raise ValueError(f"{program.name}: row {row} is written before anything is known of it")
    return memory[row]


def contents(program):
    """Expected word of every row before each cycle, and the word each read returns."""
    memory = dict(program.preload)
    expected = []
    for cycle in program.cycles:
        if cycle.op == "write":
            memory[cycle.row] = cycle.word
        if cycle.op == "read" and cycle.row not in memory:
            raise ValueError(f"{program.name}: row {cycle.row} is read before anything is known of it")
        expected.append(memory[cycle.row] if cycle.op == "read" else None)
    return expected


def by_phase(values):
    """One expression for a value that may differ between the phases of a deck."""
    if len(set(values)) == 1:
        return values[0]
    expression = values[-1]
    for phase in range(len(values) - 2, -1, -1):
        expression = f"(phase == {phase} ? {values[phase]} : {expression})"
    return expression


def pin_states(program, names):
    """Every pin's wanted state and level in each cycle of a program."""
    state = {name: 0 for name in names}
    if not program.uniform:
        state["speed"] = int(program.cycles[0].speed)
    states = []
    for cycle in program.cycles:
        wanted = dict(state)
        wanted["ce"] = int(cycle.op != "idle")
        wanted["we"] = int(cycle.op == "write")
        if not program.uniform:
            wanted["speed"] = int(cycle.speed)
        if cycle.op != "idle":
            for bit in range(4):
                wanted[f"a{bit}"] = (cycle.row >> bit) & 1
        if cycle.op == "write":
            for bit, value in enumerate(bits(cycle.word)):
                wanted[f"d{bit}"] = value
        states.append(wanted)
        state = wanted
    return states


def input_waves(program, *others):
    """PWL corner points of every input pin, as (time, value) expression pairs.

    Further programs are later phases of the same deck, on the same clock; a pin level that differs
    between phases is an expression of the deck's phase parameter.
    """
    programs = [program, *others]
    if others and not all(part.uniform for part in programs):
        raise ValueError(f"{program.name}: only uniform programs share a deck")
    names = ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(WIDTH)]
    first = program.cycles[0]
    if not program.uniform:
        names.append("speed")
    waves = {name: [("0", "0")] for name in ["clk"] + names}
    if program.uniform:
        waves["speed"] = [("0", "speed_level")]
    else:
        waves["speed"] = [("0", first.level if first.speed else "0")]
    timeline = max(programs, key=lambda part: len(part.cycles))
    states = [pin_states(part, names) for part in programs]
    old_states = [{name: int(not program.uniform and name == "speed" and first.speed) for name in names}
                  for _ in programs]
    level = first.level
    for index, cycle in enumerate(timeline.cycles):
        wanted = [part[min(index, len(part) - 1)] for part in states]
        change = at(cycle, INPUT_AT)
        for name in names:
            old = by_phase([level if state[name] else "0" for state in old_states])
            new = by_phase([cycle.level if state[name] else "0" for state in wanted])
            if old != new:
                waves[name] += [(f"{{{change}}}", old), (f"{{{change}+{EDGE}}}", new)]
        old_states, level = wanted, cycle.level
        rise, fall = at(cycle, EDGE_AT), at(cycle, 1)
        waves["clk"] += [(f"{{{rise}}}", "0"), (f"{{{rise}+{EDGE}}}", cycle.level),
                         (f"{{{fall}}}", cycle.level), (f"{{{fall}+{EDGE}}}", "0")]
    return waves


def value(text):
    return text if text[0].isdigit() or text == "0" else f"{{{text}}}"


def supply(program):
    if program.uniform:
        return "{vdd}"
    points = [("0", program.cycles[0].level)]
    for cycle in program.cycles:
        if cycle.ramp_from:
            points += [(f"{{{at(cycle, INPUT_AT)}}}", cycle.ramp_from), (f"{{{at(cycle, 0.4)}}}", cycle.level)]
    return "pwl(" + " ".join(f"{time} {value(level)}" for time, level in points) + ")"


def stimulus(program, *others):
    lines = ["* supplies and input drivers",
             f"vdd vdd 0 {supply(program)}",
             f"vio vio 0 {supply(program)}"]
    for name, points in input_waves(program, *others).items():
        wave = " ".join(f"{time} {value(level)}" for time, level in points)
        lines.append(f"v{name} {name}_src 0 " + (f"pwl({wave})" if len(points) > 1 else value(points[0][1])))
        lines.append(f"xdrive_{name} {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    pins = " ".join(["clk ce we speed"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(WIDTH)]
                    + [f"q{bit}" for bit in range(WIDTH)])
    lines += ["", "* macro and output loads", f"xdut {pins} vdd 0 hoard_latch"]
    for bit in range(WIDTH):
        lines += [f"xload{bit} q{bit} 0 0 vio vio qload{bit} sky130_fd_sc_hd__buf_2", f"cq{bit} q{bit} 0 10f"]
    return lines


def preload(program, *others):
    programs = [program, *others]
    rows = sorted(program.preload)
    if any(sorted(part.preload) != rows for part in others):
        raise ValueError(f"{program.name}: every phase must preload the same rows")
    level = "vdd" if program.uniform else program.cycles[0].level
    lines = ["", "* array contents"]
    for row in rows:
        nodes = []
        for column in range(WIDTH):
            cell = f"xdut.xarray.xr{row}c{column}"
            ones = [(part.preload[row] >> column) & 1 for part in programs]
            q = value(by_phase([level if one else "0" for one in ones]))
            qb = value(by_phase(["0" if one else level for one in ones]))
            nodes.append(f"v({cell}_q)={q} v({cell}_qb)={qb}")
        lines += [".ic " + " ".join(nodes[start:start + 4]) for start in range(0, WIDTH, 4)]
    return lines


# A failed meas keeps the value that its vector held before, so every measured vector starts at this
# value and a figure is printed only if none of its measurements kept it.
UNSET = "-1e30"


class Control:
    """The .control lines that measure a program's run, and the runs of its further phases."""

    def __init__(self, program, *others):
        self.programs = [program, *others]
        self.program = program
        self.phase = 0
        self.lines = []
        self.carried = []

    def next_phase(self):
        """Runs the next phase from its own array contents; the carried vectors outlive the old run."""
        self.phase += 1
        self.program = self.programs[self.phase]
        for name in self.carried:
            self.lines.append(f'set kept_{name} = "$&{name}"')
        self.lines += [f"alterparam phase = {self.phase}", "reset", "run"]
        for name in self.carried:
            self.let(name, f"$kept_{name}")

    def let(self, name, expression):
        self.lines.append(f"let {name} = {expression}")

    def begin(self):
        self.let("missing", "0")

    def meas(self, name, what):
        self.let(name, UNSET)
        self.lines.append(f"meas tran {name} {what}")
        self.let("missing", f"missing + ({name} eq {UNSET})")

    def report(self, figure, expression):
        self.let(figure, expression)
        self.lines += ["if missing eq 0", f'echo "{figure} = ${"&"}{figure}"', "else",
                       f'echo "{figure} not measured: $&missing measurements failed"', "end"]

    def time(self, name, cycle, fraction):
        self.let(name, at(cycle, fraction))

    def half(self, cycle):
        return f"({cycle.level}/2)"

    def clock_edge(self, index):
        cycle = self.program.cycles[index]
        self.time("tfrom", cycle, 0.3)
        self.let("half", self.half(cycle))
        self.meas(f"tclk{index}", "when v(clk)=$&half rise=1 td=$&tfrom")

    def keep_max(self, target, expression):
        self.let("candidate", expression)
        self.lines += [f"if candidate gt {target}", f"let {target} = candidate", "end"]

    def keep_min(self, target, expression):
        self.let("candidate", expression)
        self.lines += [f"if candidate lt {target}", f"let {target} = candidate", "end"]

    def start_worst(self, name, first=UNSET):
        """A figure folded from several groups of measurements, and the count of their failures."""
        self.let(name, first)
        self.let(f"{name}_failed", "0")
        self.carried += [name, f"{name}_failed"]

    def fold(self, name, expression):
        self.let(f"{name}_failed", f"{name}_failed + missing")
        self.keep_max(name, expression)

    def fold_sum(self, name, expression):
        self.let(f"{name}_failed", f"{name}_failed + missing")
        self.let(name, f"{name} + {expression}")

    def report_worst(self, figure, name):
        self.let("missing", f"{name}_failed")
        self.report(figure, name)

    def errors(self, total=None):
        """Counts every expected bit that is not on Q just before the edge after its read."""
        cycles, expected = self.program.cycles, contents(self.program)
        self.begin()
        self.let("wrong", "0")
        for index, word in enumerate(expected):
            if word is None:
                continue
            following = cycles[index + 1]
            self.time("tsample", following, SAMPLE_AT)
            self.let("half", self.half(following))
            for bit, one in enumerate(bits(word)):
                self.meas(f"q{index}_{bit}", f"find v(q{bit}) at=$&tsample")
                self.let("wrong", f"wrong + (q{index}_{bit} {'lt' if one else 'gt'} half)")
        if total:
            self.fold_sum(total, "wrong")
        else:
            self.report("errors", "wrong")

    def access(self, index):
        """CLK at 50 % to the last Q bit at 50 %, over the bits this read toggles.

        Each bit's time is its last crossing before Q is sampled, so that a Q which crosses and
        comes back counts from its final crossing.
        """
        expected = contents(self.program)
        before = next(word for word in reversed(expected[:index]) if word is not None)
        self.begin()
        self.clock_edge(index)
        self.time("tsample", self.program.cycles[index + 1], SAMPLE_AT)
        self.let("access", "0")
        for bit, (old, new) in enumerate(zip(bits(before), bits(expected[index]))):
            if old != new:
                self.meas(f"tq{bit}", f"when v(q{bit})=$&half cross=LAST from=$&tclk{index} to=$&tsample")
                self.keep_max("access", f"tq{bit} - tclk{index}")
        self.report("access_ns", "access*1e9")

    def access_end(self, index):
        """CLK at 50 % to the later of SE back low and PCH_B back low, where the controller's go falls."""
        self.begin()
        self.clock_edge(index)
        self.meas("tse_end", f"when v(xdut.se)=$&half fall=1 from=$&tclk{index}")
        self.meas("tpch_end", f"when v(xdut.pch_b)=$&half fall=1 from=$&tclk{index}")
        self.let("ended", f"tse_end - tclk{index}")
        self.keep_max("ended", f"tpch_end - tclk{index}")
        self.report("access_end_ns", "ended*1e9")

    def split(self, index):
        """Smallest correct-sign bitline split, and the largest swing, at SE 50 %."""
        cycle, word = self.program.cycles[index], contents(self.program)[index]
        self.begin()
        self.time("tfrom", cycle, EDGE_AT)
        self.let("half", self.half(cycle))
        self.meas("tse", "when v(xdut.se)=$&half rise=1 td=$&tfrom")
        self.let("split", "1e3")
        self.let("swing", "0")
        for bit, one in enumerate(bits(word)):
            self.meas(f"bl{bit}", f"find v(xdut.bl{bit}) at=$&tse")
            self.meas(f"blb{bit}", f"find v(xdut.blb{bit}) at=$&tse")
            self.keep_min("split", f"bl{bit} - blb{bit}" if one else f"blb{bit} - bl{bit}")
            self.keep_max("swing", f"{cycle.level} - {'blb' if one else 'bl'}{bit}")
        self.report("split_mv", "split*1e3")
        self.report("swing_mv", "swing*1e3")

    def window(self, index):
        """One whole cycle that holds the access's own input change: from it to the next one."""
        cycle = self.program.cycles[index]
        self.time("tfrom", cycle, INPUT_AT)
        self.time("tto", cycle, 1 + INPUT_AT)

    def energy(self, index, figure):
        """Macro supply energy over the access's whole cycle."""
        self.begin()
        self.window(index)
        self.meas(f"charge{index}", "integ i(vdd) from=$&tfrom to=$&tto")
        self.report(figure, f"-charge{index}*{self.program.cycles[index].level}*1e12")

    def peak_current(self, index, figure):
        """Largest macro supply current in the access's whole cycle."""
        self.begin()
        self.window(index)
        self.meas(f"ipeak{index}", "min i(vdd) from=$&tfrom to=$&tto")
        self.report(figure, f"-ipeak{index}*1e3")

    def write_time(self, index, figure="write_ns"):
        """CLK at 50 % to the last flipping cell whose nodes have reached 10 % and 90 %.

        Cells that already hold their new bit are left out.
        """
        cycle = self.program.cycles[index]
        old = word_before(self.program, index)
        flips = [(column, new) for column, (was, new) in enumerate(zip(bits(old), bits(cycle.word))) if was != new]
        if not flips:
            raise ValueError(f"{self.program.name}: the write in cycle {index} flips no cell")
        self.begin()
        self.clock_edge(index)
        self.let("low", f"0.1*{cycle.level}")
        self.let("high", f"0.9*{cycle.level}")
        self.let("written", "0")
        for column, one in flips:
            cell = f"xdut.xarray.xr{cycle.row}c{column}"
            rising, falling = (f"{cell}_q", f"{cell}_qb") if one else (f"{cell}_qb", f"{cell}_q")
            self.meas(f"trise{column}", f"when v({rising})=$&high rise=1 td=$&tclk{index}")
            self.meas(f"tfall{column}", f"when v({falling})=$&low fall=1 td=$&tclk{index}")
            self.keep_max("written", f"trise{column} - tclk{index}")
            self.keep_max("written", f"tfall{column} - tclk{index}")
        self.report(figure, "written*1e9")

    def write_end(self, index, figure="write_end_ns"):
        """CLK at 50 % to the later of the last flip, the word line back to 10 % and WDEN back to 50 %.

        Follows write_time, and counts its failed measurements.
        """
        cycle = self.program.cycles[index]
        self.meas(f"twl_low{index}", f"when v(xdut.wl{cycle.row})=$&low fall=1 td=$&tclk{index}")
        self.meas(f"tdrive_end{index}", f"when v(xdut.wden)=$&half fall=1 td=$&tclk{index}")
        self.let("ended", "written")
        self.keep_max("ended", f"twl_low{index} - tclk{index}")
        self.keep_max("ended", f"tdrive_end{index} - tclk{index}")
        self.report(figure, "ended*1e9")

    def levels(self, index, label):
        """Worst distance of the driven bitlines from their rails while the drive holds them.

        The drive holds a pair from the time its low bitline falls through 50 % until WDEN is back
        below 50 %. A high bitline counts over that whole window, which leaves out the kick that the
        pull-up's own gate gives it as the drive turns on. A low bitline counts from the first time
        it comes within 1 mV of its lowest level in the window, which leaves out its own fall.
        """
        cycle = self.program.cycles[index]
        self.begin()
        self.clock_edge(index)
        self.meas(f"ton{index}", f"when v(xdut.wden)=$&half rise=1 td=$&tclk{index}")
        self.meas(f"toff{index}", f"when v(xdut.wden)=$&half fall=1 td=$&ton{index}")
        self.let("sag", "0")
        self.let("lift", "0")
        for bit, one in enumerate(bits(cycle.word)):
            high, low = (f"bl{bit}", f"blb{bit}") if one else (f"blb{bit}", f"bl{bit}")
            self.meas(f"thold{bit}", f"when v(xdut.{low})=$&half fall=1 td=$&ton{index}")
            self.meas(f"h{bit}", f"min v(xdut.{high}) from=$&thold{bit} to=$&toff{index}")
            self.meas(f"lowest{bit}", f"min v(xdut.{low}) from=$&thold{bit} to=$&toff{index}")
            self.let("near", f"lowest{bit} + 1e-3")
            self.meas(f"tdown{bit}", f"when v(xdut.{low})=$&near fall=1 td=$&thold{bit}")
            self.meas(f"l{bit}", f"max v(xdut.{low}) from=$&tdown{bit} to=$&toff{index}")
            self.keep_max("sag", f"{cycle.level} - h{bit}")
            self.keep_max("lift", f"l{bit}")
        self.report(f"bl_high_mv_{label}", "sag*1e3")
        self.report(f"bl_low_mv_{label}", "lift*1e3")

    def write_word(self, index, label, timed=True, also=False):
        """Per-word figures of one write, folded into the bench's worst figures.

        With also, the word's energy and peak current are printed under their plain names too.
        """
        if timed:
            self.write_time(index, f"write_ns_{label}")
            self.fold("worst_write", "written*1e9")
            self.write_end(index, f"write_end_ns_{label}")
            self.fold("worst_end", "ended*1e9")
        self.levels(index, label)
        self.fold("worst_fight", "sag*1e3")
        self.keep_max("worst_fight", "lift*1e3")
        self.energy(index, f"write_pj_{label}")
        if also:
            self.report("write_pj", f"write_pj_{label}")
        self.peak_current(index, f"peak_ma_{label}")
        if also:
            self.report("peak_ma", f"peak_ma_{label}")

    def standby(self, index):
        """Supply current a bit with CLK held low, between a falling edge and the next rising one."""
        cycle = self.program.cycles[index]
        self.begin()
        self.time("tfrom", cycle, 0.2)
        self.time("tto", cycle, 0.48)
        self.meas("idle", "avg i(vdd) from=$&tfrom to=$&tto")
        self.report("standby_pa", f"-idle/{WIDTH * ROWS}*1e12")


def saves(program, extra):
    nodes = ["v(clk)", "i(vdd)"] + [f"v(q{bit})" for bit in range(WIDTH)] + extra
    return [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def deck(program, control, extra_saves):
    programs = control.programs
    # the run ends at the last cycle's clock edge, after every sample point of that idle cycle
    stop = by_phase([at(part.cycles[-1], EDGE_AT) for part in programs])
    lines = [program.title, f"* generated by benches/gen_benches.py ({program.name}); edit the generator, not this file",
             ".include ../../spice/hoard_latch.sp", ".include ../../build/hl_ctrl.sp", ""]
    if len(programs) > 1:
        lines += ["* each phase starts again from its own array contents, after alterparam and reset",
                  ".param phase = 0"]
    if program.uniform:
        lines += ["* clock period follows the mode, which follows the supply (fast mode from 1.5 V)",
                  ".param per = {vdd >= 1.5 ? 10n : (vdd >= 1.1 ? 50n : 100n)}",
                  ".param speed_level = {vdd >= 1.5 ? vdd : 0}",
                  ".param stop = {" + stop + "}",
                  ".csparam per = {per}", ".csparam vdd = {vdd}", ""]
    else:
        lines += [".param stop = {" + stop + "}", ".csparam vdd = {vdd}", ""]
    lines += stimulus(*programs) + preload(*programs)
    # the whole macro's operating point does not converge in useful time, so the run starts from the
    # preloaded cells with uic and the first cycle, with CE low, resets the controller
    step = program.step if program.uniform else "0.1n"
    lines += ["", *saves(program, extra_saves), f".options method={program.method}", f".tran {step} {{stop}} uic", "",
              ".control", "set num_threads=1", "run", *control.lines, ".endc", ".end", ""]
    return "\n".join(lines)


def column_nodes(kind):
    return [f"v(xdut.{kind}{bit})" for bit in range(WIDTH)]


def cell_nodes(row):
    return [f"v(xdut.xarray.xr{row}c{column}_{node})" for column in range(WIDTH) for node in ("q", "qb")]


READ_WORD = 0x5A3C
BACKGROUND = 0x0FF0
FULL = 0xFFFF


def read_bench():
    """Row 15 after row 0 holding its complement; every other row holds the word read."""
    preload = {row: READ_WORD for row in range(ROWS)}
    preload[0] = READ_WORD ^ FULL
    program = Program("read", "read: row 15 after row 0 holding the complement word", preload,
                      step=f"{{vdd >= 1.5 ? {READ_STEP['fast']} : {READ_STEP['low_power']}}}", method="trap")
    program.idle()
    program.read(0)
    program.read(15)
    program.idle()
    control = Control(program)
    control.access(2)
    control.access_end(2)
    control.split(2)
    control.energy(2, "read_pj")
    control.errors()
    extra = ["v(xdut.se)", "v(xdut.pch_b)"] + column_nodes("bl") + column_nodes("blb")
    return program, control, extra


def energy_bench():
    """Row 15 read after a read, after a write and after an idle cycle, each time raising every Q.

    Every other row holds the word read, so that each falling bitline meets the most unselected buffers
    that its word turns on, and row 0 holds the complement. Row 15 is read only after Q holds row 0's
    word, so that every Q rises and every address bit changes. The write stores row 0's own word again.
    """
    program = Program("energy", "energy: reads that raise every output, after a read, a write and an idle cycle",
                      uniform(FULL, row0=0))
    program.idle()
    program.read(0)
    program.read(15)
    program.read(0)
    program.write(0, 0)
    program.read(15)
    program.read(0)
    program.idle()
    program.read(15)
    program.idle()
    control = Control(program)
    control.start_worst("worst_read")
    for index, label in ((2, "after_read"), (5, "after_write"), (8, "after_idle")):
        control.energy(index, f"read_pj_{label}")
        control.fold("worst_read", f"read_pj_{label}")
    control.report_worst("read_pj", "worst_read")
    control.errors()
    return program, control, []


# The fast read pulse is one chain stage, about 180 ps on the row ground at ff_hot, and the split is its
# integral, so the read bench integrates with trap and caps the step where halving it moves the split by
# less than 2 % (ff_hot, 1.62 and 1.2 V: 1.9 and 0.1 %). Twice the low-power step moved it by 4.8 %, and
# gear needed half these steps for about the same figures, and took longer.
READ_STEP = {"fast": "20p", "low_power": "50p"}


# the words that size the write drivers: one bitline of a pair against fifteen others on every row ground
SINGLE_ONE = 0x0001
SINGLE_ZERO = SINGLE_ONE ^ FULL


def uniform(word, **rows):
    preload = {row: word for row in range(ROWS)}
    preload.update({int(row[3:]): value for row, value in rows.items()})
    return preload


def write_bench():
    """Row 15 written with the mixed word and with the single-bit words, over an array of 0s and of 1s.

    The row ground of every unselected row floats during a write and bridges the bitlines that its
    buffers reach. Over an array of 0s a single 1 leaves one high bitline sourcing fifteen rows pulled
    low by the other columns, and a single 0 one low bitline sinking fifteen rows held up by them; over
    an array of 1s the two words trade places on the other bitline of each pair. Each single-bit word
    flips the cell in column 0, the column whose bit differs from the others.
    """
    zeros = Program("write", "write: row 15 over an array of 0s and of 1s", uniform(0, row15=READ_WORD ^ FULL))
    zeros.idle()
    zeros.write(15, READ_WORD)
    zeros.write(15, SINGLE_ONE)
    zeros.write(15, SINGLE_ZERO)
    zeros.idle()
    ones = Program("write", "write: row 15 over an array of 1s", uniform(FULL))
    ones.idle()
    ones.write(15, SINGLE_ZERO)
    ones.write(15, SINGLE_ONE)
    ones.idle()
    control = Control(zeros, ones)
    for name in ("worst_write", "worst_end", "worst_fight"):
        control.start_worst(name)
    control.write_word(1, "mixed", also=True)
    control.write_word(2, "one_over_zeros")
    control.write_word(3, "zero_over_zeros")
    control.next_phase()
    control.write_word(1, "zero_over_ones")
    control.write_word(2, "one_over_ones")
    control.report_worst("write_ns", "worst_write")
    control.report_worst("write_end_ns", "worst_end")
    control.report_worst("bl_fight_mv", "worst_fight")
    extra = ["v(xdut.wl15)", "v(xdut.wden)"] + column_nodes("bl") + column_nodes("blb") + cell_nodes(15)
    return zeros, control, extra


def checkerboard_bench():
    """Two neighbouring rows written with complementary stripes, then they and their neighbours read.

    Two further phases write the single-bit words into row 5 over an array of 0s and of 1s, and read
    back the second word.
    """
    stripes = Program("checkerboard", "checkerboard: rows 5 and 6 written, rows 4 to 7 read",
                      uniform(BACKGROUND, row5=0xAAAA, row6=0x5555))
    stripes.idle()
    stripes.write(5, 0x5555)
    stripes.write(6, 0xAAAA)
    for row in (4, 5, 6, 7):
        stripes.read(row)
    stripes.idle()
    zeros = Program("checkerboard", "checkerboard: single-bit words over 0s", uniform(0))
    ones = Program("checkerboard", "checkerboard: single-bit words over 1s", uniform(FULL))
    for program, words in ((zeros, (SINGLE_ONE, SINGLE_ZERO)), (ones, (SINGLE_ZERO, SINGLE_ONE))):
        program.idle()
        for word in words:
            program.write(5, word)
        program.read(5)
        program.idle()
    control = Control(stripes, zeros, ones)
    for name in ("worst_fight", "all_errors"):
        control.start_worst(name, "0")
    control.errors(total="all_errors")
    control.write_word(1, "stripes_row5", timed=False, also=True)
    control.write_word(2, "stripes_row6", timed=False)
    for labels in (("one_over_zeros", "zero_over_zeros"), ("zero_over_ones", "one_over_ones")):
        control.next_phase()
        control.errors(total="all_errors")
        for index, label in enumerate(labels, 1):
            control.write_word(index, label, timed=False)
    control.report_worst("errors", "all_errors")
    control.report_worst("bl_fight_mv", "worst_fight")
    extra = ["v(xdut.wl5)", "v(xdut.wl6)", "v(xdut.wden)"] + column_nodes("bl") + column_nodes("blb")
    return stripes, control, extra


def march_word(row):
    word = ((READ_WORD << row) | (READ_WORD >> (WIDTH - row))) & FULL
    return word ^ (FULL if row % 2 else 0)


def march_bench():
    """Every row written with its own word, all read back, and the last row read twice."""
    preload = {row: march_word(row) ^ FULL for row in range(ROWS)}
    program = Program("march", "march: every row written, all 16 read back", preload)
    program.idle()
    for row in range(ROWS):
        program.write(row, march_word(row))
    for row in range(ROWS):
        program.read(row)
    program.read(ROWS - 1)
    program.idle()
    control = Control(program)
    control.errors()
    return program, control, []


def standby_bench():
    """Whole macro idle with CE low, measured while CLK is low in the fourth cycle."""
    preload = {row: READ_WORD if row % 2 else READ_WORD ^ FULL for row in range(ROWS)}
    program = Program("standby", "standby: whole macro idle", preload)
    for _ in range(4):
        program.idle()
    control = Control(program)
    control.standby(3)
    return program, control, []


def mode_change_bench():
    """Fast writes at 1.8 V, SPEED lowered while idle, supply down to 1.2 V, low-power reads, and back."""
    first, second = 0x3C5A, 0xC3A5
    preload = {row: BACKGROUND for row in range(ROWS)}
    program = Program("mode_change", "mode change: fast to low-power and back with a supply ramp", preload, uniform=False)
    plan = [
        ("idle", 0, 0, "10n", "vdd", True, ""),
        ("write", 3, first, "10n", "vdd", True, ""),
        ("write", 12, second, "10n", "vdd", True, ""),
        ("read", 3, 0, "10n", "vdd", True, ""),
        ("idle", 0, 0, "10n", "vdd", False, ""),
        ("idle", 0, 0, "100n", "1.2", False, "vdd"),
        ("read", 12, 0, "50n", "1.2", False, ""),
        ("read", 3, 0, "50n", "1.2", False, ""),
        ("read", 12, 0, "50n", "1.2", False, ""),
        ("idle", 0, 0, "100n", "vdd", False, "1.2"),
        ("idle", 0, 0, "10n", "vdd", True, ""),
        ("read", 3, 0, "10n", "vdd", True, ""),
        ("read", 12, 0, "10n", "vdd", True, ""),
        ("idle", 0, 0, "10n", "vdd", True, ""),
    ]
    start = 0.0
    for op, row, word, period, level, speed, ramp in plan:
        program.add(op, row, word, start=f"{start:g}e-9", period=period, level=level, speed=speed, ramp_from=ramp)
        start += float(period[:-1])
    control = Control(program)
    control.errors()
    return program, control, []


BENCHES = {
    "read": read_bench,
    "energy": energy_bench,
    "write": write_bench,
    "checkerboard": checkerboard_bench,
    "march": march_bench,
    "standby": standby_bench,
    "mode_change": mode_change_bench,
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).parent / "macro"
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in BENCHES.items():
        program, control, extra = build()
        (folder / f"{name}.sp").write_text(deck(program, control, extra))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
