import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


# wrdata reader

def test_read_wrdata_complex_and_real(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency v(a) v(a) d\n"
        " 1.0e6 0.5 -0.1 2.0\n"
        " 2.0e6 0.4 -0.2 3.0\n")
    data = measure.read_wrdata(path)
    assert np.allclose(data["frequency"], [1e6, 2e6])
    assert np.allclose(data["v(a)"], [0.5 - 0.1j, 0.4 - 0.2j])
    assert np.allclose(data["d"], [2.0, 3.0])


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency v(a)\n 1e6 nan?\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure.read_wrdata(bad)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 1e6 0.5\n 2e6 0.5\n")
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(headless)
    with pytest.raises(MeasureError, match="missing"):
        measure.vector({"frequency": np.zeros(2)}, "v(pad)")


# S11

def _rc_port(freq, r, c):
    z = r / (1 + 2j * math.pi * freq * r * c)
    return z / (z + 50.0)


def test_s11_of_rc_load_known_answer():
    freq = np.logspace(6, 10, 401)
    v_pad = _rc_port(freq, 50.0, 200e-15)
    # 50 ohm || 200 fF at 4 GHz: S11 = -jwRC / (2 + jwRC)
    x = 2 * math.pi * 4e9 * 50 * 200e-15
    expected = 20 * math.log10(x / math.hypot(2, x))
    assert measure.s11_worst_db(freq, v_pad, 10e6, 4e9) == pytest.approx(expected, abs=0.05)


def test_s11_band_limits_and_resistive_mismatch():
    freq = np.logspace(6, 10, 401)
    # 100 ohm: S11 = 1/3 at every frequency
    v_pad = np.full(freq.shape, 100 / 150, dtype=complex)
    assert measure.s11_worst_db(freq, v_pad) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    # 25 ohm gives the same magnitude with the other sign
    v_pad = np.full(freq.shape, 25 / 75, dtype=complex)
    assert measure.s11_worst_db(freq, v_pad) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.s11_worst_db(freq[freq < 1e9], v_pad[freq < 1e9])


def test_s11_ignores_values_outside_the_band():
    freq = np.logspace(6, 10, 401)
    v_pad = np.full(freq.shape, 0.501 + 0j)  # S11 = 0.002 in the band
    v_pad[freq > 5e9] = 0.0  # a short far above the band
    v_pad[freq < 5e6] = 1.0
    assert measure.s11_worst_db(freq, v_pad) == pytest.approx(20 * math.log10(0.002), abs=0.01)


# High-pass corner

def test_highpass_corner_of_first_order_rc():
    freq = np.logspace(3, 10, 701)
    fc = 600e3
    h = 0.5 * (1j * freq / fc) / (1 + 1j * freq / fc)
    assert measure.highpass_corner_hz(freq, h) == pytest.approx(fc, rel=0.02)
    h2 = 0.5 * (1j * freq / (2 * fc)) / (1 + 1j * freq / (2 * fc))
    assert measure.highpass_corner_hz(freq, h2) == pytest.approx(2 * fc, rel=0.02)


def test_highpass_corner_needs_a_low_enough_sweep():
    freq = np.logspace(6, 10, 401)
    h = (1j * freq / 1e3) / (1 + 1j * freq / 1e3)
    with pytest.raises(MeasureError, match="sweep lower"):
        measure.highpass_corner_hz(freq, h)


# Boost

def test_boost_of_zero_pole_pair():
    freq = np.logspace(6, 10.3, 431)
    fz, fp = 0.7e9, 20e9
    h = 0.8 * (1 + 1j * freq / fz) / (1 + 1j * freq / fp)
    expected = 20 * math.log10(abs((1 + 4j / 0.7) / (1 + 4j / 20)))
    assert measure.boost_db(freq, h) == pytest.approx(expected, abs=0.05)
    # a low-pass gives a negative boost, not its magnitude
    assert measure.boost_db(freq, 1 / h) == pytest.approx(-expected, abs=0.05)


def test_boost_needs_four_gigahertz_in_the_sweep():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError):
        measure.boost_db(freq, np.ones(freq.shape))


# Bits

def test_compare_bits_finds_offset_and_errors():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 2, 300)
    received = sent[7:257].copy()
    received[40] ^= 1
    received[100] ^= 1
    errors, bits, offset = measure.compare_bits(sent, received, max_offset=40, min_bits=200)
    assert (errors, offset, bits) == (2, 7, 250)
    # the same stream received two bits later lands two bits further on
    assert measure.compare_bits(sent, sent[9:259], 40, 200)[2] == 9


def test_compare_bits_needs_the_overlap():
    # a short overlap with no error must not beat the true offset
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 16)
    received = sent[3:].copy()
    received[10] ^= 1
    errors, bits, offset = measure.compare_bits(sent, received, max_offset=sent.size - 1, min_bits=100)
    assert (errors, offset) == (1, 3)


