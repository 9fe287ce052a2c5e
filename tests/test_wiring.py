import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts" / "layout"))
import wiring  # noqa: E402

# xp: 2 whole tiles of XPA and the half tile of XPB (2.5 units); yp: those and the 3 half tiles of XPY (4 units);
# ycm: one half tile a side
STAGE = """* stage
.subckt stage xp xn yp yn vreg vss
XPA xp yp vreg vss vreg vss gm_unit wscale=2
XPB xp yp vreg vss vreg vss gm_unit wscale=0.5
XPY yp yp vreg vss vreg vss gm_unit wscale=1.5
XPR yp ycm vss rppd w=4u l=2.8u
XNA xn yn vreg vss vreg vss gm_unit wscale=2
XNB xn yn vreg vss vreg vss gm_unit wscale=0.5
XNY yn yn vreg vss vreg vss gm_unit wscale=1.5
XNR yn ycm vss rppd w=4u l=2.8u
XCM ycm ycm vreg vss vreg vss gm_unit
XCD ycm vss cap_cmim w=18u l=18u
.ends
"""


def extracted(xp, yp):
    return f"""* stage, extracted by Magic
.subckt stage xp xn yp yn vreg vss
X0 yp xp sn vss sg13_lv_nmos w=0.3u l=0.13u
X1 yp ycm vss rppd l=2.8u w=4u b=0
Cw0 xp vss {xp - 0.6}f
Cw1 xp yp 0.6f
Cw2 yp vss
+ {yp - 0.6}f
Cw3 xn vss 3.6e-15
Cw4 yn vss 6e-15
Cw5 ycm vss 2f
.ends stage
"""


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "gm_unit.sp", folder)
    (folder / "stage.sp").write_text(STAGE)
    return folder


def write(tmp_path, text):
    path = tmp_path / "stage.spice"
    path.write_text(text)
    return path


def by_net(rows):
    return {row["net"]: row for row in rows}


def test_wiring_and_tiles_of_a_known_netlist(cells, tmp_path):
    print("checking the wiring per tile of a netlist with known capacitors")
    cell, rows = wiring.measure(cells, write(tmp_path, extracted(3.6, 6.0)))
    rows = by_net(rows)
    assert cell == "stage"
    assert {net: row["tiles"] for net, row in rows.items()} == {"xp": 3, "yp": 6, "xn": 3, "yn": 6, "ycm": 2}
    assert {net: row["units"] for net, row in rows.items()} == {"xp": 2.5, "yp": 4, "xn": 2.5, "yn": 4, "ycm": 1}
    assert rows["xp"]["wiring"] == pytest.approx(3.6) and rows["yp"]["wiring"] == pytest.approx(6.0)
    assert rows["xp"]["per_unit"] == pytest.approx(1.44) and rows["yp"]["per_unit"] == pytest.approx(1.5)
    assert rows["xp"]["per_tile"] == pytest.approx(1.2) and rows["yp"]["per_tile"] == pytest.approx(1.0)
    assert rows["ycm"]["common"] and not rows["yp"]["common"]
    assert wiring.largest(rows.values())["net"] in ("yp", "yn")


def test_swapped_nets_swap_the_figures_and_the_largest(cells, tmp_path):
    print("checking that the figures follow the nets in both orders")
    _, first = wiring.measure(cells, write(tmp_path, extracted(3.6, 9.0)))
    _, second = wiring.measure(cells, write(tmp_path, extracted(9.0, 3.6)))
    first, second = by_net(first), by_net(second)
    assert first["yp"]["per_unit"] == pytest.approx(2.25) and second["yp"]["per_unit"] == pytest.approx(0.9)
    assert first["xp"]["per_unit"] == pytest.approx(1.44) and second["xp"]["per_unit"] == pytest.approx(3.6)
    assert wiring.largest(first.values())["net"] == "yp"
    assert wiring.largest(second.values())["net"] == "xp"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "layout" / "wiring.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_printed_figures(cells, tmp_path):
    print("checking the printed table")
    result = run(cells, write(tmp_path, extracted(3.6, 6.0)))
    assert result.returncode == 0, result.stderr
    assert "  yp              6.0      4      6       1.50       1.00" in result.stdout
    assert "stage: largest 1.50 fF a unit on y" in result.stdout


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Cw1 xp yp 0.6f", "Cw1 xp yp 0.6fF?"),
    lambda text: text.replace("Cw1 xp yp 0.6f", "Cw1 xp yp"),
    lambda text: text.replace("Cw3 xn vss 3.6e-15", "Cw3 xn vss -3.6e-15"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cw4")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(("C", "+"))),
    lambda text: text.replace(".subckt stage", ".subckt other"),
    lambda text: "",
], ids=["garbled value", "no value", "negative", "net without wiring", "no capacitor", "other cell", "empty"])
def test_garbled_netlist_fails(cells, tmp_path, change):
    print("checking that a garbled netlist fails")
    result = run(cells, write(tmp_path, change(extracted(3.6, 6.0))))
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_missing_inputs_fail(cells, tmp_path):
    print("checking that a missing netlist or cell fails")
    assert run(cells, tmp_path / "absent.spice").returncode != 0
    path = write(tmp_path, extracted(3.6, 6.0))
    (cells / "gm_unit.sp").unlink()
    result = run(cells, path)
    assert result.returncode != 0 and "gm_unit.sp" in result.stderr
