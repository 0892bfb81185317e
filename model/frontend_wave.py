"""PRBS7 stimulus and transient figures of the front-end benches (baseline wander, mute)."""

import numpy as np

from model.measure import MeasureError, sample

UI = 125e-12
PERIOD_BITS = 127
DRIVER_HIGH = 1.2
RAMP = 25e-12 / 0.8


def prbs7(count, state=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, register starting at all ones."""
    if not 0 < state < 0x80:
        raise MeasureError("PRBS7 register must be a nonzero 7-bit value")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


def idle_level(high=DRIVER_HIGH):
    """Driver level over one PRBS7 period, where the driver idles before the first bit."""
    return high * prbs7(PERIOD_BITS).sum() / PERIOD_BITS


def pwl_points(bits, t_start, ui=UI, ramp=RAMP, high=DRIVER_HIGH):
    """(time, volts) corners of the open-circuit driver: idle, then bits with linear edges."""
    half = ramp / 2
    idle = idle_level(high)
    points = [(0.0, idle), (t_start - half, idle), (t_start + half, high * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = t_start + k * ui
            points.append((edge - half, high * bits[k - 1]))
            points.append((edge + half, high * bits[k]))
    return points


def pwl_text(bits, t_start, per_line=6, **kwargs):
    """The points as ngspice PWL continuation lines, times in ps."""
    pairs = [f"{t * 1e12:.3f}p {v:.6g}" for t, v in pwl_points(bits, t_start, **kwargs)]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "\n".join("+ " + line for line in lines)


def bit_centres(t_start, count, ui=UI):
    return t_start + (np.arange(count) + 0.5) * ui


def check_pattern(t, v_pad, t_start, count, ui=UI):
    """Fail unless the pad carries PRBS7 from t_start, sliced at its own mid level."""
    levels = sample(t, v_pad, bit_centres(t_start, count, ui))
    seen = (levels > 0.5 * (levels.max() + levels.min())).astype(int)
    wrong = np.count_nonzero(seen != prbs7(count))
    if wrong:
        raise MeasureError(f"pad pattern differs from PRBS7 in {wrong} of {count} bits")


def midband_gain(freq, h, f_mid=100e6):
    """Real part of a transfer at f_mid, where coupling and switch poles are both far away."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= f_mid <= freq[-1]:
        raise MeasureError(f"sweep {freq[0]:.3g}..{freq[-1]:.3g} Hz does not hold {f_mid:.3g} Hz")
    gain = float(np.interp(np.log10(f_mid), np.log10(freq), np.real(h)))
    if gain <= 0:
        raise MeasureError("mid-band gain is not positive; check the probes")
    return gain


def wander_mv(t, v_diff, v_tap, gain, t_start, count, ui=UI):
    """Peak-to-peak baseline of v_diff at bit centres, in mV.

    The baseline is what is left of v_diff once the tap's excursion from its
    level at t = 0, times the mid-band gain, is taken off. The driver idles at
    the pattern mean, so that is the level the tap keeps when nothing wanders.
    """
    t = np.asarray(t, dtype=float)
    v_tap = np.asarray(v_tap, dtype=float)
    centres = bit_centres(t_start, count, ui)
    baseline = sample(t, v_diff, centres) - gain * (sample(t, v_tap, centres) - v_tap[0])
    return 1e3 * float(baseline.max() - baseline.min())


def peak_abs_mv(t, v, t_from, t_to):
    """Largest |v| over t_from..t_to, in mV."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t_from) & (t <= t_to)
    if t_from >= t_to or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no simulated points between {t_from:.4g} and {t_to:.4g} s")
    return 1e3 * float(np.abs(v[inside]).max())


def recovery_ps(t, error, t_release, limit):
    """Time from t_release until |error| stays within limit to the end of the run, in ps."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    after = t >= t_release
    if np.count_nonzero(after) < 2:
        raise MeasureError("no simulated points after the release")
    if t[-1] - t_release < 4 * UI:
        raise MeasureError("the run ends too soon after the release to judge recovery")
    outside = np.nonzero(after & (np.abs(error) > limit))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the error is still outside its limit at the end of the run")
    return 1e12 * float(t[last + 1] - t_release)
