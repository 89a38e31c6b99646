# =============================================================================
# model_bench.py : model parameters from block simulations
# =============================================================================
"""Simulates the blocks that the behavioural model stands for at the corner
that signoff gives, writes the model's parameter file and prints the model's
SNDR. The block runs of a corner are made once in a signoff run and shared
by the model bench and every level of model_dc at that corner (shared_folder
below); no later signoff run reads them, since each empties its output
first."""

import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import math
import re
import shutil
import sys
from pathlib import Path

from hued import transfer
from hued.spice import ROOT, SpiceError, corner_environment, prepare_deck, run_deck, write_whole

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


def run_block(block, environment, folder):
    """The figures of one block run, made in folder."""
    if block == "transfer1":
        return measure_transfer(environment, folder).as_dict()
    deck, wanted = DECKS[block]
    path = prepare_deck(deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder)
    figures = run_deck(path, wanted)
    if block.startswith("phase2_noise"):
        # A pseudo-transient operating point left the summing nodes
        # unsettled and the noise wrong, so only a converged one is taken.
        if "Transient op started" in path.with_suffix(".log").read_text():
            raise SpiceError(f"{path.name}: the noise run fell back to a transient operating point")
        amplifier = int(block[-1])
        figures["thermal_sampled_v2"] = amplifier_noise(
            Path(folder) / f"phase2_noise_{amplifier}.txt", AMPLIFIERS[amplifier])
    return figures


# -----------------------------------------------------------------------------
# Block runs shared within a signoff run
# -----------------------------------------------------------------------------
# The model bench and the three levels of model_dc at a corner need the same
# block runs. Each is made once, in a folder beside the benches' own run
# folders, so a new signoff run, which empties its output, makes them again.
# The folder is named by the corner and a digest of the header and netlist,
# without their comment lines, the run folder's own path and the DC level of
# model_dc, which no block deck reads (a block deck that read it would fail
# in the model bench, which has none). Benches that start together share the
# work: each takes the runs that no other holds, longest first, then waits for
# the rest. A run that failed leaves no figures, so the next bench makes it
# again and reports its own failure.
BLOCKS = ("transfer1", *DECKS)
LEVEL_PARAMETER = re.compile(r"^\s*\.param\s+dc_fs\s*=", re.IGNORECASE)

# Two runs at a time: the transfer run takes about as long as all the others
# together, so a bench alone at its corner (a planted fault's) ends with it.
BLOCK_WORKERS = 2


def corner_digest(environment):
    run = str(Path(environment["SIGNOFF_DIR"]).resolve())
    digest = hashlib.sha256()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        for line in Path(environment[name]).read_text().splitlines():
            if line.startswith("*") or LEVEL_PARAMETER.match(line):
                continue
            digest.update(line.replace(run, "RUN").encode() + b"\n")
    return digest.hexdigest()[:16]


def shared_folder(environment):
    """<out>/spec/model_blocks/<corner>_<digest> beside <out>/spec/<bench>/<variant>."""
    run = Path(environment["SIGNOFF_DIR"]).resolve()
    return run.parents[1] / "model_blocks" / f"{environment['SIGNOFF_CORNER']}_{corner_digest(environment)}"


def shared_figures(block, environment, folder, wait):
    """The block's figures, made in folder unless a bench has made them
    already; None if another bench holds the block and wait is False."""
    result = folder / f"{block}.json"
    with open(folder / f"{block}.lock", "a") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return None
        if result.is_file():
            return json.loads(result.read_text())
        figures = run_block(block, environment, folder)
        write_whole(result, json.dumps(figures, indent=2) + "\n")
        return figures


def simulate_blocks(environment):
    """Every block figure at the corner, and the folder of the runs."""
    folder = shared_folder(environment)
    folder.mkdir(parents=True, exist_ok=True)

    def take(block):
        return block, shared_figures(block, environment, folder, wait=False)

    figures, held = {}, []
    with concurrent.futures.ThreadPoolExecutor(BLOCK_WORKERS) as pool:
        for block, found in pool.map(take, BLOCKS):
            if found is None:
                held.append(block)
            else:
                figures[block] = found
    for block in held:
        figures[block] = shared_figures(block, environment, folder, wait=True)
    return {block: figures[block] for block in BLOCKS}, folder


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
        "integrator1_transfer_extracted": figures["transfer1"],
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
    figures, blocks = simulate_blocks(environment)
    print(f"block runs in {blocks}")
    parameters = build_parameters(environment, figures)
    return write_parameters(parameters, Path(environment["SIGNOFF_DIR"]))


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
