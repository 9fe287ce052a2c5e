from pathlib import Path

import pytest

from rodlink import sim_log

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"
EXPECTED_CHECKS = 1039


def text(name):
    return (CASES / name).read_text()


# Self-checking bench
def test_clean_bench_reads_zero_failures():
    assert sim_log.bench_failures(text("bench_clean.log"), EXPECTED_CHECKS) == 0


def test_early_ready_counts_every_failed_check():
    log = text("bench_ready_early.log")
    assert sim_log.bench_failures(log, EXPECTED_CHECKS) == 26
    assert sum(line.startswith("FAIL ") for line in log.splitlines()) == 26


def test_failure_lines_are_not_read_as_figures():
    assert sim_log.count(text("bench_ready_early.log"), "checks") == EXPECTED_CHECKS


def test_too_few_checks_raise():
    with pytest.raises(ValueError, match="fewer than"):
        sim_log.bench_failures(text("bench_short.log"), EXPECTED_CHECKS)


@pytest.mark.parametrize("name", ["bench_stopped.log", "bench_garbled.log", "bench_twice.log"])
def test_bad_bench_logs_raise(name):
    with pytest.raises(ValueError):
        sim_log.bench_failures(text(name), EXPECTED_CHECKS)


def test_empty_log_raises():
    with pytest.raises(ValueError, match="no 'failures = N' line"):
        sim_log.count("", "failures")


# Reset test
def test_reset_counts():
    assert sim_log.count(text("reset_clean.log"), "unknown_outputs") == 0
    assert sim_log.count(text("reset_unknown.log"), "unknown_outputs") == 2


def test_negative_reset_count_raises():
    with pytest.raises(ValueError, match="garbled"):
        sim_log.count(text("reset_garbled.log"), "unknown_outputs")
