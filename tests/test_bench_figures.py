import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_figures.py"
NAMES = ["en", "vreg", "outcm", "iref", "ready", "replica", "bypass", "incm"]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def wake_file(path, records=3):
    time = np.arange(0, 2112e-9, 0.2e-9)
    columns = {name: np.zeros_like(time) for name in NAMES}
    rises = [11.9e-9, 712.1e-9, 1511.9e-9][:records]
    falls = [611.9e-9, 1312.1e-9, 2200e-9][:records]
    for rise, fall in zip(rises, falls):
        on = (time > rise) & (time <= fall)
        after = np.clip(time - rise, 0, None)
        columns["en"][on] = 1.2
        columns["vreg"][on] = 1.13 * (1 - np.exp(-after[on] / 15e-9))
        columns["replica"][on] = columns["vreg"][on]
        columns["outcm"][on] = 0.56 * (1 - np.exp(-np.clip(after[on] - 60e-9, 0, None) / 10e-9))
        columns["incm"][on] = columns["outcm"][on]
        columns["iref"][on] = 16e-6 * (1 - np.exp(-after[on] / 5e-9))
        columns["ready"][on & (after > 175e-9)] = 1.2
        columns["bypass"][on & (after > 20e-9) & (after < 125e-9)] = 3.3
    rows = [" ".join(["time", *NAMES])] + [" ".join(f"{value:.9e}" for value in row)
                                            for row in zip(time, *(columns[name] for name in NAMES))]
    path.write_text("\n".join(rows) + "\n")


def test_wake_figures_from_a_known_file(tmp_path):
    wake_file(tmp_path / "wake.dat")
    done = run("wake", "--folder", str(tmp_path), "--logic", "1.2")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["t_rail_settle_ns"][0] == pytest.approx(15 * np.log(100), abs=0.5)
    assert found["t_cm_settle_ns"][0] == pytest.approx(60 + 10 * np.log(100), abs=0.5)
    assert found["t_ready_ns"][0] == pytest.approx(175, abs=0.3)
    assert len(found["rail_final_v"]) == 3


def test_wake_figures_need_three_records(tmp_path):
    wake_file(tmp_path / "wake.dat", records=2)
    assert run("wake", "--folder", str(tmp_path), "--logic", "1.2").returncode != 0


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
