import numpy as np
import pytest

from rodlink import pulse, signals

UI = signals.UNIT_INTERVAL
MAIN = 3.1e-9


def known_pulse(time, main=MAIN):
    """An inverted pulse with a precursor and a slow postcursor tail, largest at main."""
    shape = -np.exp(-(((time - main) / 60e-12) ** 2))
    tail = -0.2 * np.exp(-np.clip(time - main, 0, None) / 300e-12) * (time > main + 0.5 * UI)
    before = 0.1 * np.exp(-(((time - main + UI) / 50e-12) ** 2))
    return 0.05 * (shape + tail + before)


def transistor_grid():
    """Uneven times, as ngspice writes them."""
    steps = np.random.default_rng(7).uniform(2e-12, 8e-12, 1400)
    return np.concatenate([[0.0], np.cumsum(steps)])


def model_grid():
    return np.arange(0, 6.5e-9, pulse.STEP)


def bump(time, at):
    return np.exp(-(((time - at) / 20e-12) ** 2))


def test_a_pulse_against_itself_gives_zero():
    print("checking a known pulse against itself")
    time = transistor_grid()
    error, _, expected, found = pulse.pulse_error(time, known_pulse(time), model_grid(), known_pulse(model_grid()))
    assert error == pytest.approx(0, abs=1e-3)
    assert expected[2] == pytest.approx(-0.05, rel=1e-3)
    assert len(expected) == len(found) == 11


def test_a_pulse_scaled_by_1_2_gives_0_2():
    print("checking a pulse scaled by 1.2, and one of the wrong sign")
    time = transistor_grid()
    error, worst, _, _ = pulse.pulse_error(time, known_pulse(time), model_grid(), 1.2 * known_pulse(model_grid()))
    assert error == pytest.approx(0.2, abs=2e-3)
    assert worst == 0
    error, _, _, _ = pulse.pulse_error(time, known_pulse(time), model_grid(), -known_pulse(model_grid()))
    assert error == pytest.approx(2.0, abs=2e-3)


@pytest.mark.parametrize("early, late", [(0.03, 0.05), (0.05, 0.03)])
def test_cursor_errors_at_minus_1_and_plus_3_are_both_found(early, late):
    print(f"checking cursor errors of {early} at -1 UI and {late} at +3 UI")
    time = transistor_grid()
    grid = model_grid()
    model = known_pulse(grid) + 0.05 * (early * bump(grid, MAIN - UI) + late * bump(grid, MAIN + 3 * UI))
    error, worst, _, _ = pulse.pulse_error(time, known_pulse(time), grid, model)
    assert error == pytest.approx(max(early, late), abs=1e-3)
    assert worst == (-1 if early > late else 3)


def test_a_shifted_copy_is_aligned():
    print("checking a copy 137 ps late")
    time = transistor_grid()
    grid = model_grid()
    error, _, _, _ = pulse.pulse_error(time, known_pulse(time), grid, known_pulse(grid, MAIN + 137e-12))
    assert error == pytest.approx(0, abs=2e-3)


def test_missing_or_garbled_records_fail():
    print("checking missing, NaN, short and unordered records")
    time = transistor_grid()
    value = known_pulse(time)
    grid = model_grid()
    model = known_pulse(grid)
    with pytest.raises(ValueError):
        pulse.pulse_error([], [], grid, model)
    with pytest.raises(ValueError):
        pulse.pulse_error(time, value, grid, np.where(grid > 4e-9, np.nan, model))
    with pytest.raises(ValueError):
        pulse.pulse_error(time, np.full(len(time), np.nan), grid, model)
    with pytest.raises(ValueError):
        pulse.pulse_error(time[:-1], value, grid, model)
    with pytest.raises(ValueError):
        pulse.pulse_error(time[::-1], value, grid, model)
    with pytest.raises(ValueError):
        pulse.pulse_error(time, np.zeros(len(time)), grid, model)


def test_a_record_short_of_cursor_8_fails():
    print("checking a record that ends before cursor +8")
    time = transistor_grid()
    keep = time < MAIN + 7 * UI
    with pytest.raises(ValueError):
        pulse.pulse_error(time[keep], known_pulse(time[keep]), model_grid(), known_pulse(model_grid()))


def test_the_isolated_bit_peaks_once_after_the_channel_delay():
    print("checking the isolated bit through the reference channel")
    time, bit, background = pulse.isolated_bit(2e-9, 6.5e-9)
    assert np.all(background == pytest.approx(-1.0, abs=1e-9))
    top = int(bit.argmax())
    assert time[top] == pytest.approx(2e-9 + 1e-9 + UI / 2, abs=2 * pulse.STEP)
    assert 1.0 < bit[top] < 2.0
    assert np.abs(bit[:top - 2 * signals.STEPS_PER_UI]).max() < 0.05 * bit[top]


def test_the_sources_replay_the_bit_about_the_common_mode():
    print("checking the replay sources")
    time, bit, background = pulse.isolated_bit(2e-9, 6.5e-9)
    lines = pulse.source_lines(time, bit, background)
    assert lines[0] == ".param pulse_on = 1"
    assert lines[1].startswith("Bchp chp vss V = 0.550000 + 0.050000 * {pulse_on} * pwl(TIME, ")
    assert lines[2].startswith("Bchn chn vss V = 0.650000 - 0.050000 * {pulse_on} * pwl(TIME, ")
    with pytest.raises(ValueError):
        pulse.source_lines(time, bit, background + bit)
