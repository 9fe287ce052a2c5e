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
    assert first[1] + second[1] == pytest.approx(2 * link.COMMON_MODE, abs=1e-5)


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


def test_worst_over_records_in_either_order():
    fast = wake.record_figures(TIME, record(), ENABLE, 1.2)
    slow = wake.record_figures(TIME, record(rail_tau=20e-9, cm_delay=150e-9, ready_at=180e-9, peak=1.4), ENABLE, 1.2)
    for records in ([fast, slow], [slow, fast]):
        result = wake.worst(records)
        assert result["t_rail_settle_ns"] == pytest.approx(slow["t_rail_settle_ns"])
        assert result["t_cm_settle_ns"] == pytest.approx(slow["t_cm_settle_ns"])
        assert result["t_ready_ns"] == pytest.approx(fast["t_ready_ns"])
        assert result["ready_margin_ns"] == pytest.approx(slow["ready_margin_ns"])
        assert result["rail_peak_v"] == pytest.approx(slow["rail_peak_v"])


def test_a_bypass_that_never_opens_fails():
    columns = record()
    columns["bypass"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        wake.record_figures(TIME, columns, ENABLE, 1.2)


def test_worst_needs_a_record():
    with pytest.raises(ValueError):
        wake.worst([])


def test_split_records_keeps_long_records_from_the_second_rise():
    time = np.linspace(0, 2000e-9, 200001)
    enable = np.zeros_like(time)
    for rise, fall in ((10e-9, 620e-9), (700e-9, 780e-9), (800e-9, 1410e-9), (1500e-9, 1600e-9)):
        enable[(time > rise) & (time <= fall)] = 1.2
    spans = wake.split_records(time, enable, 1.2)
    assert len(spans) == 2
    assert spans[0][1] == pytest.approx(10e-9, abs=0.02e-9)
    assert spans[1][0] == pytest.approx(780e-9, abs=0.02e-9)
    assert spans[1][1] == pytest.approx(800e-9, abs=0.02e-9)
    assert spans[1][2] == pytest.approx(1410e-9, abs=0.02e-9)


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
