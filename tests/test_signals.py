import numpy as np
import pytest

from rodlink import signals

UI = signals.UNIT_INTERVAL


@pytest.mark.parametrize("order", [7, 9])
def test_prbs_period_balance_and_runs(order):
    bits = signals.prbs(order)
    assert len(bits) == 2**order - 1
    assert bits.sum() == 2 ** (order - 1)
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[0], bits, [0]]))))[::2]
    assert runs.max() == order


def test_prbs_refuses_other_orders():
    with pytest.raises(ValueError):
        signals.prbs(8)


def test_channel_loss_and_delay():
    s21 = signals.channel_s21(np.array([0.0, 2.5e9, 10e9]))
    assert 20 * np.log10(abs(s21[0])) == pytest.approx(0.0)
    assert 20 * np.log10(abs(s21[1])) == pytest.approx(-6.0)
    assert 20 * np.log10(abs(s21[2])) == pytest.approx(-3 * (2 + 4))
    assert np.angle(s21[1]) == pytest.approx(np.angle(np.exp(-2j * np.pi * 2.5)))


def test_eye_of_known_samples_and_polarity():
    bits = [1, 0, 1, 0]
    samples = [1.0, -0.5, 0.8, -0.9]
    assert signals.eye(samples, bits) == pytest.approx(1.3)
    assert signals.eye(samples, bits, polarity=-1) == pytest.approx(-1.9)


@pytest.mark.parametrize("samples,bits", [([1.0], [1, 0]), ([1.0, 0.5], [1, 1])])
def test_eye_refuses_bad_input(samples, bits):
    with pytest.raises(ValueError):
        signals.eye(samples, bits)


def delayed_nrz(bits, delay_bits, amplitude=1.0):
    step = UI / signals.STEPS_PER_UI
    wave = amplitude * signals.nrz(bits, edge=60e-12)
    wave = np.roll(wave, int(round(delay_bits * signals.STEPS_PER_UI)))
    return np.arange(len(wave)) * step, wave


def test_best_eye_finds_latency_and_opening():
    bits = signals.prbs(7)
    record = np.concatenate([bits, bits, bits])
    time, wave = delayed_nrz(record, 3.25, amplitude=0.5)
    opening, offset = signals.best_eye(time, wave, bits, len(bits) * UI)
    assert opening == pytest.approx(1.0, abs=1e-6)
    assert 3.25 * UI < offset < 4.25 * UI
    inverted, _ = signals.best_eye(time, wave, bits, len(bits) * UI, polarity=-1)
    assert inverted < 0


def half_sine_record(bits, delay, step=0.1e-12):
    """Each bit a half-sine lobe of +-1 starting at delay + k UI, finely sampled: the eye's centre is known."""
    time = np.arange(0, (len(bits) + 2) * UI, step)
    index = np.floor((time - delay) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits))
    value = np.zeros(len(time))
    phase = (time - delay) - index * UI
    value[inside] = (2.0 * bits[index[inside]] - 1) * np.sin(np.pi * phase[inside] / UI)
    return time, value


@pytest.mark.parametrize("delay", [0.0, 1.3e-12, 3.1e-12, 4.9e-12])
def test_best_eye_finds_the_centre_between_grid_points(delay):
    bits = signals.prbs(7)
    time, value = half_sine_record(bits, delay)
    opening, offset = signals.best_eye(time, value, bits, 0.0, search_bits=2)
    assert offset == pytest.approx(delay + UI / 2, abs=signals.FINE_STEP)
    assert opening == pytest.approx(2.0, abs=1e-4)
    inverted, _ = signals.best_eye(time, -value, bits, 0.0, search_bits=2, polarity=-1)
    assert inverted == pytest.approx(2.0, abs=1e-4)


