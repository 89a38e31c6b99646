# =============================================================================
# spice.py : ngspice decks run from a signoff command bench
# =============================================================================
"""A command bench gets the corner's models in $SIGNOFF_HEADER and the cells
in $SIGNOFF_NETLIST. The decks under benches/ are written as plain decks, so
they are copied into the run folder with both included ahead of their own
lines, and with every relative include made absolute."""

import os
import re
import subprocess
import threading
from pathlib import Path

from hued.config import finite_value

ROOT = Path(__file__).resolve().parent.parent

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=", re.IGNORECASE)


class SpiceError(Exception):
    pass


# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
def corner_environment():
    """The corner that signoff runs the command at."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def without_cells(path, cells):
    """The lines of a SPICE file with the subcircuits named in cells left out."""
    kept, skipping = [], False
    for line in Path(path).read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in cells:
            skipping = True
        if not skipping:
            kept.append(line)
        elif re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
            skipping = False
    return kept


def write_whole(path, text):
    """Writes text to path under a name of this thread's first, then renames
    it, so that another process reading path sees the old file or the new
    one, never half of one."""
    path = Path(path)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def prepare_deck(deck, header, netlist, folder, parameters=None):
    """Writes deck into folder behind the header and netlist includes. A
    subcircuit of an included file that the netlist also defines is left
    out, because the netlist holds that cell as signoff built it (the drawn
    leaves): a file of such cells alone is dropped, and a file with others
    is copied into folder without them. Each entry of parameters replaces
    the value of the deck's own .param line of that name, which must be
    there."""
    parameters = dict(parameters or {})
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    if not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    cells = subcircuits(netlist)
    lines = deck.read_text().splitlines()

    out = [lines[0], f".include {header}", f".include {netlist}"]
    unset = set(parameters)
    for line in lines[1:]:
        match = PARAM.match(line)
        if match and match.group(1) in parameters:
            name = match.group(1)
            line = f".param {name} = {parameters[name]}"
            unset.discard(name)
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = ROOT / target
            if not target.is_file():
                raise SpiceError(f"{deck.name} includes {target}, which is missing")
            held = subcircuits(target) & cells
            if held and held == subcircuits(target):
                out.append(f"* {line.strip()} : held by the netlist")
                continue
            if held:
                # Benches that share a folder write the same copy.
                copy = Path(folder) / f"{target.stem}.rest{target.suffix}"
                write_whole(copy, "\n".join(without_cells(target, held)) + "\n")
                out.append(f"* {line.strip()} : {', '.join(sorted(held))} held by the netlist")
                target = copy.resolve()
            line = f".include {target}"
        out.append(line)

    if unset:
        raise SpiceError(f"{deck.name} has no .param line for " + ", ".join(sorted(unset)))

    path = Path(folder) / deck.name
    path.write_text("\n".join(out) + "\n")
    return path


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, the last one of a name
    winning. A value that does not parse as a finite number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = finite_value(value)
        except ValueError as error:
            raise SpiceError(f"figure {name}: {error}") from None
    return figures


def run_deck(path, wanted):
    """Runs one deck in batch mode in its own folder and returns the wanted
    figures. ngspice exits 0 after many errors, so its log is checked too."""
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {path.name} (see {log})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "measure" in lowered and "failed" in lowered:
            raise SpiceError(f"{path.name}: {line.strip()}")
    figures = parse_figures(text)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError(f"{path.name} printed no " + ", ".join(missing) + f" (see {log})")
    return {name: figures[name] for name in wanted}
