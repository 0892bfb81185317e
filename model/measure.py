"""Measurements on ngspice results: S11, high-pass corner, boost, bits, eyes and energy."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ngspice wrdata files

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector comes out as two columns under one name (real, imaginary)
    and is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as err:
        raise MeasureError(f"{path}: unparsed data row ({err})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")

    vectors = {header[0]: rows[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return vectors


def vector(vectors, name, source="data"):
    if name not in vectors:
        raise MeasureError(f"{source}: vector {name!r} missing (have {sorted(vectors)})")
    return vectors[name]


# Frequency domain

def _check_sweep(freq, values, f_lo, f_hi):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.size < 2 or freq.shape != values.shape:
        raise MeasureError("sweep needs matching frequency and value arrays of two points or more")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("frequencies must rise")
    if not np.all(np.isfinite(values)):
        raise MeasureError("sweep holds a value that is not finite")
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:.3g}..{freq[-1]:.3g} Hz does not cover {f_lo:.3g}..{f_hi:.3g} Hz")
    return freq, values


def _magnitude_at(freq, values, f):
    return float(np.interp(math.log10(f), np.log10(freq), np.abs(values)))


def s11_worst_db(freq, v_pad, f_lo=10e6, f_hi=4e9):
    """Worst |S11| in dB over f_lo..f_hi for a port of 1 V AC behind the reference resistance.

    With that source, the incident wave at the pad is 0.5 V, so S11 = 2 v_pad - 1.
    """
    freq, v_pad = _check_sweep(freq, v_pad, f_lo, f_hi)
    band = (freq >= f_lo * (1 - 1e-9)) & (freq <= f_hi * (1 + 1e-9))
    s11 = np.abs(2 * v_pad[band] - 1)
    edges = [_magnitude_at(freq, 2 * v_pad - 1, f) for f in (f_lo, f_hi)]
    worst = max(s11.max(), *edges)
    if worst <= 0:
        raise MeasureError("S11 is exactly zero, which no real port gives")
    return 20 * math.log10(worst)


def highpass_corner_hz(freq, h, f_plateau_max=1e9):
    """Lowest frequency at which |h| has risen to 1/sqrt(2) of its plateau.

    The plateau is the largest |h| up to f_plateau_max, so peaking at high
    frequencies is not taken for the pass band.
    """
    freq, h = _check_sweep(freq, h, freq[0], min(freq[-1], f_plateau_max))
    mag = np.abs(h)
    plateau = mag[freq <= f_plateau_max].max()
    if plateau <= 0:
        raise MeasureError("transfer is zero over the sweep")
    target = plateau / math.sqrt(2)
    if mag[0] >= target:
        raise MeasureError(f"|h| is already within 3 dB of its plateau at {freq[0]:.3g} Hz; sweep lower")
    above = np.nonzero(mag >= target)[0][0]
    lo, hi = above - 1, above
    x = np.log10(freq[[lo, hi]])
    y = mag[[lo, hi]]
    return float(10 ** np.interp(target, y, x))


def boost_db(freq, h, f_boost=4e9):
    """Gain at f_boost over the gain at the lowest swept frequency, in dB."""
    freq, h = _check_sweep(freq, h, freq[0], f_boost)
    low = abs(h[0])
    if low <= 0:
        raise MeasureError("zero gain at the lowest frequency")
    return 20 * math.log10(_magnitude_at(freq, h, f_boost) / low)


# Logic levels and bits

def sample(t, v, t_samples):
    """Values of a waveform at the given instants, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_samples = np.asarray(t_samples, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasureError("waveform needs matching time and value arrays")
    if t_samples.size and (t_samples.min() < t[0] or t_samples.max() > t[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(t_samples, t, v)


def logic_levels(values, vdd, margin=0.2):
    """0/1 for each value; -1 where it sits within margin*vdd of vdd/2 (undecided)."""
    values = np.asarray(values, dtype=float)
    bits = np.where(values > vdd / 2, 1, 0)
    undecided = np.abs(values - vdd / 2) < margin * vdd
    return np.where(undecided, -1, bits)


def rising_edges(t, v, level):
    """Times at which v crosses level going up, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v[:-1] < level
    above = v[1:] >= level
    idx = np.nonzero(below & above)[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def nibbles_to_bits(nibbles):
    """Serial bits from nibbles given as rows (q0, q1, q2, q3), q0 the oldest bit."""
    nibbles = np.asarray(nibbles)
    if nibbles.ndim != 2 or nibbles.shape[1] != 4:
        raise MeasureError("nibbles must be rows of four bits (q0..q3)")
    return nibbles.reshape(-1)


def compare_bits(sent, received, max_offset, min_bits=1):
    """Align received bits to the sent ones and count errors.

    received[i] is taken to be sent[offset + i]; every offset from 0 to
    max_offset whose overlap holds at least min_bits is tried, and the one
    with the fewest errors wins. An undecided received bit (-1) always counts
    as an error. Returns (errors, bits, offset).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1:
        raise MeasureError("bit streams must be one-dimensional")
    if not np.all(np.isin(sent, (0, 1))):
        raise MeasureError("sent bits must be 0 or 1")
    if not np.all(np.isin(received, (-1, 0, 1))):
        raise MeasureError("received bits must be 0, 1 or -1")
    best = None
    for offset in range(max_offset + 1):
        n = min(received.size, sent.size - offset)
        if n < min_bits:
            continue
        errors = int(np.count_nonzero(received[:n] != sent[offset:offset + n]))
        if best is None or errors < best[0]:
            best = (errors, n, offset)
    if best is None:
        raise MeasureError(f"fewer than {min_bits} bits overlap at every offset up to {max_offset}")
    return best


# Eyes

def conditional_eye(y, bits, previous_bit):
    """Eye height min(y | 1) - max(y | 0) over the bits that follow previous_bit.

    y[k] is the slicer input at the sampling instant of bit k, bits[k] the bit
    sent. The +h1 slicer sees the bits after a 1, the -h1 slicer those after a 0.
    """
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits)
    if y.shape != bits.shape or y.ndim != 1:
        raise MeasureError("y and bits must be matching one-dimensional arrays")
    if previous_bit not in (0, 1):
        raise MeasureError("previous_bit must be 0 or 1")
    follows = np.zeros(bits.shape, dtype=bool)
    follows[1:] = bits[:-1] == previous_bit
    ones = y[follows & (bits == 1)]
    zeros = y[follows & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(f"no 1 or no 0 follows a {previous_bit} in the compared bits")
    return float(ones.min() - zeros.max())


# Energy

def energy_per_bit_pj(t, supply_current, vdd, t_start, t_stop, bits):
    """Supply energy over t_start..t_stop divided by the bits, in pJ.

    supply_current is the current that the lane draws from vdd (positive when
    drawing). A negative total means the sign was swapped and is refused.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if t.size < 2 or t.shape != current.shape:
        raise MeasureError("current needs matching time and value arrays")
    if bits <= 0:
        raise MeasureError("energy per bit needs at least one bit")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError("energy window lies outside the simulated time")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    iw = np.concatenate(([np.interp(t_start, t, current)], current[inside], [np.interp(t_stop, t, current)]))
    energy = vdd * float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))
    if energy <= 0:
        raise MeasureError("supply energy is not positive; check the sign of the current")
    return energy / bits * 1e12


# Post scripts of the decks

def run_post(tag, filename, figures, digits=6):
    """Compute figures(path) for filename in the run folder (the folder itself when filename
    is None) and print them as name = value.

    Exits non-zero with a message when the folder, the file or a vector is missing.
    """
    import os
    import sys

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{tag}: SIGNOFF_DIR is not set")
    try:
        results = figures(Path(folder) / filename if filename else Path(folder))
    except (MeasureError, OSError) as err:
        sys.exit(f"{tag}: {err}")
    for name, value in results.items():
        print(f"{name} = {value:.{digits}g}")
