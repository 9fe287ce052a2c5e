import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = [{"name": "tt", "process": "tt"}, {"name": "slow_cold", "process": "ss"}, {"name": "fast_hot", "process": "ff"}]


def row(**settings):
    return {"name": "row", "figure": "bench.figure", "about": "a figure", **settings}


# Worst value of a row

@pytest.mark.parametrize("values", [[(3.0, "tt"), (2.0, "slow_cold")], [(2.0, "slow_cold"), (3.0, "tt")]])
def test_min_row_takes_the_lowest(values):
    assert datasheet.worst(values, minimum=1) == [(2.0, "slow_cold")]


@pytest.mark.parametrize("values", [[(105.7, "slow_cold"), (98.0, "tt")], [(98.0, "tt"), (105.7, "slow_cold")]])
def test_max_row_takes_the_highest(values):
    assert datasheet.worst(values, maximum=200) == [(105.7, "slow_cold")]


@pytest.mark.parametrize("values", [[(-7.2, "slow_cold"), (10.6, "fast_hot"), (1.0, "tt")],
                                    [(10.6, "fast_hot"), (1.0, "tt"), (-7.2, "slow_cold")]])
def test_row_with_both_limits_takes_both_ends(values):
    assert datasheet.worst(values, minimum=-15, maximum=15) == [(-7.2, "slow_cold"), (10.6, "fast_hot")]


def test_row_without_a_limit_fails():
    with pytest.raises(ValueError):
        datasheet.worst([(1.0, "tt")])


def test_table_row_of_a_missed_min_row():
    values = [(9.9, "tt", None), (7.84, "tt sample 3", None)]
    cells = datasheet.table_row(row(min=40, unit="mV", corners=["tt"]), values, ["schematic", "schematic"], CORNERS)
    assert cells[1:] == ["40 mV or more", "7.84 mV", "tt", "schematic", "missed"]


def test_table_row_of_a_met_row_with_both_limits():
    values = [(0.43, "slow_cold", None), (0.0, "tt", None), (-0.68, "fast_hot", None)]
    cells = datasheet.table_row(row(min=-1.5, max=1.5, unit="dB"), values, ["model"] * 3, CORNERS)
    assert cells[1:] == ["-1.5 to 1.5 dB", "-0.68 to 0.43 dB", "fast_hot and slow_cold", "model", "met"]


def test_equal_ends_of_a_row_with_both_limits_read_once():
    cells = datasheet.table_row(row(min=0.95, max=1.32, unit="V", corners=["tt"]), [(1.1343, "tt", None)], ["schematic"], CORNERS)
    assert cells[2:4] == ["1.134 V", "tt"]

def test_table_row_names_the_corners_not_run():
    cells = datasheet.table_row(row(max=200, unit="ns"), [(180.1, "tt", None)], ["schematic"], CORNERS)
    assert cells[5] == "met at tt, not run at slow_cold and fast_hot"


def test_mismatch_row_runs_at_typical_only():
    values = [(4.3, "tt sample 1", None), (-5.8, "tt sample 2", None)]
    cells = datasheet.table_row(row(min=-15, max=15, unit="%", samples=20), values, ["schematic"] * 2, CORNERS)
    assert cells[2:] == ["-5.8 to 4.3 %", "tt", "schematic", "met"]


@pytest.mark.parametrize("order", [1, -1])
def test_sigma_row_reads_its_corner(order):
    values = [(5.1, "tt, sigma of 20 samples", None), (5.9, "fast_hot, sigma of 20 samples", None)][::order]
    settings = {"max": 6, "unit": "mV", "samples": 20, "statistic": "sigma", "corners": ["tt", "fast_hot"]}
    cells = datasheet.table_row(row(**settings), values, ["schematic"] * 2, CORNERS)
    assert cells[2:] == ["5.9 mV", "fast_hot", "schematic", "met"]


def test_statistic_is_read_from_its_first_sample():
    assert datasheet.corner_of("slow_cold, sigma of 20 samples") == "slow_cold"
    assert datasheet.run_folder_name(datasheet.run_of("slow_cold, sigma of 20 samples")) == "slow_cold_sample_1"
    assert datasheet.run_of("tt sample 3") == "tt sample 3"
    assert datasheet.run_of("tt") == "tt"


def test_row_with_no_value_reads_not_run():
    cells = datasheet.table_row(row(min=3, unit="dB", stretch=True), [], [], CORNERS)
    assert cells[1:] == ["3 dB or more, stretch", "not run", "none", "none", "not run"]


def test_every_row_of_the_configuration_without_values_reads_not_run():
    config = datasheet.load_config(ROOT / "signoff" / "rodlink_eq.toml")
    lines = datasheet.characteristics(config, {}, verbose=False)
    assert len(lines) == 2 + len(config["rows"])
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        assert cells[2] == "not run" and cells[5] == "not run" and all(cells)


# values.csv

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        datasheet.read_values(tmp_path)


@pytest.mark.parametrize("case, message", [("garbled_number", "'three' is not a number"), ("garbled_short", ":2: garbled line"),
                                           ("garbled_header", "the header is not")])
def test_garbled_values_file_fails(case, message):
    with pytest.raises(ValueError, match=message):
        datasheet.read_values(CASES / case)


