"""ngspice decks of the model's block runs, typed out for one corner and supply."""

import re

WIDTH = 16
ROWS = 16
READ_ROW = 15
# the word that the macro's read bench finds in every row but row 0
READ_WORD = 0x5A3C
UNSET = "-1e30"

# chain stages from the start of a section to its sense-start tap (rtl/hl_ctrl.sv)
SENSE_TAP = {True: 10, False: 8}

# columns of the path deck whose reading cell runs from a lower supply, for smaller splits
PROBES = {1: 0.9, 6: 0.8}
# a column that reads a 0 and one that reads a 1 at full drive
FULL_ZERO = 0
FULL_ONE = 2
MEASURED = [FULL_ZERO, FULL_ONE, *PROBES]


def bit(column):
    return (READ_WORD >> column) & 1


def fast_mode(vdd):
    return vdd >= 1.5


def period(vdd):
    return 10e-9 if fast_mode(vdd) else 50e-9


def line_caps(netlist_text):
    """Capacitance to every other net of each port line of the extracted array, in F."""
    inside, caps = False, {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "hl_array"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c") or len(words) < 4:
            continue
        value = spice_number(words[3])
        for node in words[1:3]:
            caps[node.upper()] = caps.get(node.upper(), 0.0) + value
    return caps


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def array_lines(caps):
    """Wire capacitance of a bitline, a word line and a row ground, from the extraction."""
    wanted = {"bitline": ["BL0", "BLB0"], "word_line": ["WL15"], "row_ground": ["RWLB15"]}
    lines = {}
    for name, nodes in wanted.items():
        missing = [node for node in nodes if node not in caps]
        if missing:
            raise ValueError(f"the array netlist has no capacitor on {', '.join(missing)}")
        lines[name] = max(caps[node] for node in nodes)
    return lines


def head(title, header, netlist, extra=()):
    return [title, f".include {header}", f".include {netlist}", *extra, ""]


def control(lines):
    return ["", ".control", "set num_threads=1", *lines, ".endc", ".end", ""]


class Measures:
    """meas lines whose figures are echoed only when none of their measurements failed."""

    def __init__(self):
        self.lines = ["let missing = 0"]

    def meas(self, name, what, analysis="tran"):
        self.lines += [f"let {name} = {UNSET}", f"meas {analysis} {name} {what}",
                       f"let missing = missing + ({name} eq {UNSET})"]

    def let(self, name, expression):
        self.lines.append(f"let {name} = {expression}")

    def echo(self, names):
        for name in names:
            self.lines += ["if missing eq 0", f'echo "result {name} = $&{name}"', "else",
                           f'echo "{name} not measured: $&missing measurements failed"', "end"]


def path_deck(header, netlist, root, vdd, lines):
    """Controller, decoder and 16 column slices on lumped array lines, one idle and one read cycle.

    Column 0 holds all 16 cells of its bitline pair; every other column holds only the cell of the
    read row, on the extracted bitline wire, so that the row ground and SE carry their macro loads.
    """
    fast = fast_mode(vdd)
    tap = SENSE_TAP[fast]
    section = "fast_chain" if fast else "slow_chain"
    out = head("model path: controller to Q through one column, lumped array lines", header, netlist,
               [f".include {root}/build/hl_ctrl.sp", f".include {root}/spice/hoard_latch.sp"])
    out += [f".param per = {period(vdd):g}",
            f".param speed_level = {vdd if fast else 0}",
            ".csparam per = {per}", ".csparam vdd = {vdd}", "",
            "* supplies and input drivers",
            "vdd vdd 0 {vdd}", "vio vio 0 {vdd}",
            "* a short idle cycle resets the controller, and the read's edge comes at mid-cycle",
            ".param reset_edge = {max(0.25*per, 5n)}", ".param read_edge = {reset_edge + 0.5*per}",
            ".csparam read_edge = {read_edge}",
            "vclk clk_src 0 pwl(0 0 {reset_edge} 0 {reset_edge+0.1n} {vdd} {reset_edge+0.25*per} {vdd}"
            " {reset_edge+0.25*per+0.1n} 0 {read_edge} 0 {read_edge+0.1n} {vdd})",
            "vce ce_src 0 pwl(0 0 {reset_edge+0.3*per} 0 {reset_edge+0.3*per+0.1n} {vdd})",
            "vhigh high_src 0 {vdd}", "vlow low_src 0 0", "vspeed speed_src 0 {speed_level}"]
    for name, source in [("clk", "clk_src"), ("ce", "ce_src"), ("we", "low_src"), ("speed", "speed_src"),
                         ("address", "high_src"), ("data", "low_src")]:
        out.append(f"xdrive_{name} {source} 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    data = " ".join(["data"] * WIDTH)
    dq = " ".join(f"dq{c}" for c in range(WIDTH))
    wl = " ".join(f"wl{r}" for r in range(ROWS))
    rwlb = " ".join(f"rwlb{r}" for r in range(ROWS))
    out += ["", "* controller and row drivers",
            f"xctrl clk ce we speed address address address address {data} aq0 aq1 aq2 aq3 {dq} "
            "pch_b wlen_w wlen_r wden se vdd 0 hl_ctrl",
            f"xdecoder aq0 aq1 aq2 aq3 wlen_w wlen_r wden {wl} {rwlb} vdd 0 hl_decoder",
            "", "* macro wire loads of the column control lines (spice/hoard_latch.sp)",
            ".param line_wire = {0.16f*sw_fox_cap*(10 + 16*6.82)}",
            "cpch_b pch_b 0 {line_wire}", "cse se 0 {line_wire}", "cwden wden 0 {line_wire}",
            "", "* array lines, wire capacitance of the extraction to ground"]
    for r in range(ROWS):
        out += [f"cwl{r} wl{r} 0 {lines['word_line']:.6g}", f"crwlb{r} rwlb{r} 0 {lines['row_ground']:.6g}"]
    out += ["", "* column slices and Q loads",
            "* Columns that are not measured keep the precharge, write driver and sense amplifier, and their",
            "* amplifier's outputs carry the output latch's inputs as capacitance. Without the write drivers",
            "* their bitlines fell faster, the row ground went lower and column 0's split rose from 416 to",
            "* 524 mV (tt, 1.2 V), so the drivers' capacitance stays.",
            ".param latch_input = 2f"]
    for c in range(WIDTH):
        out += [f"cbl{c} bl{c} 0 {lines['bitline']:.6g}", f"cblb{c} blb{c} 0 {lines['bitline']:.6g}"]
        if c in MEASURED:
            out += [f"xcolumn{c} bl{c} blb{c} dq{c} q{c} pch_b wden se vdd 0 hl_column",
                    f"xload{c} q{c} 0 0 vio vio qload{c} sky130_fd_sc_hd__buf_2", f"cq{c} q{c} 0 10f"]
        else:
            out += [f"xprecharge{c} bl{c} blb{c} pch_b vdd hl_precharge",
                    f"xwrite{c} dq{c} wden bl{c} blb{c} vdd 0 hl_write_driver",
                    f"xsense{c} bl{c} blb{c} se sao{c} saob{c} vdd 0 hl_sense_amp",
                    f"csao{c} sao{c} 0 {{latch_input}}", f"csaob{c} saob{c} 0 {{latch_input}}"]
    out += ["", "* cells of the read row; column 0's cell meets its bitline through an ammeter"]
    out.append(f"vread bl0 cell_bl0 0")
    for c in range(WIDTH):
        supply = f"vcell{c}" if c in PROBES else "vdd"
        bl = "cell_bl0" if c == 0 else f"bl{c}"
        out.append(f"xcell{c} {bl} blb{c} wl{READ_ROW} rwlb{READ_ROW} {supply} 0 hl_bitcell")
    for c, share in PROBES.items():
        out.append(f"vcell{c} vcell{c} 0 {{{share}*vdd}}")
    out += ["", "* the other cells of column 0, as in the macro's read bench"]
    for r in range(ROWS):
        if r != READ_ROW:
            out.append(f"xother{r} bl0 blb0 wl{r} rwlb{r} vdd 0 hl_bitcell")
    out += ["", "* cell contents and output latches opposite to the word read"]
    for c in range(WIDTH):
        one = bit(c)
        level = f"{{{PROBES[c]}*vdd}}" if c in PROBES else "{vdd}"
        out.append(f".ic v(xcell{c}.q)={level if one else 0} v(xcell{c}.qb)={0 if one else level}")
        if c in MEASURED:
            out.append(f".ic v(xcolumn{c}.xlatch.qi)={'0' if one else '{vdd}'} "
                       f"v(xcolumn{c}.xlatch.qbi)={'{vdd}' if one else '0'}")
    for r in range(ROWS):
        if r == READ_ROW:
            continue
        one = bit(0) ^ (1 if r == 0 else 0)
        out.append(f".ic v(xother{r}.q)={'{vdd}' if one else 0} v(xother{r}.qb)={0 if one else '{vdd}'}")
    nodes = ["v(clk)", "v(se)", "v(wlen_r)", f"v(rwlb{READ_ROW})", f"v(xctrl.{section}0)",
             f"v(xctrl.{section}{tap})", "i(vread)"]
    for c in [FULL_ZERO, FULL_ONE, *PROBES]:
        nodes += [f"v(bl{c})", f"v(blb{c})", f"v(xcolumn{c}.sao)", f"v(xcolumn{c}.saob)", f"v(q{c})"]
    out += ["", ".save " + " ".join(nodes), ".options method=gear", ".tran {per/200} {read_edge+0.5*per} uic"]

    m = Measures()
    m.lines += ["run", "let half = vdd/2", "let second = read_edge - 0.1*per"]
    m.meas("tclk", "when v(clk)=$&half rise=1 td=$&second")
    m.meas("tchain0", f"when v(xctrl.{section}0)=$&half rise=1 td=$&second")
    m.meas("tchain", f"when v(xctrl.{section}{tap})=$&half rise=1 td=$&second")
    m.meas("tse", "when v(se)=$&half rise=1 td=$&second")
    m.meas("twlen", "when v(wlen_r)=$&half rise=1 td=$&second")
    m.meas("tground_low", f"when v(rwlb{READ_ROW})=$&half fall=1 td=$&second")
    m.meas("tground_high", f"when v(rwlb{READ_ROW})=$&half rise=1 td=$&tground_low")
    m.let("tmiddle", "(tground_low + tground_high)/2")
    m.meas("iread", "find i(vread) at=$&tmiddle")
    m.meas("charge", "integ i(vread) from=$&twlen to=$&tse")
    m.meas("bitline_se", "find v(bl0) at=$&tse")
    for c in [FULL_ZERO, FULL_ONE, *PROBES]:
        low, high = ("blb", "bl") if bit(c) else ("bl", "blb")
        falling = "saob" if bit(c) else "sao"
        m.meas(f"low{c}", f"find v({low}{c}) at=$&tse")
        m.meas(f"high{c}", f"find v({high}{c}) at=$&tse")
        m.meas(f"tsa{c}", f"when v(xcolumn{c}.{falling})=$&half fall=1 td=$&tse")
        m.meas(f"tq{c}", f"when v(q{c})=$&half {'rise' if bit(c) else 'fall'}=1 td=$&tse")
        m.let(f"split{c}", f"high{c} - low{c}")
        m.let(f"sense{c}", f"tsa{c} - tse")
        m.let(f"output{c}", f"tq{c} - tsa{c}")
    m.let("clock", "tchain0 - tclk")
    m.let("stage", f"(tchain - tchain0)/{tap}")
    m.let("enable", "tse - tchain")
    m.let("decode", "tground_low - twlen")
    m.let("pulse", "tground_high - tground_low")
    m.let("swing", "vdd - bitline_se")
    names = ["clock", "stage", "enable", "decode", "pulse", "iread", "charge", "swing"]
    for c in [FULL_ZERO, FULL_ONE, *PROBES]:
        names += [f"split{c}", f"sense{c}", f"output{c}"]
    m.echo(names)
    return "\n".join(out + control(m.lines))


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header_text, flags=re.M)
    text, seeded = re.subn(r"^(\.option .*)\bseed=\d+", rf"\g<1>seed={seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise ValueError("the corner header does not hold the kit's mismatch switch and seed in the expected form")
    return text


# amplifiers searched side by side in one offset run
AMPLIFIERS = 8
OFFSET_STEPS = 12


# amplifiers whose reading cells share one row-ground driver
AMPLIFIERS_PER_DRIVER = 4


def offset_deck(header, netlist, vdd, pulse, bitline, sense):
    """Offset of several amplifiers under mismatch, each found by bisection on its reading cells' drive.

    Each amplifier has its own precharged bitline pair and two reading cells, one holding a 1 and one
    a 0, on a row ground of its own. The drive is the reading cell's supply, which sets the read
    current smoothly from zero. The split is taken where SE rises and the decision where the window
    ends, from the amplifier's deciding nodes.
    """
    fast = fast_mode(vdd)
    start = 1e-9 if fast else 2e-9
    # the window ends well after a nominal decision, so that a split near the offset settles too
    window = max(4 * sense, 2e-9)
    tap = start + pulse + (0.3e-9 if fast else 1e-9)
    stop = tap + window
    out = head("model offset: amplifiers under mismatch, bisection on the read drive", header, netlist)
    out += [f".param start = {start:g}", f".param pulse = {pulse:.6g}", f".param tap = {tap:.6g}",
            f".csparam stop = {stop:.6g}", ".csparam vdd = {vdd}", "",
            "* supplies and drivers",
            "vdd vdd 0 {vdd}", "vio vio 0 {vdd}",
            "vprecharge precharge_src 0 pwl(0 0 {start-0.3n} 0 {start-0.2n} {vdd})",
            "xprecharge_driver precharge_src 0 0 vio vio pch_b sky130_fd_sc_hd__buf_2",
            "vread read_src 0 pwl(0 {vdd} {start} {vdd} {start+0.05n} 0 {start+pulse} 0 {start+pulse+0.05n} {vdd})",
            "vsense sense_src 0 pwl(0 0 {tap} 0 {tap+0.05n} {vdd})",
            "xsense_buffer sense_src 0 0 vio vio sense_in sky130_fd_sc_hd__buf_2",
            "xsense_driver 0 sense_in sense_in 0 0 vdd vdd se sky130_fd_sc_hd__and3b_4",
            "cse se 0 {0.16f*sw_fox_cap*(10 + 16*6.82)}", "vlow low_src 0 0",
            "xword_driver low_src 0 0 vio vio word sky130_fd_sc_hd__buf_2", ""]
    for k in range(AMPLIFIERS):
        out += [f"* amplifier {k}",
                f"xprecharge{k} bl{k} blb{k} pch_b vdd hl_precharge",
                f"cbl{k} bl{k} 0 {bitline:.6g}", f"cblb{k} blb{k} 0 {bitline:.6g}",
                *([f"xread_driver{k} read_src 0 0 vio vio ground{k // AMPLIFIERS_PER_DRIVER} sky130_fd_sc_hd__buf_2"]
                  if k % AMPLIFIERS_PER_DRIVER == 0 else []),
                f"vone{k} one{k} 0 0", f"vzero{k} zero{k} 0 0",
                f"xone{k} bl{k} blb{k} word ground{k // AMPLIFIERS_PER_DRIVER} one{k} 0 hl_bitcell",
                f"xzero{k} bl{k} blb{k} word ground{k // AMPLIFIERS_PER_DRIVER} zero{k} 0 hl_bitcell",
                f".ic v(xone{k}.qb)=0 v(xzero{k}.q)=0",
                f"xsense{k} bl{k} blb{k} se sao{k} saob{k} vdd 0 hl_sense_amp",
                f"xlatch{k} sao{k} saob{k} q{k} vdd 0 hl_dout_latch", f"cq{k} q{k} 0 12f", ""]
    lines = ["let half = vdd/2", "let step = 0", "let failed = 0"]
    for k in range(AMPLIFIERS):
        lines += [f"let low{k} = -1", f"let high{k} = 1", f"let low_split{k} = 0", f"let high_split{k} = 0",
                  f"let middle{k} = 0", f"let drive{k} = 0"]
    lines += [f"while step < {OFFSET_STEPS}"]
    for k in range(AMPLIFIERS):
        lines += [f"  let middle{k} = (low{k} + high{k})/2", f"  let drive{k} = vdd*sqrt(abs(middle{k}))",
                  f"  if middle{k} > 0", f"    alter vone{k} dc = $&drive{k}", f"    alter vzero{k} dc = 0",
                  "  else", f"    alter vzero{k} dc = $&drive{k}", f"    alter vone{k} dc = 0", "  end"]
    # the split is the integral of the read pulse, so the step is capped as in the macro's read bench; at
    # 50 ps in fast mode one amplifier's split at ff_hot, 1.62 V jumped by 5.4 mV between two drives 0.05 %
    # apart, and at 20 ps every offset lay within 0.2 mV of a run at 10 ps
    cap = "20p" if fast else "50p"
    lines += [f"  tran 10p $&stop 0 {cap}", "  let last = length(v(se)) - 1",
              f"  let se_on = {UNSET}", "  meas tran se_on when v(se)=$&half rise=1",
              f"  if se_on eq {UNSET}", "    let failed = 1", "    break", "  end"]
    for k in range(AMPLIFIERS):
        lines += [f"  meas tran bl_on{k} find v(bl{k}) at=$&se_on", f"  meas tran blb_on{k} find v(blb{k}) at=$&se_on",
                  f"  let split{k} = (bl_on{k} - blb_on{k})*1000",
                  f"  if v(xsense{k}.decide_b)[last] < v(xsense{k}.decide)[last]",
                  f"    let high{k} = middle{k}", f"    let high_split{k} = split{k}",
                  "  else", f"    let low{k} = middle{k}", f"    let low_split{k} = split{k}", "  end"]
    lines += ["  destroy all", "  let step = step + 1", "end", "if failed = 0"]
    for k in range(AMPLIFIERS):
        lines += [f"  if low{k} = -1 | high{k} = 1",
                  f'    echo "amplifier {k}: the offset lies beyond the largest read of the search"', "  else",
                  f"    let offset{k} = (low_split{k} + high_split{k})/2", f'    echo "result offset{k} = $&offset{k}"',
                  f"    let gap{k} = abs(high_split{k} - low_split{k})", f'    echo "result gap{k} = $&gap{k}"', "  end"]
    lines += ["else", '  echo "SE never rose in the offset run"', "end"]
    saves = ["v(se)"] + [f"v(bl{k}) v(blb{k}) v(xsense{k}.decide) v(xsense{k}.decide_b)" for k in range(AMPLIFIERS)]
    out += [".save " + " ".join(saves)]
    return "\n".join(out + control(lines))


# cells of the leakage run, half holding each value, and cells of the read-current run
LEAKAGE_CELLS = 48
READ_CELLS = 16
# read cells on one row-ground driver
READERS_PER_DRIVER = 1


def leakage_deck(header, netlist, supplies):
    """Hold current of single cells under mismatch, each on a ground of its own, and read currents.

    The cells share one bitline pair held by its precharge devices, and the row ground is held high
    by a driver, as in hold. The read cells hold a 0 with their row ground driven low, and each BL
    meets the supply through an ammeter, which gives the read buffer's current at the start of a
    read. Both supplies run on one mismatch draw.
    """
    out = head("model leakage: cells in hold and read buffers under mismatch", header, netlist)
    out += [f".param supply = {supplies[0]}", "", "* supplies and drivers",
            "vdd vdd 0 {supply}", "vio vio 0 {supply}", "vlow low_src 0 0", "vhigh high_src 0 {supply}",
            "xprecharge_driver low_src 0 0 vio vio pch_b sky130_fd_sc_hd__buf_2",
            "xword_driver low_src 0 0 vio vio word sky130_fd_sc_hd__buf_2",
            "xground_driver high_src 0 0 vio vio hold_ground sky130_fd_sc_hd__buf_2",
            "xprecharge bl blb pch_b vdd hl_precharge", "", "* cells in hold"]
    for k in range(LEAKAGE_CELLS):
        one = k % 2
        out += [f"xcell{k} bl blb word hold_ground vdd ground{k} hl_bitcell", f"vground{k} ground{k} 0 0",
                f".ic v(xcell{k}.q)={'{supply}' if one else 0} v(xcell{k}.qb)={0 if one else '{supply}'}"]
    out += ["", "* cells in a read"]
    for k in range(READ_CELLS):
        driver = k // READERS_PER_DRIVER
        if k % READERS_PER_DRIVER == 0:
            out.append(f"xread_driver{driver} low_src 0 0 vio vio read_ground{driver} sky130_fd_sc_hd__buf_2")
        out += [f"vbitline{k} vdd read_bl{k} 0",
                f"xreader{k} read_bl{k} vdd word read_ground{driver} vdd 0 hl_bitcell",
                f".ic v(xreader{k}.q)=0 v(xreader{k}.qb)={{supply}}"]
    out += ["", ".save " + " ".join([f"i(vground{k})" for k in range(LEAKAGE_CELLS)]
                                    + [f"i(vbitline{k})" for k in range(READ_CELLS)]),
            ".tran 0.5n 40n"]
    lines = []
    for index, supply in enumerate(supplies):
        tag = f"{supply:g}".replace(".", "v")
        if index:
            lines += [f"alterparam supply = {supply}", "reset"]
        m = Measures()
        m.lines.insert(0, "run")
        for k in range(LEAKAGE_CELLS):
            m.meas(f"leak{k}_{tag}", f"avg i(vground{k}) from=20n to=40n")
        for k in range(READ_CELLS):
            m.meas(f"read{k}_{tag}", f"avg i(vbitline{k}) from=20n to=40n")
        m.echo([f"leak{k}_{tag}" for k in range(LEAKAGE_CELLS)] + [f"read{k}_{tag}" for k in range(READ_CELLS)])
        lines += m.lines
    return "\n".join(out + control(lines))
