import numpy as np
import pytest

import check_datasheet_codes
from rodlink import codes

FREQUENCY = np.geomspace(10e6, 20e9, 400)
ORDER = ["--order", "7"]


def write_response(path, response):
    rows = [f" {f:.8e} {value.real:.8e} {value.imag:.8e}" for f, value in zip(FREQUENCY, response)]
    path.write_text("\n".join([" frequency h"] + rows) + "\n")


def write_codes(path, a_index, b_index):
    path.write_text(f"* datasheet codes\n.param a_index={a_index}\n.param b_index={b_index}\n")
    return path


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    """Stage responses of known shape, one file a code, and the table that the search makes of them."""
    print("writing stage responses and searching them")
    folder = tmp_path_factory.mktemp("responses")
    precursor = [1 / (1 + 1j * FREQUENCY / (0.5e9 + 0.3e9 * code)) for code in range(16)]
    postcursor = [(1 + 1j * FREQUENCY / (0.9e9 + 0.2e9 * code)) / (1 + 1j * FREQUENCY / 6e9) for code in range(16)]
    for code in range(16):
        write_response(folder / f"precursor_ac_{code}.dat", -precursor[code])
        write_response(folder / f"postcursor_ac_{code}.dat", postcursor[code])
    table, _ = codes.code_table([(FREQUENCY, -h) for h in precursor], [(FREQUENCY, h) for h in postcursor], 7, -1)
    return folder, table


def test_judge_passes_the_best_and_near_it_in_either_order():
    print("judging a table with its best at (3, 1), then transposed")
    table = np.full((4, 4), 0.5)
    table[3, 1], table[0, 2], table[2, 0] = 0.80, 0.795, 0.78
    assert check_datasheet_codes.judge(table, 3, 1)[:3] == (True, 0.80, 0.80)
    assert check_datasheet_codes.judge(table, 0, 2)[0]
    assert not check_datasheet_codes.judge(table, 2, 0)[0]
    assert check_datasheet_codes.judge(table.T, 1, 3)[0]
    assert not check_datasheet_codes.judge(table.T, 0, 2)[0]
    with pytest.raises(ValueError):
        check_datasheet_codes.judge(table, 4, 0)
    with pytest.raises(ValueError):
        check_datasheet_codes.judge(np.full((4, 4), np.nan), 0, 0)


def test_codes_at_the_best_point_pass(responses, tmp_path):
    folder, table = responses
    row, column = codes.best(table)
    print(f"checking the best pair a_index {row}, b_index {column}")
    include = write_codes(tmp_path / "codes.inc", row, column)
    assert check_datasheet_codes.main([str(folder), str(folder), "--codes", str(include)] + ORDER) == 0


def test_codes_0_02_below_the_best_fail(responses, tmp_path):
    folder, table = responses
    best = table.max()
    rows, columns = np.nonzero((table <= best - 0.02) & (table > best - 0.05))
    print(f"checking a_index {rows[0]}, b_index {columns[0]} at {best - table[rows[0], columns[0]]:.3f} below the best")
    include = write_codes(tmp_path / "codes.inc", rows[0], columns[0])
    assert check_datasheet_codes.main([str(folder), str(folder), "--codes", str(include)] + ORDER) == 1


def test_a_missing_response_folder_fails(responses, tmp_path):
    folder, table = responses
    print("checking a missing postcursor folder")
    include = write_codes(tmp_path / "codes.inc", *codes.best(table))
    assert check_datasheet_codes.main([str(folder), str(tmp_path / "absent"), "--codes", str(include)] + ORDER) == 1


def test_a_missing_response_file_fails(responses, tmp_path):
    folder, table = responses
    print("checking a folder without its last precursor response")
    partial = tmp_path / "partial"
    partial.mkdir()
    for code in range(15):
        (partial / f"precursor_ac_{code}.dat").write_text((folder / f"precursor_ac_{code}.dat").read_text())
    include = write_codes(tmp_path / "codes.inc", *codes.best(table))
    assert check_datasheet_codes.main([str(partial), str(folder), "--codes", str(include)] + ORDER) == 1


@pytest.mark.parametrize("text", [
    ".param a_index=ten\n.param b_index=2\n",
    ".param a_index=10\n",
    ".param a_index=10\n.param b_index=2\n.param b_index=3\n",
    ".param a_index=16\n.param b_index=2\n",
    ".param a_index=-1\n.param b_index=2\n",
    "",
])
def test_a_garbled_include_fails(responses, tmp_path, text):
    folder, _ = responses
    print(f"checking the include {text!r}")
    include = tmp_path / "codes.inc"
    include.write_text(text)
    assert check_datasheet_codes.main([str(folder), str(folder), "--codes", str(include)] + ORDER) == 1
    with pytest.raises(ValueError):
        codes.read_datasheet_codes(include)


def test_the_committed_include_reads():
    print("reading benches/datasheet_codes.inc")
    a_index, b_index = codes.read_datasheet_codes(check_datasheet_codes.ROOT / "benches" / "datasheet_codes.inc")
    assert 0 <= a_index < 16 and 0 <= b_index < 16
