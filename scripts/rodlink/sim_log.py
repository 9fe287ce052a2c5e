"""Readers for the figure lines that the Icarus benches print."""

import re


def count(text, name):
    """The count printed exactly once in text as a line 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise ValueError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} '{name} =' lines")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise ValueError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def bench_failures(text, expected_checks):
    """Failed checks of a self-checking bench, which must have made every check that it is written to make."""
    checks = count(text, "checks")
    if checks < expected_checks:
        raise ValueError(f"the bench made {checks} checks, fewer than its {expected_checks}")
    return count(text, "failures")
