#!/usr/bin/env python3
"""Wake sequencer benches in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import sim_log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "wake_sequencer.sv", ROOT / "model" / "rodlink_eq_model.sv"]
BENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"

# Every check that sequencer_tb.sv makes when it runs to the end
EXPECTED_CHECKS = 1039

SIMULATION_SECONDS = 600

# Lane with unit gain at every code. Its wake time is shorter than the sequencer's count, so the model's ready
# pin follows the sequencer.
WAKE_NS = 120
STAGE = "1 0 0 1e9 5e9"


def fail(message):
    print(f"sequencer: {message}")
    sys.exit(1)


def run(command, log, cwd):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd,
                                    timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran longer than {SIMULATION_SECONDS} s, see {log}")
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        print(text)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def write_parameters(path):
    lines = [f"wake_ns {WAKE_NS}", "out_cm_v 0.6", f"input 0 {STAGE}"]
    for stage in ("precursor", "postcursor"):
        lines += [f"{stage} {code} {STAGE}" for code in range(16)]
    path.write_text("\n".join(lines) + "\n")


def simulate(bench, work, parameters):
    name = bench.stem
    image = work / f"{name}.vvp"
    print(f"compiling {bench.relative_to(ROOT)}")
    run(["iverilog", "-g2012", "-I", str(bench.parent), "-o", str(image), *map(str, SOURCES), str(bench)], work / f"{name}.compile.log", work)
    print(f"running {name}")
    text = run(["vvp", "-n", str(image), f"+rodlink_parameters={parameters}"], work / f"{name}.log", work)

    # Echo the bench's own lines; the figures are printed once they have been read
    for line in text.splitlines():
        if not re.match(r"\s*\w+\s*=", line):
            print(line)
    return text


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        fail(f"not on PATH: {' '.join(missing)}")

    # Work in the sign-off folder, or under build when run by hand
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameters = work / "lane_parameters.txt"
    write_parameters(parameters)

    # Run both benches, then read their figures
    bench_text = simulate(BENCH, work, parameters)
    reset_text = simulate(RESET_BENCH, work, parameters)
    try:
        checks = sim_log.count(bench_text, "checks")
        failures = sim_log.bench_failures(bench_text, EXPECTED_CHECKS)
        unknowns = sim_log.count(reset_text, "unknown_outputs")
    except ValueError as error:
        fail(str(error))

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
