import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_figures.py"
NAMES = ["en", "clk", "vreg", "outcm", "iref", "ready", "replica", "bypass", "incm"]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def wake_file(path, rises=(11.9e-9,), falls=(), cm_gain=-0.5):
    """One wake record: en rises (and falls) as given, the figures counted from the last rise."""
    time = np.arange(0, rises[-1] + 600e-9, 0.2e-9)
    columns = {name: np.zeros_like(time) for name in NAMES}
    edges = np.arange(2e-9, time[-1], 5e-9)
    columns["clk"] = np.interp(time, np.sort(np.concatenate([edges, edges + 50e-12])),
                               np.tile([0, 1.2, 1.2, 0], len(edges))[:2 * len(edges)])
    corners = sorted(list(rises) + list(falls))
    levels = [1.2 if corner in rises else 0.0 for corner in corners]
    columns["en"] = np.interp(time, [0] + [t + d for t in corners for d in (0, 50e-12)],
                              [0] + [level for before, level in zip([0] + levels, levels) for level in (before, level)])
    after = np.clip(time - rises[-1], 0, None)
    on = time > rises[-1]
    columns["vreg"][on] = 1.13 * (1 - np.exp(-after[on] / 15e-9))
    columns["replica"][on] = columns["vreg"][on]
    columns["iref"][on] = 16e-6 * (1 - np.exp(-after[on] / 5e-9))
    columns["ready"][on & (after > 175e-9)] = 1.2
    columns["bypass"][on & (after > 20e-9) & (after < 125e-9)] = 3.3
    kick = -1e-3 * np.exp(-np.clip(after - 125e-9, 0, None) / 100e-9) * (after > 125e-9)
    columns["incm"][on] = 0.56 + kick[on]
    columns["outcm"][on] = 0.56 * (1 - np.exp(-np.clip(after[on] - 60e-9, 0, None) / 10e-9)) + cm_gain * kick[on]
    rows = [" ".join(["time", *NAMES])] + [" ".join(f"{value:.9e}" for value in row)
                                            for row in zip(time, *(columns[name] for name in NAMES))]
    path.write_text("\n".join(rows) + "\n")


def test_wake_figures_from_a_known_file(tmp_path):
    wake_file(tmp_path / "wake.dat")
    done = run("wake", "--folder", str(tmp_path), "--logic", "1.2", "--record", "1")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["t_rail_settle_ns"] == [pytest.approx(15 * np.log(100), abs=0.5)]
    assert found["t_cm_settle_ns"][0] == pytest.approx(60 + 10 * np.log(100), abs=0.5)
    assert found["t_ready_ns"][0] == pytest.approx(175, abs=0.3)
    assert found["rail_final_v"][0] == pytest.approx(1.13, rel=1e-4)
    assert found["cm_gain"] == [pytest.approx(-0.5, rel=0.01)]


