# =============================================================================
# datasheet.py : datasheet and README results from signoff's values
# =============================================================================
"""Writes doc/datasheet.rst from its template and the results block of
README.md from the spec/values.csv and report.json of whole signoff runs, the
rows of their configurations and signoff/pending."""

import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hued.config import ConfigError, finite_value, limit_text, load_settings, within_limits

CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
BEGIN = "<!-- results: written by hued/datasheet.py -->"
END = "<!-- end of results -->"
PLACEHOLDERS = ("@corners@", "@results@", "@offset@")
SOURCE_FOLDERS = ["Makefile", "benches", "flow", "hued", "layout", "rtl", "signoff", "spice", "xschem"]
REASON_WORDS = 8
OFFSET_FIGURE = "ota1_offset.offset_mv"
OFFSET_STATISTICS = ("sigma", "mean")

# Source of each bench's figures, or of one figure where a bench prints both
# transistor and model figures. The netlist column of values.csv can't tell
# them apart, because signoff calls a run schematic while any cell that its
# bench drives is undrawn, even where the bench holds extracted blocks.
MODULATOR = ("extracted quantizer, clock generator, DAC decoder and first integrator, "
             "other blocks schematic")
SOURCES = {
    "quantizer_decision":    "extracted",
    "quantizer_offset":      "extracted",
    "clockgen_timing":       "extracted",
    "dac_logic_check":       "extracted",
    "integrator1_loop":      "extracted",
    "ota1_offset":           "extracted",
    "integrator2_loop":      "schematic",
    "switch_ron":            "extracted",
    "modulator_dc":          MODULATOR,
    "startup":               MODULATOR,
    "model":                 "model",
    "model_dc":              MODULATOR,
    "model_dc.delta_fs":     "model against the transistor modulator",
    "model_dc.reading_delta_ppm": "model against the transistor modulator",
    "decimator":             "RTL simulation",
    "decimator_flow":        "routed flow",
}

# Sources of a run whose configuration simulates a drawn block's schematic in
# place of its extraction, by the run's name and then as SOURCES.
RUN_SOURCES = {
    "integrator1_schematic": {"integrator1_loop": "schematic"},
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: tuple = ()
    reason: str = ""
    samples: int = 0
    statistic: str = "worst"
    own: bool = False
    run: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def source(self):
        sources = {**SOURCES, **RUN_SOURCES.get(self.run, {})}
        return sources.get(self.figure, sources.get(self.bench))

    @property
    def label(self):
        return f"{self.name} ({self.unit})" if self.unit else self.name

    @property
    def limit(self):
        text = limit_text(self.minimum, self.maximum)
        return text + " (stretch)" if self.stretch else text

    def holds(self, value):
        return within_limits(value, self.minimum, self.maximum)

    def worst(self, readings):
        if self.maximum is not None and self.minimum is None:
            return max(readings, key=lambda reading: reading.value)
        if self.minimum is not None and self.maximum is None:
            return min(readings, key=lambda reading: reading.value)
        if self.minimum is not None:
            return max(readings, key=lambda reading: max(reading.value - self.maximum,
                                                        self.minimum - reading.value))
        return max(readings, key=lambda reading: reading.value)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Reading:
    corner: str
    where: str
    value: float


@dataclass
class Run:
    name: str
    folder: Path
    config: str
    verdict: str
    corners: list
    rows: list
    readings: dict
    pending: dict
    goals: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Configuration and pending list
# -----------------------------------------------------------------------------
def read_config(path, root):
    """Corners and rows of a configuration; rows of included files are the specification's."""
    corners, rows = [], []
    try:
        loaded = load_settings(Path(path), root)
    except ConfigError as error:
        raise DatasheetError(str(error)) from None
    for file, settings, own in loaded:
        for entry in settings.get("corner", []):
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {}))))
        for entry in settings.get("spec", []):
            if "." not in entry.get("figure", ""):
                raise DatasheetError(f"{file}: row {entry.get('name')} has no figure BENCH.NAME")
            rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"),
                            entry.get("max"), bool(entry.get("stretch", False)), tuple(entry.get("corners", ())),
                            entry.get("reason", ""), int(entry.get("samples", 0)),
                            entry.get("statistic", "worst"), own, Path(path).stem))

    rows.sort(key=lambda row: row.own)
    for row in rows:
        if row.source is None:
            raise DatasheetError(f"row {row.name}: bench {row.bench} has no source in hued/datasheet.py")
    return corners, rows


