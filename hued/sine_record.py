# =============================================================================
# sine_record.py : record of the -6 dBFS sine runs
# =============================================================================
"""Writes doc/sine.rst from the runs that `make sine` leaves, one signoff sim
run of modulator_sine for each corner. The figures come from each run's
post.log, which hued/sine.py writes. The log of each run gives the cause of
a run that failed."""

import argparse
import math
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from hued import sine
from hued.bitstream import WaveformError
from hued.crossings import FIGURE, FINAL_LINE, SUMMARY, RecordError, read_config, read_source, table

BENCH = "modulator_sine"
PRINTED = re.compile(r"(\w+) = (\S+)")
HARMONICS = [("fundamental_fs", "Fundamental (FS)", ".5f"),
             ("fundamental_phase_deg", "Phase (deg)", ".3f"),
             ("hd2_dbc", "HD2 (dBc)", ".1f"),
             ("hd3_dbc", "HD3 (dBc)", ".1f"),
             ("hd4_dbc", "HD4 (dBc)", ".1f"),
             ("hd5_dbc", "HD5 (dBc)", ".1f"),
             ("sndr_hd_db", "SNDR from HD2 and HD3 (dB)", ".1f"),
             ("decision_errors", "Decision errors", ".0f"),
             ("decision_band_fs", "Decision band (FS)", ".4f")]
STATES = [(f"{name}_{part}", f"{name} {label}", form)
          for name in ("x1", "x2")
          for part, label, form in (("peak_fs", "peak (FS)", ".3f"), ("mean_fs", "mean (FS)", ".4f"),
                                    ("cm_peak_v", "CM peak (V)", ".3f"), ("cm_mean_v", "CM mean (V)", ".3f"))]
FROM_STATES = [(f"integrator{i}_hd{k}_dbc", f"integrator{i} HD{k} (dBc)", ".1f") for i in (1, 2) for k in (2, 3)] + \
              [("sndr_states_db", "SNDR from the four (dB)", ".1f")]
EXPECTED = ["input_fs"] + [name for name, _, _ in HARMONICS + STATES + FROM_STATES]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def read_figures(path):
    """The figures that hued/sine.py printed, or None with the cause."""
    path = Path(path)
    if not path.is_file():
        return None, f"no {path.name}"
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    figures = {}
    for line in lines:
        match = PRINTED.fullmatch(line)
        if not match:
            return None, line
        try:
            value = float(match[2])
        except ValueError:
            return None, f"unreadable figure: {line}"
        if not math.isfinite(value):
            return None, f"figure not finite: {line}"
        figures[match[1]] = value
    if missing := [name for name in EXPECTED if name not in figures]:
        return None, f"{path.name} has no {missing[0]}"
    return figures, ""


def read_run(folder, corner):
    """(figures, "") for a run that finished, or (None, cause)."""
    log = folder / f"{corner}.log"
    if not log.is_file():
        return None, f"no log at {log}"
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(FINAL_LINE):
        return None, f"{log} does not end with signoff's closing line, so the run did not finish"

    summaries = [summary for summary in map(SUMMARY.fullmatch, lines) if summary and summary[1] == BENCH]
    if not summaries:
        return None, f"{log} has no line for bench {BENCH}"
    for summary in summaries:
        if summary[2] != corner:
            return None, f"{log} holds a run at {summary[2]}, not {corner}"
        text = re.sub(r" and \d+ more$", "", summary[3])
        if not all(FIGURE.fullmatch(item) for item in text.split(", ")):
            return None, summary[3]
    return read_figures(folder / corner / "spec" / BENCH / corner / "post.log")


def deck_parameter(deck, name):
    match = re.search(rf"^\.param {name}=(\S+)$", Path(deck).read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{deck} sets no {name}")
    return float(match[1])


def reread(folder, corner):
    """Reads a run's saved waveform again with hued/sine.py as it is now and
    writes its post.log, at the supply and vcm of the run's own deck."""
    run = Path(folder) / corner / "spec" / BENCH / corner
    vdd, vcm = (deck_parameter(run / "run.sp", name) for name in ("vdd", "vcm"))
    try:
        result = sine.measure(sine.read_waveform(run / "waveform.txt", sine.COLUMNS), vdd, vcm)
    except WaveformError as error:
        raise RecordError(f"{corner}: {error}") from None
    (run / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in sine.figures(result).items()))


