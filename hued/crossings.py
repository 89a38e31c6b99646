# =============================================================================
# crossings.py : record of the benches at the range crossings
# =============================================================================
"""Writes doc/crossings.rst from the runs that `make crossings` leaves, one
signoff sim run for each corner. The values come from each run's
spec/values.csv. The log of each run gives signoff's status of each row and
the cause of a run that failed."""

import argparse
import csv
import itertools
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from hued.config import ConfigError, finite_value, limit_text, load_settings, within_limits

FINAL_LINE = "Not a sign-off."
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
SUMMARY = re.compile(r"(\w+) (\S+)(?: \w+=\S+)*: (.*)")
ROW_STATUS = re.compile(r"row (\S+), ([a-z ]+): (.*)")
FIGURE = re.compile(r"\w+=\S+")
NOMINAL_VDD = 1.8


class RecordError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    variant: str = ""

    @property
    def key(self):
        """The row's name, with its deck parameters where the row sets them."""
        return f"{self.name} {self.variant}" if self.variant else self.name

    def applies(self, corner):
        return not self.corners or corner in self.corners

    @property
    def limit(self):
        return limit_text(self.minimum, self.maximum)

    def holds(self, value):
        return within_limits(value, self.minimum, self.maximum)


def missed(run, row):
    """signoff judges a row with several deck-parameter settings as a whole,
    so one of its settings is missed only where its own value is outside."""
    if not run.statuses[row.name].startswith("missed"):
        return False
    return not row.variant or row.key not in run.values or not row.holds(run.values[row.key])


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


@dataclass
class Run:
    corner: str
    faults: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
def read_config(path, root=Path(".")):
    """Corners and rows of a configuration and every file it includes."""
    corners, rows = [], []
    try:
        loaded = load_settings(path, root)
    except ConfigError as error:
        raise RecordError(str(error)) from None
    for _, settings, _ in loaded:
        for entry in settings.get("corner", []):
            if entry.get("res", "typ") != entry.get("cap", "typ"):
                raise RecordError(f"corner {entry.get('name')} moves res and cap apart")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typ")))
        for entry in settings.get("spec", []):
            bench = entry.get("figure", "").split(".")[0]
            for variant in variants(entry.get("at", {})):
                rows.append(Row(entry["name"], bench, entry.get("unit", ""), entry.get("min"),
                                entry.get("max"), tuple(entry.get("corners", ())), variant))
    return corners, rows


def variants(at):
    """One deck-parameter setting for each combination of a row's values, as
    signoff names them in values.csv (t_ramp=50n)."""
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [" ".join(f"{name}={value}" for name, value in zip(names, combination))
            for combination in itertools.product(*values)]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def read_log(path, corner, benches, rows):
    """Faults and row statuses that signoff sim printed for one corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no log at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(FINAL_LINE):
        raise RecordError(f"{path} does not end with signoff's closing line, so the run did not finish")

    run = Run(corner)
    summaries = {}
    for line in lines:
        if status := ROW_STATUS.fullmatch(line):
            run.statuses[status[1]] = status[2]
        elif (summary := SUMMARY.fullmatch(line)) and summary[1] in benches:
            if summary[2] != corner:
                raise RecordError(f"{path} holds a run at {summary[2]}, not {corner}")
            summaries.setdefault(summary[1], []).append(summary[3])

    for bench in benches:
        if bench not in summaries:
            raise RecordError(f"{path} has no line for bench {bench}")
        for line in summaries[bench]:
            text = re.sub(r" and \d+ more$", "", line)
            if not all(FIGURE.fullmatch(item) for item in text.split(", ")):
                run.faults[bench] = line
    for row in rows:
        if row.name not in run.statuses:
            raise RecordError(f"{path} gives no status for row {row.name}")
    return run


def read_values(path, run, rows):
    """Adds each row's value at this corner from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no values at {path}")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != CSV_HEADER:
        raise RecordError(f"{path} does not start with the header {','.join(CSV_HEADER)}")

    names = {row.name for row in rows}
    keys = {row.key for row in rows}
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(CSV_HEADER):
            raise RecordError(f"{path}, line {number}: {len(line)} fields")
        name, where, text = line[0], line[1], line[2]
        if name not in names:
            continue
        corner, _, variant = where.partition(" ")
        key = f"{name} {variant}" if variant else name
        if corner != run.corner or key not in keys:
            raise RecordError(f"{path}, line {number}: row {name} at {where}, not {run.corner}")
        try:
            value = finite_value(text)
        except ValueError as error:
            raise RecordError(f"{path}, line {number}: row {name}: {error}") from None
        run.values[key] = value

    for row in rows:
        if row.key not in run.values and row.bench not in run.faults and run.statuses[row.name] != "not measured":
            raise RecordError(f"{path} has no value for row {row.name}, though its bench ran")
    return run


