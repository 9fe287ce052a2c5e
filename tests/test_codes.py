import numpy as np
import pytest

from rodlink import codes, data, link

FREQUENCY = np.geomspace(10e6, 20e9, 400)


def lowpass(pole_hz, gain=1.0):
    return FREQUENCY, gain / (1 + 1j * FREQUENCY / pole_hz)


def boost(zero_hz, pole_hz, gain=1.0):
    return FREQUENCY, gain * (1 + 1j * FREQUENCY / zero_hz) / (1 + 1j * FREQUENCY / pole_hz)


def test_resample_keeps_a_known_response():
    grid = np.array([1e6, 1e9, 5e9, 30e9])
    frequency, response = lowpass(2e9, gain=-2.0)
    value = codes.resample(frequency, response, grid)
    assert value[1] == pytest.approx(-2 / (1 + 0.5j), rel=1e-3)
    assert value[2] == pytest.approx(-2 / (1 + 2.5j), rel=1e-3)
    assert value[0] == pytest.approx(response[0])
    assert value[3] == 0


def test_the_one_equalizing_pair_is_found():
    precursor = [lowpass(0.5e9)] * 16
    precursor[5] = lowpass(40e9)
    postcursor = [lowpass(1e9)] * 16
    postcursor[3] = boost(0.9e9, 6e9)
    table, channel = codes.code_table(precursor, postcursor, order=7, polarity=1)
    assert channel == pytest.approx(0.518, abs=0.01)
    assert codes.best(table) == (5, 3)
    assert table[5, 3] > 1.2 * channel


def test_best_picks_the_larger_in_either_order():
    table = np.zeros((2, 2))
    table[0, 1], table[1, 0] = 0.3, 0.6
    assert codes.best(table) == (1, 0)
    assert codes.best(table.T) == (0, 1)


def test_an_inverted_chain_needs_its_polarity():
    precursor = [(f, -h) for f, h in [boost(0.9e9, 6e9)]]
    postcursor = [lowpass(40e9)]
    inverted, _ = codes.code_table(precursor, postcursor, order=7, polarity=-1)
    wrong, _ = codes.code_table(precursor, postcursor, order=7, polarity=1)
    assert inverted[0, 0] > 0.5
    assert wrong[0, 0] < 0


def test_garbled_or_missing_responses_fail(tmp_path):
    with pytest.raises(ValueError):
        codes.resample(FREQUENCY[::-1], lowpass(1e9)[1], [1e9])
    with pytest.raises(ValueError):
        codes.resample(FREQUENCY, np.full(len(FREQUENCY), np.nan), [1e9])
    with pytest.raises(ValueError):
        codes.code_table([], [lowpass(1e9)])
    (tmp_path / "precursor_ac_0.dat").write_text("frequency h\n1e7 1 0\n1e8 one 0\n")
    with pytest.raises(ValueError):
        data.read_codes(tmp_path, "precursor_ac", 1)
    with pytest.raises(ValueError):
        data.read_codes(tmp_path, "postcursor_ac", 16)


def test_code_search_eye_matches_the_link_figure():
    import code_search

    record = code_search.Record()
    target = dict(pre_pole_ghz=1.3, lowpass_gain=2.0, flat_base=0.5, flat_step=0.1, post_pole_ghz=0.8,
                  lowpass_base=0.35, lowpass_top=0.7, parasitic_ghz=4.0, flat_gain=1.0)
    response = code_search.precursor(record.frequency, 2.0, target, 1.0) * code_search.postcursor(record.frequency, 7, target, 1.0)
    wave = record.waveforms(response[None, :])
    fast = record.eyes(np.concatenate([wave, record.received[None, :]]))
    for row, value in enumerate(fast):
        fraction, opening, _, _ = link.eye_fraction(record.time, np.concatenate([wave, record.received[None, :]])[row], 9, 1)
        assert value[0] == pytest.approx(fraction, rel=1e-9)
        assert value[1] == pytest.approx(opening, rel=1e-9)
    assert fast[1, 0] == pytest.approx(0.50, abs=0.01)
