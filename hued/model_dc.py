# =============================================================================
# model_dc.py : model against transistors on the DC bench
# =============================================================================
"""Runs the modulator_dc stimulus on the transistor modulator at the corner
and DC level that signoff gives, then the behavioural model on the sampled
input from the integrator states, comparator outputs and DAC toggle at the
start of the same 256-cycle window. It prints the transistors' figures (mean
error, reading error, power, decision errors) and the model's agreement with
them, both on the bitstream mean and on the input estimate finer than one
code, mean(v) + (x1[stop] - x1[start]) / (a1 N)."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hued import bitstream
from hued.model_bench import make_parameters
from hued.spice import SpiceError, corner_environment, prepare_deck, run_deck

DECK = "benches/model_dc.sp"
TOGGLE = "v(xdut.xdac.tog)"


@dataclass
class Start:
    x1_fs: float
    x2_fs: float
    up: int
    dn: int
    toggle: int


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------
def window_start(wave, vdd, cycles):
    """States at the first decision of the window. x1 and x2 are read at the
    falling clock edge of that cycle, where both still hold the levels of the
    phase 2 before it, and the previous outputs at the edge before."""
    time = wave["time"]
    half = vdd / 2
    start, _, falls = bitstream.window(wave, vdd, settle=0, cycles=cycles)
    before = bitstream.crossings(time, wave["v(clk)"], half, rising=False)
    before = before[before < start]
    if len(before) == 0:
        raise bitstream.WaveformError("no falling edge before the window start")
    edge, previous = falls[0], before[-1]

    scale = np.interp(edge, time, wave["v(vrefp)"] - wave["v(vrefn)"])
    x1 = np.interp(edge, time, wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]) / scale
    x2 = np.interp(edge, time, wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"]) / scale
    up = int(np.interp(previous, time, wave["v(up)"]) > half)
    dn = int(np.interp(previous, time, wave["v(dn)"]) > half)
    toggle = int(np.interp(edge, time, wave[TOGGLE]) > half)
    return Start(x1_fs=float(x1), x2_fs=float(x2), up=up, dn=dn, toggle=toggle)


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------
@dataclass
class Reading:
    mean_fs: float
    estimate_fs: float


def model_reading(parameters_path, input_fs, start, cycles, seed):
    """Bitstream mean and input estimate of the model over the window, the
    estimate formed as hued.bitstream forms the transistors'."""
    from hued import model

    # ngspice's devices are silent in transient, so the model runs without noise
    parameters = model.noiseless(model.load_parameters(parameters_path))
    scale = parameters.full_scale_v
    u = np.full(cycles, input_fs * scale)
    run = model.simulate(parameters, u, x1=start.x1_fs * scale, x2=start.x2_fs * scale,
                         up=start.up, dn=start.dn, toggle=start.toggle, seed=seed)
    mean = float(np.mean(run.codes))
    residue = (run.final.x1 - run.x1[0]) / scale
    return Reading(mean_fs=mean, estimate_fs=mean + residue / (bitstream.A1 * cycles))


def stated_level(value):
    """The DC level from the command line, else from signoff's dc_fs."""
    if value is not None:
        return value
    text = os.environ.get("SIGNOFF_DC_FS")
    if text is None:
        raise ValueError("no DC level: give --input or run under signoff with dc_fs set")
    return float(text)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistors on modulator_dc")
    parser.add_argument("--input", type=float, help="DC input in FS (default: signoff's dc_fs)")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        level = stated_level(args.input)
        environment = corner_environment()
        folder = Path(environment["SIGNOFF_DIR"])
        parameters_path = make_parameters()
        deck = prepare_deck(DECK, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder,
                            {"dc_fs": repr(level)})
        run_deck(deck, ())
        wave = bitstream.read_waveform(folder / "waveform.txt")
        if TOGGLE not in wave:
            raise bitstream.WaveformError(f"the waveform has no column {TOGGLE}")
        vdd = float(environment["SIGNOFF_VDD"])
        transistors = bitstream.measure(wave, vdd, level, cycles=args.cycles)
        start = window_start(wave, vdd, args.cycles)
        modelled = model_reading(parameters_path, transistors.sampled_input_fs, start, args.cycles, args.seed)
    except (SpiceError, bitstream.WaveformError, OSError, ValueError) as error:
        print(f"model_dc: {error}", file=sys.stderr)
        return 1

    # transistors
    print(f"mean_error_fs = {transistors.mean_error_fs:.5f}")
    print(f"dc_error_fs = {transistors.dc_error_fs:.6f}")
    print(f"power_mw = {transistors.power_mw:.4f}")
    print(f"decision_errors = {transistors.decision_errors}")
    print(f"plus_codes = {transistors.plus_codes}")
    print(f"zero_codes = {transistors.zero_codes}")
    print(f"minus_codes = {transistors.minus_codes}")

    # model against transistors
    reading_delta = modelled.estimate_fs - transistors.input_estimate_fs
    print(f"delta_fs = {abs(modelled.mean_fs - transistors.mean_fs):.5f}")
    print(f"reading_delta_ppm = {abs(reading_delta) * 1e6:.1f}")
    print(f"reading_delta_signed_ppm = {reading_delta * 1e6:.1f}")
    print(f"transistor_mean_fs = {transistors.mean_fs:.5f}")
    print(f"model_mean_fs = {modelled.mean_fs:.5f}")
    print(f"transistor_estimate_fs = {transistors.input_estimate_fs:.6f}")
    print(f"model_estimate_fs = {modelled.estimate_fs:.6f}")
    print(f"input_fs = {transistors.input_fs:.5f}")
    print(f"sampled_input_fs = {transistors.sampled_input_fs:.6f}")
    print(f"start_x1_fs = {start.x1_fs:.5f}")
    print(f"start_x2_fs = {start.x2_fs:.5f}")
    print(f"start_up = {start.up}")
    print(f"start_dn = {start.dn}")
    print(f"start_toggle = {start.toggle}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