def test_merge_takes_each_row_and_corner_from_the_first_folder():
    merged = datasheet.merge_values([CASES / "first", CASES / "second"])
    found = sorted((where, value) for value, where, _ in merged["nyquist_gain_tracking"])
    assert found == [("fast_hot", -0.68), ("slow_cold", 0.43), ("tt", 0.0)]
    assert [folder.name for _, where, folder in merged["nyquist_gain_tracking"] if where == "slow_cold"] == ["first"]
    assert merged["model_agreement"] == [(0.62, "tt", CASES / "second")]


# Sources

def test_source_of_extracted_and_schematic_runs():
    deck = {"deck": "benches/nyquist.sp"}
    assert datasheet.source_of("nyquist", deck, CASES / "first" / "nyquist" / "tt") == "extracted arrays, other blocks schematic"
    assert datasheet.source_of("nyquist", deck, CASES / "second" / "nyquist" / "fast_hot") == "schematic"


def test_source_of_command_benches_is_their_kind():
    command = {"command": "python3 scripts/model_bench.py"}
    assert datasheet.source_of("model", command, CASES / "second" / "model" / "tt") == "model"
    assert datasheet.source_of("sequencer_flow", command, CASES) == "OpenROAD flow"
    with pytest.raises(ValueError):
        datasheet.source_of("other", command, CASES)


def test_source_of_a_run_without_cells_fails():
    with pytest.raises(ValueError, match="cells.spice"):
        datasheet.source_of("precursor_ac", {"deck": "x.sp"}, CASES / "first" / "precursor_ac" / "slow_cold")


def test_table_from_the_case_folders():
    config = datasheet.load_config(ROOT / "signoff" / "rodlink_eq.toml")
    lines = datasheet.characteristics(config, datasheet.merge_values([CASES / "first", CASES / "second"]), verbose=False)
    tracking = next(line for line in lines if "nyquist.nyquist_error_db" in line)
    assert "| -0.68 to 0.43 dB | fast_hot and slow_cold | extracted arrays, other blocks schematic and schematic | met |" in tracking
    agreement = next(line for line in lines if "model.peaking_error_db" in line)
    assert "| 0.62 dB | tt | model | missed at tt, not run at slow_cold and fast_hot |" in agreement


# Printed figures and the document

def test_printed_figures_of_a_nyquist_log():
    figures = datasheet.printed_figures(CASES / "nyquist_run.txt", datasheet.NYQUIST_NAMES)
    assert figures == {"rail_v": 1.134287, "nyquist_gain_db": -20.88123, "fixed_rail_gain_db": -21.30554,
                       "nyquist_error_db": -0.00123, "fixed_rail_error_db": 0.00446}


def test_printed_figures_with_a_missing_name_fail():
    with pytest.raises(ValueError, match="fixed_rail_error_db"):
        datasheet.printed_figures(CASES / "nyquist_short.txt", datasheet.NYQUIST_NAMES)


def test_replace_between_markers():
    text = f"# Title\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nafter\n"
    assert datasheet.replace_between_markers(text, "new table\n") == f"# Title\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n", f"{datasheet.BEGIN}\nhalf\n"])
def test_document_without_both_markers_fails(text):
    with pytest.raises(ValueError):
        datasheet.replace_between_markers(text, "table")


def test_script_fails_without_values(tmp_path):
    (tmp_path / "datasheet.md").write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(tmp_path / "spec"), "--doc", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv: no such file" in done.stdout
    assert (tmp_path / "datasheet.md").read_text() == f"{datasheet.BEGIN}\n{datasheet.END}\n"


# Wake records, each in a folder of its own

def test_record_run_folder_from_its_where_entry():
    assert datasheet.run_folder_name(datasheet.run_of("slow_cold record=2")) == "slow_cold_record_2"
    assert datasheet.corner_of("slow_cold record=2") == "slow_cold"


def write_wake_record(folder, rise):
    time = np.arange(0, rise + 600e-9, 0.1e-9)
    edges = np.arange(2e-9, time[-1], 5e-9)
    clock = np.interp(time, np.sort(np.concatenate([edges, edges + 50e-12])),
                      np.tile([0, 1.2, 1.2, 0], len(edges))[:2 * len(edges)])
    enable = np.interp(time, [0, rise, rise + 50e-12], [0, 0, 1.2])
    after = np.clip(time - rise, 0, None)
    vreg = 1.13 * (1 - np.exp(-after / 15e-9))
    columns = [enable, clock, vreg, vreg / 2, 16e-6 * (after > 5e-9), 1.2 * (after > 175e-9)]
    folder.mkdir(parents=True)
    lines = ["time en clk vreg outcm iref ready"] + [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")


def test_wake_plot_reads_record_1(tmp_path):
    write_wake_record(tmp_path / "spec" / "wake" / "tt_record_1", 11.9e-9)
    datasheet.plot_wake([tmp_path / "spec"], "tt", 1.2, tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 0


def test_wake_plot_refuses_a_record_after_the_clock_edge(tmp_path):
    write_wake_record(tmp_path / "spec" / "wake" / "tt_record_1", 12.1e-9)
    with pytest.raises(ValueError):
        datasheet.plot_wake([tmp_path / "spec"], "tt", 1.2, tmp_path / "wake.png")


def test_wake_plot_needs_the_record_folder(tmp_path):
    write_wake_record(tmp_path / "spec" / "wake" / "tt", 11.9e-9)
    with pytest.raises(ValueError, match="tt_record_1"):
        datasheet.plot_wake([tmp_path / "spec"], "tt", 1.2, tmp_path / "wake.png")
