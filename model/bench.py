#!/usr/bin/env python3
"""Command bench of the model: block runs at the corner, the model, and a macro read to compare."""

import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import hl_model  # noqa: E402

OFFSET_SEED = 7
LEAKAGE_SEED = 11
LEAKAGE_SUPPLIES = (1.2, 1.4)
ARRAY_BITS = (256, 2048)

RESULT = re.compile(r"^result ([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class BenchError(Exception):
    pass


def parse_figures(text, wanted):
    """Figures that an ngspice log prints; every wanted name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {value}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = number
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError("missing from the simulation: " + ", ".join(missing))
    return found


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.I)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return text


def macro_read_deck(root, header, netlist, vdd):
    """The macro's read bench cut to a short idle cycle and the read of row 15.

    The output latches start from the complement of the word read, which the read bench sets with a
    read of row 0, and the run ends just after CLK falls, so that the deck measures one access.
    """
    spec = importlib.util.spec_from_file_location("gen_benches", root / "benches" / "gen_benches.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    word = generator.READ_WORD
    preload = {row: word for row in range(generator.ROWS)}
    preload[0] = word ^ generator.FULL
    program = generator.Program("model_read", "model read: row 15 after a short idle cycle", preload,
                                uniform=False)
    fast = decks.fast_mode(vdd)
    program.idle(start="0", period="reset_per", speed=fast)
    program.read(generator.ROWS - 1, start="reset_per", period="per", speed=fast)

    lines = [program.title, f".include {header}", f".include {netlist}",
             f".include {root}/spice/hoard_latch.sp", f".include {root}/build/hl_ctrl.sp", "",
             ".param per = {vdd >= 1.5 ? 10n : (vdd >= 1.1 ? 50n : 100n)}",
             "* the idle cycle only resets the controller, so it is one fast-mode cycle long",
             ".param reset_per = 10n",
             f".param edge = {{reset_per+{generator.EDGE_AT}*per}}",
             "* Q is sampled just after CLK falls, where the access must have ended",
             ".param stop = {edge+0.6*per}",
             ".param sample = {stop - 0.01*per}",
             ".csparam per = {per}", ".csparam edge = {edge}", ".csparam sample = {sample}", ".csparam vdd = {vdd}",
             ""]
    lines += generator.stimulus(program) + generator.preload(program)
    lines += ["", "* output latches opposite to the word read"]
    for column in range(generator.WIDTH):
        one = (word >> column) & 1
        latch = f"xdut.xcolumn{column}.xlatch"
        lines.append(f".ic v({latch}.qi)={'0' if one else '{vdd}'} v({latch}.qbi)={'{vdd}' if one else '0'}")
    nodes = ["v(clk)", "v(xdut.se)"] + [f"v(q{c})" for c in range(generator.WIDTH)]
    nodes += [f"v(xdut.bl{c}) v(xdut.blb{c})" for c in range(generator.WIDTH)]
    lines += ["", ".save " + " ".join(nodes), ".options method=gear", ".tran {per/100} {stop} uic"]

    measures = decks.Measures()
    measures.lines.insert(0, "run")
    measures.let("half", "vdd/2")
    measures.let("from", "edge - 0.2*per")
    measures.meas("tclk", "when v(clk)=$&half rise=1 td=$&from")
    measures.meas("tse", "when v(xdut.se)=$&half rise=1 td=$&from")
    # a Q that ends on the wrong level counts as a failed measurement, so no figure is printed
    measures.let("access", "0")
    measures.let("split", "1e3")
    for column in range(generator.WIDTH):
        one = (word >> column) & 1
        measures.meas(f"tq{column}", f"when v(q{column})=$&half cross=LAST from=$&tclk to=$&sample")
        measures.meas(f"bl{column}", f"find v(xdut.bl{column}) at=$&tse")
        measures.meas(f"blb{column}", f"find v(xdut.blb{column}) at=$&tse")
        measures.meas(f"final{column}", f"find v(q{column}) at=$&sample")
        measures.lines += [f"if tq{column} - tclk gt access", f"let access = tq{column} - tclk", "end",
                           f"if {'bl' if one else 'blb'}{column} - {'blb' if one else 'bl'}{column} lt split",
                           f"let split = {'bl' if one else 'blb'}{column} - {'blb' if one else 'bl'}{column}", "end",
                           f"let missing = missing + (final{column} {'lt' if one else 'gt'} half)"]
    measures.let("access_ns", "access*1e9")
    measures.let("split_mv", "split*1e3")
    measures.echo(["access_ns", "split_mv"])
    return "\n".join(lines + decks.control(measures.lines))


def path_run(folder, header, netlist, root, vdd, lines):
    text = run_ngspice(folder, "path", decks.path_deck(header, netlist, root, vdd, lines))
    names = ["clock", "stage", "enable", "decode", "pulse", "iread", "charge", "swing"]
    for column in [decks.FULL_ZERO, decks.FULL_ONE, *decks.PROBES]:
        names += [f"split{column}", f"sense{column}", f"output{column}"]
    return parse_figures(text, names)


def offset_run(folder, header_text, netlist, vdd, pulse, bitline, sense):
    header = folder / "header_offset.spice"
    header.write_text(decks.mismatch_header(header_text, OFFSET_SEED))
    text = run_ngspice(folder, "offset", decks.offset_deck(header, netlist, vdd, pulse, bitline, sense))
    figures = parse_figures(text, [f"offset{k}" for k in range(decks.AMPLIFIERS)]
                            + [f"gap{k}" for k in range(decks.AMPLIFIERS)])
    # the search's last bracket must be well inside the spread it measures
    wide = [k for k in range(decks.AMPLIFIERS) if figures[f"gap{k}"] > 2.0]
    if wide:
        raise BenchError(f"offset search of amplifiers {wide} ended with a bracket over 2 mV")
    return [figures[f"offset{k}"] * 1e-3 for k in range(decks.AMPLIFIERS)]


def leakage_run(folder, header_text, netlist):
    header = folder / "header_leakage.spice"
    header.write_text(decks.mismatch_header(header_text, LEAKAGE_SEED))
    text = run_ngspice(folder, "leakage", decks.leakage_deck(header, netlist, LEAKAGE_SUPPLIES))
    result = {}
    for supply in LEAKAGE_SUPPLIES:
        tag = f"{supply:g}".replace(".", "v")
        leak = [f"leak{k}_{tag}" for k in range(decks.LEAKAGE_CELLS)]
        read = [f"read{k}_{tag}" for k in range(decks.READ_CELLS)]
        figures = parse_figures(text, leak + read)
        result[supply] = ([figures[name] for name in leak], [figures[name] for name in read])
    return result


def model_figures(vdd, path, offsets, leakage):
    """The model's figures from the block runs alone."""
    fast = decks.fast_mode(vdd)
    out = {}

    # bitline split
    capacitance = path["charge"] / path["swing"]
    equation = hl_model.bitline_split(path["iread"], path["pulse"], capacitance)
    split = hl_model.sense_split(equation, path[f"split{decks.FULL_ZERO}"])
    low_supply_reads = leakage[LEAKAGE_SUPPLIES[0]][1]
    read_mean, read_sigma = hl_model.mean_sigma(low_supply_reads if vdd < 1.3 else leakage[LEAKAGE_SUPPLIES[1]][1])
    split_spread = hl_model.split_sigma(split, read_sigma / read_mean)

    # access
    columns = [decks.FULL_ZERO, *decks.PROBES]
    resolve = hl_model.fit_resolve([path[f"split{c}"] for c in columns], [path[f"sense{c}"] for c in columns])
    access = hl_model.access_time(path["clock"], decks.SENSE_TAP[fast], path["stage"], path["enable"], split,
                                  resolve, [path[f"output{decks.FULL_ZERO}"], path[f"output{decks.FULL_ONE}"]])

    # sense margin
    offset_mean, offset_sigma = hl_model.mean_sigma(offsets)
    share, log_share, margin = hl_model.sense_fail(split, split_spread, offset_mean, offset_sigma)

    out.update({
        "access_ns": access * 1e9, "stage_ps": path["stage"] * 1e12, "clock_ns": path["clock"] * 1e9,
        "enable_ns": path["enable"] * 1e9, "decode_ns": path["decode"] * 1e9, "pulse_ns": path["pulse"] * 1e9,
        "read_ua": path["iread"] * 1e6, "bitline_ff": capacitance * 1e15,
        "resolve_tau_ps": resolve[1] * 1e12,
        "split_mv": split * 1e3, "split_sigma_mv": split_spread * 1e3, "split_equation_mv": equation * 1e3,
        "split_column_mv": path[f"split{decks.FULL_ZERO}"] * 1e3,
        "offset_mean_mv": offset_mean * 1e3, "offset_sigma_mv": offset_sigma * 1e3,
        "sense_margin_sigma": margin, "sense_fail_ppm": share * 1e6, "sense_fail_log10": log_share,
    })

    # leakage
    for supply in LEAKAGE_SUPPLIES:
        currents = leakage[supply][0]
        tag = f"{supply:g}".replace(".", "v")
        mean, sigma = hl_model.mean_sigma(currents)
        mu, spread = hl_model.fit_lognormal(currents)
        out[f"leak_mean_pa_{tag}"] = mean * 1e12
        out[f"leak_sigma_pa_{tag}"] = sigma * 1e12
        out[f"leak_ln_sigma_{tag}"] = spread
        out[f"leak_p999_pa_{tag}"] = hl_model.lognormal_quantile(mu, spread, 0.999) * 1e12
        for bits in ARRAY_BITS:
            out[f"leak_worst{bits}_pa_{tag}"] = hl_model.worst_of(bits, mu, spread) * 1e12
    low, high = LEAKAGE_SUPPLIES
    out["leak_decade_mv"] = 1e3 * hl_model.supply_decade(
        low, hl_model.lognormal_mean(*hl_model.fit_lognormal(leakage[low][0])),
        high, hl_model.lognormal_mean(*hl_model.fit_lognormal(leakage[high][0])))
    return out


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    try:
        env = environment()
        root = Path.cwd().resolve()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        vdd = float(env["SIGNOFF_VDD"])
        header_text = header.read_text()
        lines = decks.array_lines(decks.line_caps(netlist.read_text()))

        path = path_run(folder, header, netlist, root, vdd, lines)
        offsets = offset_run(folder, header_text, netlist, vdd, path["pulse"], path["charge"] / path["swing"],
                             path[f"sense{decks.FULL_ZERO}"])
        leakage = leakage_run(folder, header_text, netlist)
        figures = model_figures(vdd, path, offsets, leakage)

        read = parse_figures(run_ngspice(folder, "macro_read", macro_read_deck(root, header, netlist, vdd)),
                             ["access_ns", "split_mv"])
        figures["macro_access_ns"] = read["access_ns"]
        figures["macro_split_mv"] = read["split_mv"]
        figures["access_error_pct"] = 100 * abs(figures["access_ns"] - read["access_ns"]) / read["access_ns"]
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice CPU time {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
