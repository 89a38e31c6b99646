# =============================================================================
# plot_states.py : integrator states and codes of a modulator_dc run
# =============================================================================
"""Writes a PNG of x1, x2 and the code at each falling clock edge of the
measured window, from the waveform that benches/modulator_dc.sp writes."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

from hued.bitstream import WaveformError, codes_at, crossings, read_waveform

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a modulator_dc waveform")
    parser.add_argument("waveform")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        wave = read_waveform(args.waveform)
    except WaveformError as error:
        print(f"plot_states: {error}", file=sys.stderr)
        return 1

    time = wave["time"]
    falls = crossings(time, wave["v(clk)"], args.vdd / 2, rising=False)[-args.cycles:]
    x1 = np.interp(falls, time, wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"])
    x2 = np.interp(falls, time, wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"])
    codes = codes_at(time, wave["v(up)"], wave["v(dn)"], args.vdd / 2, falls)
    cycle = np.arange(len(falls))

    # states and thresholds
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(cycle, x1, ".-", lw=0.6, ms=2, label="x1")
    top.plot(cycle, x2, ".-", lw=0.6, ms=2, label="x2")
    for level in (-0.25, 0.25):
        top.axhline(level, color="grey", lw=0.5, ls="--")
    top.set_ylabel("state (V, differential)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(args.title, fontsize=9)

    # codes
    bottom.step(cycle, codes, where="mid", lw=0.8, color="black")
    bottom.set_yticks([-1, 0, 1])
    bottom.set_ylabel("v")
    bottom.set_xlabel("measured cycle")

    figure.tight_layout()
    figure.savefig(Path(args.output), dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
