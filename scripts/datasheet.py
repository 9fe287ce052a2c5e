#!/usr/bin/env python3
"""Datasheet plots and electrical characteristics from sign-off run folders."""

import argparse
import csv
import datetime
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import data, link, wake  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
ORDER = 9
POLARITY = -1
HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- characteristics: written by make datasheet from a sign-off run; do not edit -->"
END = "<!-- end of characteristics -->"
EXTRACTED = "extracted by the project"
COMMAND_SOURCES = {"model": "model", "sequencer": "RTL", "sequencer_flow": "OpenROAD flow"}
NYQUIST_NAMES = ["nyquist_gain_db", "fixed_rail_gain_db", "nyquist_error_db", "fixed_rail_error_db", "rail_v"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAMP = "Written by make datasheet (python3 scripts/datasheet.py)"


# Configuration

def load_config(path):
    """Rows, benches and corners of a sign-off configuration and the files that it includes."""
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    parts = [settings]
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        try:
            parts.insert(0, tomllib.loads((ROOT / name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"{name}: {error}") from None
    rows = [row for part in parts for row in part.get("spec", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not rows or not corners:
        raise ValueError(f"{path}: no [[spec]] rows or no [[corner]] entries")
    own = {row["name"] for row in settings.get("spec", [])} if included else set()
    return {"rows": rows, "benches": benches, "corners": corners, "own": own}


def expected_corners(row, corners):
    """Corners a row runs at: its own list, the typical corner for a mismatch row, or every corner."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return [corner["name"] for corner in corners]


# Values

def read_values(folder):
    """Rows of SPEC/values.csv as (row, where, value, unit). A missing file or a garbled line raises ValueError."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: the header is not {','.join(HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER) or not fields[0] or not fields[1].strip():
            raise ValueError(f"{path}:{number}: garbled line {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {fields[2]!r} is not finite")
        found.append((fields[0], fields[1], value, fields[3]))
    return found


def corner_of(where):
    """Corner of a where entry: tt, tt sample 3, or a statistic such as tt, sigma of 20 samples."""
    return where.replace(",", " ").split()[0]


def run_of(where):
    """The run behind a where entry. A statistic over samples has no run of its own, so its first sample stands in."""
    return f"{corner_of(where)} sample 1" if "," in where else where


def run_folder_name(where):
    """signoff's folder for one run, from the where column (tt, or tt sample 3)."""
    return re.sub(r"[^\w.+-]", "_", where)


def merge_values(folders):
    """{row: [(value, where, folder)]}, each row and corner taken from the first folder that has it."""
    merged, owner = {}, {}
    for folder in folders:
        for row, where, value, _ in read_values(folder):
            key = (row, corner_of(where))
            owner.setdefault(key, folder)
            if owner[key] == folder:
                merged.setdefault(row, []).append((value, where, Path(folder)))
    return merged


def worst(values, minimum=None, maximum=None):
    """The worst ends of (value, where) pairs: the lowest for a min row, the highest for a max row, both for both."""
    if not values:
        return []
    if minimum is None and maximum is None:
        raise ValueError("a row needs a min or a max")
    ends = []
    if minimum is not None:
        ends.append(min(values, key=lambda pair: pair[0]))
    if maximum is not None:
        ends.append(max(values, key=lambda pair: pair[0]))
    return ends


def within(values, minimum=None, maximum=None):
    return all((minimum is None or value >= minimum) and (maximum is None or value <= maximum) for value, *_ in values)


# Sources

def source_of(bench_name, bench, run):
    """Netlist kind behind a run: from its cells.spice for a deck, from the bench for a command."""
    if bench is None:
        raise ValueError(f"no [[bench]] named {bench_name}")
    if "command" in bench:
        if bench_name not in COMMAND_SOURCES:
            raise ValueError(f"command bench {bench_name} has no known kind")
        return COMMAND_SOURCES[bench_name]
    cells = Path(run) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"{cells}: no such file")
    comments = [line for line in cells.read_text().splitlines() if line.startswith("*")]
    if not comments:
        raise ValueError(f"{cells}: no comment lines naming the cells")
    return "extracted arrays, other blocks schematic" if any(EXTRACTED in line for line in comments) else "schematic"


# Table

def number(value):
    return f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    minimum, maximum, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if minimum is not None and maximum is not None:
        text = with_unit(f"{number(minimum)} to {number(maximum)}", unit)
    elif minimum is not None:
        text = with_unit(number(minimum), unit) + " or more"
    elif maximum == 0 and not unit:
        text = "0"
    else:
        text = with_unit(number(maximum), unit) + " or less"
    return text + ", stretch" if row.get("stretch") else text


def join_words(names):
    names = list(dict.fromkeys(names))
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table_row(row, values, sources, corners, own=False):
    """Cells of one characteristics row: description, limit, result, worst corner, source and status."""
    description = f"{row.get('about') or row['name']} (`{row['figure']}`{', project row' if own else ''})".replace("|", r"\|")
    if not values:
        return [description, limit_text(row), "not run", "none", "none", "not run"]
    minimum, maximum, unit = row.get("min"), row.get("max"), row.get("unit", "")
    ends = worst([(value, where) for value, where, _ in values], minimum, maximum)
    low, high = ends[0], ends[-1]
    result = with_unit(number(low[0]) if number(low[0]) == number(high[0]) else f"{number(low[0])} to {number(high[0])}", unit)
    place = join_words(corner_of(where) for _, where in ends)
    status = "met" if within(values, minimum, maximum) else "missed"
    ran = {corner_of(where) for _, where, _ in values}
    if missing := [name for name in expected_corners(row, corners) if name not in ran]:
        status += f" at {join_words(sorted(ran))}, not run at {join_words(missing)}"
    return [description, limit_text(row), result, place, join_words(sources), status]


def characteristics(config, merged, verbose=True):
    """Markdown table with one row for every [[spec]] row."""
    lines = ["| Characteristic | Limit | Result | Worst corner | Source | Status |", "|---|---|---|---|---|---|"]
    for row in config["rows"]:
        bench_name = row["figure"].split(".")[0]
        values = merged.get(row["name"], [])
        sources = [source_of(bench_name, config["benches"].get(bench_name), folder / bench_name / run_folder_name(run_of(where)))
                   for _, where, folder in values]
        cells = table_row(row, values, sources, config["corners"], row["name"] in config["own"])
        if verbose:
            print(f"row {row['name']}: {cells[2]}, {cells[5]}")
        lines.append("| " + " | ".join(cells) + " |")
    if unknown := sorted(set(merged) - {row["name"] for row in config["rows"]}):
        print(f"note: no [[spec]] row for {', '.join(unknown)} in values.csv, left out")
    return lines


def run_sentence(folders, label=None):
    shown = join_words(f"`{show(folder)}`" for folder in folders)
    if label:
        return f"The table holds the figures of the {label}, read from {shown}."
    dates = sorted(datetime.datetime.fromtimestamp((Path(folder) / "values.csv").stat().st_mtime) for folder in folders)
    when = " to ".join(dict.fromkeys(date.strftime("%Y-%m-%d %H:%M") for date in (dates[0], dates[-1])))
    runs = "run" if len(folders) == 1 else "runs"
    return f"The table holds the figures of the {runs} in {shown}, whose values.csv is dated {when}."


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def replace_between_markers(text, block):
    """The document with the lines between the two markers replaced by block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the document needs exactly one begin marker followed by one end marker")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block.rstrip("\n") + "\n" + END + tail


# Run folders

def find_run(folders, bench, corner):
    """SPEC/bench/corner in the first folder that has it."""
    for folder in folders:
        if (run := Path(folder) / bench / corner).is_dir():
            return run
    raise ValueError(f"no run folder {bench}/{corner} in {', '.join(str(folder) for folder in folders)}")


def printed_figures(path, names):
    """The figures printed as 'name = number' in a log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if (match := re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)) and match[1] in names:
            found.setdefault(match[1], []).append(float(match[2]))
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"{path}: no line 'name = number' for {', '.join(missing)}")
    if twice := [name for name in names if len(set(found[name])) > 1]:
        raise ValueError(f"{path}: {', '.join(twice)} printed with more than one value")
    return {name: found[name][0] for name in names}


def datasheet_codes(path):
    """a_index and b_index from the datasheet codes include."""
    text = Path(path).read_text()
    found = {name: re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\d+)\s*$", text) for name in ("a_index", "b_index")}
    if not all(found.values()):
        raise ValueError(f"{path}: no .param a_index and b_index")
    return int(found["a_index"][1]), int(found["b_index"][1])


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    """Save a figure as a palette PNG, which keeps line plots small."""
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    pyplot().close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", STAMP)
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {show(path)} ({path.stat().st_size} bytes)")


def decibels(response):
    return 20 * np.log10(np.maximum(np.abs(response), 1e-30))


def plot_stages(folders, corner, codes, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.5))
    stages = (("precursor", "a", codes[0], 0.5), ("postcursor", "b", codes[1], 1))
    for axis, (stage, letter, chosen, step) in zip(axes, stages):
        run = find_run(folders, f"{stage}_ac", corner)
        print(f"reading {stage} responses in {show(run)}")
        responses = data.read_codes(run, f"{stage}_ac", CODES)
        colours = plt.cm.viridis(np.linspace(0, 1, CODES))
        for code, (frequency, response) in enumerate(responses):
            axis.semilogx(frequency / 1e9, decibels(response), color=colours[code], linewidth=0.8)
        frequency, response = responses[chosen]
        axis.semilogx(frequency / 1e9, decibels(response), color="black", linewidth=1.5, label=f"{letter} = {chosen * step:g}")
        axis.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("|H| (dB)")
        axis.set_title(f"{stage} at {corner}, {letter} = 0 (dark) to {(CODES - 1) * step:g} (light)", fontsize=8)
        axis.legend(fontsize=7, loc="lower left")
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def fold(axis, time, value, first, offset, bits):
    """Every measured bit as a 2 UI trace centred on its sampling instant."""
    span = np.arange(-1, 1, 1 / 32) * link.signals.UNIT_INTERVAL
    centres = first + offset + np.arange(bits) * link.signals.UNIT_INTERVAL
    traces = np.interp(centres[:, None] + span[None, :], time, value) * 1e3
    axis.plot(span * 1e12, traces.T, color="tab:blue", alpha=0.1, linewidth=0.6)
    axis.axvline(0, color="gray", linewidth=0.6)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("differential (mV)")


def plot_eye(folders, corner, codes, path):
    run = find_run(folders, "link_prbs9", corner)
    print(f"reading {show(run / 'link.dat')}")
    time, columns = data.read_named(run / "link.dat", ["outp", "outn", "ready"])
    output = POLARITY * (columns["outp"] - columns["outn"])
    fraction, opening, swing, offset = link.eye_fraction(time, output, ORDER, 1)
    channel_time, _, _, received = link.channel_record(ORDER)
    received = 2 * link.AMPLITUDE * received
    channel, _, _, channel_offset = link.eye_fraction(channel_time, received, ORDER, 1)
    first, bits = link.first_measured_bit(ORDER), 2**ORDER - 1
    print(f"eye at {corner}: {opening * 1e3:.2f} mV in {swing * 1e3:.2f} mV, eye_frac {fraction:.3f}, channel {channel:.3f}")

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.5))
    fold(axes[0], channel_time, received, first, channel_offset, bits)
    axes[0].set_title("channel output (200 mVppd sent)", fontsize=8)
    fold(axes[1], time, output, first, offset, bits)
    axes[1].set_title(f"slicer input at {corner}, a = {codes[0] / 2:g}, b = {codes[1]}, polarity {POLARITY}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_wake(folders, corner, logic_level, path):
    # Each wake record runs in a folder of its own, and the plot shows record 1
    run = find_run(folders, "wake", f"{corner}_record_1")
    print(f"reading {show(run / 'wake.dat')}")
    time, columns = data.read_named(run / "wake.dat", ["en", "clk", "vreg", "outcm", "iref", "ready"])
    _, enable = wake.record_edges(1, time, columns["en"], columns["clk"], logic_level)
    inside = (time >= enable - 20e-9) & (time <= enable + 300e-9)
    since = (time[inside] - enable) * 1e9

    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for name, colour in (("en", "gray"), ("ready", "tab:red"), ("vreg", "tab:blue"), ("outcm", "tab:green")):
        axes[0].plot(since, columns[name][inside], color=colour, linewidth=1, label=name)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7, ncol=4, loc="lower right")
    axes[0].set_title(f"wake record 1 at {corner}, maximum codes, en before a clock edge", fontsize=8)
    axes[1].plot(since, columns["iref"][inside] * 1e6, color="tab:purple", linewidth=1)
    axes[1].set_ylabel("iref (uA)")
    axes[1].set_xlabel("time from en (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def nyquist_figures(folders, corners):
    """{corner: printed figures} of the nyquist bench at every corner."""
    found = {}
    for corner in corners:
        log = find_run(folders, "nyquist", corner) / "run.log"
        print(f"reading {show(log)}")
        found[corner] = printed_figures(log, NYQUIST_NAMES)
    return found


def plot_nyquist(figures, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.5))
    names = list(figures)
    place = np.arange(len(names))
    for axis, (chip, fixed), label in ((axes[0], ("nyquist_gain_db", "fixed_rail_gain_db"), "gain at 2.5 GHz (dB)"),
                                       (axes[1], ("nyquist_error_db", "fixed_rail_error_db"), "change from tt (dB)")):
        axis.bar(place - 0.2, [figures[name][chip] for name in names], 0.4, label="regulated rail", color="tab:blue")
        axis.bar(place + 0.2, [figures[name][fixed] for name in names], 0.4, label="fixed 1.2 V rail", color="tab:orange")
        axis.set_xticks(place, names, fontsize=8)
        axis.set_ylabel(label)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.grid(True, axis="y", linewidth=0.3)
    for limit in (-1.5, 1.5):
        axes[1].axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes[0].legend(fontsize=7, loc="lower left")
    axes[0].set_title("Nyquist gain, datasheet codes", fontsize=8)
    axes[1].set_title("tracking, limit +-1.5 dB on the regulated rail", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="+", help="SPEC folders of sign-off runs; the first that has a run wins")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "rodlink_eq.toml")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--corner", default="tt", help="corner of the stage, eye and wake plots")
    parser.add_argument("--run", help='words naming the run, e.g. "CI run of <date> on commit <hash>"')
    args = parser.parse_args()
    try:
        config = load_config(args.config)
        corners = {corner["name"]: corner for corner in config["corners"]}
        if args.corner not in corners:
            raise ValueError(f"{args.config} has no corner {args.corner}")
        codes = datasheet_codes(ROOT / "benches" / "datasheet_codes.inc")
        print(f"datasheet codes a = {codes[0] / 2:g}, b = {codes[1]}")

        # Merge the values and write the table
        for folder in args.spec:
            print(f"reading {show(folder / 'values.csv')}")
        merged = merge_values(args.spec)
        lines = characteristics(config, merged)
        sheet = args.doc / "datasheet.md"
        block = "\n".join([run_sentence(args.spec, args.run), "", *lines])
        text = replace_between_markers(sheet.read_text(), block)

        # Draw the curves
        logic_level = float(corners[args.corner].get("params", {}).get("vddl", 1.2))
        plot_stages(args.spec, args.corner, codes, args.doc / "datasheet_stages.png")
        plot_eye(args.spec, args.corner, codes, args.doc / "datasheet_eye.png")
        plot_wake(args.spec, args.corner, logic_level, args.doc / "datasheet_wake.png")
        plot_nyquist(nyquist_figures(args.spec, list(corners)), args.doc / "datasheet_nyquist.png")
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}")
        return 1
    sheet.write_text(text)
    print(f"wrote the characteristics table into {show(sheet)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
