import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts" / "layout"))
import merge_parallel  # noqa: E402

NETLIST = """* stage, extracted
.subckt stage in out vreg vss
X0 out in sn vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u
X1 sn in out vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.3u l=0.13u
X2 out in sn vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u m=2
X3 out in sp vreg sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u
X4 out in sp vreg sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u
+ w=1u l=0.13u
X5 vreg vreg vreg vreg sg13_lv_pmos ad=0.1p pd=1u as=785n ps=5m w=0.5u l=0.13u
C0 out vss 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_in_either_terminal_order():
    netlist, read, written = merge_parallel.merge(NETLIST)
    assert (read, written) == (6, 3)
    rows = devices(netlist)
    nmos = [row for row in rows if row[5] == "sg13_lv_nmos"]
    assert len(nmos) == 1 and "m=4" in nmos[0]
    widths = sorted(next(word for word in row if word.startswith("w=")) for row in rows if row[5] == "sg13_lv_pmos")
    assert widths == ["w=0.5u", "w=1u"]
    assert all("m=1" in row for row in rows if row[5] == "sg13_lv_pmos")
    assert "C0 out vss 1.5f" in netlist
    assert netlist.index("X0") < netlist.index(".ends")


def test_shorted_dummy_is_dropped():
    netlist, _, _ = merge_parallel.merge(NETLIST)
    assert "785n" not in netlist


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace("w=0.3u l=0.13u\nX1", "w=0.3u 0.13u\nX1"))
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace(".ends\n", ""))
    script = Path(merge_parallel.__file__)
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
