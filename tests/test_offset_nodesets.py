import subprocess
import sys
from pathlib import Path

import pytest

import offset_nodesets

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "offset_nodesets.py"
NAMES = [("time", "time"), ("i(vdd33)", "current"), ("v(vreg)", "voltage"), ("v(outp)", "voltage"),
         ("v(outn)", "voltage"), ("v(xdut.iref)", "voltage"), ("v(xdut.xpre.cm)", "voltage"),
         ("v(xdut.xcontrol.x)", "voltage"), ("v(n.xdut.xrail.xm11.nsg13_hv_pmos#di)", "voltage"),
         ("v(xslicer.dnp)", "voltage"), ("v(clk)", "voltage")]
FIRST = [0.0, -1e-3, 0.9, 0.4, 0.4, 2.0, 0.4, 3.3, 1.0, 0.9, 1.2]
LAST = [4e-7, -1.1e-3, 1.13429, 0.575714, 0.575701, 2.42638, 0.575773, 0.0, 2.9, 1.13, 0.0]


def raw(points, names=NAMES):
    lines = ["Title: * record", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_last_point_is_read():
    voltages = offset_nodesets.read_last_point(raw([FIRST, LAST]))
    assert voltages["vreg"] == pytest.approx(1.13429)
    assert voltages["xdut.iref"] == pytest.approx(2.42638)
    assert "i(vdd33)" not in voltages and "time" not in voltages


def test_either_order_gives_the_later_point():
    assert offset_nodesets.read_last_point(raw([LAST, FIRST]))["vreg"] == pytest.approx(0.9)
    assert offset_nodesets.read_last_point(raw([FIRST, LAST]))["vreg"] == pytest.approx(1.13429)


def test_nodes_are_renamed_to_the_bench():
    lines = offset_nodesets.nodeset_lines(offset_nodesets.read_last_point(raw([FIRST, LAST])))
    print("\n".join(lines))
    assert ".nodeset v(iref)=2.42638" in lines
    assert ".nodeset v(xpre.cm)=0.575773" in lines
    assert ".nodeset v(outp)=0.575714" in lines and ".nodeset v(outn)=0.575701" in lines
    assert ".nodeset v(xslicer.dnp)=1.13" in lines
    assert not any("xcontrol" in line or "#" in line or "clk" in line for line in lines)
    assert len(lines) == 6


@pytest.mark.parametrize("text", [
    "",
    raw([FIRST, LAST]).replace("Values:", "Numbers:"),
    raw([FIRST, LAST]).replace("No. Points: 2", "No. Points: 3"),
    raw([FIRST, LAST]).rsplit("\t", 1)[0] + "\n",
    raw([FIRST, LAST]).replace(" 1\t4.0", " 7\t4.0"),
])
def test_garbled_records_raise(text):
    with pytest.raises(ValueError):
        offset_nodesets.read_last_point(text)


def test_record_without_the_chip_raises():
    names = [name for name in NAMES if name[0] != "v(vreg)"]
    values = [value for name, value in zip(NAMES, LAST) if name[0] != "v(vreg)"]
    with pytest.raises(ValueError, match="vreg"):
        offset_nodesets.nodeset_lines(offset_nodesets.read_last_point(raw([values], names)))


def test_command_writes_the_include_and_fails_on_a_bad_record(tmp_path):
    good = tmp_path / "good.raw"
    good.write_text(raw([FIRST, LAST]))
    done = subprocess.run([sys.executable, str(SCRIPT), str(good), "--command", "make offset-nodesets"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "* Written by make offset-nodesets"
    assert len(done.stdout.splitlines()) == 7

    bad = tmp_path / "bad.raw"
    bad.write_text(raw([FIRST, LAST])[:200])
    done = subprocess.run([sys.executable, str(SCRIPT), str(bad), "--command", "make offset-nodesets"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
