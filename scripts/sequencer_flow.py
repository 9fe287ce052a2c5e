#!/usr/bin/env python3
"""Wake sequencer through the OpenROAD flow."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import flow_reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "wake_sequencer"
WORK = ROOT / "build" / "sequencer_flow"
STAGES = "ihp-sg13g2/wake_sequencer/base"
DERATE_PCT = 5
TOOLS = ["make", "yosys", "openroad", "klayout"]

# The flow shares the machine with ngspice runs, so it gets two threads.
CORES = 2


def fail(message):
    print(f"sequencer_flow: {message}")
    sys.exit(1)


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_make(targets, log, flow_home):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", *targets]
    run(command, log)


def flow_variable(name, flow_home):
    """A variable as the flow sees it for this design, from its print-NAME target."""
    log = WORK / f"print_{name}.log"
    flow_make(["-s", f"print-{name}"], log, flow_home)
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}:"):
            value = line.split(":", 1)[1].split()
            if value:
                return value
    fail(f"the flow gives no value for {name}")


def main():
    # Check the tools and the flow
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail(f"not on PATH: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow Makefile")

    # Start from an empty work folder, so that no report of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the flow from synthesis to the final GDS
    print(f"running the flow in {WORK.relative_to(ROOT)} on {CORES} threads")
    wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_make(["finish"], WORK / "flow.log", flow_home)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"flow done in {time.monotonic() - wall:.0f} s wall, {cpu:.0f} s CPU")

    # Read routing and antenna violations
    logs = WORK / "logs" / STAGES
    reports = WORK / "reports" / STAGES
    results = WORK / "results" / STAGES
    try:
        route = flow_reports.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        nets, pins = flow_reports.antenna_violations(logs / "5_2_route.log", reports / "drt_antennas.log")
    except ValueError as error:
        fail(str(error))
    print(f"detailed route: {route} violations, antennas: {nets} nets with {pins} pins")

    # Time the routed block at each corner in its own session
    slacks = {}
    derates = []
    for corner in ("slow", "fast"):
        libraries = flow_variable(f"{corner.upper()}_LIB_FILES", flow_home)
        environment = dict(os.environ, TIMING_ODB=str(results / "6_final.odb"),
                           TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(DESIGN / "constraint.sdc"),
                           TIMING_LIBERTY=" ".join(libraries), TIMING_DERATE_PCT=str(DERATE_PCT),
                           TIMING_WRITTEN_SDC=str(WORK / f"timing_{corner}.sdc"))
        log = WORK / f"timing_{corner}.log"
        print(f"timing the {corner} corner with {' '.join(Path(library).name for library in libraries)}")
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(DESIGN / "timing.tcl")], log, env=environment)
        try:
            unannotated = flow_reports.unannotated_drivers(log)
            slacks[corner] = flow_reports.worst_slacks(log)
            derates.append(flow_reports.derate_pct(WORK / f"timing_{corner}.sdc"))
        except ValueError as error:
            fail(str(error))
        if any(unannotated):
            fail(f"{log}: {unannotated[0]} drivers without parasitics, {unannotated[1]} partly without")
        print(f"{corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns")
    if max(derates) - min(derates) > 1e-9:
        fail(f"the corners were timed with different derates: {derates}")

    # Print the figures
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {nets}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"derate_pct = {derates[0]:.4g}")


if __name__ == "__main__":
    main()
