import numpy as np
import pytest

import check_datasheet_codes
import datasheet_codes
from rodlink import codes

FREQUENCY = np.geomspace(10e6, 20e9, 400)
ORDER = ["--order", "7"]
CORNERS = {"tt": 1.0, "slow_cold": 0.7, "fast_hot": 1.4}


def write_response(path, response):
    rows = [f" {f:.8e} {value.real:.8e} {value.imag:.8e}" for f, value in zip(FREQUENCY, response)]
    path.write_text("\n".join([" frequency h"] + rows) + "\n")


def write_codes(path, a_index, b_index):
    path.write_text(f"* datasheet codes\n.param a_index={a_index}\n.param b_index={b_index}\n")
    return path


def stage_responses(factor):
    """Precursor and postcursor responses of known shape, their poles and zeros scaled by a corner's factor."""
    precursor = [-1 / (1 + 1j * FREQUENCY / (factor * (0.5e9 + 0.3e9 * code))) for code in range(16)]
    postcursor = [(1 + 1j * FREQUENCY / (factor * (0.9e9 + 0.2e9 * code))) / (1 + 1j * FREQUENCY / (factor * 6e9))
                  for code in range(16)]
    return precursor, postcursor


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """A run folder of three corners whose stages differ, and the tables that the search makes of them."""
    print("writing stage responses of three corners and searching them")
    spec = tmp_path_factory.mktemp("spec")
    tables = {}
    for corner, factor in CORNERS.items():
        precursor, postcursor = stage_responses(factor)
        for stage, responses in (("precursor_ac", precursor), ("postcursor_ac", postcursor)):
            folder = spec / stage / corner
            folder.mkdir(parents=True)
            for code, response in enumerate(responses):
                write_response(folder / f"{stage}_{code}.dat", response)
        write_response(spec / "precursor_ac" / corner / "input_ac.dat", np.full(len(FREQUENCY), 0.9 + 0j))
        tables[corner] = codes.code_table([(FREQUENCY, h) for h in precursor], [(FREQUENCY, h) for h in postcursor],
                                          7, -1)[0]
    return spec, tables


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


def test_worst_corner_takes_the_lower_in_either_order():
    print("taking the worst of two tables that each win at one pair")
    first, second = np.array([[0.7, 0.2], [0.5, 0.6]]), np.array([[0.3, 0.8], [0.5, 0.4]])
    expected = np.array([[0.3, 0.2], [0.5, 0.4]])
    assert np.array_equal(codes.worst_corner([first, second]), expected)
    assert np.array_equal(codes.worst_corner([second, first]), expected)
    assert codes.best(codes.worst_corner([first, second])) == (1, 0)
    with pytest.raises(ValueError):
        codes.worst_corner([first, np.zeros((3, 2))])
    with pytest.raises(ValueError):
        codes.worst_corner([])
    with pytest.raises(ValueError):
        codes.worst_corner([first, np.full((2, 2), np.nan)])


def test_the_corner_tables_are_the_single_corner_searches(run):
    spec, tables = run
    print("comparing the run's corner tables with each corner searched alone")
    found = codes.corner_tables(spec, list(CORNERS), order=7, polarity=-1)
    for corner, table in tables.items():
        assert np.allclose(found[corner][0], table, atol=1e-9)


def test_the_worst_corner_pair_passes_and_the_tt_pair_fails(run, tmp_path):
    spec, tables = run
    worst = codes.worst_corner(list(tables.values()))
    best_worst, best_tt = codes.best(worst), codes.best(tables["tt"])
    print(f"worst-corner best {best_worst}, tt best {best_tt}, {worst[best_worst] - worst[best_tt]:.3f} apart")
    assert worst[best_worst] - worst[best_tt] > 0.02
    include = write_codes(tmp_path / "best.inc", *best_worst)
    assert check_datasheet_codes.main([str(spec), "--codes", str(include)] + ORDER) == 0
    include = write_codes(tmp_path / "tt.inc", *best_tt)
    assert check_datasheet_codes.main([str(spec), "--codes", str(include)] + ORDER) == 1


