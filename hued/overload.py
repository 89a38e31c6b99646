# =============================================================================
# overload.py : recovery of the modulator from overload
# =============================================================================
"""Reads the waveform of an overload deck and prints how the loop came back:
the largest states, and the cycles after the end of the overload until the
states stay inside their limits and the bitstream mean stays near the input.

Codes and states are read at each falling clock edge, as in bitstream.py."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hued.bitstream import WaveformError, codes_at, crossings, read_waveform

# Far above the states of a settled loop at 0.25 FS (about 0.5 FS), far below
# the rails (1.8 FS)
STATE_LIMIT_FS = 0.75
MEAN_WINDOW = 64
MEAN_TOLERANCE_FS = 0.02

# the last cycles of the run, over which a DC input is tracked
TAIL = 256


@dataclass
class Cycles:
    """Per-cycle values at each falling clock edge."""
    codes: np.ndarray
    x1_fs: np.ndarray
    x2_fs: np.ndarray
    input_fs: np.ndarray


@dataclass
class Recovery:
    x1_peak_fs: float
    x2_peak_fs: float
    states_cycles: int
    mean_cycles: int


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def per_cycle(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    falls = crossings(time, wave["v(clk)"], half, rising=False)
    if len(falls) < 2:
        raise WaveformError("fewer than two falling clock edges")
    scale = np.interp(falls, time, wave["v(vrefp)"] - wave["v(vrefn)"])
    if np.any(scale <= 0):
        raise WaveformError("the reference is not positive at a falling edge")

    def differential(positive, negative):
        return np.interp(falls, time, wave[positive] - wave[negative]) / scale

    return Cycles(codes=codes_at(time, wave["v(up)"], wave["v(dn)"], half, falls),
                  x1_fs=differential("v(xdut.x1p)", "v(xdut.x1n)"),
                  x2_fs=differential("v(xdut.x2p)", "v(xdut.x2n)"),
                  input_fs=differential("v(inp)", "v(inn)"))


# -----------------------------------------------------------------------------
# Recovery
# -----------------------------------------------------------------------------
def states_recovery(x1_fs, x2_fs, limit=STATE_LIMIT_FS):
    """Cycles from the first given one until both states stay inside the
    limit to the end. Fails if they never do."""
    outside = (np.abs(x1_fs) > limit) | (np.abs(x2_fs) > limit)
    if outside[-1]:
        raise WaveformError("a state is still outside its limit at the last cycle")
    last = np.nonzero(outside)[0]
    return int(last[-1] + 1) if len(last) else 0


def mean_recovery(codes, level_fs, window=MEAN_WINDOW, tolerance=MEAN_TOLERANCE_FS):
    """Cycles from the first given one to the end of the first window of the
    running mean after which every window's mean stays within the tolerance
    of the level. Fails if no window does, or if the record is too short."""
    if len(codes) < window:
        raise WaveformError(f"{len(codes)} cycles after the overload, {window} needed")
    means = np.convolve(codes, np.ones(window) / window, mode="valid")
    wrong = np.abs(means - level_fs) > tolerance
    if wrong[-1]:
        raise WaveformError("the running mean is still off the input at the last cycle")
    last = np.nonzero(wrong)[0]
    first_good = int(last[-1] + 1) if len(last) else 0
    return first_good + window


def recovery(cycles, start, level_fs):
    """Recovery from cycle index start, the first whole cycle after the
    overload, towards the input level_fs."""
    if start >= len(cycles.codes):
        raise WaveformError("the overload ends after the last cycle")
    return Recovery(x1_peak_fs=float(np.max(np.abs(cycles.x1_fs))),
                    x2_peak_fs=float(np.max(np.abs(cycles.x2_fs))),
                    states_cycles=states_recovery(cycles.x1_fs[start:], cycles.x2_fs[start:]),
                    mean_cycles=mean_recovery(cycles.codes[start:], level_fs))


def first_cycle_after(cycles, level_fs, tolerance=0.005):
    """Index of the first cycle whose input is back at level_fs after the
    input was last away from it, past the power-up ramp."""
    away = np.abs(cycles.input_fs - level_fs) > tolerance
    settled = np.nonzero(~away)[0]
    if len(settled) == 0:
        raise WaveformError("the input never reaches its level")
    away[:settled[0]] = False
    if not np.any(away):
        raise WaveformError("the input never leaves its level, so there is no overload")
    return int(np.nonzero(away)[0][-1] + 1)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="recovery of the modulator from overload")
    parser.add_argument("--input", type=float, required=True, help="DC input after the overload, FS")
    parser.add_argument("--after", choices=("pulse", "start", "none"), required=True,
                        help="count from the end of the input pulse or from the first cycle, "
                             "or only track a DC input")
    parser.add_argument("--waveform", default="waveform.txt")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("overload: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    try:
        cycles = per_cycle(read_waveform(Path(folder) / args.waveform), float(vdd))
        if len(cycles.codes) < TAIL:
            raise WaveformError(f"{len(cycles.codes)} cycles, {TAIL} needed")
        if args.after != "none":
            start = first_cycle_after(cycles, args.input) if args.after == "pulse" else 0
            result = recovery(cycles, start, args.input)
    except WaveformError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    if args.after != "none":
        print(f"recovery_start_cycle = {start}")
        print(f"x1_peak_fs = {result.x1_peak_fs:.4f}")
        print(f"x2_peak_fs = {result.x2_peak_fs:.4f}")
        print(f"states_recovery_cycles = {result.states_cycles}")
        print(f"mean_recovery_cycles = {result.mean_cycles}")
    tail_mean = float(np.mean(cycles.codes[-TAIL:]))
    print(f"tail_mean_fs = {tail_mean:.5f}")
    print(f"tail_mean_error_fs = {abs(tail_mean - args.input):.5f}")
    print(f"tail_x1_peak_fs = {np.max(np.abs(cycles.x1_fs[-TAIL:])):.4f}")
    print(f"tail_x2_peak_fs = {np.max(np.abs(cycles.x2_fs[-TAIL:])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
