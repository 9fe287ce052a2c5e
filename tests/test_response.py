import numpy as np
import pytest

from rodlink import data, response

FREQUENCY = np.geomspace(10e6, 20e9, 2000)


def resonance(f0, quality):
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * f0
    return w0**2 / (s**2 + s * w0 / quality + w0**2)


def test_peaking_of_a_known_resonance():
    gain, peak = response.peaking(FREQUENCY, resonance(2e9, 2.0))
    assert gain == pytest.approx(20 * np.log10(2 / np.sqrt(1 - 1 / 16)), abs=0.02)
    assert peak == pytest.approx(2e9 * np.sqrt(1 - 1 / 8), rel=0.01)


def test_postcursor_figures_take_the_worst_codes_in_either_order():
    codes = [(FREQUENCY, resonance(1.5e9, 2.0)), (FREQUENCY, resonance(2.2e9, 3.0)), (FREQUENCY, resonance(3e9, 0.6))]
    for order in (codes, codes[::-1]):
        figures = response.postcursor_figures(order)
        assert figures["f_peak_min_ghz"] == pytest.approx(1.5 * np.sqrt(1 - 1 / 8), rel=0.01)
        assert figures["f_peak_max_ghz"] == pytest.approx(2.2 * np.sqrt(1 - 1 / 18), rel=0.01)
        assert figures["peaking_range_db"] == pytest.approx(20 * np.log10(3 / np.sqrt(1 - 1 / 36)), abs=0.05)


def test_postcursor_figures_fail_without_a_peaking_code():
    with pytest.raises(ValueError):
        response.postcursor_figures([(FREQUENCY, resonance(3e9, 0.5))])


def test_precursor_range_in_either_order():
    flat = np.ones_like(FREQUENCY)
    assert response.precursor_range([(FREQUENCY, flat), (FREQUENCY, 2 * flat)])[0] == pytest.approx(6.0206, abs=1e-3)
    assert response.precursor_range([(FREQUENCY, 2 * flat), (FREQUENCY, flat)])[0] == pytest.approx(6.0206, abs=1e-3)


def test_precursor_range_needs_the_frequency_in_the_sweep():
    with pytest.raises(ValueError):
        response.precursor_range([(FREQUENCY[:100], np.ones(100))])


def test_output_pole_fit_recovers_a_known_stage():
    s = 2j * np.pi * FREQUENCY
    stage = (1.667 / (1 + s / (2 * np.pi * 1.3e9)) - 0.667) / (1 + s / (2 * np.pi * 4e9))
    pole, dominant, gain_lowpass, gain_flat = response.fit_output_pole(FREQUENCY, stage)
    assert pole == pytest.approx(4e9, rel=0.05)
    assert dominant == pytest.approx(1.3e9, rel=0.05)
    assert gain_lowpass == pytest.approx(1.667, rel=0.05)
    assert gain_flat == pytest.approx(0.667, rel=0.05)


def write(path, text):
    path.write_text(text)
    return path


def test_read_response(tmp_path):
    path = write(tmp_path / "h.dat", " frequency h h\n 1e6 1 0\n 1e7 0.5 -0.5\n")
    frequency, value = data.read_response(path)
    assert list(frequency) == [1e6, 1e7]
    assert value[1] == 0.5 - 0.5j


@pytest.mark.parametrize("text", ["", " frequency h h\n 1e6 1 0\n", " frequency h h\n 1e6 1 0\n 1e7 0.5\n",
                                  " frequency h h\n 1e6 1 0\n 1e7 nan 0\n", " frequency h h\n 1e6 1 0\n 1e7 x 0\n",
                                  " frequency h h\n 1e7 1 0\n 1e6 1 0\n"])
def test_read_response_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        data.read_response(write(tmp_path / "h.dat", text))


def test_read_codes_needs_every_file(tmp_path):
    write(tmp_path / "stage_0.dat", " frequency h h\n 1e6 1 0\n 1e7 1 0\n")
    with pytest.raises(ValueError):
        data.read_codes(tmp_path, "stage", 2)


def precursor_code(lowpass_gain, flat_gain, pole=1.8e9, output_pole=3.8e9):
    s = 2j * np.pi * FREQUENCY
    return FREQUENCY, (lowpass_gain / (1 + s / (2 * np.pi * pole)) - flat_gain) / (1 + s / (2 * np.pi * output_pole))


def test_dc_gains_keep_the_sign_of_the_path_ahead_in_either_order():
    print("reading the dc gain of codes with the low-pass path ahead, near zero and behind")
    codes = [precursor_code(0.60, 0.40), precursor_code(0.60, 0.59), precursor_code(0.60, 0.70)]
    for order in (codes, codes[::-1]):
        gains = response.dc_gains(order)
        assert sorted(gains) == pytest.approx([-0.10, 0.01, 0.20], abs=1e-4)
        assert min(gains) == pytest.approx(-0.10, abs=1e-4)


def test_dc_gains_fail_without_a_low_start_or_a_finite_value():
    print("reading a sweep that starts at 1 GHz, a non-finite response and no responses")
    frequency, value = precursor_code(0.6, 0.4)
    inside = frequency >= 1e9
    with pytest.raises(ValueError):
        response.dc_gains([(frequency[inside], value[inside])])
    with pytest.raises(ValueError):
        response.dc_gains([(frequency, np.full(len(frequency), np.nan + 0j))])
    with pytest.raises(ValueError):
        response.dc_gains([])
