"""Pattern response, cursors and eye centre from a small-signal transfer.

The lane is driven with a periodic pattern, so its steady-state response is
exactly the inverse Fourier series of X_k H(k f0), with f0 = 1 / (pattern
period). We take H from an ngspice AC sweep at those harmonics, which covers
the whole 127-bit period and the front end's high-pass with no truncation.
"""

import numpy as np

from model.measure import MeasureError, conditional_eye

UI = 125e-12


def harmonics(n_bits, ui=UI, f_max=40e9):
    """Frequencies k f0, k = 1..K, at which the AC sweep must give H."""
    f0 = 1.0 / (n_bits * ui)
    count = int(f_max / f0)
    return f0 * np.arange(1, count + 1)


def nrz_waveform(bits, ui=UI, samples_per_ui=64, swing=1.0, edge_1090=25e-12):
    """One period of an NRZ pattern with linear edges centred on the bit boundaries."""
    bits = np.asarray(bits)
    n = bits.size * samples_per_ui
    t = np.arange(n) * (ui / samples_per_ui)
    ramp = edge_1090 / 0.8
    level = swing * bits.astype(float)
    previous = np.roll(level, 1)
    position = (t % ui)
    index = (t // ui).astype(int)
    # the edge into bit k runs from -ramp/2 to +ramp/2 around its start
    frac = np.clip((position + ramp / 2) / ramp, 0.0, 1.0)
    v = previous[index] + (level[index] - previous[index]) * frac
    # the tail of the next edge falls in the last half ramp of each bit
    nxt = np.roll(level, -1)
    frac_next = np.clip((position - (ui - ramp / 2)) / ramp, 0.0, 1.0)
    v = v + (nxt[index] - level[index]) * frac_next
    return t, v


def pattern_response(freq, h, bits, ui=UI, samples_per_ui=64, swing=1.0, edge_1090=25e-12):
    """Periodic response y(t) over one pattern period to the NRZ pattern through h.

    freq must be the harmonics k f0 from harmonics(); the DC term of the
    response is dropped, which is exact for an AC-coupled differential output.
    """
    bits = np.asarray(bits)
    f0 = 1.0 / (bits.size * ui)
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    k = np.rint(freq / f0).astype(int)
    if freq.size == 0 or freq.shape != h.shape:
        raise MeasureError("transfer needs matching frequency and value arrays")
    if np.any(np.abs(freq - k * f0) > 1e-6 * f0) or np.any(np.diff(k) != 1) or k[0] != 1:
        raise MeasureError("transfer must be given at the pattern's harmonics 1, 2, 3, ...")
    t, v = nrz_waveform(bits, ui, samples_per_ui, swing, edge_1090)
    spectrum = np.fft.rfft(v)
    if k[-1] >= spectrum.size:
        raise MeasureError("more harmonics than the time grid holds; raise samples_per_ui")
    response = np.zeros_like(spectrum)
    response[k] = spectrum[k] * h
    return t, np.fft.irfft(response, n=v.size)


def samples_at_phase(t, y, n_bits, phase, ui=UI):
    """y at phase + k UI for k = 0..n_bits-1, wrapping over the period."""
    period = n_bits * ui
    ts = (phase + np.arange(n_bits) * ui) % period
    return np.interp(ts, t, y, period=period)


def cursors(y_samples, bits, pre=1, post=12):
    """Least-squares cursors h[-pre..post] of y[k] = sum_j h_j (2 b[k-j] - 1).

    Returns a dict j -> h_j. Exact for a linear channel and a PRBS period.
    """
    bits = np.asarray(bits)
    symbols = 2.0 * bits - 1.0
    columns = [np.roll(symbols, j) for j in range(-pre, post + 1)]
    a = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(a, np.asarray(y_samples, dtype=float), rcond=None)
    return {j: float(solution[i]) for i, j in enumerate(range(-pre, post + 1))}


def eye_scan(t, y, bits, ui=UI, steps=64):
    """Conditional eyes of the +h1 and -h1 slicers at each phase of the UI.

    Bits are circular, so bit 0 follows the last bit. The slicer input seen
    at phase p for bit k is y(p + k UI); the delay of the chain shows up as
    the phase and whole UIs of latency, which are found by correlation.
    """
    bits = np.asarray(bits)
    n = bits.size
    best_shift = _latency_in_bits(t, y, bits, ui)
    # two UIs, starting half a UI early, so that one whole eye lies inside the scan
    phases = (np.arange(2 * steps) - steps // 2) * ui / steps
    plus, minus = [], []
    for phase in phases:
        ys = samples_at_phase(t, y, n, phase + best_shift * ui, ui)
        wrapped = np.concatenate((bits[-1:], bits))
        yw = np.concatenate((ys[-1:], ys))
        plus.append(conditional_eye(yw, wrapped, 1))
        minus.append(conditional_eye(yw, wrapped, 0))
    return phases + best_shift * ui, np.array(plus), np.array(minus)


def _latency_in_bits(t, y, bits, ui):
    n = bits.size
    symbols = 2.0 * bits - 1.0
    scores = []
    for shift in range(n):
        ys = samples_at_phase(t, y, n, shift * ui + ui / 2, ui)
        scores.append(float(np.dot(ys, symbols)))
    return int(np.argmax(scores))


def eye_centre(t, y, bits, ui=UI, steps=64, flat=0.02):
    """Sampling time (from the start of bit 0) with the widest worse conditional eye.

    A wide eye is flat on top, so we take the middle of the phases within
    flat (a fraction) of the best, not the first maximum.
    """
    times, plus, minus = eye_scan(t, y, bits, ui, steps)
    middle = flat_top_index(np.minimum(plus, minus), flat)
    return float(times[middle]), float(plus[middle]), float(minus[middle])


def flat_top_index(worse, flat=0.02):
    """Index of the middle of the run of scan points within flat (a fraction) of the best."""
    worse = np.asarray(worse, dtype=float)
    if worse.size == 0 or not np.all(np.isfinite(worse)):
        raise MeasureError("eye scan is empty or holds non-finite values")
    best = int(np.argmax(worse))
    limit = worse[best] - flat * abs(worse[best])
    low = high = best
    while low > 0 and worse[low - 1] >= limit:
        low -= 1
    while high + 1 < worse.size and worse[high + 1] >= limit:
        high += 1
    return (low + high) // 2