def test_the_search_prints_the_worst_corner_pair(run, capsys):
    spec, tables = run
    row, column = codes.best(codes.worst_corner(list(tables.values())))
    print("running the search on the run folder")
    assert datasheet_codes.main([str(spec)] + ORDER) == 0
    assert f"best codes: a = {row / 2:g} (a_index {row}), b = {column}:" in capsys.readouterr().out


def test_the_eye_in_mv_follows_the_input_network():
    print("scaling a flat chain by an input network of gain 2")
    flat = [(FREQUENCY, np.full(len(FREQUENCY), -1 + 0j))]
    fractions, openings, channel = codes.eye_tables(flat, flat[:1], order=7, polarity=1)
    doubled_fractions, doubled, _ = codes.eye_tables(flat, flat[:1], 7, 1, (FREQUENCY, np.full(len(FREQUENCY), 2 + 0j)))
    assert fractions[0, 0] == pytest.approx(channel, abs=0.005)
    assert doubled_fractions[0, 0] == pytest.approx(fractions[0, 0], abs=1e-9)
    assert doubled[0, 0] == pytest.approx(2 * openings[0, 0], rel=1e-9)


def test_a_missing_corner_fails(run, tmp_path):
    spec, tables = run
    include = write_codes(tmp_path / "codes.inc", *codes.best(tables["tt"]))
    print("asking for a corner that the run does not hold")
    assert check_datasheet_codes.main([str(spec), "--codes", str(include), "--corners", "tt", "ss"] + ORDER) == 1
    assert datasheet_codes.main([str(spec), "--corners", "tt", "ss"] + ORDER) == 1


def test_a_missing_input_network_fails(run, tmp_path):
    spec, tables = run
    print("copying the run without the tt input network")
    copy = tmp_path / "spec"
    for stage in ("precursor_ac", "postcursor_ac"):
        folder = copy / stage / "tt"
        folder.mkdir(parents=True)
        for code in range(16):
            name = f"{stage}_{code}.dat"
            (folder / name).write_text((spec / stage / "tt" / name).read_text())
    include = write_codes(tmp_path / "codes.inc", *codes.best(tables["tt"]))
    assert check_datasheet_codes.main([str(copy), "--codes", str(include), "--corners", "tt"] + ORDER) == 1


def test_a_missing_response_file_fails(run, tmp_path):
    spec, tables = run
    print("copying the run without its last tt postcursor response")
    copy = tmp_path / "spec"
    for stage, count in (("precursor_ac", 16), ("postcursor_ac", 15)):
        folder = copy / stage / "tt"
        folder.mkdir(parents=True)
        for code in range(count):
            name = f"{stage}_{code}.dat"
            (folder / name).write_text((spec / stage / "tt" / name).read_text())
    (copy / "precursor_ac" / "tt" / "input_ac.dat").write_text((spec / "precursor_ac" / "tt" / "input_ac.dat").read_text())
    include = write_codes(tmp_path / "codes.inc", *codes.best(tables["tt"]))
    assert check_datasheet_codes.main([str(copy), "--codes", str(include), "--corners", "tt"] + ORDER) == 1


@pytest.mark.parametrize("text", [
    ".param a_index=ten\n.param b_index=2\n",
    ".param a_index=10\n",
    ".param a_index=10\n.param b_index=2\n.param b_index=3\n",
    ".param a_index=16\n.param b_index=2\n",
    ".param a_index=-1\n.param b_index=2\n",
    "",
])
def test_a_garbled_include_fails(run, tmp_path, text):
    spec, _ = run
    print(f"checking the include {text!r}")
    include = tmp_path / "codes.inc"
    include.write_text(text)
    assert check_datasheet_codes.main([str(spec), "--codes", str(include)] + ORDER) == 1
    with pytest.raises(ValueError):
        codes.read_datasheet_codes(include)


def test_the_committed_include_reads():
    print("reading benches/datasheet_codes.inc")
    a_index, b_index = codes.read_datasheet_codes(check_datasheet_codes.ROOT / "benches" / "datasheet_codes.inc")
    assert 0 <= a_index < 16 and 0 <= b_index < 16
