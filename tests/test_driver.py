import re

import numpy as np
import pytest

from model import driver


# PRBS7

def test_prbs7_recurrence_and_period():
    bits = driver.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.all(bits[7:] == bits[:-7] ^ bits[1:-6])
    assert int(bits[:127].sum()) == 64


def test_prbs7_first_bits_from_all_ones():
    assert driver.prbs7(8).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_runs():
    period = driver.prbs7(127)
    doubled = np.concatenate([period, period])
    longest = {0: 0, 1: 0}
    run, value = 0, None
    for bit in doubled:
        run = run + 1 if bit == value else 1
        value = bit
        longest[int(bit)] = max(longest[int(bit)], run)
    assert longest == {0: 6, 1: 7}


def test_prbs7_seed_moves_phase_only():
    a = driver.prbs7(254)
    b = driver.prbs7(254, seed=0x15)
    shifts = [k for k in range(127) if np.array_equal(np.roll(a[:127], -k), b[:127])]
    assert len(shifts) == 1


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError, match="non-zero"):
        driver.prbs7(10, seed=0x80)


# waveform

def rise_10_90(t, v, low, high):
    lo = low + 0.1 * (high - low)
    hi = low + 0.9 * (high - low)
    return np.interp(hi, v, t) - np.interp(lo, v, t)


def test_levels_edges_and_idle():
    ui = 125e-12
    bits = [1, 0, 1, 1]
    t = np.arange(0, 700e-12, 0.05e-12)
    v = driver.waveform(bits, t)
    t0 = driver.EDGE

    # idle at the pattern mean, 3/4 of 1.2 V
    assert v[0] == pytest.approx(0.9)
    centres = t0 + (np.arange(4) + 0.5) * ui
    assert np.interp(centres, t, v) == pytest.approx([1.2, 0.0, 1.2, 1.2])

    # 50% crossing on the boundary, 25 ps 10-90%
    fall = (t > t0 + 0.5 * ui) & (t < t0 + 1.5 * ui)
    tf, vf = t[fall], v[fall]
    assert np.interp(0.6, vf[::-1], tf[::-1]) == pytest.approx(t0 + ui, abs=0.1e-12)
    rise = (t > t0 + 1.5 * ui) & (t < t0 + 2.5 * ui)
    assert rise_10_90(t[rise], v[rise], 0.0, 1.2) == pytest.approx(25e-12, abs=0.2e-12)


def test_idle_override_and_hold_after_last_bit():
    t = np.array([0.0, 10e-9])
    assert driver.waveform([1, 0], t, idle=0.0).tolist() == [0.0, 0.0]
    assert driver.waveform([0, 1], t, idle=0.0).tolist() == [0.0, 1.2]


def test_pwl_text_matches_waveform():
    bits = driver.prbs7(40)
    line = driver.pwl_text(bits, node="src", name="Vbench", t0=100e-12)
    assert line.startswith("Vbench src 0 PWL(")
    numbers = np.array([float(x) for x in re.search(r"PWL\((.*)\)", line).group(1).split()])
    times, volts = numbers[0::2], numbers[1::2]
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    t = np.linspace(0, times[-1], 5000)
    assert np.interp(t, times, volts) == pytest.approx(driver.waveform(bits, t, t0=100e-12), abs=1e-9)
    assert volts.min() == 0.0 and volts.max() == 1.2


def test_bad_bits_and_timing_fail():
    with pytest.raises(ValueError, match="0 or 1"):
        driver.pwl_text([0, 2, 1])
    with pytest.raises(ValueError, match="non-empty"):
        driver.pwl_text([])
    with pytest.raises(ValueError, match="first half edge"):
        driver.pwl_text([1, 0], t0=10e-12)
