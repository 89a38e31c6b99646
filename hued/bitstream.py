# =============================================================================
# bitstream.py : bitstream mean, DC estimate and power of a waveform
# =============================================================================
"""Reads the waveform that benches/modulator_dc.sp writes with wrdata and
prints the bitstream mean over the last measured cycles and the supply power.

A code is v = up - dn, read at each falling clock edge, about 20 ns after the
decision, as the decimator reads it. x2 is read at the same edge, where it
still holds the level that the quantizer judged, so each code can be checked
against it.

The mean moves in steps of 1/N FS over N codes. The rest of the input is held
on the first integrator, which the loop sets to

    x1[n+1] = x1[n] + a1 (u - v[n])

with x1 = (x1p - x1n) / (vrefp - vrefn), rising with the input. Its change
over the window, read at the two rising clock edges that bound it, gives the
input to well below one code:

    input_estimate_fs = mean(v) + (x1[stop] - x1[start]) / (a1 N)

On the ideal loop the estimate equals the input exactly. dc_error_fs is the
estimate minus the stated input, signed as the reading error of a DC meter,
so an offset or a gain error keeps its direction. The signoff rows stay on
the mean (mean_error_fs).

The input pins carry the sampling capacitors' charge through the source
resistance early in phase 1, and the reference moves with each DAC step, so
their time average against the reference (input_fs) is not the level that
the modulator samples. That level is read at the falling clock edges, where
the input switches still hold their capacitors on the settled pins
(sampled_input_fs)."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(clk)", "v(up)", "v(dn)", "v(inp)", "v(inn)",
           "v(vrefp)", "v(vrefn)", "i(vsupply)", "v(xdut.x1p)", "v(xdut.x1n)",
           "v(xdut.x2p)", "v(xdut.x2n)")
INPUT_TOLERANCE_FS = 0.005
THRESHOLD_FS       = 0.25
GUARD_FS           = 0.01
A1                 = 0.5    # Cs1 / Ci1, 1.5 pF / 3 pF


class WaveformError(Exception):
    pass


@dataclass
class Result:
    mean_fs: float
    mean_error_fs: float
    power_mw: float
    input_fs: float
    sampled_input_fs: float
    input_estimate_fs: float
    dc_error_fs: float
    plus_codes: int
    zero_codes: int
    minus_codes: int
    decision_errors: int


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_waveform(path, columns=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no data")

    names = lines[0].split()
    for name in columns:
        if name not in names:
            raise WaveformError(f"{path} has no column {name}")
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable line ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: a line has the wrong number of fields")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Edges and codes
# -----------------------------------------------------------------------------
def crossings(time, signal, level, rising):
    """Times at which signal crosses level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def codes_at(time, up, dn, threshold, at):
    up_bits = np.interp(at, time, up) > threshold
    dn_bits = np.interp(at, time, dn) > threshold
    return up_bits.astype(int) - dn_bits.astype(int)


def decision_errors(codes, x2_fs, threshold=THRESHOLD_FS, guard=GUARD_FS):
    """Codes that disagree with x2 read at the same edge. x2 within the guard
    band of either threshold is not judged."""
    wanted = np.where(x2_fs > threshold, 1, np.where(x2_fs < -threshold, -1, 0))
    clear = np.abs(np.abs(x2_fs) - threshold) > guard
    return int(np.sum((codes != wanted) & clear))


def average(time, signal, start, stop):
    """Time average of signal from start to stop (trapezoidal)."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return np.trapezoid(v, t) / (stop - start)


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def window(wave, vdd, settle=64, cycles=256):
    """The last whole cycles, bounded by rising clock edges, and the falling
    edges inside them, at which the codes are read."""
    time = wave["time"]
    half = vdd / 2
    rises = crossings(time, wave["v(clk)"], half, rising=True)
    if len(rises) < cycles + 1:
        raise WaveformError(f"{len(rises)} rising clock edges, {cycles + 1} needed")
    start, stop = rises[-1 - cycles], rises[-1]
    period = (stop - start) / cycles
    if start < (settle - 0.5) * period:
        raise WaveformError(f"the window starts at {start:.3e} s, before {settle} settling cycles")

    falls = crossings(time, wave["v(clk)"], half, rising=False)
    falls = falls[(falls > start) & (falls < stop)]
    if len(falls) != cycles:
        raise WaveformError(f"{len(falls)} falling clock edges in the window, {cycles} expected")
    return start, stop, falls


def measure(wave, vdd, expected_fs, settle=64, cycles=256):
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise WaveformError(f"the waveform has no column {missing[0]}")

    time = wave["time"]
    half = vdd / 2
    start, stop, falls = window(wave, vdd, settle, cycles)
    codes = codes_at(time, wave["v(up)"], wave["v(dn)"], half, falls)

    scale = wave["v(vrefp)"] - wave["v(vrefn)"]
    x2_fs = np.interp(falls, time, (wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"]) / scale)
    input_fs = average(time, (wave["v(inp)"] - wave["v(inn)"]) / scale, start, stop)
    sampled = np.mean(np.interp(falls, time, (wave["v(inp)"] - wave["v(inn)"]) / scale))
    if abs(input_fs - expected_fs) > INPUT_TOLERANCE_FS:
        raise WaveformError(f"input is {input_fs:.4f} FS in the waveform, {expected_fs} FS stated")

    # residue on the first integrator
    x1_fs = (wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]) / scale
    x1_start, x1_stop = np.interp([start, stop], time, x1_fs)

    # the supply source's current is negative while it delivers power
    power_mw = -average(time, wave["i(vsupply)"], start, stop) * vdd * 1e3

    mean = float(np.mean(codes))
    estimate = mean + float(x1_stop - x1_start) / (A1 * cycles)
    return Result(mean_fs=mean,
                  mean_error_fs=abs(mean - expected_fs),
                  power_mw=power_mw,
                  input_fs=input_fs,
                  sampled_input_fs=float(sampled),
                  input_estimate_fs=estimate,
                  dc_error_fs=estimate - expected_fs,
                  plus_codes=int(np.sum(codes == 1)),
                  zero_codes=int(np.sum(codes == 0)),
                  minus_codes=int(np.sum(codes == -1)),
                  decision_errors=decision_errors(codes, x2_fs))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="bitstream mean and power of modulator_dc")
    parser.add_argument("--input", type=float, required=True, help="DC input in FS")
    parser.add_argument("--waveform", default="waveform.txt")
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=256)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("bitstream: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2

    try:
        wave = read_waveform(Path(folder) / args.waveform)
        result = measure(wave, float(vdd), args.input, args.settle, args.cycles)
    except WaveformError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1

    print(f"mean_fs = {result.mean_fs:.5f}")
    print(f"mean_error_fs = {result.mean_error_fs:.5f}")
    print(f"input_fs = {result.input_fs:.5f}")
    print(f"sampled_input_fs = {result.sampled_input_fs:.6f}")
    print(f"input_estimate_fs = {result.input_estimate_fs:.6f}")
    print(f"dc_error_fs = {result.dc_error_fs:.6f}")
    print(f"power_mw = {result.power_mw:.4f}")
    print(f"plus_codes = {result.plus_codes}")
    print(f"zero_codes = {result.zero_codes}")
    print(f"minus_codes = {result.minus_codes}")
    print(f"decision_errors = {result.decision_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
