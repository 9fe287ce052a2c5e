import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch_shares  # noqa: E402

CELLS = """.subckt cgm_ref iref vdd33 vss
XM1 n1 n1 vss vss sg13_hv_nmos w=10u l=1u m=16 $ gm device
XM5 iref n1 vss vss sg13_hv_nmos w=10u l=1u
XR1 ns vss vss rppd w=4u l=13u
.ends
.subckt gm_unit in out en enb vreg vss
XM1 out in sp vreg sg13_lv_pmos w=0.5u l=0.13u
XM2 out in sn vss sg13_lv_nmos w=0.3u l=0.13u
.ends
"""
DECK = "xunit a b vreg 0 vreg 0 gm_unit\nxref iref vdd33 0 cgm_ref\n"


def test_only_the_named_part_keeps_its_mismatch():
    cells = mismatch_shares.switch_off(CELLS, ["cgm_ref/xm1"])
    lines = {line.split()[0]: line for line in cells.splitlines() if line.startswith("X")}
    assert "mm_ok" not in cells.splitlines()[1]
    assert cells.splitlines()[1].endswith("$ gm device")
    assert "mm_ok=0" in cells.splitlines()[2] and "mm_ok=0" in cells.splitlines()[3]
    assert "mm_ok" not in lines["XM2"]
    deck = mismatch_shares.switch_off(DECK, ["cgm_ref/xm1"])
    assert deck.splitlines()[0].endswith(mismatch_shares.FIXED_UNIT)
    kept = mismatch_shares.switch_off(DECK, ["/xunit"])
    assert kept.splitlines()[0].endswith(" gm_unit")


def test_unit_copy_has_no_mismatch_and_needs_the_unit():
    copy = mismatch_shares.unit_copy(CELLS)
    assert copy.startswith(f".subckt {mismatch_shares.FIXED_UNIT} ")
    assert all("mm_ok=0" in line for line in copy.splitlines() if line.startswith("X"))
    with pytest.raises(SystemExit):
        mismatch_shares.unit_copy(CELLS.replace("gm_unit", "other"))


def test_errors_are_read_in_order_and_garbled_logs_fail():
    assert mismatch_shares.read_errors("gm_error_pct = -1.5\nx\ngm_error_pct = 2.25\n", "log") == [-1.5, 2.25]
    with pytest.raises(SystemExit):
        mismatch_shares.read_errors("gm_error_pct = -1.5\n", "log")
    with pytest.raises(SystemExit):
        mismatch_shares.read_errors("gm_error_pct = -1.5\ngm_error_pct = nan%\n", "log")


def test_worst_is_the_largest_deviation_in_either_order():
    assert mismatch_shares.worst([-5.0, 3.0]) == -5.0
    assert mismatch_shares.worst([3.0, -5.0]) == -5.0
    assert mismatch_shares.worst([6.0, -5.0]) == 6.0
