import crossed_corners


def test_plain_figure_line_counts_as_a_run():
    output = "loop sf: pm_min_deg=70.8\nrow loop_phase_margin, met on the schematic: 70.8 deg (at least 55) at sf\n"
    figures, rows = crossed_corners.classify(output, "loop", "sf", 0)
    assert figures == ["loop sf: pm_min_deg=70.8"]
    assert rows == ["row loop_phase_margin, met on the schematic: 70.8 deg (at least 55) at sf"]


def test_record_figure_lines_count_as_a_run():
    output = ("wake sf record=1: t_rail_settle_ns=80.1\nwake sf record=2: t_rail_settle_ns=81.2\n"
              "row wake_rail, met on the schematic: 81.2 ns (at most 200) at sf record=2\n")
    figures, rows = crossed_corners.classify(output, "wake", "sf", 0)
    assert len(figures) == 2
    assert not any("did not run" in row for row in rows)


def test_no_figure_line_is_a_failed_run():
    output = "ngspice: timestep too small\nNot a sign-off.\n"
    figures, rows = crossed_corners.classify(output, "wake", "sf", 1)
    assert figures == []
    assert rows[-1].startswith("bench wake did not run at sf (exit 1)")


def test_another_corner_or_bench_is_not_taken():
    output = "wake fs record=1: t_rail_settle_ns=80.1\nwake_x sf: a=1\nwake sfx: a=1\n"
    figures, rows = crossed_corners.classify(output, "wake", "sf", 0)
    assert figures == []
    assert "did not run" in rows[-1]
