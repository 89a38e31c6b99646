# =============================================================================
# model_bench.py : model parameters from block simulations
# =============================================================================
"""Simulates the blocks that the behavioural model stands for at the corner
that signoff gives, writes the model's parameter file and prints the model's
SNDR. Nothing is cached, so every run makes its own parameters."""

import argparse
import json
import math
import re
import shutil
import sys
from pathlib import Path

from hued import transfer
from hued.spice import ROOT, SpiceError, corner_environment, prepare_deck, run_deck

CLOCK_HZ = 20e6

# Three sigma of the split halves' mismatch, from thirty pairs at the run's seed
MISMATCH_SIGMAS = 3

# The phase-2 noise runs must reach ten times each loop's noise bandwidth.
NOISE_SPAN = 10

AMPLIFIERS = {1: "xota1", 2: "xota2"}
TOTAL = re.compile(r"^\s*onoise_total\.(\S+)\s*=\s*(\S+)\s*$")

INTEGRATOR_FIGURES = ("dc_gain_db", "integrating_cap_f", "time_constant_s",
                      "slew_rate_v_per_s", "noise_bandwidth_hz")

DECKS = {
    "integrator1": ("benches/model_integrator1.sp", INTEGRATOR_FIGURES + ("sampling_cap_f",)),
    "integrator2": ("benches/model_integrator2.sp", INTEGRATOR_FIGURES + ("x1_cap_f", "input_cap_f")),
    "swing":       ("benches/model_swing.sp", ("swing_v1", "swing_v2")),
    "noise":       ("benches/model_noise.sp",
                    ("thermal_density_v2_per_hz1", "flicker_inband_v21",
                     "thermal_density_v2_per_hz2", "flicker_inband_v22")),
    "phase2_noise1": ("benches/model_phase2_noise1.sp", ("noise_low_hz", "noise_top_hz")),
    "phase2_noise2": ("benches/model_phase2_noise2.sp", ("noise_low_hz", "noise_top_hz")),
    "comparators": ("benches/model_comparators.sp",
                    ("upper_after_asserted_v", "upper_after_released_v",
                     "lower_after_asserted_v", "lower_after_released_v")),
    "mismatch":    ("benches/model_dac_mismatch.sp",
                    ("integrator1_half_sigma", "integrator2_half_sigma")),
    "clock":       ("benches/clockgen_timing.sp", ("p2_width_ns",)),
}

TRANSFER_DECK = "benches/model_transfer1.sp"
TRANSFER_CELLS = ("hued_ota1", "hued_integrator1_network")


# -----------------------------------------------------------------------------
# Block simulations
# -----------------------------------------------------------------------------
def amplifier_noise(path, instance):
    """Sum of the noise powers (V^2) of every device inside the top-level
    instance, from the totals that ngspice printed after a .noise run. A
    device's total is a line whose name is no other line's name with one
    more field, which leaves out the parts of each device."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no noise totals at {path}")
    totals = {}
    for line in path.read_text().splitlines():
        match = TOTAL.match(line)
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{path.name}: {line.strip()} is not a number") from None
    devices = [name for name in totals if name.rsplit(".", 1)[0] not in totals]
    inside = [name for name in devices if instance in name.split(".")]
    if not inside:
        raise SpiceError(f"{path.name} holds no device of {instance}")
    power = sum(totals[name] ** 2 for name in inside)
    if not math.isfinite(power):
        raise SpiceError(f"{path.name}: the noise of {instance} is not finite")
    return power


def netlist_kinds(netlist, cells):
    """'extracted' or 'schematic' for each cell, from the comment line that
    signoff writes above each cell of the netlist it builds."""
    text = Path(netlist).read_text()
    kinds = []
    for cell in cells:
        if f"\n* {cell}, extracted" in text:
            kinds.append(f"extracted {cell}")
        elif f"\n.subckt {cell} " in text:
            kinds.append(f"schematic {cell}")
        else:
            raise SpiceError(f"the netlist holds no {cell}")
    return " and ".join(kinds)


def measure_transfer(environment, folder):
    """integrator1's steps over level and code, from forced codes."""
    path = prepare_deck(TRANSFER_DECK, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder)
    run_deck(path, ())
    measured_on = netlist_kinds(environment["SIGNOFF_NETLIST"], TRANSFER_CELLS) + " (model_transfer1)"
    try:
        return transfer.measure(Path(folder) / "transfer.txt", float(environment["SIGNOFF_VDD"]),
                                measured_on)
    except transfer.TransferError as error:
        raise SpiceError(f"model_transfer1: {error}") from None


