#!/usr/bin/env python3
# =============================================================================
# run.py : decimator through the stock flow, then timing and violations
# =============================================================================
"""Runs ORFS on rtl/hued_sinc3.sv with flow/config.mk, extracts the routed
design with the kit's max and min RC rules, times it at each slow and fast
view alone with OpenSTA, and prints setup_slack_ns, hold_slack_ns and
violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "hued_sinc3"
PLATFORM = "sky130hd"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIB_DIR = PDK / "libs.ref/sky130_fd_sc_hd/lib"
RULES_DIR = PDK / "libs.tech/openlane"

# Both ss views are timed, because ss at -40 C is the slower one in this kit.
VIEWS = {
    "ss_n40C_1v60": "max",
    "ss_100C_1v60": "max",
    "ff_n40C_1v95": "min",
    "ff_100C_1v95": "min",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------
def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    print(f"flow took {minutes:.1f} min, log in {work / 'flow.log'}")
    if status.returncode != 0:
        raise FlowError(f"the flow stopped with status {status.returncode}")


def stage_dirs(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("results", "reports", "logs")}


# -----------------------------------------------------------------------------
# Extraction, one RC set a process
# -----------------------------------------------------------------------------
RCX_SCRIPT = """\
read_db {odb}
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
exit
"""


def run_script(tool, text, stem, what):
    """Runs a Tcl script in OpenROAD or OpenSTA and keeps its log beside it."""
    script, log = stem.with_suffix(".tcl"), stem.with_suffix(".log")
    script.write_text(text)
    result = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{what} stopped, see {log}")
    if re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"{what} reported an error, see {log}")
    return result, log


def extract(rc, results, work):
    odb = results / "6_final.odb"
    rules = RULES_DIR / f"rules.openrcx.sky130A.{rc}.calibre"
    for path in (odb, rules):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    spef = work / f"6_final_{rc}.spef"
    spef.unlink(missing_ok=True)
    run_script("openroad", RCX_SCRIPT.format(odb=odb, rc=rc, rules=rules, spef=spef),
               work / f"rcx_{rc}", f"extraction with {rc} RC")
    if not re.search(r"^\*D_NET ", spef.read_text() if spef.is_file() else "", re.MULTILINE):
        raise FlowError(f"{spef} holds no net")
    return spef


# -----------------------------------------------------------------------------
# Timing, one view a process
# -----------------------------------------------------------------------------
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "register path begin"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \\
    -format full_clock_expanded -digits 3
puts "register path done"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "check_setup done"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
"""


def time_view(corner, spef, results, work):
    liberty = LIB_DIR / f"sky130_fd_sc_hd__{corner}.lib"
    files = {"netlist": results / "6_final.v",
             "sdc": ROOT / "flow/constraint.sdc",
             "spef": spef}
    for path in list(files.values()) + [liberty]:
        if not Path(path).is_file():
            raise FlowError(f"missing {path}")

    result, log = run_script("sta", STA_SCRIPT.format(liberty=liberty, design=DESIGN, early=DERATE_EARLY,
                                                     late=DERATE_LATE, **files),
                             work / f"sta_{corner}", f"sta at the {corner} corner")

    figures = {}
    for name, kind in (("worst_setup", "max"), ("worst_hold", "min")):
        match = re.search(rf"^worst slack {kind} (\S+)$", result.stdout, re.MULTILINE)
        if not match:
            raise FlowError(f"no worst {kind} slack in {log}")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise FlowError(f"worst {kind} slack reads {match.group(1)} in {log}") from None
        if abs(figures[name]) > 1e6:
            raise FlowError(f"worst {kind} slack is {match.group(1)} in {log}: no path was timed")

    # check_setup prints nothing on a clean design
    match = re.search(r"^check_setup begin\n(.*?)^check_setup done$", result.stdout,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"no check_setup result in {log}")
    if match.group(1).strip():
        raise FlowError(f"check_setup at the {corner} corner: {match.group(1).strip()}")

    # register path delay from the launching clock pin to the data pin
    match = re.search(r"^register path begin\n(.*?)^register path done$", result.stdout,
                      re.MULTILINE | re.DOTALL)
    report = match.group(1) if match else ""
    start = re.search(r"^Startpoint: (\S+)", report, re.MULTILINE)
    launch = start and re.search(rf"^\s*\S+\s+(\S+) [v^] {re.escape(start.group(1))}/",
                                 report, re.MULTILINE)
    arrival = re.search(r"^\s*(\S+)\s+data arrival time", report, re.MULTILINE)
    if not (launch and arrival):
        raise FlowError(f"no register path in {log}")
    figures["register_path"] = float(arrival.group(1)) - float(launch.group(1))
    return figures


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
def last_count(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no match for '{pattern}' in {where}")
    return int(found[-1])


def route_violations(reports, logs):
    """DRC and antenna counts after the last detailed-route pass. The report
    files are empty on a clean design, so the counts come from the log and
    the DRC report must agree with them."""
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    route_log = logs / "5_2_route.log"
    for path in (drc_report, antenna_report, route_log):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    text = route_log.read_text()
    drc_count = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text, route_log)
    listed = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    if listed != drc_count:
        raise FlowError(f"{drc_report} lists {listed} violations, {route_log} counts {drc_count}")
    antenna_nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", text, route_log)
    antenna_pins = last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations", text, route_log)
    return drc_count, antenna_nets, antenna_pins


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build/flow")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--skip-flow", action="store_true",
                        help="time and count the results of the last flow run")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.skip_flow:
            run_flow(work, args.cores)
        dirs = stage_dirs(work)
        spefs = {rc: extract(rc, dirs["results"], work) for rc in sorted(set(VIEWS.values()))}
        setup, hold = [], []
        for corner, rc in VIEWS.items():
            figures = time_view(corner, spefs[rc], dirs["results"], work)
            print(f"{corner} {rc} RC: setup {figures['worst_setup']:.3f} ns, "
                  f"hold {figures['worst_hold']:.3f} ns, "
                  f"register path {figures['register_path']:.3f} ns")
            setup.append(figures["worst_setup"])
            hold.append(figures["worst_hold"])
        drc_count, antenna_nets, antenna_pins = route_violations(dirs["reports"], dirs["logs"])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"detailed-route DRC {drc_count}, antenna nets {antenna_nets}, "
          f"antenna pins {antenna_pins}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {drc_count + antenna_nets + antenna_pins}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
