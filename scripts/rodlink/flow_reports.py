"""Readers for the OpenROAD flow's reports and the sequencer's timing logs."""

import math
import re
from pathlib import Path


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _count(word):
    if not re.fullmatch(r"\d+", word):
        raise ValueError(f"{word!r} is not a count")
    return int(word)


def route_violations(report_path, log_path):
    """Violations left by detailed routing.

    The DRC report lists one 'violation type:' entry for each violation and is empty when none is left. Its count
    must equal the last 'Number of violations' line of the route log, which belongs to the final run of the router.
    """
    report = _text(report_path)
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if entries == 0 and report.strip():
        raise ValueError(f"{report_path}: text without any 'violation type:' entry")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", _text(log_path), re.MULTILINE)
    if not counts:
        raise ValueError(f"{log_path}: no 'Number of violations' line")
    logged = _count(counts[-1])
    if logged != entries:
        raise ValueError(f"{report_path} lists {entries} violations where {log_path} counts {logged}")
    return entries


def antenna_violations(log_path, report_path):
    """Nets and pins that break the antenna rules in the last check_antennas of the route log.

    The report that this check writes must exist, so that a log from a run that stopped early is not read.
    """
    _text(report_path)
    log = _text(log_path)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", log)
    if not nets or not pins:
        raise ValueError(f"{log_path}: no check_antennas summary")
    return _count(nets[-1]), _count(pins[-1])


def worst_slacks(log_path):
    """Worst setup and hold slack in ns from a timing log, under its '== setup' and '== hold' headings."""
    log = _text(log_path)
    slacks = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        section = re.search(rf"^== {check}\n(.*?)(?=^== |\Z)", log, re.MULTILINE | re.DOTALL)
        if section is None:
            raise ValueError(f"{log_path}: no '== {check}' section")
        lines = re.findall(r"^worst slack(?: (max|min))? (\S+)\s*$", section.group(1), re.MULTILINE)
        if len(lines) != 1:
            raise ValueError(f"{log_path}: {len(lines)} worst slack lines under '== {check}'")
        found, word = lines[0]
        if found and found != kind:
            raise ValueError(f"{log_path}: a {found} slack under '== {check}'")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{log_path}: {word!r} is not a slack") from None
        if not math.isfinite(value):
            raise ValueError(f"{log_path}: the {check} slack is {word}, so no path was timed")
        slacks[check] = value
    return slacks["setup"], slacks["hold"]


def unannotated_drivers(log_path):
    """Drivers without parasitics, from report_parasitic_annotation: (unannotated, partially unannotated)."""
    log = _text(log_path)
    whole = re.findall(r"^Found (\S+) unannotated drivers\.", log, re.MULTILINE)
    partial = re.findall(r"^Found (\S+) partially unannotated drivers\.", log, re.MULTILINE)
    if len(whole) != 1 or len(partial) != 1:
        raise ValueError(f"{log_path}: no single parasitic annotation summary")
    return _count(whole[0]), _count(partial[0])


def derate_pct(sdc_path):
    """On-chip variation derate in percent, read back from the constraints that the timing session wrote.

    Cell and net delays must carry the same early and late factors, placed evenly about 1, and neither may be
    split by edge or by clock and data path.
    """
    factors = {}
    for number, line in enumerate(_text(sdc_path).splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = set(words[1:-1])
        if flags & {"-rise", "-fall", "-clock", "-data"} or any(not flag.startswith("-") for flag in flags):
            raise ValueError(f"{sdc_path}:{number}: a derate on only part of the timing: {line.strip()}")
        try:
            value = float(words[-1])
        except ValueError:
            raise ValueError(f"{sdc_path}:{number}: {words[-1]!r} is not a derate") from None
        types = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        sides = flags & {"-early", "-late"} or {"-early", "-late"}
        for side in sides:
            for kind in types:
                factors[(side, kind)] = value

    needed = [(side, kind) for side in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in factors]
    if missing:
        raise ValueError(f"{sdc_path}: no derate for {', '.join(missing)}")
    early = factors[("-early", "-cell_delay")]
    late = factors[("-late", "-cell_delay")]
    if factors[("-early", "-net_delay")] != early or factors[("-late", "-net_delay")] != late:
        raise ValueError(f"{sdc_path}: cell and net delays carry different derates")
    if abs((1 - early) - (late - 1)) > 1e-6:
        raise ValueError(f"{sdc_path}: early {early} and late {late} are not even about 1")
    return 100 * (late - 1)