def test_third_record_counts_from_the_second_rise_and_takes_signoff_s_number(tmp_path):
    wake_file(tmp_path / "wake.dat", rises=(11.9e-9, 111.9e-9), falls=(91.9e-9,), cm_gain=2.0)
    done = subprocess.run([sys.executable, str(SCRIPT), "wake", "--folder", str(tmp_path), "--logic", "1.2"],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_RECORD": "3.0"})
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["t_rail_settle_ns"][0] == pytest.approx(15 * np.log(100), abs=0.5)
    assert found["cm_gain"] == [pytest.approx(2.0, rel=0.01)]


def test_fourth_record_reads_one_rise_at_minimum_codes(tmp_path):
    wake_file(tmp_path / "wake.dat", cm_gain=-3.0)
    done = run("wake", "--folder", str(tmp_path), "--logic", "1.2", "--record", "4")
    assert done.returncode == 0, done.stderr
    assert "record 4 at minimum codes, en rising at 11.90 ns\n" in done.stdout
    assert figures(done.stdout)["cm_gain"] == [pytest.approx(-3.0, rel=0.01)]


def test_wake_figures_refuse_the_wrong_record(tmp_path):
    wake_file(tmp_path / "wake.dat")
    for record in ("2", "3", "5", "1.5"):
        assert run("wake", "--folder", str(tmp_path), "--logic", "1.2", "--record", record).returncode != 0, record


def test_wake_figures_need_a_record_number(tmp_path):
    wake_file(tmp_path / "wake.dat")
    done = subprocess.run([sys.executable, str(SCRIPT), "wake", "--folder", str(tmp_path), "--logic", "1.2"],
                          capture_output=True, text=True, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_RECORD"})
    assert done.returncode != 0


def test_small_common_mode_step_prints_no_gain(tmp_path):
    wake_file(tmp_path / "wake.dat")
    text = (tmp_path / "wake.dat").read_text().splitlines()
    header = text[0].split()
    rows = [[float(word) for word in line.split()] for line in text[1:]]
    column = header.index("incm")
    for row in rows:
        row[column] = 0.56
    (tmp_path / "wake.dat").write_text("\n".join([text[0]] + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n")
    done = run("wake", "--folder", str(tmp_path), "--logic", "1.2", "--record", "1")
    assert done.returncode == 0, done.stderr
    assert "cm_gain" not in figures(done.stdout)
    assert "cm_gain not printed" in done.stdout


@pytest.mark.parametrize("bench", ["precursor", "postcursor", "link", "wake"])
def test_missing_results_fail(tmp_path, bench):
    assert run(bench, "--folder", str(tmp_path)).returncode != 0


def write_codes(folder, gains):
    frequency = np.geomspace(10e6, 20e9, 400)
    for code, gain in enumerate(gains):
        s = 2j * np.pi * frequency
        response = (1 - gain / (1 + s / (2 * np.pi * 0.9e9))) / (1 + s / (2 * np.pi * 4e9))
        rows = [" frequency h h"] + [f" {f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(frequency, response)]
        (folder / f"postcursor_ac_{code}.dat").write_text("\n".join(rows) + "\n")


def test_postcursor_figures_from_files(tmp_path):
    write_codes(tmp_path, np.linspace(0.5, 0.9, 16))
    done = run("postcursor", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["peaking_range_db"][0] == pytest.approx(20 * np.log10(10) - 20 * np.log10(2), abs=1.5)
    assert 1.0 < found["f_peak_min_ghz"][0] <= found["f_peak_max_ghz"][0] < 3.0


def test_flat_postcursor_prints_no_peak_frequency(tmp_path):
    write_codes(tmp_path, np.zeros(16))
    done = run("postcursor", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["peaking_range_db"][0] == pytest.approx(0, abs=0.01)
    assert "f_peak_min_ghz" not in found and "f_peak_max_ghz" not in found


def write_precursor(folder, flat_gains, lowpass_gain=0.6):
    frequency = np.geomspace(10e6, 20e9, 400)
    s = 2j * np.pi * frequency
    for code, flat in enumerate(flat_gains):
        response = (lowpass_gain / (1 + s / (2 * np.pi * 1.8e9)) - flat) / (1 + s / (2 * np.pi * 3.8e9))
        rows = [" frequency h h"] + [f" {f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(frequency, response)]
        (folder / f"precursor_ac_{code}.dat").write_text("\n".join(rows) + "\n")


def test_precursor_dc_gain_min_from_files(tmp_path):
    print("writing precursor codes whose flat path rises to 0.55 against a low-pass path of 0.6")
    write_precursor(tmp_path, np.linspace(0.30, 0.55, 16))
    done = run("precursor", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["dc_gain_min"][0] == pytest.approx(0.05, abs=1e-3)
    assert "code a = 7.5: |H(2.5 GHz)| = " in done.stdout and "(low-pass path ahead)" in done.stdout


def test_precursor_dc_gain_min_turns_negative_when_one_code_flips(tmp_path):
    print("writing precursor codes whose last flat path outweighs the low-pass path")
    write_precursor(tmp_path, np.linspace(0.30, 0.65, 16))
    done = run("precursor", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["dc_gain_min"][0] == pytest.approx(-0.05, abs=1e-3)
    assert "(flat path ahead)" in done.stdout
