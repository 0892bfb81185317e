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


def baseline_at_centres(t, v_diff, v_tap, gain, t_start, count, ui=UI):
    """v_diff at bit centres less the tap's excursion from its level at t = 0, times the gain.

    The driver idles at the pattern mean, so that is the level the tap keeps
    when nothing wanders.
    """
    v_tap = np.asarray(v_tap, dtype=float)
    centres = bit_centres(t_start, count, ui)
    return sample(t, v_diff, centres) - gain * (sample(t, v_tap, centres) - v_tap[0])


def droop(bits, tau, ui=UI):
    """Running disparity of the bits, decaying with tau, at each bit centre (in seconds).

    This is the shape of first-order baseline wander: a coupling capacitor
    charges with the pattern's imbalance and leaks it away with tau.
    """
    symbols = 2.0 * np.asarray(bits) - 1.0
    symbols -= symbols[:PERIOD_BITS].mean()
    decay = np.exp(-ui / tau)
    total = 0.0
    shape = np.empty(symbols.size)
    for k, symbol in enumerate(symbols):
        total = total * decay + symbol * ui
        shape[k] = total - 0.5 * symbol * ui
    return shape


def wander_mv(baseline, bits, tau, ui=UI):
    """Peak-to-peak baseline wander in mV, with the short-memory ISI taken out.

    The baseline is fitted as a * droop + one level for each pattern of the
    last three bits. The pattern levels take up the front end's own settling
    and the input's nonlinear loading, which repeat with the local pattern,
    and a * droop is what is left of the long-memory part.
    """
    baseline = np.asarray(baseline, dtype=float)
    bits = np.asarray(bits)
    if baseline.shape != bits.shape or baseline.size < 2 * PERIOD_BITS:
        raise MeasureError("wander needs matching baseline and bits over two PRBS7 periods or more")
    if not tau > 0:
        raise MeasureError("wander needs a positive time constant")
    shape = droop(bits, tau, ui)
    pattern = 4 * bits[2:] + 2 * bits[1:-1] + bits[:-2]
    columns = [shape[2:]] + [(pattern == p).astype(float) for p in range(8)]
    fit = np.column_stack(columns)
    coefficients = np.linalg.lstsq(fit, baseline[2:], rcond=None)[0]
    wander = coefficients[0] * shape
    residual = baseline[2:] - fit @ coefficients
    if np.std(residual) > 0.5 * max(np.ptp(wander), 1e-6):
        raise MeasureError(f"baseline does not follow a first-order droop (residual "
                           f"{1e3 * np.std(residual):.3g} mV rms against {1e3 * np.ptp(wander):.3g} mV)")
    return 1e3 * float(np.ptp(wander))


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
