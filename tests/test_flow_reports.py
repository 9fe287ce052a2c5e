from pathlib import Path

import pytest

from rodlink import flow_reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# Routing violations
def test_route_count_follows_the_final_iteration_in_both_orders():
    assert flow_reports.route_violations(CASES / "route_two.rpt", CASES / "route_falling.txt") == 2
    assert flow_reports.route_violations(CASES / "route_two.rpt", CASES / "route_rising.txt") == 2


def test_clean_route_reads_zero():
    assert flow_reports.route_violations(CASES / "route_clean.rpt", CASES / "route_clean.txt") == 0


def test_report_and_log_that_disagree_raise():
    with pytest.raises(ValueError, match="lists 0 violations"):
        flow_reports.route_violations(CASES / "route_clean.rpt", CASES / "route_falling.txt")


@pytest.mark.parametrize("report, log", [
    ("missing.rpt", "route_clean.txt"),
    ("route_clean.rpt", "missing.txt"),
    ("route_garbled.rpt", "route_falling.txt"),
    ("route_clean.rpt", "route_unfinished.txt"),
])
def test_bad_route_inputs_raise(report, log):
    with pytest.raises(ValueError):
        flow_reports.route_violations(CASES / report, CASES / log)


# Antenna violations
def test_antenna_count_is_the_last_check_in_both_orders():
    assert flow_reports.antenna_violations(CASES / "antenna_falling.txt", CASES / "antenna.rpt") == (1, 2)
    assert flow_reports.antenna_violations(CASES / "antenna_rising.txt", CASES / "antenna.rpt") == (3, 4)


@pytest.mark.parametrize("log, report", [
    ("antenna_falling.txt", "missing.rpt"),
    ("missing.txt", "antenna.rpt"),
    ("antenna_garbled.txt", "antenna.rpt"),
    ("route_clean.txt", "antenna.rpt"),
])
def test_bad_antenna_inputs_raise(log, report):
    with pytest.raises(ValueError):
        flow_reports.antenna_violations(CASES / log, CASES / report)


# Slacks and annotation
def test_slacks_keep_their_values_and_signs():
    setup, hold = flow_reports.worst_slacks(CASES / "timing.txt")
    assert setup == -0.1234
    assert hold == 0.0567


@pytest.mark.parametrize("log", ["missing.txt", "timing_infinite.txt", "timing_swapped.txt", "timing_garbled.txt",
                                 "route_clean.txt"])
def test_bad_timing_logs_raise(log):
    with pytest.raises(ValueError):
        flow_reports.worst_slacks(CASES / log)


def test_annotation_counts():
    assert flow_reports.unannotated_drivers(CASES / "timing.txt") == (0, 2)
    with pytest.raises(ValueError):
        flow_reports.unannotated_drivers(CASES / "timing_infinite.txt")


# Derate read back
def test_derate_in_percent():
    assert flow_reports.derate_pct(CASES / "derate_combined.sdc") == pytest.approx(5, abs=1e-9)
    assert flow_reports.derate_pct(CASES / "derate_by_type.sdc") == pytest.approx(10, abs=1e-9)


@pytest.mark.parametrize("sdc", ["missing.sdc", "derate_cell_only.sdc", "derate_uneven.sdc", "derate_late_edge.sdc",
                                 "route_garbled.rpt"])
def test_bad_derates_raise(sdc):
    with pytest.raises(ValueError):
        flow_reports.derate_pct(CASES / sdc)
