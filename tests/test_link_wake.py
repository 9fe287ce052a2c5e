import numpy as np
import pytest

from rodlink import link, signals, wake


def transmitted(order):
    bits, _ = signals.record_bits(order, link.LEAD_PERIODS[order])
    wave = signals.nrz(bits, edge=40e-12)
    return np.arange(len(wave)) * signals.UNIT_INTERVAL / signals.STEPS_PER_UI, wave


def test_clean_nrz_has_an_eye_of_full_swing():
    time, wave = transmitted(7)
    fraction, opening, swing, _ = link.eye_fraction(time, 0.05 * wave, 7, 1)
    assert fraction == pytest.approx(1.0, abs=1e-6)
    assert swing == pytest.approx(0.1, rel=1e-6)


def test_inverted_output_needs_the_stated_polarity():
    time, wave = transmitted(7)
    assert link.eye_fraction(time, -wave, 7, -1)[0] == pytest.approx(1.0, abs=1e-6)
    assert link.eye_fraction(time, -wave, 7, 1)[0] < 0


def postcursor_isi(order, weight):
    """Flat bits of +-1 plus weight times the bit before, so every sample in a bit's middle is exact."""
    bits, _ = signals.record_bits(order, link.LEAD_PERIODS[order])
    symbols = 2.0 * bits - 1.0
    levels = symbols + weight * np.concatenate([[symbols[-1]], symbols[:-1]])
    wave = np.repeat(levels, signals.STEPS_PER_UI)
    return np.arange(len(wave)) * signals.UNIT_INTERVAL / signals.STEPS_PER_UI, wave


def test_known_isi_gives_its_eye_fraction():
    time, wave = postcursor_isi(9, 0.25)
    fraction, opening, swing, _ = link.eye_fraction(time, 0.1 * wave, 9, 1)
    assert opening == pytest.approx(0.15, rel=1e-6)
    assert swing == pytest.approx(0.25, rel=1e-6)
    assert fraction == pytest.approx(0.6, rel=1e-6)
    assert link.eye_fraction(time, 0.1 * postcursor_isi(9, 0.5)[1], 9, 1)[0] == pytest.approx(1 / 3, rel=1e-6)


def test_over_peaked_output_stays_under_one():
    time, wave = transmitted(9)
    tau = 4 * signals.UNIT_INTERVAL
    peaked = signals.through(wave, lambda f: 1 - 0.7 / (1 + 2j * np.pi * f * tau))
    fraction, opening, swing, offset = link.eye_fraction(time, peaked, 9, 1)
    ones_last = link.first_measured_bit(9) + (511 + signals.RUN_BITS - 1) * signals.UNIT_INTERVAL + offset
    settled = np.interp(ones_last, time, peaked) - np.interp(ones_last + signals.RUN_BITS * signals.UNIT_INTERVAL, time, peaked)
    assert opening > settled
    assert 0 < fraction < 1


