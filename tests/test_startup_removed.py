import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "startup_removed.py"
CASES = ROOT / "tests" / "cases" / "startup_removed"
PATCH = ROOT / "tests" / "faults" / "cgm_ref_startup_removed.patch"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def table_row(text, name):
    for line in text.splitlines():
        if line.split("  ")[0] == name:
            return line[len(name):].split()
    raise AssertionError(f"no table row {name}")


def test_missed_row_is_tabulated_and_passes():
    done = run(CASES / "missed" / "tt.log")
    assert done.returncode == 0, done.stdout + done.stderr
    assert table_row(done.stdout, "figure") == ["tt", "record", "1", "tt", "record", "2", "tt", "record", "3",
                                                "tt", "record", "4"]
    assert table_row(done.stdout, "t_ref_settle_ns") == ["599.97"] * 4
    assert table_row(done.stdout, "ready_margin_ns") == ["-429.73", "-419.93", "-429.73", "-429.73"]
    assert table_row(done.stdout, "reference_startup") == ["missed"] * 4
    assert table_row(done.stdout, "signoff sim exit status") == ["1"] * 4


def test_met_row_fails_but_is_still_tabulated():
    done = run(CASES / "missed" / "tt.log", CASES / "met" / "tt.log")
    assert done.returncode == 1
    assert table_row(done.stdout, "t_ref_settle_ns") == ["599.97"] * 4 + ["59.271", "59.311", "59.246", "59.268"]
    assert table_row(done.stdout, "reference_startup") == ["missed"] * 4 + ["met"] * 4
    assert "problem: reference_startup was met at tt" in done.stdout


def test_row_met_in_one_record_fails(tmp_path):
    text = (CASES / "missed" / "tt.log").read_text().replace(
        "599.97 ns (at most 200) at tt record=1; 4 values from 599.97 to 599.97, 4 outside\nrow wake_ready,",
        "599.97 ns (at most 200) at tt record=1; 4 values from 59.3 to 599.97, 3 outside\nrow wake_ready,")
    (tmp_path / "tt.log").write_text(text)
    done = run(tmp_path / "tt.log")
    assert done.returncode == 1
    assert "problem: reference_startup held in some record at tt" in done.stdout


def test_crashed_run_fails():
    done = run(CASES / "crashed" / "tt.log")
    assert done.returncode == 1
    assert "cannot read figure" in done.stdout


def test_missing_record_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "missed" / "tt.log").read_text().splitlines()
                     if not line.startswith("wake tt record=3:"))
    (tmp_path / "tt.log").write_text(text)
    done = run(tmp_path / "tt.log")
    assert done.returncode == 1
    assert "records 1, 2, 4 at tt" in done.stdout


def test_garbled_figure_fails(tmp_path):
    text = (CASES / "missed" / "tt.log").read_text().replace("t_ref_settle_ns=599.97", "t_ref_settle_ns=5g9.97", 1)
    (tmp_path / "tt.log").write_text(text)
    done = run(tmp_path / "tt.log")
    assert done.returncode == 1
    assert "cannot read figure 't_ref_settle_ns=5g9.97'" in done.stdout


def test_missing_figure_row_or_status_fails(tmp_path):
    text = (CASES / "missed" / "tt.log").read_text()
    cuts = {"figure": text.replace("t_ref_settle_ns=599.97, ", "", 1),
            "row": "\n".join(line for line in text.splitlines() if "reference_startup" not in line),
            "status": "\n".join(line for line in text.splitlines() if "exit status" not in line)}
    for name, cut in cuts.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "tt.log").write_text(cut)
        assert run(folder / "tt.log").returncode == 1, name


def test_missing_log_fails(tmp_path):
    done = run(CASES / "missed" / "tt.log", tmp_path / "slow_cold.log")
    assert done.returncode == 1
    assert "slow_cold.log" in done.stdout


def test_patch_leaves_start_up_drains_on_nodes_of_their_own(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    with PATCH.open() as patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    lines = [line.split("$")[0].split() for line in (tmp_path / "cells" / "cgm_ref.sp").read_text().splitlines()
             if re.match(r"X[MR]\d+ ", line)]
    devices = {words[0]: words[1:5] for words in lines}
    for name in ("XM8", "XM12"):
        drain = devices[name][0]
        assert devices[name][1] == "su"
        assert [other for other, nodes in devices.items() if drain in nodes] == [name]