def read_goals(path, root):
    """Bounds of each [[goal]] as {figure: (minimum, maximum)}."""
    try:
        loaded = load_settings(Path(path), root)
    except ConfigError as error:
        raise DatasheetError(str(error)) from None
    return {entry["figure"]: (entry.get("min"), entry.get("max"))
            for _, settings, _ in loaded for entry in settings.get("goal", []) if "figure" in entry}


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    entries = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries[key] = reason.strip()
    return entries


def pending_reason(entries, run, row):
    """Reason of the first signoff/pending key that covers NAME:spec:ROW, or None."""
    for key, reason in entries.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(run, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, ":".join(parts[2:])):
            return reason
    return None


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def read_values(path, rows, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values at {path}: the run did not finish or was never made")
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    if not table or table[0] != CSV_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(CSV_HEADER)}")

    units = {row.name: row.unit for row in rows}
    readings = {row.name: [] for row in rows}
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(CSV_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, not {len(CSV_HEADER)}")
        name, where, text, unit, _ = line
        if name not in units:
            raise DatasheetError(f"{path}, line {number}: row {name!r} is in no row of the configuration")
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if corner not in corners:
            raise DatasheetError(f"{path}, line {number}: {where!r} names no corner of the configuration")
        try:
            value = finite_value(text)
        except ValueError as error:
            raise DatasheetError(f"{path}, line {number}: row {name}: {error}") from None
        if unit != units[name]:
            raise DatasheetError(f"{path}, line {number}: unit {unit!r}, but row {name} is in {units[name]!r}")
        readings[name].append(Reading(corner, where, value))
    return readings


def read_report(path, name):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path} is the report of run {report.get('name')!r}, not {name!r}")
    if report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path} gives no verdict")
    return report


def check_report(report, run, path):
    """The report must agree with the values of the same run."""
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    figures = report.get("figures", {})
    for row in run.rows:
        readings = run.readings[row.name]
        figure = figures.get(f"spec.{row.name}", figures.get(f"spec.{row.name}.schematic"))
        if figure is not None and ((row.minimum is None) != (row.maximum is None) or len(readings) == 1):
            if not readings or not math.isclose(figure, row.worst(readings).value, rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"{path} gives {row.name} = {figure}, which values.csv does not hold as its "
                                     "worst, so the two files are from different runs")
        item = items.get(row.name)
        if item is None or not readings:
            continue
        met = all(row.holds(reading.value) for reading in readings)
        if item["status"] == "pass" and not met:
            raise DatasheetError(f"{path} passes {row.name}, but its values miss the limit ({row.limit})")
        if item["status"] == "fail" and met and not item.get("pending") and f"{row.name}/schematic" not in items:
            raise DatasheetError(f"{path} fails {row.name} ({item.get('text', '')}), though its values meet the limit")


def read_run(folder, root, pending):
    folder = Path(folder)
    name = folder.name
    config = f"signoff/{name}.toml"
    corners, rows = read_config(root / config, root)
    readings = read_values(folder / "spec" / "values.csv", rows, [corner.name for corner in corners])
    report = read_report(folder / "report.json", name)
    run = Run(name, folder, config, f"SIGNOFF {report['verdict']}", corners, rows, readings, {},
              read_goals(root / config, root))
    check_report(report, run, folder / "report.json")

    for row in rows:
        reason, key = pending_reason(pending, name, row.name), row.name
        if reason is None and row.stretch and not readings[row.name]:
            # A stretch row gates nothing and has no key of its own, so it
            # takes the reason of the binding row on the same figure.
            for other in rows:
                if other.figure == row.figure and not other.stretch:
                    reason, key = pending_reason(pending, name, other.name), other.name
                    if reason is not None:
                        break
        if reason is None and not readings[row.name]:
            raise DatasheetError(f"row {row.name} has no line in {folder / 'spec' / 'values.csv'} "
                                 f"and no entry in signoff/pending")
        if reason is not None:
            run.pending[row.name] = (reason, key)
    return run


