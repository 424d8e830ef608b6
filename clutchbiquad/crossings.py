#-------------------------------------------------------------------------------
# crossings.py  block benches and trim reach at every crossing
#-------------------------------------------------------------------------------
"""Block benches at every crossing of the specification's ranges.

python3 -m clutchbiquad.crossings (make crossings) runs outside CI and
writes build/crossings/crossings.csv and doc/crossings.rst.
"""

import argparse
import csv
import datetime
import itertools
import math
import re
import shutil
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import sim, trim

PROCESSES      = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES       = (1.08, 1.32)
TEMPERATURES   = (-40, 85)
PASSIVES       = ("wcs", "bcs")
PARAMS         = {"agnd": 0.75, "ibias": 10e-6}
BLOCKS         = ("bias_dac", "range_bank", "gm_cell", "dda")
PARALLEL_RUNS  = 4
REACH_PCT      = 3.0
TRIM_ERROR_PCT = 3.0

BUILD  = sim.ROOT / "build" / "crossings"
DOC    = sim.ROOT / "doc" / "crossings.rst"
CONFIG = sim.ROOT / "signoff"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: int
    passives: str

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.process}_{self.vdd:.2f}_{temp}c_{self.passives}".replace(".", "v")

    @property
    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp} C {self.passives}"


def crossings():
    return [Crossing(*values)
            for values in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)]


# f0 is highest cold on fast devices and low passives, lowest hot on slow
# devices and high passives, so these two ends bound the trim
TRIM_ENDS = {
    "fast": Crossing("ff", 1.32, -40, "bcs"),
    "slow": Crossing("ss", 1.08, 85, "wcs"),
}


def corner_info(crossing):
    """The corner dict of sim.corner, for one crossing."""
    header = sim.header(crossing.name, crossing.process, crossing.vdd, crossing.temp,
                        crossing.passives, crossing.passives, PARAMS)
    cells = "\n".join((sim.ROOT / "netlist" / f"{cell}.spice").read_text()
                      for cell in sim.LEAF_CELLS)
    return {"name": crossing.name, "vdd": crossing.vdd, "temp": crossing.temp,
            "agnd": PARAMS["agnd"], "ibias": PARAMS["ibias"],
            "header": header, "cells": cells}


# ------------------------------------------------------------------------------
# Figures and rows
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)[ \t]*=[ \t]*(.*)$", re.M)


def read_figures(log):
    """Every 'name = number' line of a log; a value that is no number reads as nan."""
    figures = {}
    for name, text in FIGURE_LINE.findall(log):
        try:
            figures[name] = float(text.strip())
        except ValueError:
            figures[name] = math.nan
    return figures


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"= {self.low:g}{unit}"
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"<= {self.high:g}{unit}"
        return f">= {self.low:g}{unit}"

    def holds(self, value):
        return (math.isfinite(value)
                and (self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))


