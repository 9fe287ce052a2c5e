import numpy as np
import pytest

from rodlink import data, fit, response

FREQUENCY = np.geomspace(10e6, 20e9, 265)
KNOWN = {"numerator": (0.5, 2e-11, 1e-22), "dominant_hz": 1.5e9, "parasitic_hz": 7e9}


def known_response(sign=1.0):
    numerator = tuple(sign * value for value in KNOWN["numerator"])
    return fit.stage_response(FREQUENCY, numerator, KNOWN["dominant_hz"], KNOWN["parasitic_hz"])


def test_known_poles_and_zeros_come_back():
    result = fit.fit_stage(FREQUENCY, known_response())
    assert result["dominant_hz"] == pytest.approx(KNOWN["dominant_hz"], rel=1e-3)
    assert result["parasitic_hz"] == pytest.approx(KNOWN["parasitic_hz"], rel=1e-3)
    for found, given in zip(result["numerator"], KNOWN["numerator"]):
        assert found == pytest.approx(given, rel=1e-3)
    assert result["error_db"] < 0.01


def test_a_swapped_sign_is_told_apart():
    upright = fit.fit_stage(FREQUENCY, known_response())
    inverted = fit.fit_stage(FREQUENCY, known_response(-1.0))
    assert upright["numerator"][0] == pytest.approx(0.5, rel=1e-3)
    assert inverted["numerator"][0] == pytest.approx(-0.5, rel=1e-3)
    assert inverted["dominant_hz"] == pytest.approx(upright["dominant_hz"], rel=1e-3)


def test_a_lone_pole_is_found_below_a_far_parasitic_pole():
    s = 2j * np.pi * FREQUENCY
    result = fit.fit_stage(FREQUENCY, 0.8 / (1 + s / (2 * np.pi * 2e9)))
    assert result["numerator"][0] == pytest.approx(0.8, rel=1e-3)
    gain = np.abs(fit.stage_response(2e9, result["numerator"], result["dominant_hz"], result["parasitic_hz"]))
    assert gain == pytest.approx(0.8 / np.sqrt(2), rel=1e-3)


def test_a_response_the_form_cannot_follow_fails():
    delayed = known_response() * np.exp(-2j * np.pi * FREQUENCY * 200e-12)
    with pytest.raises(ValueError):
        fit.fit_stage(FREQUENCY, delayed)


def test_garbled_responses_fail():
    broken = known_response()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        fit.fit_stage(FREQUENCY, broken)
    with pytest.raises(ValueError):
        fit.fit_stage(FREQUENCY[:5], known_response()[:5])
    with pytest.raises(ValueError):
        fit.fit_stage(FREQUENCY, known_response()[:-1])


def test_missing_and_garbled_simulation_output_fails(tmp_path):
    with pytest.raises(ValueError):
        data.read_codes(tmp_path, "postcursor_ac", 16)
    (tmp_path / "stage.dat").write_text("frequency h h\n1e7 0.5 0\n2e7 0.5 nan-ish\n")
    with pytest.raises(ValueError):
        data.read_response(tmp_path / "stage.dat")


def bilinear_resonance(f0, quality, step, count):
    """Impulse response of w0^2 / (s^2 + s w0/Q + w0^2) under the bilinear map, by its difference equation."""
    k = 2 / step
    w0 = 2 * np.pi * f0
    a = np.array([k**2 + k * w0 / quality + w0**2, 2 * w0**2 - 2 * k**2, k**2 - k * w0 / quality + w0**2])
    b = np.array([w0**2, 2 * w0**2, w0**2])
    x = np.zeros(count)
    x[0] = 1.0
    y = np.zeros(count)
    for n in range(count):
        total = sum(b[i] * x[n - i] for i in range(3) if n >= i) - sum(a[i] * y[n - i] for i in (1, 2) if n >= i)
        y[n] = total / a[0]
    return x, y


def test_impulse_transfer_gives_the_known_peaking():
    step = 6.25e-12
    stage_input, stage_output = bilinear_resonance(2e9, 2.0, step, 1 << 14)
    frequency, transfer = response.impulse_transfer(stage_input, stage_output, step)
    gain, peak = response.peaking(frequency, transfer)
    assert gain == pytest.approx(20 * np.log10(2 / np.sqrt(1 - 1 / 16)), abs=0.05)
    assert peak == pytest.approx(2e9 * np.sqrt(1 - 1 / 8), rel=0.02)
    inverse_gain, _ = response.peaking(*response.impulse_transfer(stage_output, stage_input, step))
    assert abs(inverse_gain - gain) > 5


def test_impulse_transfer_rejects_bad_records():
    stage_input, stage_output = bilinear_resonance(2e9, 2.0, 6.25e-12, 1 << 12)
    with pytest.raises(ValueError):
        response.impulse_transfer(stage_input, stage_output[:-1], 6.25e-12)
    stage_output[7] = np.inf
    with pytest.raises(ValueError):
        response.impulse_transfer(stage_input, stage_output, 6.25e-12)