def test_compare_bits_counts_undecided_and_inversion():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 8)
    received = sent.copy()
    received[5] = -1
    assert measure.compare_bits(sent, received, 0)[0] == 1
    # an inverted stream is all errors at the right offset, never a pass
    errors, bits, _ = measure.compare_bits(sent, 1 - sent, 0)
    assert errors == bits == sent.size


def test_compare_bits_refuses_garbage():
    with pytest.raises(MeasureError):
        measure.compare_bits(np.array([0, 2]), np.array([0, 1]), 0)
    with pytest.raises(MeasureError, match="overlap"):
        measure.compare_bits(np.array([0, 1]), np.array([0, 1]), 0, min_bits=5)


def test_nibbles_oldest_bit_first():
    nibbles = np.array([[1, 0, 0, 0], [0, 0, 1, 1]])
    assert list(measure.nibbles_to_bits(nibbles)) == [1, 0, 0, 0, 0, 0, 1, 1]
    with pytest.raises(MeasureError):
        measure.nibbles_to_bits(np.zeros((2, 3)))


def test_logic_levels_and_edges():
    assert list(measure.logic_levels([0.0, 0.7, 0.35, 0.6], 0.7)) == [0, 1, -1, 1]
    t = np.linspace(0, 1e-9, 1001)
    v = np.where((t % 250e-12) < 125e-12, 0.0, 0.7)
    edges = measure.rising_edges(t, v, 0.35)
    assert np.allclose(np.diff(edges), 250e-12, atol=2e-12)
    assert edges[0] == pytest.approx(125e-12, abs=2e-12)
    with pytest.raises(MeasureError, match="outside"):
        measure.sample(t, v, [2e-9])


# Eyes

def test_conditional_eye_known_answer():
    # y = h0 * (2 b - 1) + h1 * (2 b_prev - 1), h0 = 60 mV, h1 = 20 mV
    bits = np.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0])
    previous = np.concatenate(([0], bits[:-1]))
    y = 0.060 * (2 * bits - 1) + 0.020 * (2 * previous - 1)
    # after a 1 the levels are +80 and -40 mV; after a 0, +40 and -80 mV
    assert measure.conditional_eye(y, bits, 1) == pytest.approx(0.120)
    assert measure.conditional_eye(y, bits, 0) == pytest.approx(0.120)
    # the plain eye would have shrunk to 2 (h0 - h1)
    assert (y[bits == 1].min() - y[bits == 0].max()) == pytest.approx(0.080)


def test_conditional_eye_worst_sample_sets_it_in_both_orders():
    bits = np.array([1, 1, 0, 1, 1, 0, 1, 0])
    y = np.where(bits == 1, 0.05, -0.05)
    y_low_one = y.copy()
    y_low_one[4] = 0.01
    y_high_zero = y.copy()
    y_high_zero[5] = -0.01
    assert measure.conditional_eye(y_low_one, bits, 1) == pytest.approx(0.06)
    assert measure.conditional_eye(y_high_zero, bits, 1) == pytest.approx(0.06)
    # a closed eye is negative, not its magnitude
    y_closed = y.copy()
    y_closed[4] = -0.07
    assert measure.conditional_eye(y_closed, bits, 1) == pytest.approx(-0.02)


def test_conditional_eye_needs_both_classes():
    with pytest.raises(MeasureError):
        measure.conditional_eye(np.ones(4), np.array([1, 1, 1, 1]), 1)


# Energy

def test_energy_per_bit_constant_current():
    t = np.linspace(0, 20e-9, 2001)
    current = np.full(t.shape, 1e-3)
    bits = 127
    window = bits * 125e-12
    expected = 0.7 * 1e-3 * window / bits * 1e12  # 0.0875 pJ
    got = measure.energy_per_bit_pj(t, current, 0.7, 2e-9, 2e-9 + window, bits)
    assert got == pytest.approx(expected, rel=1e-6)
    assert measure.energy_per_bit_pj(t, 2 * current, 0.7, 2e-9, 2e-9 + window, bits) == pytest.approx(2 * expected)


def test_energy_refuses_swapped_sign_and_bad_window():
    t = np.linspace(0, 20e-9, 2001)
    current = np.full(t.shape, -1e-3)
    with pytest.raises(MeasureError, match="sign"):
        measure.energy_per_bit_pj(t, current, 0.7, 1e-9, 10e-9, 10)
    with pytest.raises(MeasureError, match="outside"):
        measure.energy_per_bit_pj(t, -current, 0.7, 1e-9, 30e-9, 10)


# Post scripts

def test_run_post_prints_figures_and_fails_clearly(tmp_path, monkeypatch, capsys):
    (tmp_path / "data.txt").write_text(" frequency v(a)\n 1e6 0.5\n 2e6 0.25\n")

    def figures(path):
        data = measure.read_wrdata(path)
        return {"ratio": float(data["v(a)"][0] / data["v(a)"][1])}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.run_post("probe", "data.txt", figures)
    assert capsys.readouterr().out.strip() == "ratio = 2"
    with pytest.raises(SystemExit, match="no such file"):
        measure.run_post("probe", "other.txt", figures)
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        measure.run_post("probe", "data.txt", figures)