def load_rows(block, folder=CONFIG):
    """The [[spec]] rows on a block's own bench; none without a configuration."""
    path = Path(folder) / f"{block}.toml"
    if not path.is_file():
        return []
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    rows = []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if bench == block:
            rows.append(Row(spec["name"], figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", "")))
    return rows


def flags(figures, expected, rows):
    """(figure, reason) for each figure that is missing, no number or outside its row."""
    found = []
    for name in expected:
        if name not in figures:
            found.append((name, f"{name} missing"))
        elif not math.isfinite(figures[name]):
            found.append((name, f"{name} not a finite number"))
    for row in rows:
        value = figures.get(row.figure)
        if value is not None and math.isfinite(value) and not row.holds(value):
            found.append((row.figure, f"{row.figure} outside row {row.name} ({row.limit})"))
    return found


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def extremes(values):
    """(key, value) of the lowest and the highest finite value, first on ties."""
    finite = [(key, value) for key, value in values.items() if math.isfinite(value)]
    if not finite:
        return None, None
    return min(finite, key=lambda item: item[1]), max(finite, key=lambda item: item[1])


def worst(values, row):
    """(key, value) with the least margin to the row's limits, first on ties."""
    def margin(item):
        value = item[1]
        below = value - row.low if row.low is not None else math.inf
        above = row.high - value if row.high is not None else math.inf
        return min(below, above)

    finite = [(key, value) for key, value in values.items() if math.isfinite(value)]
    return min(finite, key=margin) if finite else None


def reach(f0_by_code, target, end):
    """How far f0 passes the target at the far end of the codes, in percent.

    At the fast end that is f0 at code 0 below the target, at the slow end f0
    at the last code above it.  A negative reach means the target is out of
    range.
    """
    f0 = np.asarray(f0_by_code, dtype=float)
    if f0.ndim != 1 or f0.size < 2 or not np.all(np.isfinite(f0)) or np.any(f0 <= 0):
        raise ValueError("f0 by code must be two or more positive, finite numbers")
    if end == "fast":
        return float((1 - f0[0] / target) * 100)
    if end == "slow":
        return float((f0[-1] / target - 1) * 100)
    raise ValueError(f"end must be fast or slow, not {end!r}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    block: str
    crossing: Crossing
    figures: dict = field(default_factory=dict)
    failure: str | None = None


@dataclass
class TrimEnd:
    end: str
    crossing: Crossing
    ranges: dict = field(default_factory=dict)
    failure: str | None = None


def bench_body(block, folder=sim.ROOT / "bench"):
    """A block bench without its .end, or None when the file is missing."""
    path = Path(folder) / f"{block}.sp"
    if not path.is_file():
        return None
    return re.sub(r"(?im)^\s*\.end\s*$", "", path.read_text())


def run_block(block, crossing, body, build):
    folder = build / crossing.name / block
    if body is None:
        return Run(block, crossing, failure=f"bench/{block}.sp is missing")
    text = sim.deck(f"{block} bench at {crossing.label}", corner_info(crossing), body)
    try:
        log = sim.run(text, folder, block)
    except (sim.SimulationError, OSError) as error:
        return Run(block, crossing, failure=str(error).replace(f"{folder}/", ""))
    figures = read_figures(log)
    if not figures:
        return Run(block, crossing, failure="the bench printed no figure")
    return Run(block, crossing, figures)


def run_trim(end, crossing, build):
    folder = build / crossing.name / "trim"
    try:
        fits = trim.sweep(corner_info(crossing), folder)
        ranges = {}
        for name, (_, target, _, _) in trim.RANGES.items():
            f0 = [fit.f0 for fit in fits[name]]
            code, error = trim.best_code(f0, target)
            ranges[name] = {"target": target, "code": code, "error": error,
                            "f0_code": f0[code], "f0_first": f0[0], "f0_last": f0[-1],
                            "q": fits[name][code].q, "reach": reach(f0, target, end)}
    except (sim.SimulationError, ValueError, OSError) as error:
        return TrimEnd(end, crossing, failure=str(error).replace(f"{folder}/", ""))
    return TrimEnd(end, crossing, ranges)


def run_all(blocks, build, bench_folder=sim.ROOT / "bench"):
    bodies = {block: bench_body(block, bench_folder) for block in blocks}
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        # the trim sweeps are the longest runs, so they start first
        trims = [pool.submit(run_trim, end, crossing, build) for end, crossing in TRIM_ENDS.items()]
        runs = [pool.submit(run_block, block, crossing, bodies[block], build)
                for block in blocks for crossing in crossings()]
        return [job.result() for job in runs], [job.result() for job in trims]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(runs, rows_by_block):
    """Per block: figure names, per-figure values, flags and row verdicts."""
    results = {}
    for block, rows in rows_by_block.items():
        block_runs = [run for run in runs if run.block == block]
        names = []
        for run in block_runs:
            names += [name for name in run.figures if name not in names]
        names += [row.figure for row in rows if row.figure not in names]

        values = {name: {} for name in names}
        problems = []
        for run in block_runs:
            if run.failure:
                problems.append((run.crossing, run.failure))
                continue
            for name in names:
                values[name][run.crossing.label] = run.figures.get(name, math.nan)
            problems += [(run.crossing, reason) for _, reason in flags(run.figures, names, rows)]

        verdicts = []
        for row in rows:
            finite = [value for value in values[row.figure].values() if math.isfinite(value)]
            missed = sum(1 for value in finite if not row.holds(value))
            unjudged = len(block_runs) - len(finite)
            verdicts.append({"row": row, "worst": worst(values[row.figure], row),
                             "missed": missed, "unjudged": unjudged,
                             "met": missed == 0 and unjudged == 0 and bool(block_runs)})
        results[block] = {"names": names, "values": values, "problems": problems,
                          "verdicts": verdicts, "runs": len(block_runs),
                          "failed": sum(1 for run in block_runs if run.failure)}
    return results


def trim_verdict(entry):
    if entry["error"] > TRIM_ERROR_PCT:
        return "does not trim"
    return "met" if entry["reach"] >= REACH_PCT else "short"


def trim_failure(name, entry):
    """Why one range at one end misses, or None."""
    if entry["error"] > TRIM_ERROR_PCT:
        return f"{name} range trims only to {entry['error']:.2f}% at code {entry['code']}"
    if entry["reach"] < REACH_PCT:
        return f"{name} range reach {entry['reach']:.1f}% against a budget of {REACH_PCT:g}%"
    return None


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_csv(path, runs, trims):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "crossing", "process", "vdd", "temp", "passives",
                         "figure", "value", "failure"])
        for run in runs:
            place = [run.block, run.crossing.name, run.crossing.process, run.crossing.vdd,
                     run.crossing.temp, run.crossing.passives]
            if run.failure:
                writer.writerow(place + ["", "", run.failure])
            for name, value in run.figures.items():
                writer.writerow(place + [name, f"{value:.6g}", ""])
        for entry in trims:
            place = ["trim", entry.crossing.name, entry.crossing.process, entry.crossing.vdd,
                     entry.crossing.temp, entry.crossing.passives]
            if entry.failure:
                writer.writerow(place + ["", "", entry.failure])
            for name, figures in entry.ranges.items():
                for key, value in figures.items():
                    writer.writerow(place + [f"{key}_{name}", f"{value:.6g}", ""])


def table(header, rows):
    """An RST simple table."""
    rows = [[str(cell) if str(cell) else "-" for cell in row] for row in rows]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def crossing_list(labels, total):
    if len(labels) == total:
        return f"all {total}"
    if len(labels) <= 6:
        return ", ".join(labels)
    return f"{len(labels)} of {total} (listed in crossings.csv)"


def paragraph(text):
    return [*textwrap.wrap(text, 78), ""]


def title(text, mark="="):
    return [text, mark * len(text), ""]


def figure_section(results):
    ran = [block for block, result in results.items() if result["failed"] < result["runs"]]
    if not ran:
        return paragraph("No block bench ran to its end, so no figure was recorded.")
    rows = []
    for block in ran:
        for name, values in results[block]["values"].items():
            low, high = extremes(values)
            if low is None:
                rows.append([block, name, "none", "", "none", ""])
            else:
                rows.append([block, name, f"{low[1]:.4g}", low[0], f"{high[1]:.4g}", high[0]])
    return [*paragraph("The lowest and highest value of every figure over the crossings that "
                       "ran are given in the following table, with the crossing where each "
                       "occurs."),
            *table(["block", "figure", "lowest", "at", "highest", "at"], rows)]


def row_section(results):
    count = len(crossings())
    lines = []
    rows = []
    for block, result in results.items():
        for verdict in result["verdicts"]:
            row, worst_case = verdict["row"], verdict["worst"]
            parts = []
            if verdict["missed"]:
                parts.append(f"missed at {verdict['missed']}")
            if verdict["unjudged"]:
                parts.append(f"no figure at {verdict['unjudged']}")
            text = f"met at all {count}" if verdict["met"] else ", ".join(parts) or "not run"
            rows.append([row.name, f"{block}.{row.figure}", row.limit,
                         f"{worst_case[1]:.4g}" if worst_case else "none",
                         worst_case[0] if worst_case else "", text])
    if rows:
        lines += paragraph("Each row of a block's own sign-off configuration was held against "
                           "every crossing. The worst value, its crossing and the verdict are "
                           "given in the following table.")
        lines += table(["row", "figure", "limit", "worst", "at", "verdict"], rows)
    without = [block for block, result in results.items() if not result["verdicts"]]
    if without:
        names = " and ".join([", ".join(without[:-1]), without[-1]] if len(without) > 1 else without)
        lines += paragraph(f"No block configuration in signoff/ holds a row for {names}, so "
                           "those figures are recorded and not judged.")
    return lines


def trim_section(trims):
    rows = []
    for entry in trims:
        if entry.failure:
            rows.append([entry.end, entry.crossing.label, "failed", "", "", "", "", "", ""])
            continue
        for name, figures in entry.ranges.items():
            rows.append([entry.end, entry.crossing.label, name, figures["code"],
                         f"{figures['error']:.2f}", f"{figures['f0_first'] / 1e6:.3f}",
                         f"{figures['f0_last'] / 1e6:.3f}", f"{figures['reach']:.1f}",
                         trim_verdict(figures)])
    return [
        *paragraph("The trim sweep of all 64 codes in both ranges ran at the two crossings "
                   "that bound the untrimmed f0. The reach is how far f0 passes the target at "
                   "the far end of the codes, below it at code 0 at the fast end and above it "
                   f"at code 63 at the slow end. The budget is {REACH_PCT:g}% at both ends in "
                   "both ranges, and the results are given in the following table."),
        *table(["end", "crossing", "range", "code", "error %", "f0(0) MHz",
                "f0(63) MHz", "reach %", "verdict"], rows),
        *paragraph("The error is that of f0 at the trimmed code, against 10 MHz in the high "
                   "range and 2.5 MHz in the low range."),
    ]


def failure_section(results, trims):
    count = len(crossings())
    grouped = {}
    for block, result in results.items():
        for crossing, reason in result["problems"]:
            grouped.setdefault((block, reason), []).append(crossing.label)
    for entry in trims:
        if entry.failure:
            grouped.setdefault(("trim", entry.failure), []).append(entry.crossing.label)
        for name, figures in entry.ranges.items():
            reason = trim_failure(name, figures)
            if reason:
                grouped.setdefault(("trim", reason), []).append(entry.crossing.label)
    if not grouped:
        return paragraph("Every run ended with all of its figures, every figure held its "
                         "row, and the trim reach met its budget."), False
    rows = [[block, ", ".join(labels) if block == "trim" else crossing_list(labels, count), reason]
            for (block, reason), labels in grouped.items()]
    return [*paragraph("Every run that failed, every figure that was missing, not a finite "
                       "number or outside its row, and every trim reach short of its budget "
                       "is listed in the following table."),
            *table(["block", "crossings", "failure"], rows)], True


def document(results, trims, date, minutes):
    """doc/crossings.rst as text, and whether anything failed."""
    count = len(crossings())
    failures, failed = failure_section(results, trims)
    lines = [
        ".. Written by make crossings (python3 -m clutchbiquad.crossings); edits are",
        ".. lost on the next run.",
        "",
        "=" * 38,
        "clutch-biquad leaf blocks at crossings",
        "=" * 38,
        "",
        *title("1 Runs"),
        *paragraph("The five sign-off corners do not bound the design, so the shortest bench "
                   "of each leaf block was also run once at every crossing that the "
                   f"specification's ranges allow, {count} crossings in all, outside CI. The "
                   f"run of {date} used the schematic netlists in netlist/, so no figure in "
                   "this document is from an extracted layout."),
        *paragraph("The crossings are every combination of the values in the following table."),
        *table(["quantity", "values"], [
            ["MOS process", ", ".join(PROCESSES)],
            ["supply", ", ".join(f"{vdd:.2f} V" for vdd in SUPPLIES)],
            ["temperature", ", ".join(f"{temp} C" for temp in TEMPERATURES)],
            ["rppd and cmim", "both " + ", both ".join(PASSIVES)],
            ["analog ground, master current",
             f"{PARAMS['agnd']:g} V, {PARAMS['ibias'] * 1e6:g} uA"],
        ]),
        *paragraph(f"The benches in the following table ran with up to {PARALLEL_RUNS} ngspice "
                   f"runs at a time, one thread each, in {minutes:.1f} minutes of wall time."),
        *table(["block", "bench", "runs", "failed"],
               [[block, f"bench/{block}.sp", result["runs"], result["failed"]]
                for block, result in results.items()]),
        *title("2 Block figures"),
        *figure_section(results),
        *title("3 Rows"),
        *row_section(results),
        *title("4 Trim reach"),
        *trim_section(trims),
        *title("5 Failures"),
        *failures,
    ]
    return "\n".join(lines).rstrip() + "\n", failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    missing = [block for block in BLOCKS if bench_body(block) is None]
    for block in missing:
        print(f"crossings: bench/{block}.sp is missing; its runs are recorded as failures",
              file=sys.stderr)

    rows = {block: load_rows(block) for block in BLOCKS}

    # stale data files could stand in for a run that wrote none
    shutil.rmtree(BUILD, ignore_errors=True)
    start = time.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    runs, trims = run_all(BLOCKS, BUILD)
    minutes = (time.monotonic() - start) / 60

    results = judge(runs, rows)
    write_csv(BUILD / "crossings.csv", runs, trims)
    text, failed = document(results, trims, date, minutes)
    DOC.write_text(text)

    print(text)
    print(f"crossings: {minutes:.1f} min; wrote {DOC} and {BUILD / 'crossings.csv'}")
    if failed or missing:
        print("crossings: some runs failed or some figures missed; see section 5", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
