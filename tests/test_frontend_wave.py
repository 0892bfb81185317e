import numpy as np
import pytest

from model import frontend_wave as fw
from model.measure import MeasureError


# PRBS7 and the driver

def test_prbs7_known_start_and_period():
    bits = fw.prbs7(2 * 127)
    assert list(bits[:14]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])
    with pytest.raises(MeasureError, match="nonzero"):
        fw.prbs7(10, state=0)


def test_idle_level_is_pattern_mean():
    assert fw.idle_level() == pytest.approx(1.2 * 64 / 127)


def test_pwl_edges_centred_on_bit_boundaries():
    points = fw.pwl_points([0, 1, 1, 0], 1e-9)
    assert points[0] == (0.0, pytest.approx(fw.idle_level()))
    rising = [p for p in points if abs(p[0] - 1.125e-9) < 20e-12]
    assert [round(t * 1e12, 3) for t, _ in rising] == [1109.375, 1140.625]
    assert [v for _, v in rising] == [0.0, 1.2]
    falling = [p for p in points if abs(p[0] - 1.375e-9) < 20e-12]
    assert [v for _, v in falling] == [1.2, 0.0]
    # 10-90 % of the 31.25 ps ramp is 25 ps
    assert 0.8 * (rising[1][0] - rising[0][0]) == pytest.approx(25e-12)


def test_pwl_text_is_continuation_lines():
    text = fw.pwl_text([0, 1], 1e-9, per_line=2)
    assert all(line.startswith("+ ") for line in text.splitlines())
    assert "1109.375p 0" in text


def _pad_waveform(bits, t_start, high=0.6):
    t = np.linspace(0, t_start + len(bits) * fw.UI, 20 * (len(bits) + 8))
    index = np.clip(((t - t_start) // fw.UI).astype(int), 0, len(bits) - 1)
    v = np.where(t < t_start, high / 2, high * np.asarray(bits)[index])
    return t, v


def test_check_pattern_accepts_prbs7_and_refuses_a_wrong_bit():
    bits = fw.prbs7(127)
    t, v = _pad_waveform(bits, 0.5e-9)
    fw.check_pattern(t, v, 0.5e-9, 127)
    flipped = bits.copy()
    flipped[40] ^= 1
    t, v = _pad_waveform(flipped, 0.5e-9)
    with pytest.raises(MeasureError, match="1 of 127"):
        fw.check_pattern(t, v, 0.5e-9, 127)
    t, v = _pad_waveform(bits, 0.5e-9 + fw.UI)
    with pytest.raises(MeasureError, match="differs"):
        fw.check_pattern(t, v, 0.5e-9, 126)


# Mid-band gain

def test_midband_gain_of_a_divider_and_bad_sweeps():
    freq = np.logspace(3, 10, 141)
    h = 0.99 * (1j * freq / 1e5) / (1 + 1j * freq / 1e5)
    assert fw.midband_gain(freq, h) == pytest.approx(0.99, rel=1e-4)
    with pytest.raises(MeasureError, match="does not hold"):
        fw.midband_gain(freq[:40], h[:40])
    with pytest.raises(MeasureError, match="not positive"):
        fw.midband_gain(freq, -h)


# Baseline wander

def _baseline(amplitude, isi, tau=200e-9, count=3 * 127):
    bits = fw.prbs7(count)
    pattern = np.zeros(count)
    pattern[2:] = isi * ((bits[2:] == 1) & (bits[1:-1] == 0))
    return amplitude * fw.droop(bits, tau) + pattern, bits


def test_droop_steps_by_the_symbol_less_the_mean():
    bits = np.array([1] * 4 + [0] * 123 + [1] * 4)
    shape = fw.droop(bits, tau=1.0)
    # four ones in the first period put the mean symbol at -119/127
    assert np.diff(shape[:4]) == pytest.approx([fw.UI * (1 + 119 / 127)] * 3)
    assert np.diff(shape[10:13]) == pytest.approx([fw.UI * (-1 + 119 / 127)] * 2)
    assert shape[0] == pytest.approx(0.5 * fw.UI * (1 + 119 / 127))
    decaying = fw.droop(bits, tau=fw.UI)
    assert abs(decaying[3]) < 0.5 * abs(shape[3])


def test_wander_recovers_droop_under_isi():
    tau = 200e-9
    baseline, bits = _baseline(-1e-3 / 1e-9, 2e-3, tau)
    expected = 1e3 * np.ptp(-1e-3 / 1e-9 * fw.droop(bits, tau))
    assert fw.wander_mv(baseline, bits, tau) == pytest.approx(expected, rel=0.01)
    doubled, _ = _baseline(-2e-3 / 1e-9, 2e-3, tau)
    assert fw.wander_mv(doubled, bits, tau) == pytest.approx(2 * expected, rel=0.01)
    isi_only, _ = _baseline(0.0, 2e-3, tau)
    assert fw.wander_mv(isi_only, bits, tau) < 0.01 * expected


def test_wander_refuses_noise_short_runs_and_bad_tau():
    bits = fw.prbs7(3 * 127)
    noise = np.random.default_rng(7).normal(0, 1e-3, bits.size)
    with pytest.raises(MeasureError, match="first-order droop"):
        fw.wander_mv(noise, bits, 200e-9)
    with pytest.raises(MeasureError, match="two PRBS7 periods"):
        fw.wander_mv(noise[:100], bits[:100], 200e-9)
    with pytest.raises(MeasureError, match="positive time constant"):
        fw.wander_mv(noise, bits, 0.0)


# Mute figures

def test_peak_abs_picks_worst_in_either_order():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert fw.peak_abs_mv(t, np.array([9.0, 3e-3, -5e-3, 1e-3, 9.0]), 1.0, 3.0) == pytest.approx(5.0)
    assert fw.peak_abs_mv(t, np.array([9.0, -5e-3, 3e-3, 1e-3, 9.0]), 1.0, 3.0) == pytest.approx(5.0)
    with pytest.raises(MeasureError, match="no simulated points"):
        fw.peak_abs_mv(t, t, 3.5, 3.6)


def test_recovery_of_a_decaying_error():
    t = np.arange(0, 5e-9, 1e-12)
    error = np.where(t < 1e-9, 0.1, 0.1 * np.exp(-(t - 1e-9) / 100e-12))
    # 100 mV falls to 2 mV after ln(50) time constants
    assert fw.recovery_ps(t, error, 1e-9, 2e-3) == pytest.approx(100 * np.log(50), abs=1.5)
    assert fw.recovery_ps(t, np.zeros_like(t), 1e-9, 2e-3) == 0.0
    with pytest.raises(MeasureError, match="still outside"):
        fw.recovery_ps(t, np.full_like(t, 0.1), 1e-9, 2e-3)
    with pytest.raises(MeasureError, match="too soon"):
        fw.recovery_ps(t, error, 4.8e-9, 2e-3)