def source_commit(root):
    """Short commit of the tree, with +changes when a source folder differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *SOURCE_FOLDERS], cwd=root, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"can't read the commit of {root}: {error}") from None
    if not commit:
        raise DatasheetError(f"git gives no commit for {root}")
    return commit + "+changes" * bool(changes)


# -----------------------------------------------------------------------------
# Table contents
# -----------------------------------------------------------------------------
def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def shortened(reason):
    words = reason.split(";")[0].split()
    return " ".join(words[:REASON_WORDS]) + " ..." * (len(words) > REASON_WORDS)


def cell(row, readings):
    if not readings:
        return ""
    worst = row.worst(readings)
    statistic = re.fullmatch(r"[^,]+, (.+ of \d+ samples)", worst.where)
    if statistic:
        return f"{number(worst.value)} ({statistic[1]})"
    if len(readings) > 1:
        return f"{number(worst.value)} (worst of {len(readings)})"
    return number(worst.value)


def status(row, readings, pending):
    """Met or not, and the pending reason as (reason, row whose key holds it)."""
    words = []
    if readings and row.minimum is None and row.maximum is None:
        words.append("measured")
    elif readings:
        words.append("met" if all(row.holds(reading.value) for reading in readings) else "not met")
    if pending is not None:
        reason, key = pending
        words.append(f"open{f' as {key}' * (key != row.name)} in signoff/pending ({shortened(reason)})")
    text = ", ".join(words)
    return f"stretch, {text}" if row.stretch else text


def judged_at(row, readings, corners):
    """Corners at which a row is judged, the typical one alone for mismatch."""
    names = [corner.name for corner in corners]
    if row.corners:
        return [name for name in names if name in row.corners]
    if row.samples:
        return sorted({reading.corner for reading in readings}, key=names.index) \
            or [corner.name for corner in corners if corner.process == "tt"]
    return names


def note(row, readings, corners):
    """Why a row leaves some corners empty, as (what, names), or None."""
    at = " and ".join(judged_at(row, readings, corners))
    if row.samples:
        return f"the {row.statistic} of {row.samples} mismatch samples at {at}", row.name
    if row.corners and set(row.corners) != {corner.name for corner in corners}:
        return f"judged at {at} alone ({row.reason})", row.name
    return None


def table(run, own):
    """Header, lines and notes of one table of a run."""
    names = [corner.name for corner in run.corners]
    header = ["row", "limit", "from", *names, "status"]
    lines, notes = [], {}
    for row in [row for row in run.rows if row.own == own]:
        readings = run.readings[row.name]
        figures = [cell(row, [reading for reading in readings if reading.corner == name]) for name in names]
        if not readings:
            figures = ["not measured" if name in judged_at(row, readings, run.corners) else "" for name in names]
        lines.append([row.label, row.limit, row.source, *figures, status(row, readings, run.pending.get(row.name))])
        if found := note(row, readings, run.corners):
            notes.setdefault(found[0], []).append(found[1])
    sentences = [f"{' and '.join(rows)} {'are' if len(rows) > 1 else 'is'} {what}." for what, rows in notes.items()]
    return header, lines, sentences


def introduction(run, own, commit, code):
    whose = "the project's own rows" if own else "the specification's rows"
    return (f"The table below holds {whose} of {code(f'signoff run {run.config}')} (run {run.name}) "
            f"at commit {commit}, whose last line was {run.verdict}.")


def tables(runs):
    for run in runs:
        for own in (False, True):
            if any(row.own == own for row in run.rows):
                yield run, own


# -----------------------------------------------------------------------------
# Markdown and reStructuredText
# -----------------------------------------------------------------------------
def markdown(runs, commit):
    out = []
    for run, own in tables(runs):
        header, lines, notes = table(run, own)
        out += [introduction(run, own, commit, lambda text: f"`{text}`"), ""]
        for line in [header, ["---"] * len(header), *lines]:
            out.append("| " + " | ".join(text.replace("|", r"\|") for text in line) + " |")
        out.append("")
        if notes:
            out += [f"- {text}" for text in notes] + [""]
    return "\n".join(out).rstrip("\n") + "\n"


def rst_text(text):
    return re.sub(r"([\\*`|])", r"\\\1", text)


def rst_list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        for index, text in enumerate(map(rst_text, line)):
            out.append(("   * - " if index == 0 else "     - ") + text if text else ("   * -" if index == 0 else "     -"))
    return out


def restructured(runs, commit):
    out = []
    for run, own in tables(runs):
        header, lines, notes = table(run, own)
        out += [introduction(run, own, commit, lambda text: f"``{text}``"), ""]
        out += rst_list_table(header, lines, [20, 10, 14] + [9] * len(run.corners) + [29])
        out.append("")
        if notes:
            out += [f"- {rst_text(text)}" for text in notes] + [""]
    return "\n".join(out).rstrip("\n") + "\n"


def corner_table(corners):
    header = ["corner", "process", "supply (V)", "temperature (C)", "R and C", "vcm, vrefp, vrefn (V)"]
    lines = []
    for corner in corners:
        passives = "typical" if corner.res == corner.cap == "typ" else \
            corner.res if corner.res == corner.cap else f"R {corner.res}, C {corner.cap}"
        levels = ", ".join(f"{corner.params[name]:g}" for name in ("vcm", "vrefp", "vrefn") if name in corner.params)
        lines.append([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", passives, levels])
    return "\n".join(rst_list_table(header, lines, [16, 14, 14, 18, 14, 24])) + "\n"


def full_scale(run, corner):
    """Differential full scale in volts, vrefp - vrefn at the corner."""
    params = next((entry.params for entry in run.corners if entry.name == corner), {})
    if "vrefp" not in params or "vrefn" not in params:
        raise DatasheetError(f"corner {corner} of {run.config} sets no vrefp and vrefn, so the offset has no full scale")
    return float(params["vrefp"]) - float(params["vrefn"])


def offset_rows(runs):
    """The run and rows that hold the statistics of the first amplifier's offset."""
    found = [(run, row) for run in runs for row in run.rows
             if row.figure == OFFSET_FIGURE and row.statistic in OFFSET_STATISTICS]
    if not any(row.statistic == "sigma" for _, row in found):
        raise DatasheetError(f"no run has a row with the sigma of {OFFSET_FIGURE}, which the offset table needs")
    if len({run.name for run, _ in found}) > 1:
        raise DatasheetError(f"rows on {OFFSET_FIGURE} are in more than one run")
    if wrong := [row.name for _, row in found if row.unit != "mV"]:
        raise DatasheetError(f"row {wrong[0]} is not in mV, as the offset table is")
    rows = sorted((row for _, row in found), key=lambda row: OFFSET_STATISTICS.index(row.statistic))
    return found[0][0], rows


