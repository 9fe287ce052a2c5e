"""Unit gm mismatch shares"""

import argparse
import fnmatch
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/rodlink_eq.toml"
BENCH = "unit_gm"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
FIXED_UNIT = "gm_unit_fixed"

# Instances that keep their mismatch in each run, as SUBCKT/INSTANCE with the top level as an empty SUBCKT.
# Every other kit device gets mm_ok=0, and every other gm_unit instance becomes a copy with mm_ok=0.
PARTS = {
    "reference core": ["cgm_ref/xm1", "cgm_ref/xm2", "cgm_ref/xm3", "cgm_ref/xm4", "cgm_ref/xr1"],
    "mirrors": ["cgm_ref/xm5", "cgm_ref/xr5", "rail_regulator/xm1", "rail_regulator/xm2"],
    "amplifier pair": ["rail_regulator/xm5", "rail_regulator/xm6"],
    "amplifier load": ["rail_regulator/xm7", "rail_regulator/xm8"],
    "replica": ["replica_row/xu*"],
    "measured group": ["/xfull*", "/xhalf*", "/xbias_*"],
}

# Finer splits, run only when named
DETAIL_PARTS = {
    "core nmos": ["cgm_ref/xm1", "cgm_ref/xm2"],
    "core pmos": ["cgm_ref/xm3", "cgm_ref/xm4"],
    "core resistor": ["cgm_ref/xr1"],
    "mirror nmos": ["cgm_ref/xm5", "cgm_ref/xr5"],
    "mirror pmos": ["rail_regulator/xm1", "rail_regulator/xm2"],
    "group units": ["/xfull*", "/xhalf*"],
    "group bias": ["/xbias_*"],
}


def add_parameter(line, parameter):
    code, marker, comment = line.partition(" $ ")
    return f"{code.rstrip()} {parameter}" + (f" $ {comment}" if marker else "")


def unit_copy(cells_text):
    match = re.search(r"^\.subckt gm_unit .*?^\.ends\b[^\n]*", cells_text, re.M | re.S | re.I)
    if not match:
        sys.exit("no .subckt gm_unit in cells.spice")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"gm_unit", FIXED_UNIT, lines[0], count=1)
    lines[-1] = f".ends {FIXED_UNIT}"
    body = [add_parameter(line, "mm_ok=0") if line[:1].lower() == "x" else line for line in lines[1:-1]]
    return "\n".join([lines[0], *body, lines[-1]]) + "\n"


def switch_off(text, keep):
    subckt = ""
    out = []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            subckt = ""
        elif head.startswith("x") and subckt not in ("gm_unit", FIXED_UNIT):
            key = f"{subckt}/{head}"
            kept = any(fnmatch.fnmatch(key, pattern) for pattern in keep)
            names = {word.lower() for word in line.partition(" $ ")[0].split()}
            if not kept and "gm_unit" in names:
                line = re.sub(r"\bgm_unit\b", FIXED_UNIT, line, count=1, flags=re.I)
            elif not kept and names & KIT_DEVICES:
                line = add_parameter(line, "mm_ok=0")
        out.append(line)
    return "\n".join(out) + "\n"


def run_sample(source, target, keep):
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / ".spiceinit", target / ".spiceinit")
    cells = (source / "cells.spice").read_text()
    deck = (source / "run.sp").read_text()
    if keep is not None:
        cells = switch_off(cells, keep) + unit_copy(cells)
        deck = switch_off(deck, keep)
    (target / "cells.spice").write_text(cells)
    (target / "run.sp").write_text(deck)
    with open(target / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT, check=False)
    return read_errors((target / "run.log").read_text(), target)


def read_errors(log, where):
    """The two gm_error_pct values (full-width group, half-width group) that a unit_gm run prints."""
    errors = re.findall(r"gm_error_pct\s*=\s*(\S+)", log)
    if len(errors) != 2:
        sys.exit(f"{where}: expected two gm_error_pct values, found {len(errors)}")
    try:
        return [float(value) for value in errors]
    except ValueError:
        sys.exit(f"{where}: a gm_error_pct value is not a number: {errors}")


def worst(values):
    """The value farthest from zero."""
    return max(values, key=abs)


def sigma(values):
    return statistics.stdev(values) if len(values) > 1 else 0.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/shares")
    parser.add_argument("--parts", nargs="*", default=list(PARTS) + ["all"])
    parser.add_argument("--reuse", action="store_true", help="keep the sample decks of an earlier run")
    args = parser.parse_args()
    out = Path(args.out)

    # Write the sample decks as signoff draws them
    print(f"signoff sim of {BENCH} at {args.corner}, {args.samples} samples", flush=True)
    signoff_out = out / "signoff"
    # A missed row makes signoff exit non-zero, so only the sample decks are checked here.
    if not args.reuse:
        subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", args.corner, "--samples", str(args.samples),
                        "-j", str(args.jobs), "--out", str(signoff_out)], check=False, stdout=subprocess.DEVNULL)
    runs = signoff_out / "spec" / BENCH
    spiceinit = signoff_out / "spice" / ".spiceinit"
    sources = [runs / f"{args.corner}_sample_{index}" for index in range(1, args.samples + 1)]
    for source in sources:
        if not (source / "run.sp").exists():
            sys.exit(f"signoff wrote no deck in {source}")
        shutil.copy(spiceinit, source / ".spiceinit")

    # Rerun every sample with mismatch left in one part
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for part in args.parts:
            keep = None if part == "all" else {**PARTS, **DETAIL_PARTS}[part]
            folder = out / args.corner / part.replace(" ", "_")
            jobs = [pool.submit(run_sample, source, folder / source.name, keep) for source in sources]
            results[part] = [job.result() for job in jobs]
            full = [pair[0] for pair in results[part]]
            half = [pair[1] for pair in results[part]]
            print(f"{part:16s} sigma full {sigma(full):5.2f}%  half {sigma(half):5.2f}%  "
                  f"mean {statistics.mean(full):+6.2f}% {statistics.mean(half):+6.2f}%  "
                  f"worst {worst(full + half):+6.2f}%", flush=True)

    # Write the table
    rows = ["| Mismatch in | Sigma, full width (%) | Sigma, half width (%) | Mean, full width (%) | Worst sample (%) |",
            "| --- | --- | --- | --- | --- |"]
    for part, pairs in results.items():
        full = [pair[0] for pair in pairs]
        half = [pair[1] for pair in pairs]
        rows.append(f"| {part} | {sigma(full):.2f} | {sigma(half):.2f} | {statistics.mean(full):+.2f} "
                    f"| {worst(full + half):+.2f} |")
    table = "\n".join(rows) + "\n"
    suffix = "" if args.parts == parser.get_default("parts") else "_detail"
    (out / f"shares_{args.corner}{suffix}.md").write_text(table)
    print(table)


if __name__ == "__main__":
    main()