def reread_note(folder):
    """The reread lines of source.txt, as (date, commit)."""
    lines = (Path(folder) / "source.txt").read_text().splitlines()
    return [tuple(line.split()[1:3]) for line in lines if line.startswith("reread ")]


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def tree_state(changed):
    """Lines that say whether the tree was clean when the runs started."""
    if not changed:
        return ["from a tree with no uncommitted changes to the circuit, benches or code."]
    return ["from a tree with the uncommitted changes below.", "", *(f"- ``{entry}``" for entry in changed), ""]


def render(corners, runs, folder, source, command):
    lines = [
        "..",
        "   " + "=" * 76,
        "   sine.rst : harmonics of a -6 dBFS sine through the whole modulator",
        "   " + "=" * 76,
        "   Generated by hued/sine_record.py from the runs of make sine. Do not edit.",
        "",
        "=" * 32,
        "Hued harmonics of a -6 dBFS sine",
        "=" * 32,
        "",
        "1. Bench",
        "========",
        "",
        "The testbench ``benches/modulator_sine.sp`` runs the whole transistor",
        "modulator from power-up, with the drawn blocks extracted and the others",
        "as schematics. The supply, the references, vcm and the 10 uA bench",
        "current ramp up from zero over 1 us. Each input pin is driven through",
        "100 ohm from a sine of 0.25 V about vcm, the two in antiphase, which is",
        "0.5 FS differential (-6 dBFS). The sine is at 20 MHz / 1024 =",
        "19.53125 kHz and starts at the end of the ramp. The clock reaches the",
        "modulator through the kit's sky130_fd_sc_hd__clkbuf_4, and up and dn",
        "each drive a sky130_fd_sc_hd__buf_2, all powered from vdd. The run uses",
        "reltol = 1e-3, the KLU solver and a 0.5 ns step limit over 1146 cycles.",
        "",
        "``hued/sine.py`` reads the code v = up - dn at each falling clock edge",
        "and takes the 1024 codes from cycle 120, exactly one input period. The",
        "codes are filtered by a sinc4 filter by 16 (61 taps, unit gain at DC),",
        "which draws on the 60 codes before the record, and each DFT bin is",
        "divided by the filter's complex gain at that bin. The fundamental is",
        "given in FS, with its phase against the input read at the same edges.",
        "HD2 to HD5 are bins 2 to 5 against the fundamental. The SNDR counts",
        "HD2 and HD3 alone. A decision error is a code of the record that",
        "disagrees with x2 read at the same edge by more than 0.01 FS from a",
        "threshold, as in ``modulator_dc``. The decision band is the largest",
        "distance from the nearer threshold of any x2 whose code disagrees with",
        "it. A band of a few hundredths of FS is the comparators' own offset and",
        "timing, where a solver that strode over the latch edge would leave codes",
        "that disagree with x2 far from either threshold.",
        "",
        "Note that one period of the ideal loop (``hued/model.py``), read the",
        "same way, gives -87 and -91 dBc in bins 2 and 3 and -80 and -75 dBc in",
        "bins 4 and 5 for this input. An amplitude 0.1 % larger moves each of",
        "them by up to 10 dB, because they hold shaped quantization noise and no",
        "distortion. A harmonic within about 10 dB of -80 dBc is therefore not",
        "resolved by this record.",
        "",
        "2. Runs",
        "=======",
        "",
        f"``make sine`` started the runs on {source['date']}, at commit",
        f"{source['commit']},",
        *tree_state(source["changed"]),
        "Each corner was run once by the command below, with CORNER standing for",
        "its name, three corners at a time.",
        "",
        ".. code-block:: sh",
        "",
        "   " + command,
        "",
    ]
    for date, commit in source.get("reread", []):
        lines += [f"On {date}, at commit {commit}, ``python3 -m hued.sine_record --reread``",
                  "read each run's saved waveform again with ``hued/sine.py`` as it was",
                  "then and rewrote the runs' post.log, from which this record is written.", ""]
    lines += ["The corners and their run folders are listed below.", ""]
    table(lines, ["Corner", "Process", "Supply (V)", "Temperature (C)", "Run folder"],
          [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", f"``{folder}/{corner.name}``"]
           for corner in corners])

    def rows(columns):
        body = []
        for corner in corners:
            figures, _ = runs[corner.name]
            body.append([corner.name, *(format(figures[name], form) if figures else "failed"
                                        for name, _, form in columns)])
        return body

    lines += [
        "3. Harmonics",
        "============",
        "",
        "The table gives the fundamental and the harmonics of each corner's run.",
        "Failed means that the run or its reading stopped (section 6).",
        "",
    ]
    table(lines, ["Corner", *(label for _, label, _ in HARMONICS)], rows(HARMONICS))

    lines += [
        "4. Integrator states",
        "====================",
        "",
        "The codes alone do not show how hard the integrators work, so their",
        "outputs are read over the same 1024 cycles. x1 and x2 are the",
        "differential outputs in FS of vrefp - vrefn, read at the falling clock",
        "edges, where each integrator holds the charge of the phase 2 before and",
        "the switching transients have died. The peak is the largest magnitude",
        "and the mean the average over the edges. The common-mode peak is the",
        "value furthest from vcm. The table gives each corner's states.",
        "",
    ]
    table(lines, ["Corner", *(label for _, label, _ in STATES)], rows(STATES))

    lines += [
        "5. Harmonics from the states",
        "============================",
        "",
        "Each integrator's error in each cycle is its step beyond the loop",
        "equation with the codes that it was given, read at the falling edges:",
        "",
        "    e1[n] = x1[n+1] - x1[n] - a1 (u[n] - v[n])",
        "    e2[n] = x2[n+1] - x2[n] - (a2 x1[n] + b2 u[n] - c2 v[n])",
        "",
        "with all four coefficients 1/2. In band the codes follow u + e1 / a1,",
        "so the first integrator's error reaches them whole, while the second's",
        "passes the first integrator's shaping, (1 - z^-1) / (a1 a2). The table",
        "gives HD2 and HD3 of each error over the record, so referred to the",
        "codes and against the codes' fundamental, and the SNDR that the four",
        "leave together. These harmonics hold no quantization noise, which the",
        "codes of section 3 do.",
        "",
    ]
    table(lines, ["Corner", *(label for _, label, _ in FROM_STATES)], rows(FROM_STATES))

    failed = [[name, cause] for name, (figures, cause) in runs.items() if figures is None]
    if failed:
        lines += ["6. Failed runs", "==============", "", "The runs below stopped, with the cause given.", ""]
        table(lines, ["Corner", "Cause"], failed)
    return "\n".join(lines).rstrip() + "\n"


