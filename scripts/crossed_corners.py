#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, outside CI."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = {
    "sf": {"process": "sf", "vdd": 3.3, "temp": 27, "vddl": 1.2},
    "fs": {"process": "fs", "vdd": 3.3, "temp": 27, "vddl": 1.2},
    "slow_hot": {"process": "ss", "vdd": 3.0, "temp": 85, "vddl": 1.08, "passives": "wcs"},
    "fast_cold_low": {"process": "ff", "vdd": 3.0, "temp": -20, "vddl": 1.08, "passives": "bcs"},
    "slow_fast_passives": {"process": "ss", "vdd": 3.0, "temp": -20, "vddl": 1.08, "passives": "bcs"},
    "fast_slow_passives": {"process": "ff", "vdd": 3.6, "temp": 85, "vddl": 1.32, "passives": "wcs"},
}
BENCHES = {
    "unit_gm": "cgm_ref, rail_regulator, gm_unit",
    "loop": "rail_regulator",
    "precursor_ac": "input_bias, precursor",
    "postcursor_ac": "postcursor",
    "nyquist": "whole chain",
    "wake": "level_shifter, wake_control, start-up",
}


def write_config(folder, name, corner):
    lines = ['include = "signoff/rodlink_eq.toml"', "", "[[corner]]", f'name = "{name}"',
             f'process = "{corner["process"]}"', f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}']
    if "passives" in corner:
        lines += [f'{kind} = "{corner["passives"]}"' for kind in ("res", "cap", "hbt")]
    lines.append(f'params = {{vddl = {corner["vddl"]}}}')
    path = folder / f"crossed_{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(config, bench, corner):
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    figures, rows = classify(result.stdout + result.stderr, bench, corner, result.returncode)
    return bench, corner, figures, rows


def classify(output, bench, corner, status):
    """Figure lines and row lines of one signoff sim run, with a line of its own if the bench printed no figure.

    A bench prints its figures as 'BENCH CORNER: ...', or 'BENCH CORNER record=N: ...' for each value of a row's
    at key. A missed row also makes signoff sim exit non-zero, so only a run that printed no figure failed to run.
    """
    lines = output.splitlines()
    figure = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}( \w+=\S+)*: ")
    figures = [line for line in lines if figure.match(line)]
    rows = [line for line in lines if line.startswith("row ")]
    if not figures:
        rows.append(f"bench {bench} did not run at {corner} (exit {status}): " + " | ".join(output.strip().splitlines()[-3:]))
    return figures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--folder", type=Path, default=Path("build/crossed"))
    parser.add_argument("--benches", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    configs = {name: write_config(args.folder, name, corner) for name, corner in CORNERS.items()}
    for name, corner in CORNERS.items():
        print(f"corner {name}: " + ", ".join(f"{key} {value}" for key, value in corner.items()))
    jobs = [(configs[name], bench, name) for bench in args.benches for name in args.corners]
    print(f"running {len(jobs)} bench runs on {args.jobs} workers", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    missed = 0
    for bench, corner, figures, rows in results:
        print(f"\n{bench} ({BENCHES[bench]}) at {corner}")
        for line in figures + rows:
            print("  " + line)
        missed += sum(1 for line in rows if re.search(r"\bmissed\b|\bnot measured\b|did not run", line))
    print(f"\n{missed} rows missed or benches failed over {len(jobs)} runs")


if __name__ == "__main__":
    sys.exit(main())