def simulate_blocks(environment, folder):
    figures = {}
    for block, (deck, wanted) in DECKS.items():
        path = prepare_deck(deck, environment["SIGNOFF_HEADER"],
                            environment["SIGNOFF_NETLIST"], folder)
        figures[block] = run_deck(path, wanted)
        if block.startswith("phase2_noise"):
            # A pseudo-transient operating point left the summing nodes
            # unsettled and the noise wrong, so only a converged one is taken.
            if "Transient op started" in path.with_suffix(".log").read_text():
                raise SpiceError(f"{path.name}: the noise run fell back to a transient operating point")
            amplifier = int(block[-1])
            figures[block]["thermal_sampled_v2"] = amplifier_noise(
                Path(folder) / f"phase2_noise_{amplifier}.txt", AMPLIFIERS[amplifier])
    figures["transfer1"] = measure_transfer(environment, folder)
    return figures


def sampled_noise(loop, phase2):
    """The amplifier's noise across the sampling capacitors, once its run is
    known to span NOISE_SPAN times the loop's noise bandwidth."""
    reach = NOISE_SPAN * loop["noise_bandwidth_hz"]
    if phase2["noise_top_hz"] < reach:
        raise SpiceError(f"the phase-2 noise run ends at {phase2['noise_top_hz']:.4g} Hz, "
                         f"under {NOISE_SPAN} times the noise bandwidth ({reach:.4g} Hz)")
    return phase2["thermal_sampled_v2"]


def integrator_parameters(figures, noise, phase2, amplifier, swing, mismatch_sigma):
    return {
        "integrating_cap_f":         figures["integrating_cap_f"],
        "dc_gain":                   10 ** (figures["dc_gain_db"] / 20),
        "time_constant_s":           figures["time_constant_s"],
        "slew_rate_v_per_s":         figures["slew_rate_v_per_s"],
        "swing_v":                   swing,
        "thermal_sampled_v2":        sampled_noise(figures, phase2),
        "flicker_inband_v2":         noise[f"flicker_inband_v2{amplifier}"],
        "dac_half_mismatch":         MISMATCH_SIGMAS * mismatch_sigma,
    }


def build_parameters(environment, figures):
    """The model's parameter file from the block figures of one corner."""
    first = figures["integrator1"]
    second = figures["integrator2"]
    mismatch = figures["mismatch"]
    comparators = figures["comparators"]

    integrator1 = {"sampling_cap_f": first["sampling_cap_f"]}
    integrator1.update(integrator_parameters(first, figures["noise"], figures["phase2_noise1"], 1,
                                             figures["swing"]["swing_v1"],
                                             mismatch["integrator1_half_sigma"]))
    integrator2 = {"x1_cap_f": second["x1_cap_f"], "input_cap_f": second["input_cap_f"]}
    integrator2.update(integrator_parameters(second, figures["noise"], figures["phase2_noise2"], 2,
                                             figures["swing"]["swing_v2"],
                                             mismatch["integrator2_half_sigma"]))

    return {
        "corner":             environment["SIGNOFF_CORNER"],
        "temperature_c":      float(environment["SIGNOFF_TEMP"]),
        "clock_hz":           CLOCK_HZ,
        "full_scale_v":       float(environment["SIGNOFF_VREFP"]) - float(environment["SIGNOFF_VREFN"]),
        "integration_time_s": figures["clock"]["p2_width_ns"] * 1e-9,
        "integrator1":        integrator1,
        "integrator2":        integrator2,
        "comparators": {
            "upper": {"trip_after_asserted_v": comparators["upper_after_asserted_v"],
                      "trip_after_released_v": comparators["upper_after_released_v"]},
            "lower": {"trip_after_asserted_v": comparators["lower_after_asserted_v"],
                      "trip_after_released_v": comparators["lower_after_released_v"]},
        },
        "integrator1_transfer_extracted": figures["transfer1"].as_dict(),
    }


def write_parameters(parameters, folder):
    """Writes params.json in the run folder and a copy for make sndr-sweep."""
    path = Path(folder) / "params.json"
    path.write_text(json.dumps(parameters, indent=2) + "\n")
    copy = ROOT / "build" / "model" / f"params_{parameters['corner']}.json"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(path, copy)
    return path


def make_parameters():
    environment = corner_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    figures = simulate_blocks(environment, folder)
    parameters = build_parameters(environment, figures)
    return write_parameters(parameters, folder)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters and SNDR at a signoff corner")
    parser.add_argument("--level-dbfs", type=float, default=-6.0)
    parser.add_argument("--seed", type=int, default=1, help="first seed")
    parser.add_argument("--seeds", type=int, default=32, help="number of seeds, at least 32")
    args = parser.parse_args(argv)
    if args.seeds < 32:
        print(f"model_bench: {args.seeds} seeds, at least 32 are needed", file=sys.stderr)
        return 1

    try:
        path = make_parameters()
    except (SpiceError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    from hued import model
    return model.main(["--params", str(path), "--level-dbfs", str(args.level_dbfs),
                       "--seed", str(args.seed), "--seeds", str(args.seeds)])


if __name__ == "__main__":
    sys.exit(main())
