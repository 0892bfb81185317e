import numpy as np
import pytest

from model import pulse
from model.measure import MeasureError


def _prbs7(n):
    state = 0x7F
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out)


BITS = _prbs7(127)


def _delay_transfer(freq, delay, gain=1.0):
    return gain * np.exp(-2j * np.pi * freq * delay)


def test_pure_delay_reproduces_the_pattern():
    freq = pulse.harmonics(127, f_max=200e9)
    t, y = pulse.pattern_response(freq, _delay_transfer(freq, 300e-12), BITS, samples_per_ui=256)
    # bit k sits, less its mean, at 300 ps + k UI + UI/2
    ys = pulse.samples_at_phase(t, y, 127, 300e-12 + 62.5e-12)
    expected = BITS - BITS.mean()
    assert np.allclose(ys, expected, atol=0.03)


def test_cursors_of_a_two_tap_channel():
    # y = 0.06 x(t - 100 ps) + 0.02 x(t - 225 ps): h0 = 60 mV, h1 = 20 mV in symbol units of +-0.5
    freq = pulse.harmonics(127, f_max=200e9)
    h = _delay_transfer(freq, 100e-12, 0.06) + _delay_transfer(freq, 225e-12, 0.02)
    t, y = pulse.pattern_response(freq, h, BITS, swing=2.0, samples_per_ui=256)
    ys = pulse.samples_at_phase(t, y, 127, 100e-12 + 62.5e-12)
    c = pulse.cursors(ys, BITS, pre=1, post=4)
    assert c[0] == pytest.approx(0.06, abs=2e-3)
    assert c[1] == pytest.approx(0.02, abs=2e-3)
    assert abs(c[2]) < 2e-3 and abs(c[-1]) < 2e-3


def test_eye_centre_sits_in_the_middle_of_a_delayed_pattern():
    # a Gaussian low-pass has a symmetric pulse; knowing the previous bit widens
    # the conditional eye towards it, so the centre sits a little before mid-bit
    freq = pulse.harmonics(127, f_max=40e9)
    gauss = np.exp(-(freq / 6e9) ** 2)
    h = _delay_transfer(freq, 310e-12, 0.1) * gauss
    t, y = pulse.pattern_response(freq, h, BITS)
    centre, plus, minus = pulse.eye_centre(t, y, BITS)
    phase = (centre - 310e-12) % 125e-12
    assert 35e-12 < phase < 65e-12
    assert plus > 0.05 and minus > 0.05
    # a later delay gives a later centre, not an earlier one
    h2 = _delay_transfer(freq, 350e-12, 0.1) * gauss
    t2, y2 = pulse.pattern_response(freq, h2, BITS)
    centre2, _, _ = pulse.eye_centre(t2, y2, BITS)
    assert (centre2 - centre) % 125e-12 == pytest.approx(40e-12, abs=4e-12)


def test_pattern_response_refuses_off_grid_frequencies():
    freq = pulse.harmonics(127)
    with pytest.raises(MeasureError, match="harmonics"):
        pulse.pattern_response(freq * 1.01, np.ones(freq.shape), BITS)
    with pytest.raises(MeasureError):
        pulse.pattern_response(freq[1:], np.ones(freq.size - 1), BITS)