def read_source(path):
    """Date, commit and changed files that make crossings noted before the runs."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no source note at {path}")
    source = {"changed": []}
    for line in path.read_text().splitlines():
        key, _, rest = line.partition(" ")
        if key == "changed":
            source["changed"].append(rest.strip())
        elif key in ("date", "commit") and rest.strip():
            source[key] = rest.strip()
    for key in ("date", "commit"):
        if key not in source:
            raise RecordError(f"{path} gives no {key}")
    return source


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def describe(corner):
    process = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow-fast", "fs": "fast-slow"}[corner.process]
    heat = "cold" if corner.temp < 0 else "hot" if corner.temp > 85 else "room temperature"
    supply = "low" if corner.vdd < NOMINAL_VDD else "high" if corner.vdd > NOMINAL_VDD else "nominal"
    words = f"{process} transistors, {heat}, {supply} supply"
    if corner.passives != "typ":
        words += f", {corner.passives} R and C"
        if (corner.process, corner.passives) in (("ss", "low"), ("ff", "high")):
            words += " (against the transistors)"
    return words


def cell(run, row):
    if row.bench in run.faults:
        return "failed"
    if row.key not in run.values:
        return "none"
    text = f"{run.values[row.key]:.4g}"
    if not row.applies(run.corner):
        return f"({text})"
    return text + " missed" if missed(run, row) else text


def table(lines, header, body):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *body]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    lines.append("")


def render(corners, rows, runs, benches, source, command):
    lines = [
        "..",
        "   " + "=" * 76,
        "   crossings.rst : block benches at the crossings of the ranges",
        "   " + "=" * 76,
        "   Generated by hued/crossings.py from the runs of make crossings. Do not edit.",
        "",
        "=" * 36,
        "Hued benches at the range crossings",
        "=" * 36,
        "",
        "1. Corners",
        "==========",
        "",
        "Each block's shortest testbench is run at the crossings of the specified",
        "supply and temperature ranges, next to the three sign-off corners. A",
        "corner's R and C name the kit's resistor and capacitor corner. The run",
        "takes the transistor models of the corner's process and replaces their",
        "typical resistors and capacitors with the low or high set, so that slow",
        "transistors can meet low R and C and fast ones high R and C. The corners",
        "are listed below.",
        "",
    ]
    table(lines, ["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C", "Crossing"],
          [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
            "typical" if corner.passives == "typ" else corner.passives, describe(corner)]
           for corner in corners])

    lines += [
        "2. Runs",
        "=======",
        "",
        f"``make crossings`` started the runs on {source['date']}, at commit",
        f"{source['commit']}.",
        "It ran the command below once for each corner.",
        "",
        "::",
        "",
        "    " + " \\\n        ".join(textwrap.wrap(command, 68, break_on_hyphens=False)),
        "",
    ]
    if source["changed"]:
        lines += ["The tree held uncommitted changes in the files below.", ""]
        lines += [f"- ``{entry}``" for entry in source["changed"]]
        lines.append("")

    lines += [
        "3. Figures",
        "==========",
        "",
        "The table gives every row at every corner, with the bench that measured",
        "it. A value marked missed is outside its limit, as signoff judged it.",
        "Failed means that the bench's run stopped, and none that it printed no",
        "value. A row with no limit is printed for the record. A value in",
        "parentheses is printed at a corner that its row does not hold.",
        "",
    ]
    header = ["Row", "Bench", "Limit", *[corner.name for corner in corners]]
    body = []
    for bench in benches:
        for row in (row for row in rows if row.bench == bench):
            name = f"{row.key} ({row.unit})" if row.unit else row.key
            body.append([name, bench, row.limit, *[cell(runs[corner.name], row) for corner in corners]])
    table(lines, header, body)

    faults = [(corner.name, bench, text) for corner in corners for bench, text in runs[corner.name].faults.items()]
    if faults:
        lines += ["4. Failed runs", "==============", "", "The runs below stopped, with the cause that signoff gave.", ""]
        table(lines, ["Corner", "Bench", "Cause"], [list(fault) for fault in faults])
    return "\n".join(lines).rstrip() + "\n"


def record(config, folder, benches, corner_names, command):
    """The record's text, and a list of the failed runs and missed rows."""
    folder = Path(folder)
    known, every_row = read_config(config)
    by_name = {corner.name: corner for corner in known}
    if unknown := [name for name in corner_names if name not in by_name]:
        raise RecordError(f"no corner {', '.join(unknown)} in {config}")
    corners = [by_name[name] for name in corner_names]
    rows = [row for row in every_row if row.bench in benches]

    runs = {}
    for corner in corners:
        run = read_log(folder / f"{corner.name}.log", corner.name, benches, rows)
        runs[corner.name] = read_values(folder / corner.name / "spec" / "values.csv", run, rows)

    problems = [f"{bench} failed at {name}" for name, run in runs.items() for bench in run.faults]
    problems += [f"{row.key} {run.statuses[row.name]} at {name}" for name, run in runs.items() for row in rows
                 if (missed(run, row) or run.statuses[row.name].startswith("not measured"))
                 and row.bench not in run.faults and row.applies(name)]
    text = render(corners, rows, runs, benches, read_source(folder / "source.txt"), command)
    return text, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder with CORNER.log, CORNER/ and source.txt")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command, with CORNER for the corner")
    args = parser.parse_args(argv)

    try:
        text, problems = record(args.config, args.runs, args.benches, args.corners, " ".join(args.command.split()))
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