def test_eye_fraction_does_not_move_with_a_delay_between_grid_points():
    # An over-peaked PRBS-7 record, whose full swing at the sampling phase is set on steep edges
    from rodlink import link
    time, _, _, received = link.channel_record(7)
    step = time[1] - time[0]
    frequency = np.fft.rfftfreq(len(received), step)
    zero, pole = 0.4e9, 3.0e9
    peaking = (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole) ** 2
    spectrum = np.fft.rfft(received) * peaking
    fractions = []
    for delay in (0.0, 1.7e-12, 3.1e-12, 4.6e-12):
        wave = np.fft.irfft(spectrum * np.exp(-2j * np.pi * frequency * delay), n=len(received))
        fractions.append(link.eye_fraction(time, wave, 7, 1)[0])
    assert max(fractions) - min(fractions) < 0.004
    assert 0.3 < fractions[0] < 1.0


def test_best_eye_refuses_a_fine_step_outside_one_grid_step():
    bits = signals.prbs(7)
    time, value = half_sine_record(bits, 0.0)
    for step in (0.0, -1e-12, 2 * UI / signals.STEPS_PER_UI):
        with pytest.raises(ValueError):
            signals.best_eye(time, value, bits, 0.0, search_bits=2, fine_step=step)


def test_best_eye_refuses_short_or_broken_waveforms():
    bits = signals.prbs(7)
    time, wave = delayed_nrz(bits, 0)
    with pytest.raises(ValueError):
        signals.best_eye(time, wave, bits, 0.0)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        signals.best_eye(time, wave, bits[:20], 0.0)


def test_full_swing_is_the_outer_eye_at_the_sampling_phase():
    levels = np.array([0.3, 0.9, 0.3, 0.3, -0.2, -0.6, -0.2, -0.2])
    time = np.arange(4 * len(levels)) * UI / 4
    value = np.zeros(len(time))
    value[1::4] = levels
    value[0::4] = 0.5 * levels
    assert signals.full_swing(time, value, 0.0, 8, UI / 4) == pytest.approx(1.5)
    assert signals.full_swing(time, value, 0.0, 8, 0.0) == pytest.approx(0.75)
    assert signals.full_swing(time, -value, 0.0, 8, UI / 4) == pytest.approx(1.5)
    assert signals.full_swing(time, value[::-1].copy(), 0.0, 7, 2 * UI / 4) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        signals.full_swing(time, value, 0.0, 9, UI / 4)
    with pytest.raises(ValueError):
        signals.full_swing(time, value, 0.0, 1, 0.0)


TIME = np.linspace(0, 600e-9, 60001)
ENABLE = 10e-9


def test_settling_of_a_known_exponential():
    after = np.clip(TIME - ENABLE, 0, None)
    value = 1.2 * (1 - np.exp(-after / 10e-9))
    assert signals.settling_time(TIME, value, ENABLE) == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)


def test_settling_of_a_long_tail():
    after = np.clip(TIME - ENABLE, 0, None)
    tail = 0.01 * np.exp(215 / 100)
    value = np.where(TIME < ENABLE, 0.0, 1.0 + tail * np.exp(-after / 100e-9))
    assert signals.settling_time(TIME, value, ENABLE) == pytest.approx(215e-9, abs=3e-9)


def test_settling_fails_a_node_that_never_moved():
    assert signals.settling_time(TIME, np.zeros_like(TIME), ENABLE) == pytest.approx(TIME[-1] - ENABLE)
    assert signals.settling_time(TIME, np.full_like(TIME, 1.1), ENABLE) == pytest.approx(TIME[-1] - ENABLE)


def test_settling_fails_a_node_still_drifting():
    value = np.where(TIME < ENABLE, 0.0, 1.0 + 0.002 * TIME / 1e-7)
    assert signals.settling_time(TIME, value, ENABLE) == pytest.approx(TIME[-1] - ENABLE)


def test_settling_refuses_broken_records():
    with pytest.raises(ValueError):
        signals.settling_time(TIME, np.full_like(TIME, np.nan), ENABLE)
    with pytest.raises(ValueError):
        signals.settling_time(TIME, TIME, 550e-9)
