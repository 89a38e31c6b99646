# =============================================================================
# transfer.py : first integrator's charge per cycle over level and code
# =============================================================================
"""The first integrator's step in each cycle, measured on transistors with
forced codes, as the behavioural model takes it.

The ideal step is x1[n+1] - x1[n] = a1 (u - v[n]). benches/model_transfer1.sp
holds the input at a few DC levels and forces at each level the codes that
the ideal loop makes there, so every step is one that the loop makes near
that input. The error of a cycle is its step minus the ideal one, with x1
read at the falling clock edges, where the first integrator holds the charge
of the phase 2 before. The table keeps, for each level and code, the mean
error over the cycles after the first few at the level, and one toggle term:
half the difference of a zero code's error between the two states of the
split DAC's toggle, signed so that the error is toggle_fs more with the
toggle high."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hued.bitstream import WaveformError, crossings, read_waveform

A1           = 0.5
LEVELS_FS    = (-0.85, -0.5, -0.25, 0.0, 0.25, 0.5, 0.85)
LEAD         = 16
PER_LEVEL    = 16
SKIP         = 3
PERIOD_S     = 50e-9
DECISION_S   = 10e-9
EDGE_S       = 0.2e-9
LEVEL_STEP_S = 35e-9
THRESHOLD_FS = 0.25
COLUMNS      = ("time", "v(clk)", "v(up)", "v(dn)", "v(vrefp)", "v(vrefn)",
                "v(x1p)", "v(x1n)", "v(xdac.tog)")
CODES        = (-1, 0, 1)
KEYS         = {-1: "minus_fs", 0: "zero_fs", 1: "plus_fs"}


class TransferError(Exception):
    pass


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
def schedule(levels=LEVELS_FS, lead=LEAD, per_level=PER_LEVEL):
    """Input level and code of every cycle: zero codes at zero input for the
    lead, then at each level the codes of the ideal loop, which runs on from
    one level to the next so that its states stay bounded."""
    inputs, codes = [0.0] * lead, [0] * lead
    x1 = x2 = 0.0
    for level in levels:
        for _ in range(per_level):
            v = 1 if x2 > THRESHOLD_FS else (-1 if x2 < -THRESHOLD_FS else 0)
            inputs.append(float(level))
            codes.append(v)
            x2 += A1 * x1 + 0.5 * level - 0.5 * v
            x1 += A1 * (level - v)
    return inputs, codes


def code_points(bits):
    """PWL points of a code line: each change 10 ns after its cycle's rising
    clock edge, a 0.2 ns edge, the level as a fraction of vdd."""
    points = [(0.0, 0)]
    last = 0
    for cycle, bit in enumerate(bits):
        if bit != last:
            time = cycle * PERIOD_S + DECISION_S
            points += [(time, last), (time + EDGE_S, bit)]
            last = bit
    return points


def input_points(inputs, sign):
    """PWL points of one input pin about vcm: each level change late in the
    phase 2 before its first cycle, while the input switches are open."""
    points = [("0", "0"), ("{t_ramp}", "{vcm}")]
    last = 0.0
    for cycle, level in enumerate(inputs):
        if level != last:
            time = (cycle - 1) * PERIOD_S + LEVEL_STEP_S
            points += [(f"{time * 1e9:.3f}n", f"{{vcm + {sign * last / 2:.4f}}}"),
                       (f"{(time + EDGE_S) * 1e9:.3f}n", f"{{vcm + {sign * level / 2:.4f}}}")]
            last = level
    return points


def wrap(name, nodes, points):
    """A PWL source over continuation lines of a few points each."""
    lines = [f"{name} {nodes} pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{time} {value}" for time, value in points[start:start + 4]))
    lines.append("+ )")
    return lines


def stimulus(levels=LEVELS_FS, lead=LEAD, per_level=PER_LEVEL):
    inputs, codes = schedule(levels, lead, per_level)
    up = [1 if code == 1 else 0 for code in codes]
    dn = [1 if code == -1 else 0 for code in codes]
    lines = [
        "* " + "=" * 77,
        "* transfer_codes.inc : forced codes and input levels of model_transfer1",
        "* " + "=" * 77,
        "* Written by `python3 -m hued.transfer --write-stimulus benches/transfer_codes.inc`",
        "* from hued/transfer.py; do not edit by hand.",
        f"* levels {' '.join(f'{level:g}' for level in levels)} FS, {per_level} cycles each, "
        f"after {lead} cycles of zero codes",
        f".param t_stop = {((len(codes) + 1) * PERIOD_S) * 1e9:.1f}n",
        "",
    ]
    lines += wrap("vup_src", "up_pin 0", [(f"{t * 1e9:.3f}n", f"{{{b} * vdd}}") for t, b in code_points(up)])
    lines += wrap("vdn_src", "dn_pin 0", [(f"{t * 1e9:.3f}n", f"{{{b} * vdd}}") for t, b in code_points(dn)])
    lines += wrap("vinp_src", "inp_pin 0", input_points(inputs, 1))
    lines += wrap("vinn_src", "inn_pin 0", input_points(inputs, -1))
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Transfer:
    """x1 error of one cycle beyond a1 (u - v), in FS, by DC level and code,
    and the toggle term of a zero code."""
    a1: float
    levels_fs: tuple
    minus_fs: tuple
    zero_fs: tuple
    plus_fs: tuple
    toggle_fs: float
    measured_on: str

    def column(self, code):
        return {-1: self.minus_fs, 0: self.zero_fs, 1: self.plus_fs}[code]

    def error(self, level_fs, code, toggle):
        """Error of a cycle at the input level_fs with code and toggle state,
        linear between the levels and held beyond the ends."""
        value = float(np.interp(level_fs, self.levels_fs, self.column(code)))
        if code == 0:
            value += self.toggle_fs if toggle else -self.toggle_fs
        return value

    def as_dict(self):
        return {"a1": self.a1, "levels_fs": list(self.levels_fs), "minus_fs": list(self.minus_fs),
                "zero_fs": list(self.zero_fs), "plus_fs": list(self.plus_fs),
                "toggle_fs": self.toggle_fs, "measured_on": self.measured_on}


def finite_list(table, key, length, where):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != length:
        raise TransferError(f"{where}{key} must be a list of {length} numbers")
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransferError(f"{where}{key} holds {value!r}, not a finite number")
        out.append(float(value))
    return tuple(out)


def from_dict(table, where=""):
    names = ("a1", "levels_fs", "minus_fs", "zero_fs", "plus_fs", "toggle_fs", "measured_on")
    if not isinstance(table, dict):
        raise TransferError(f"{where or 'the transfer'} is not an object")
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        raise TransferError(f"{where}{(missing or unknown)[0]} is {'missing' if missing else 'unknown'}")
    levels = table["levels_fs"]
    if not isinstance(levels, list) or len(levels) < 2:
        raise TransferError(f"{where}levels_fs must list at least two levels")
    levels = finite_list(table, "levels_fs", len(levels), where)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise TransferError(f"{where}levels_fs must rise")
    scalars = {}
    for name in ("a1", "toggle_fs"):
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransferError(f"{where}{name} is not a finite number")
        scalars[name] = float(value)
    if not 0.0 < scalars["a1"] < 1.0:
        raise TransferError(f"{where}a1 = {scalars['a1']} is not a capacitor ratio")
    if not isinstance(table["measured_on"], str) or not table["measured_on"].strip():
        raise TransferError(f"{where}measured_on must name the netlists measured")
    if "=" in table["measured_on"] or ":" in table["measured_on"]:
        raise TransferError(f"{where}measured_on holds '=' or ':', which a log line would read as a figure")
    return Transfer(a1=scalars["a1"], levels_fs=levels,
                    minus_fs=finite_list(table, "minus_fs", len(levels), where),
                    zero_fs=finite_list(table, "zero_fs", len(levels), where),
                    plus_fs=finite_list(table, "plus_fs", len(levels), where),
                    toggle_fs=scalars["toggle_fs"], measured_on=table["measured_on"].strip())


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def cycle_errors(wave, vdd, inputs, codes, lead=LEAD):
    """Level, code, toggle and x1 error of every cycle after the lead and
    the first SKIP cycles of its level, x1 in FS of the reference at the
    falling edge. The last cycle of a level is left out too, because the
    input steps to the next level in its phase 2 and couples into the
    summing nodes through the wiring."""
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise TransferError(f"the waveform has no column {missing[0]}")
    time = wave["time"]
    falls = crossings(time, wave["v(clk)"], vdd / 2, rising=False)
    cycle = np.rint((falls - PERIOD_S / 2) / PERIOD_S).astype(int)
    if len(falls) == 0 or np.any(np.abs(falls - (cycle + 0.5) * PERIOD_S) > 0.1 * PERIOD_S):
        raise TransferError("the falling clock edges are not at the middle of each cycle")
    if cycle[-1] < len(codes):
        raise TransferError(f"the run ends at cycle {cycle[-1]}, {len(codes)} cycles forced")

    scale = np.interp(falls, time, wave["v(vrefp)"] - wave["v(vrefn)"])
    x1 = np.interp(falls, time, wave["v(x1p)"] - wave["v(x1n)"]) / scale
    up = np.interp(falls, time, wave["v(up)"]) > vdd / 2
    dn = np.interp(falls, time, wave["v(dn)"]) > vdd / 2
    toggle = np.interp(falls, time, wave["v(xdac.tog)"]) > vdd / 2
    state = {c: (x, u, d, t) for c, x, u, d, t in zip(cycle, x1, up, dn, toggle)}

    rows = []
    for n in range(lead + SKIP, len(codes)):
        if n not in state or n + 1 not in state:
            raise TransferError(f"no falling edge in cycle {n} or {n + 1}")
        x_now, up_now, dn_now, toggle_now = state[n]
        if int(up_now) - int(dn_now) != codes[n]:
            raise TransferError(f"cycle {n} holds code {int(up_now) - int(dn_now)}, {codes[n]} forced")
        if inputs[n] != inputs[n - SKIP] or n + 1 < len(codes) and inputs[n + 1] != inputs[n]:
            continue
        error = (state[n + 1][0] - x_now) - A1 * (inputs[n] - codes[n])
        rows.append((inputs[n], codes[n], bool(toggle_now), float(error)))
    return rows


def extend(found, levels):
    """Values at every level from those found: a level without its own is
    extended along the line through the two nearest found levels, because
    the error of a code moves smoothly with the size of its step, and a
    code found at one level alone keeps that value."""
    known = sorted(found)
    values = []
    for level in levels:
        if level in found:
            values.append(float(found[level]))
            continue
        if len(known) == 1:
            values.append(float(found[known[0]]))
            continue
        near = sorted(known, key=lambda other: abs(other - level))[:2]
        (l0, v0), (l1, v1) = sorted((other, found[other]) for other in near)
        values.append(float(v0 + (v1 - v0) * (level - l0) / (l1 - l0)))
    return tuple(values)


def table(rows, levels=LEVELS_FS, measured_on=""):
    """Mean error by level and code, extended to the levels where a code
    does not occur. The toggle term comes first, from the zero codes of
    every level where both states occur, and each zero code's error is
    taken without it."""
    halves = []
    for level in levels:
        high = [e for u, c, t, e in rows if u == level and c == 0 and t]
        low = [e for u, c, t, e in rows if u == level and c == 0 and not t]
        if high and low:
            halves.append((np.mean(high) - np.mean(low)) / 2)
    if not halves:
        raise TransferError("no level has zero codes in both toggle states")
    toggle = float(np.mean(halves))

    columns = {}
    for code in CODES:
        found = {}
        for level in levels:
            errors = [e - (toggle if t else -toggle) * (code == 0)
                      for u, c, t, e in rows if u == level and c == code]
            if errors:
                found[level] = float(np.mean(errors))
        if not found:
            raise TransferError(f"code {code} occurs at no level")
        columns[code] = extend(found, levels)
    return Transfer(a1=A1, levels_fs=tuple(float(level) for level in levels), minus_fs=columns[-1],
                    zero_fs=columns[0], plus_fs=columns[1], toggle_fs=toggle, measured_on=measured_on)


def measure(path, vdd, measured_on, levels=LEVELS_FS, lead=LEAD, per_level=PER_LEVEL):
    inputs, codes = schedule(levels, lead, per_level)
    try:
        wave = read_waveform(path, COLUMNS)
    except WaveformError as error:
        raise TransferError(str(error)) from None
    return table(cycle_errors(wave, vdd, inputs, codes, lead), levels, measured_on)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="first integrator's measured transfer")
    parser.add_argument("--write-stimulus", help="write the forced codes and levels to this file")
    parser.add_argument("--waveform", help="measure the table from this run of model_transfer1")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)

    if args.write_stimulus:
        Path(args.write_stimulus).write_text(stimulus())
    if args.waveform:
        try:
            found = measure(args.waveform, args.vdd, "the waveform given")
        except TransferError as error:
            print(f"transfer: {error}", file=sys.stderr)
            return 1
        print(json.dumps(found.as_dict(), indent=2))
    if not (args.write_stimulus or args.waveform):
        parser.error("give --write-stimulus or --waveform")
    return 0


if __name__ == "__main__":
    sys.exit(main())