def record(config, folder, corner_names, command):
    """The record's text, and a line for each failed run."""
    folder = Path(folder)
    known = {corner.name: corner for corner in read_config(config)[0]}
    corners = [known.get(name) for name in corner_names]
    if None in corners:
        raise RecordError(f"{config} has no corner {corner_names[corners.index(None)]}")

    runs = {corner.name: read_run(folder, corner.name) for corner in corners}
    failed = [f"{name}: {cause}" for name, (figures, cause) in runs.items() if figures is None]
    source = read_source(folder / "source.txt")
    source["reread"] = reread_note(folder)
    return render(corners, runs, folder, source, command), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with source.txt, and CORNER.log and CORNER/ for each corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--config", default="signoff/sine/sine.toml")
    parser.add_argument("--output", type=Path, default=Path("doc/sine.rst"))
    parser.add_argument("--command", required=True, help="the signoff sim command, with CORNER for the corner")
    parser.add_argument("--reread", action="store_true",
                        help="read the saved waveforms again with hued/sine.py before writing the record")
    args = parser.parse_args(argv)

    if args.reread:
        try:
            for corner in args.corners:
                reread(args.runs, corner)
        except (RecordError, OSError) as error:
            print(f"sine_record: no record written: {error}", file=sys.stderr)
            return 2
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        with open(args.runs / "source.txt", "a") as note:
            note.write(f"reread {stamp} {commit or 'unknown'}\n")

    # the record is written with its failed runs, then the status tells of them
    try:
        text, failed = record(args.config, args.runs, args.corners, " ".join(args.command.split()))
    except RecordError as error:
        print(f"sine_record: no record written: {error}", file=sys.stderr)
        return 2
    args.output.write_text(text)
    print("\n".join(f"sine_record: failed run, {line}" for line in failed), file=sys.stderr, end="\n" * bool(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
