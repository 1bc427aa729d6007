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


def input_waves(program):
    """PWL corner points of every input pin, as (time, value) expression pairs."""
    names = ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(WIDTH)]
    first = program.cycles[0]
    if not program.uniform:
        names.append("speed")
    waves = {name: [("0", "0")] for name in ["clk"] + names}
    state = {name: 0 for name in names}
    if program.uniform:
        waves["speed"] = [("0", "speed_level")]
    else:
        state["speed"] = int(first.speed)
        waves["speed"] = [("0", first.level if first.speed else "0")]
    level = first.level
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
        change = at(cycle, INPUT_AT)
        for name in names:
            old = level if state[name] else "0"
            new = cycle.level if wanted[name] else "0"
            if old != new:
                waves[name] += [(f"{{{change}}}", old), (f"{{{change}+{EDGE}}}", new)]
        state, level = wanted, cycle.level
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


def stimulus(program):
    lines = ["* supplies and input drivers",
             f"vdd vdd 0 {supply(program)}",
             f"vio vio 0 {supply(program)}"]
    for name, points in input_waves(program).items():
        wave = " ".join(f"{time} {value(level)}" for time, level in points)
        lines.append(f"v{name} {name}_src 0 " + (f"pwl({wave})" if len(points) > 1 else value(points[0][1])))
        lines.append(f"xdrive_{name} {name}_src 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    pins = " ".join(["clk ce we speed"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(WIDTH)]
                    + [f"q{bit}" for bit in range(WIDTH)])
    lines += ["", "* macro and output loads", f"xdut {pins} vdd 0 hoard_latch"]
    for bit in range(WIDTH):
        lines += [f"xload{bit} q{bit} 0 0 vio vio qload{bit} sky130_fd_sc_hd__buf_2", f"cq{bit} q{bit} 0 10f"]
    return lines


def preload(program):
    level = "{vdd}" if program.uniform else value(program.cycles[0].level)
    lines = ["", "* array contents"]
    for row, word in sorted(program.preload.items()):
        nodes = []
        for column, bit in enumerate(bits(word)):
            cell = f"xdut.xarray.xr{row}c{column}"
            nodes.append(f"v({cell}_q)={level if bit else 0} v({cell}_qb)={0 if bit else level}")
        lines += [".ic " + " ".join(nodes[start:start + 4]) for start in range(0, WIDTH, 4)]
    return lines


# A failed meas keeps the value that its vector held before, so every measured vector starts at this
# value and a figure is printed only if none of its measurements kept it.
UNSET = "-1e30"


class Control:
    """The .control lines that measure a program's run."""

    def __init__(self, program):
        self.program = program
        self.lines = []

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

    def errors(self):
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

    def write_time(self, index):
        """CLK at 50 % to the last written cell whose nodes have reached 10 % and 90 %."""
        cycle = self.program.cycles[index]
        self.begin()
        self.clock_edge(index)
        self.let("low", f"0.1*{cycle.level}")
        self.let("high", f"0.9*{cycle.level}")
        self.let("written", "0")
        for column, one in enumerate(bits(cycle.word)):
            cell = f"xdut.xarray.xr{cycle.row}c{column}"
            rising, falling = (f"{cell}_q", f"{cell}_qb") if one else (f"{cell}_qb", f"{cell}_q")
            self.meas(f"trise{column}", f"when v({rising})=$&high rise=1 td=$&tclk{index}")
            self.meas(f"tfall{column}", f"when v({falling})=$&low fall=1 td=$&tclk{index}")
            self.keep_max("written", f"trise{column} - tclk{index}")
            self.keep_max("written", f"tfall{column} - tclk{index}")
        self.report("write_ns", "written*1e9")

    def fight(self, indices):
        """Worst distance of a driven bitline from its rail once the word line is down to 10 %.

        Taken there, it also shows a bitline drive that lets go before the selected word line is low.
        """
        self.begin()
        self.let("fight", "0")
        for index in indices:
            cycle = self.program.cycles[index]
            self.time("tfrom", cycle, EDGE_AT)
            self.let("low", f"0.1*{cycle.level}")
            self.meas(f"twl{index}", f"when v(xdut.wl{cycle.row})=$&low fall=1 td=$&tfrom")
            for bit, one in enumerate(bits(cycle.word)):
                high, low = (f"bl{bit}", f"blb{bit}") if one else (f"blb{bit}", f"bl{bit}")
                self.meas(f"h{index}_{bit}", f"find v(xdut.{high}) at=$&twl{index}")
                self.meas(f"l{index}_{bit}", f"find v(xdut.{low}) at=$&twl{index}")
                self.keep_max("fight", f"{cycle.level} - h{index}_{bit}")
                self.keep_max("fight", f"l{index}_{bit}")
        self.report("bl_fight_mv", "fight*1e3")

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
    last = program.cycles[-1]
    lines = [program.title, f"* generated by benches/gen_benches.py ({program.name}); edit the generator, not this file",
             ".include ../../spice/hoard_latch.sp", ".include ../../build/hl_ctrl.sp", ""]
    if program.uniform:
        lines += ["* clock period follows the mode, which follows the supply (fast mode from 1.5 V)",
                  ".param per = {vdd >= 1.5 ? 10n : (vdd >= 1.1 ? 50n : 100n)}",
                  ".param speed_level = {vdd >= 1.5 ? vdd : 0}",
                  ".param stop = {" + at(last, 1) + "}",
                  ".csparam per = {per}", ".csparam vdd = {vdd}", ""]
    else:
        lines += [".param stop = {" + at(last, 1) + "}", ".csparam vdd = {vdd}", ""]
    lines += stimulus(program) + preload(program)
    # the whole macro's operating point does not converge in useful time, so the run starts from the
    # preloaded cells with uic and the first cycle, with CE low, resets the controller
    step = "{per/100}" if program.uniform else "0.1n"
    lines += ["", *saves(program, extra_saves), ".options method=gear", f".tran {step} {{stop}} uic", "",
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
    program = Program("read", "read: row 15 after row 0 holding the complement word", preload)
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


def write_bench():
    """Row 15 written against a background that matches the word in some columns only."""
    preload = {row: BACKGROUND for row in range(ROWS)}
    preload[15] = READ_WORD ^ FULL
    program = Program("write", "write: row 15 against a mixed background", preload)
    program.idle()
    program.write(15, READ_WORD)
    program.idle()
    control = Control(program)
    control.write_time(1)
    control.fight([1])
    control.energy(1, "write_pj")
    control.peak_current(1, "peak_ma")
    extra = ["v(xdut.wl15)"] + column_nodes("bl") + column_nodes("blb") + cell_nodes(15)
    return program, control, extra


def checkerboard_bench():
    """Two neighbouring rows written with complementary stripes, then they and their neighbours read."""
    preload = {row: BACKGROUND for row in range(ROWS)}
    preload[5], preload[6] = 0xAAAA, 0x5555
    program = Program("checkerboard", "checkerboard: rows 5 and 6 written, rows 4 to 7 read", preload)
    program.idle()
    program.write(5, 0x5555)
    program.write(6, 0xAAAA)
    for row in (4, 5, 6, 7):
        program.read(row)
    program.idle()
    control = Control(program)
    control.errors()
    control.fight([1, 2])
    control.energy(1, "write_pj")
    control.peak_current(1, "peak_ma")
    extra = ["v(xdut.wl5)", "v(xdut.wl6)"] + column_nodes("bl") + column_nodes("blb")
    return program, control, extra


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