def offset_table(runs, commit):
    """Introduction and table of the converter's offset in mV and in ppm of full scale."""
    run, rows = offset_rows(runs)
    header = ["quantity", "mV", "ppm of full scale", "goal (mV)"]
    lines, samples = [], set()
    for row in rows:
        readings = run.readings[row.name]
        goal = run.goals.get(f"spec.{row.name}")
        bound = limit_text(*goal) if goal else ""
        if not readings:
            lines.append([f"offset, {row.statistic}", "not measured", "", bound])
            continue
        if len(readings) > 1:
            raise DatasheetError(f"row {row.name} has {len(readings)} values, and the offset table takes one")
        reading = readings[0]
        match = re.fullmatch(r"([^,]+), \S+ of (\d+) samples", reading.where)
        if not match:
            raise DatasheetError(f"row {row.name} is at {reading.where!r}, which is no statistic of samples")
        samples.add(f"{match[2]} mismatch samples at {match[1]}")
        ppm = reading.value * 1e3 / full_scale(run, reading.corner)
        lines.append([f"offset, {row.statistic}", number(reading.value), number(ppm), bound])

    taken = f" with {' and '.join(sorted(samples))}" if samples else ""
    intro = (f"The table below gives the offset from ``signoff run {run.config}`` (run {run.name}) at commit "
             f"{commit}{taken}, on the {SOURCES[OFFSET_FIGURE.split('.')[0]]} netlist.")
    return [intro, ""] + rst_list_table(header, lines, [28, 18, 26, 28])


