import re
import subprocess
import sys
from pathlib import Path

import pytest

import bias_nodesets

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bias_nodesets.py"
CORNERS = {"tt": (3.3, {"iref": 2.42638, "vreg": 1.13429, "xrail.pg": 2.03472}),
           "slow_cold": (3.0, {"iref": 2.06787, "vreg": 1.27322, "xrail.pg": 1.72925}),
           "fast_hot": (3.6, {"iref": 2.78435, "vreg": 0.987574, "xrail.pg": 2.31437})}


def value_at(line, vdd):
    """Evaluate a node set's expression at one supply, in Python."""
    expression = re.fullmatch(r"\.nodeset v\(\S+\)=\{(.*)\}", line)[1]
    while "?" in expression:
        condition, rest = expression.split(" ? ", 1)
        chosen, other = rest.split(" : ", 1)
        if eval(condition, {"vdd": vdd}):
            return float(chosen)
        expression = other
    return float(expression)


def test_each_corner_gets_its_own_value():
    lines = bias_nodesets.nodeset_lines(list(CORNERS.values()))
    assert [line.split("=")[0] for line in lines] == [".nodeset v(iref)", ".nodeset v(vreg)", ".nodeset v(xrail.pg)"]
    for vdd, values in CORNERS.values():
        for line, name in zip(lines, sorted(values)):
            assert value_at(line, vdd) == pytest.approx(values[name], rel=1e-5)


def test_corner_order_does_not_matter():
    corners = list(CORNERS.values())
    assert bias_nodesets.nodeset_lines(corners) == bias_nodesets.nodeset_lines(corners[::-1])


def test_corners_need_distinct_supplies_and_the_same_nodes():
    with pytest.raises(ValueError):
        bias_nodesets.nodeset_lines([CORNERS["tt"], (3.3, CORNERS["slow_cold"][1])])
    with pytest.raises(ValueError):
        bias_nodesets.nodeset_lines([CORNERS["tt"]])
    with pytest.raises(ValueError):
        bias_nodesets.nodeset_lines([CORNERS["tt"], (3.0, {"iref": 2.0, "vreg": 1.2})])


def test_only_reference_and_regulator_nodes_are_kept():
    found = bias_nodesets.bias_voltages({"iref": 2.4, "vreg": 1.1, "xref.n1": 0.7, "xrail.xu1.r1": 0.57,
                                         "xpre.lpp": 0.6, "outp": 0.57})
    assert sorted(found) == ["iref", "vreg", "xref.n1"]
    with pytest.raises(ValueError):
        bias_nodesets.bias_voltages({"xref.n1": 0.7, "vreg": 1.1})


def raw(values):
    names = [("time", "time")] + [(f"v({name})", "voltage") for name in values]
    lines = ["Title: * record", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines += ["Values:", " 0\t0.0"] + [f"\t{value:.15e}" for value in values.values()]
    return "\n".join(lines) + "\n"


def write_runs(folder, corners):
    for name, (_, values) in corners.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "bias_record.raw").write_text(raw(values))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--command", "a test"], capture_output=True, text=True)


def test_script_writes_one_line_a_node(tmp_path):
    write_runs(tmp_path, CORNERS)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "* Written by a test"
    assert len(lines) == 4
    assert value_at(lines[2], 3.0) == pytest.approx(1.27322)


def test_script_fails_on_a_missing_corner_or_a_garbled_record(tmp_path):
    write_runs(tmp_path / "short", {name: CORNERS[name] for name in ("tt", "fast_hot")})
    assert run(tmp_path / "short").returncode != 0
    write_runs(tmp_path / "garbled", CORNERS)
    path = tmp_path / "garbled" / "tt" / "bias_record.raw"
    path.write_text(path.read_text().replace("No. Points: 1", "No. Points: 2"))
    done = run(tmp_path / "garbled")
    assert done.returncode != 0
    assert done.stdout == ""


def test_copies_of_the_bias_take_the_suffix_after_the_instance_or_net():
    renamed = bias_nodesets.with_suffix({"vreg": 1.1, "iref": 2.4, "xrail.pg": 2.0, "xref.n1": 0.7}, "_max")
    assert renamed == {"vreg_max": 1.1, "iref_max": 2.4, "xrail_max.pg": 2.0, "xref_max.n1": 0.7}
