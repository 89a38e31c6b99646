# =============================================================================
# plot_model.py : model SNDR against level, and its spectrum
# =============================================================================
"""Runs the behavioural model over input levels from -80 dBFS to full scale
and writes two PNGs, the SNDR against level and the spectrum at -6 dBFS.
Both titles name the parameter file's corner and the command that ran."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

from hued import model

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LEVELS_DBFS = [-80, -75, -70, -65, -60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -10,
               -8, -6, -4, -3, -2, -1.5, -1, -0.5, 0]
SPECTRUM_LEVEL_DBFS = -6.0
FULL_SIGNAL_FS = 0.85


def title(kind, params, path, command):
    return (f"Model {kind}, corner {params.corner} ({path}),\n"
            f"amplifier noise terms estimated from .noise\n{command}")


# -----------------------------------------------------------------------------
# SNDR against level
# -----------------------------------------------------------------------------
def plot_levels(levels, sndr, ideal, params, path, command, output):
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(levels, ideal, "--", color="grey", lw=0.8, label="ideal loop")
    axes.plot(levels, sndr, "o-", ms=3, lw=1.0, label="model")
    axes.axvline(20 * math.log10(FULL_SIGNAL_FS), color="grey", lw=0.5, ls=":")
    axes.text(20 * math.log10(FULL_SIGNAL_FS), 5, " 0.85 FS", fontsize=7, color="grey")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 78 kHz (dB)")
    axes.set_ylim(bottom=0)
    axes.grid(lw=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(title("SNDR against input level", params, path, command), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
def plot_spectrum(result, params, path, command, output):
    reference = params.full_scale_v ** 2 / 2
    frequency = result.frequency_hz[1:]
    level = 10 * np.log10(np.maximum(result.power_v2[1:], 1e-30) / reference)

    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogx(frequency, level, lw=0.4, color="tab:blue")
    axes.axvline(params.band_hz, color="grey", lw=0.6, ls="--")
    axes.text(params.band_hz, -20, " 78 kHz", fontsize=7, color="grey")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.grid(lw=0.3)
    note = (f"{SPECTRUM_LEVEL_DBFS:g} dBFS sine, SNDR {result.sndr_db:.1f} dB\n"
            f"{model.RECORD}-point FFT, Hann window, power averaged over {len(result.seeds)} seeds")
    axes.text(0.02, 0.04, note, transform=axes.transAxes, fontsize=8)
    axes.set_title(title("spectrum", params, path, command), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model SNDR sweep and spectrum plots")
    parser.add_argument("--params", required=True)
    parser.add_argument("--levels-png", default="doc/model_sndr_level.png")
    parser.add_argument("--spectrum-png", default="doc/model_spectrum.png")
    parser.add_argument("--command", required=True, help="command to name in the titles")
    parser.add_argument("--seed", type=int, default=model.SEEDS[0], help="first seed")
    parser.add_argument("--seeds", type=int, default=len(model.SEEDS), help="number of seeds")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        print(f"plot_model: {args.seeds} seeds, at least one is needed", file=sys.stderr)
        return 1
    seeds = range(args.seed, args.seed + args.seeds)

    try:
        params = model.load_parameters(args.params)
    except model.ParameterError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    ideal_params = model.ideal_parameters(params.clock_hz, params.full_scale_v)
    print(f"model sweep at corner {params.corner} from {args.params}, seeds {seeds[0]} to {seeds[-1]}, "
          "noise power averaged before the ratio")
    print(f"{model.RECORD}-point Hann FFT after {model.SETTLE} settling cycles, tone in bin "
          f"{model.TONE_BIN}, band bins 0 to {model.BAND_BIN}")
    print("level (dBFS)  model SNDR (dB)  ideal loop (dB)")
    sndr, ideal, spectrum = [], [], None
    for level in LEVELS_DBFS:
        result = model.run_seeds(params, level, seeds)
        _, plain = model.run_tone(ideal_params, level, seeds[0])
        sndr.append(result.sndr_db)
        ideal.append(plain.sndr_db)
        print(f"{level:12g}  {result.sndr_db:15.2f}  {plain.sndr_db:15.2f}")
        if level == SPECTRUM_LEVEL_DBFS:
            spectrum = result

    for output in (args.levels_png, args.spectrum_png):
        Path(output).parent.mkdir(parents=True, exist_ok=True)
    plot_levels(LEVELS_DBFS, sndr, ideal, params, args.params, args.command, args.levels_png)
    plot_spectrum(spectrum, params, args.params, args.command, args.spectrum_png)
    print(f"wrote {args.levels_png} and {args.spectrum_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