# -----------------------------------------------------------------------------
# Output files
# -----------------------------------------------------------------------------
def datasheet(template, runs, commit):
    template = Path(template)
    try:
        text = template.read_text()
    except OSError as error:
        raise DatasheetError(f"can't read the template {template}: {error}") from None

    # the template's own banner comment is replaced by the generated one
    lines = text.splitlines()
    if lines and lines[0] == "..":
        lines = lines[lines.index("") + 1:] if "" in lines else []
    for placeholder in PLACEHOLDERS:
        if lines.count(placeholder) != 1:
            raise DatasheetError(f"{template} must hold the line {placeholder} exactly once")
    if stray := [line for line in lines if re.search(r"@\w+@", line) and line not in PLACEHOLDERS]:
        raise DatasheetError(f"{template} holds an unknown placeholder: {stray[0]!r}")

    rule = "   " + "=" * 76
    out = ["..", rule, "   datasheet.rst : Hued datasheet", rule,
           f"   Generated by hued/datasheet.py from {template} and the values files",
           "   below, with the report.json beside each. Do not edit by hand.",
           *[f"     {run.folder / 'spec' / 'values.csv'}" for run in runs], ""]
    fills = {"@corners@": corner_table(runs[0].corners).rstrip("\n"), "@results@": restructured(runs, commit).rstrip("\n"),
             "@offset@": "\n".join(offset_table(runs, commit))}
    out += [fills.get(line, line) for line in lines]
    return "\n".join(out).rstrip("\n") + "\n"


def readme(text, runs, commit):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"the README must hold {BEGIN} and then {END}, once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    sources = " and ".join(f"{run.folder / 'spec' / 'values.csv'}" for run in runs)
    block = f"\n<!-- from {sources}; do not edit by hand -->\n\n{markdown(runs, commit)}\n"
    return head + BEGIN + block + END + tail


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and the README results from signoff runs.")
    parser.add_argument("runs", nargs="+", help="folders of signoff runs (build/signoff/NAME)")
    parser.add_argument("--root", default=".", help="project root, which holds signoff/")
    parser.add_argument("--template", default="doc/datasheet.rst.in")
    parser.add_argument("--output", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--readme-output", help="where to write the README (default: in place)")
    parser.add_argument("--commit", help="commit to name in place of the tree's own")
    args = parser.parse_args(argv)

    root = Path(args.root)
    try:
        pending = read_pending(root / "signoff" / "pending")
        runs = [read_run(folder, root, pending) for folder in args.runs]
        commit = args.commit or source_commit(root)
        sheet = datasheet(args.template, runs, commit)
        try:
            text = Path(args.readme).read_text()
        except OSError as error:
            raise DatasheetError(f"can't read {args.readme}: {error}") from None
        results = readme(text, runs, commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    write(args.output, sheet)
    write(args.readme_output or args.readme, results)
    print(f"wrote {args.output} and {args.readme_output or args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
