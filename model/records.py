#!/usr/bin/env python3
"""Long records of the model: access time and sense margin over supply and temperature, and the
leakage of many arrays drawn from the fitted distribution.

Usage: python3 model/records.py RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER holds header.spice and cells.spice of a model bench run (signoff sim ... model), whose
corner sets the process; the supply and temperature of each point replace the header's own. ngspice
starts with the .spiceinit of that run's configuration, three folders up, as it does under signoff.
"""

import math
import os
import random
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402
import decks  # noqa: E402
import hl_model  # noqa: E402

POINTS = [(1.2, 25), (1.4, 25), (1.62, 25), (1.8, 25), (1.98, 25),
          (1.2, 0), (1.2, 70), (1.62, 0), (1.62, 70)]
ARRAYS = 2000
POPULATION_SEED = 5


def point_header(text, vdd, temp):
    text, supplies = re.subn(r"^\.param vdd=\S+$", f".param vdd={vdd}", text, flags=re.M)
    text, temps = re.subn(r"^\.temp \S+$", f".temp {temp}", text, flags=re.M)
    if supplies != 1 or temps != 1:
        raise bench.BenchError("the run's header does not set vdd and the temperature in the expected form")
    return text


def one_point(run, out, lines, vdd, temp):
    netlist = run / "cells.spice"
    folder = out / f"vdd_{vdd:g}_temp_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    header_text = point_header((run / "header.spice").read_text(), vdd, temp)
    header = folder / "header.spice"
    header.write_text(header_text)
    try:
        path = bench.path_run(folder, header, netlist, Path.cwd().resolve(), vdd, lines)
        offsets = bench.offset_run(folder, header_text, netlist, vdd, path["pulse"],
                                   path["charge"] / path["swing"], path[f"sense{decks.FULL_ZERO}"])
        leakage = bench.leakage_run(folder, header_text, netlist)
        return vdd, temp, bench.model_figures(vdd, path, offsets, leakage), "", leakage
    except (bench.BenchError, ValueError) as error:
        return vdd, temp, None, str(error), None


def sweep(run, out):
    lines = decks.array_lines(decks.line_caps((run / "cells.spice").read_text()))
    # two points at a time, one ngspice run each
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(one_point, run, out, lines, vdd, temp) for vdd, temp in POINTS]
        rows = [job.result() for job in jobs]
    for vdd, temp, figures, failure, _ in rows:
        print(vdd, temp, figures and figures["access_ns"], failure, flush=True)
    return rows


def populations(mu, sigma, seed=POPULATION_SEED):
    """Worst cell and mean a bit over many arrays of each size, drawn from the lognormal fit."""
    generator = random.Random(seed)
    result = {}
    for bits in bench.ARRAY_BITS:
        worst, means = [], []
        for _ in range(ARRAYS):
            cells = [math.exp(generator.gauss(mu, sigma)) for _ in range(bits)]
            worst.append(max(cells))
            means.append(sum(cells) / bits)
        worst.sort()
        means.sort()
        result[bits] = {"worst_median": worst[len(worst) // 2], "worst_p99": worst[int(0.99 * len(worst))],
                        "mean_median": means[len(means) // 2], "mean_p99": means[int(0.99 * len(means))]}
    return result


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # ngspice reads the same start-up settings as under signoff, from the run's configuration folder
    settings = run.parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        print(f"records: no .spiceinit in {settings}", file=sys.stderr)
        return 2
    os.environ["SPICE_USERINIT_DIR"] = str(settings)
    rows = sweep(run, out)

    table = ["vdd temp access_ns split_mv split_sigma_mv offset_mean_mv offset_sigma_mv margin_sigma "
             "leak_mean_pa_1v4 leak_p999_pa_1v4 failure"]
    for vdd, temp, figures, failure, _ in rows:
        if figures is None:
            table.append(f"{vdd} {temp} - - - - - - - - {failure}")
            continue
        table.append(" ".join([f"{vdd}", f"{temp}"] + [f"{figures[name]:.4g}" for name in
                     ["access_ns", "split_mv", "split_sigma_mv", "offset_mean_mv", "offset_sigma_mv",
                      "sense_margin_sigma", "leak_mean_pa_1v4", "leak_p999_pa_1v4"]] + ["-"]))
    (out / "sweep.txt").write_text("\n".join(table) + "\n")

    # leakage populations at the sweep's hottest point
    hottest = [row for row in rows if row[2] is not None and row[1] == max(t for _, t in POINTS)]
    if hottest:
        _, temp, _, _, leakage = hottest[0]
        mu, sigma = hl_model.fit_lognormal(leakage[1.4][0])
        lines = [f"lognormal fit at 1.4 V, {temp} C: mu {mu:.4f}, sigma {sigma:.4f}"]
        for bits, figures in populations(mu, sigma).items():
            lines.append(f"{bits} bits, {ARRAYS} arrays: " + ", ".join(
                f"{name} {value * 1e12:.2f} pA" for name, value in figures.items()))
        (out / "leakage_populations.txt").write_text("\n".join(lines) + "\n")
    print((out / "sweep.txt").read_text())
    return 1 if any(row[2] is None for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
