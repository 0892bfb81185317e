"""Bench NRZ driver: 50 ohm source, 0 to 1.2 V open circuit, 25 ps 10-90% edges.

Every transition is the same linear ramp centred on the bit boundary, whatever
its size, so the waveform is the bit levels convolved with one ramp and the
driver stays linear for the model.
"""

import numpy as np

UI = 125e-12
V_LOW = 0.0
V_HIGH = 1.2                 # open circuit, 600 mVpp into 50 ohm
R_SOURCE = 50.0
EDGE = 25e-12 / 0.8          # 10-90% of a linear ramp is 80% of it
PRBS7_PERIOD = 127


def prbs7(n_bits, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1): bit[n] = bit[n-7] ^ bit[n-6]."""
    n_bits = int(n_bits)
    if n_bits < 0:
        raise ValueError(f"n_bits must be non-negative, not {n_bits}")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero in its low 7 bits")
    bits = np.empty(n_bits, dtype=np.int8)
    for n in range(n_bits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.int8)


def levels(bits, v_low=V_LOW, v_high=V_HIGH):
    return v_low + _check_bits(bits) * (v_high - v_low)


def idle_level(bits, v_low=V_LOW, v_high=V_HIGH):
    """Pattern mean, where the driver waits before the first bit."""
    return float(np.mean(levels(bits, v_low, v_high)))


def breakpoints(bits, ui=UI, t0=None, idle=None, edge=EDGE, v_low=V_LOW, v_high=V_HIGH):
    """PWL corners (times, volts).  Bit k spans t0 + k*ui to t0 + (k+1)*ui.

    t0 defaults to one edge, so the first ramp starts after time 0.  idle
    defaults to the pattern mean."""
    values = levels(bits, v_low, v_high)
    if t0 is None:
        t0 = edge
    if idle is None:
        idle = idle_level(bits, v_low, v_high)
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must lie between 0 and one UI ({ui})")
    if t0 - edge / 2 < 0:
        raise ValueError(f"t0 {t0} leaves no room for the first half edge ({edge / 2})")

    times = [0.0]
    volts = [float(idle)]
    previous = float(idle)
    for k, value in enumerate(values):
        if value == previous:
            continue
        boundary = t0 + k * ui
        if boundary - edge / 2 > times[-1]:
            times.append(boundary - edge / 2)
            volts.append(previous)
        times.append(boundary + edge / 2)
        volts.append(float(value))
        previous = value
    end = t0 + len(values) * ui
    if end > times[-1]:
        times.append(end)
        volts.append(previous)
    return np.array(times), np.array(volts)


def pwl_text(bits, ui=UI, t0=None, node="drv", name="Vdrv", idle=None, edge=EDGE,
             v_low=V_LOW, v_high=V_HIGH):
    """SPICE PWL source line for the open-circuit voltage; the 50 ohm is the deck's."""
    times, volts = breakpoints(bits, ui, t0, idle, edge, v_low, v_high)
    points = " ".join(f"{t:.12g} {v:.9g}" for t, v in zip(times, volts))
    return f"{name} {node} 0 PWL({points})"


def waveform(bits, t, ui=UI, t0=None, idle=None, edge=EDGE, v_low=V_LOW, v_high=V_HIGH):
    """Open-circuit voltage at times t, the same waveform as pwl_text."""
    times, volts = breakpoints(bits, ui, t0, idle, edge, v_low, v_high)
    return np.interp(np.asarray(t, dtype=float), times, volts)