def test_eye_fraction_refuses_a_short_or_broken_record():
    time, wave = transmitted(7)
    cut = time < link.first_measured_bit(7) + 100 * signals.UNIT_INTERVAL
    with pytest.raises(ValueError):
        link.eye_fraction(time[cut], wave[cut], 7, 1)
    wave = wave.copy()
    wave[len(wave) // 2] = np.nan
    with pytest.raises(ValueError):
        link.eye_fraction(time, wave, 7, 1)


def test_channel_alone_gives_half_of_full_swing_on_prbs9():
    time, _, _, received = link.channel_record(9)
    assert link.eye_fraction(time, received, 9, 1)[0] == pytest.approx(0.50, abs=0.01)


def test_channel_closes_the_eye_but_not_fully():
    time, _, _, received = link.channel_record(7)
    fraction = link.eye_fraction(time, received, 7, 1)[0]
    assert 0.3 < fraction < 0.9


def test_stimulus_lines_replay_the_channel():
    lines = link.pwl_lines(7)
    assert [line.split()[0] for line in lines] == ["Bchp", "Bchn"]
    first = [float(word) for word in lines[0].split("pwl(TIME, ")[1].split(", ")[:4]]
    second = [float(word) for word in lines[1].split("pwl(TIME, ")[1].split(", ")[:4]]
    assert first[0] == 0 and first[2] > 0
    assert first[1] == pytest.approx(-second[1], abs=1e-7) and first[1] != 0
    for line in lines:
        assert f"V = {link.COMMON_MODE:.6f} + {{amplitude_scale}} * pwl(TIME, " in line


def test_stimulus_is_200_mvppd_differential_at_the_transmitter():
    _, _, _, received = link.channel_record(7)
    differential = 2 * link.AMPLITUDE * received
    assert differential.max() - differential.min() == pytest.approx(0.2, rel=0.1)


TIME = np.linspace(0, 610e-9, 61001)
ENABLE = 10e-9


def record(rail_tau=10e-9, cm_delay=100e-9, ready_at=190e-9, peak=1.2):
    after = np.clip(TIME - ENABLE, 0, None)
    vreg = 1.1 * (1 - np.exp(-after / rail_tau)) + (peak - 1.1) * (after > 0) * np.exp(-after / 2e-9) * (after / 2e-9)
    outcm = 0.55 * (1 - np.exp(-np.clip(TIME - ENABLE - cm_delay, 0, None) / 5e-9))
    return {
        "en": np.where(TIME > ENABLE, 1.2, 0.0), "vreg": vreg, "outcm": outcm, "iref": 20e-6 * (after > 5e-9),
        "ready": np.where(TIME > ENABLE + ready_at, 1.2, 0.0), "replica": vreg + 0.01,
        "bypass": np.where((TIME > ENABLE + 30e-9) & (TIME < ENABLE + 140e-9), 3.3, 0.0), "incm": outcm,
    }


def test_record_figures_of_known_waveforms():
    figures = wake.record_figures(TIME, record(), ENABLE, 1.2)
    assert figures["t_rail_settle_ns"] == pytest.approx(10 * np.log(100), abs=0.5)
    assert figures["t_cm_settle_ns"] == pytest.approx(100 + 5 * np.log(100), abs=0.5)
    assert figures["t_ref_settle_ns"] == pytest.approx(5, abs=0.2)
    assert figures["t_ready_ns"] == pytest.approx(190, abs=0.1)
    assert figures["ready_margin_ns"] == pytest.approx(190 - 100 - 5 * np.log(100), abs=0.6)
    assert figures["rail_final_v"] == pytest.approx(1.1, rel=1e-4)
    assert figures["replica_peak_v"] == pytest.approx(figures["rail_peak_v"] + 0.01)
    assert figures["input_cm_error_at_bypass_pct"] == pytest.approx(0, abs=0.1)


def test_a_bypass_that_never_opens_fails():
    columns = record()
    columns["bypass"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        wake.record_figures(TIME, columns, ENABLE, 1.2)


def enable_and_clock(rises, falls, end=720e-9):
    time = np.linspace(0, end, int(end / 0.05e-9) + 1)
    enable = np.zeros_like(time)
    for rise, fall in zip(rises, falls + [1.0]):
        enable[(time > rise) & (time <= fall)] = 1.2
    clock = np.where((time - 2e-9) % 10e-9 < 5e-9, 1.2, 0.0) * (time >= 2e-9)
    return time, enable, clock


def test_record_edges_of_each_record():
    time, enable, clock = enable_and_clock([11.9e-9], [])
    first, last = wake.record_edges(1, time, enable, clock, 1.2)
    assert first == pytest.approx(11.9e-9, abs=0.06e-9) and last == first
    time, enable, clock = enable_and_clock([12.1e-9], [])
    assert wake.record_edges(2, time, enable, clock, 1.2)[0] == pytest.approx(12.1e-9, abs=0.06e-9)
    time, enable, clock = enable_and_clock([11.9e-9, 111.9e-9], [91.9e-9])
    first, last = wake.record_edges(3, time, enable, clock, 1.2)
    assert first == pytest.approx(11.9e-9, abs=0.06e-9)
    assert last == pytest.approx(111.9e-9, abs=0.06e-9)
    time, enable, clock = enable_and_clock([11.9e-9], [])
    first, last = wake.record_edges(4, time, enable, clock, 1.2)
    assert first == pytest.approx(11.9e-9, abs=0.06e-9) and last == first


def test_record_edges_refuse_the_wrong_side_of_the_clock_or_a_missing_drop():
    time, enable, clock = enable_and_clock([11.9e-9], [])
    with pytest.raises(ValueError):
        wake.record_edges(2, time, enable, clock, 1.2)
    time, enable, clock = enable_and_clock([12.1e-9], [])
    with pytest.raises(ValueError):
        wake.record_edges(1, time, enable, clock, 1.2)
    with pytest.raises(ValueError):
        wake.record_edges(3, time, enable, clock, 1.2)
    with pytest.raises(ValueError, match="not just before it"):
        wake.record_edges(4, time, enable, clock, 1.2)
    with pytest.raises(ValueError, match="no wake record 5"):
        wake.record_edges(5, time, enable, clock, 1.2)
    time, enable, clock = enable_and_clock([11.9e-9, 111.9e-9], [91.9e-9])
    with pytest.raises(ValueError, match="needs 1 en rises"):
        wake.record_edges(4, time, enable, clock, 1.2)
    time, enable, clock = enable_and_clock([11.9e-9, 81.9e-9], [41.9e-9])
    with pytest.raises(ValueError, match="not 80 ns after for 20 ns"):
        wake.record_edges(3, time, enable, clock, 1.2)


def test_record_edges_refuse_a_short_record():
    time, enable, clock = enable_and_clock([11.9e-9], [], end=500e-9)
    with pytest.raises(ValueError):
        wake.record_edges(1, time, enable, clock, 1.2)


def test_peaks_count_from_the_first_rise():
    columns = record()
    settled_peak = columns["vreg"][TIME >= ENABLE].max()
    columns["vreg"][(TIME > 5e-9) & (TIME < 8e-9)] = 1.45
    columns["replica"] = columns["vreg"] + 0.01
    late = wake.record_figures(TIME, columns, ENABLE, 1.2)
    early = wake.record_figures(TIME, columns, ENABLE, 1.2, peaks_from=4e-9)
    assert late["rail_peak_v"] == pytest.approx(settled_peak, abs=1e-9)
    assert early["rail_peak_v"] == pytest.approx(1.45, abs=1e-9)
    assert early["replica_peak_v"] == pytest.approx(1.46, abs=1e-9)
    assert early["t_rail_settle_ns"] == late["t_rail_settle_ns"]


def common_mode(gain, step, opened=150e-9):
    """Input common mode kicked by step at the bypass release, decaying in 100 ns; output gain times it, plus a
    fast 5 mV ring in the first 10 ns and a drift that ends before the fit."""
    time = np.linspace(0, 700e-9, 14001)
    after = np.clip(time - opened, 0, None)
    kick = step * np.exp(-after / 100e-9) * (time >= opened)
    incm = 0.55 + kick
    ring = 5e-3 * np.exp(-after / 2e-9) * np.sin(after / 1e-9) * (time >= opened)
    outcm = 0.6 + gain * kick + ring + 2e-3 * np.exp(-time / 10e-9)
    return time, incm, outcm, opened


@pytest.mark.parametrize("gain", [-5.0, -0.2, 0.01, 3.0])
def test_cm_gain_of_a_known_chain(gain):
    time, incm, outcm, opened = common_mode(gain, -1e-3)
    found, step = wake.cm_gain(time, incm, outcm, opened)
    assert found == pytest.approx(gain, rel=0.01, abs=1e-3)
    assert step == pytest.approx(1e-3 * np.exp(-0.4), rel=0.01)


def test_cm_gain_keeps_its_sign_for_either_step():
    time, incm, outcm, opened = common_mode(-2.0, 2e-3)
    assert wake.cm_gain(time, incm, outcm, opened)[0] == pytest.approx(-2.0, rel=0.01)
    time, incm, outcm, opened = common_mode(2.0, -2e-3)
    assert wake.cm_gain(time, incm, outcm, opened)[0] == pytest.approx(2.0, rel=0.01)


def test_cm_gain_refuses_a_step_too_small_to_divide_by():
    time, incm, outcm, opened = common_mode(-2.0, 0.1e-3)
    gain, step = wake.cm_gain(time, incm, outcm, opened)
    assert gain is None
    assert step < wake.CM_GAIN_LEAST_INPUT


def test_cm_gain_refuses_garbled_waveforms():
    time, incm, outcm, opened = common_mode(-2.0, 1e-3)
    broken = incm.copy()
    broken[9000] = np.nan
    with pytest.raises(ValueError):
        wake.cm_gain(time, broken, outcm, opened)
    with pytest.raises(ValueError):
        wake.cm_gain(time, incm[:-5], outcm, opened)
    with pytest.raises(ValueError):
        wake.cm_gain(time[::-1], incm, outcm, opened)
    with pytest.raises(ValueError):
        wake.cm_gain(time, incm, outcm, 620e-9)


def test_zero_threshold_sees_a_baseline_shift():
    time, wave = transmitted(7)
    _, _, _, offset = link.eye_fraction(time, wave, 7, 1)
    centred, mean = link.zero_threshold(time, wave, 7, 1, offset)
    assert centred == pytest.approx(2.0, abs=1e-6)
    shifted, shifted_mean = link.zero_threshold(time, wave + 0.25, 7, 1, offset)
    assert shifted == pytest.approx(1.5, abs=1e-6)
    assert shifted_mean - mean == pytest.approx(0.25, abs=1e-6)
    lowered, _ = link.zero_threshold(time, wave - 0.25, 7, 1, offset)
    assert lowered == pytest.approx(1.5, abs=1e-6)
