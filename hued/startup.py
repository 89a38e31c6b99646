# =============================================================================
# startup.py : integrator common-mode settling after the supply ramp
# =============================================================================
"""Reads the waveform that benches/startup.sp writes and prints the clock
cycles from the end of the supply ramp, or from the bench current's arrival
where it comes late, until the output common mode of each integrator,
averaged over each clock cycle, stays within 0.1 V of vcm."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hued.bitstream import WaveformError, average, crossings, read_waveform

COLUMNS = ("time", "v(clk)", "v(vcm)", "v(xdut.x1p)", "v(xdut.x1n)",
           "v(xdut.x2p)", "v(xdut.x2n)")
BAND_V = 0.1
CYCLES = 40
BIAS_RISE_S = 100e-9  # the deck's rise of a late bench current


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def count_start(ramp_end, bias_delay):
    """End of the supply ramp, or of the bench current's rise when it is held
    back by bias_delay after the ramp."""
    return ramp_end + bias_delay + BIAS_RISE_S if bias_delay > 0 else ramp_end


def cycle_edges(wave, vdd, ramp_end, cycles=CYCLES):
    """Rising clock edges that bound the first cycles after the ramp. The
    clock's amplitude follows the supply, so its edges are read at half of
    the full supply, which it reaches at the ramp's end."""
    rises = crossings(wave["time"], wave["v(clk)"], vdd / 2, rising=True)
    period = np.median(np.diff(rises))
    rises = rises[rises > ramp_end - 0.25 * period]
    if len(rises) < cycles + 1:
        raise WaveformError(f"{len(rises)} rising clock edges after the ramp, {cycles + 1} needed")
    return rises[:cycles + 1]


def cycle_means(wave, edges, positive, negative):
    """Common mode less vcm, averaged over each cycle."""
    time = wave["time"]
    offset = (wave[positive] + wave[negative]) / 2 - wave["v(vcm)"]
    return np.array([average(time, offset, start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])


def settle_cycles(offsets, band=BAND_V):
    """Cycles until every later cycle mean is within the band. A run whose
    last cycle is outside the band gives the number of cycles run."""
    outside = np.nonzero(np.abs(offsets) > band)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="integrator common-mode settling of startup")
    parser.add_argument("--waveform", default="waveform.txt")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    ramp = os.environ.get("SIGNOFF_T_RAMP")
    bias = os.environ.get("SIGNOFF_T_BIAS", "0")
    if vdd is None or ramp is None:
        print("startup: SIGNOFF_VDD and SIGNOFF_T_RAMP must be set", file=sys.stderr)
        return 2

    try:
        start = count_start(spice_number(ramp), spice_number(bias))
        wave = read_waveform(Path(folder) / args.waveform, COLUMNS)
        edges = cycle_edges(wave, float(vdd), start, args.cycles)
        x1 = cycle_means(wave, edges, "v(xdut.x1p)", "v(xdut.x1n)")
        x2 = cycle_means(wave, edges, "v(xdut.x2p)", "v(xdut.x2n)")
    except (WaveformError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    x1_cycles, x2_cycles = settle_cycles(x1), settle_cycles(x2)
    print(f"x1_settle_cycles = {x1_cycles}")
    print(f"x2_settle_cycles = {x2_cycles}")
    print(f"x1_worst_cm_offset_v = {x1[np.argmax(np.abs(x1))]:.4f}")
    print(f"x2_worst_cm_offset_v = {x2[np.argmax(np.abs(x2))]:.4f}")
    print(f"settle_cycles = {max(x1_cycles, x2_cycles)}")
    return 0


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE value with an optional scale suffix (50n, 2u)."""
    text = text.strip().lower()
    if text and text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


if __name__ == "__main__":
    sys.exit(main())
