"""Offset of inp and inn against vcm at the release of mute, from the startup deck."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, read_wrdata, rising_edges, run_post, vector  # noqa: E402

PRECHARGE_MIN = 0.99e-6
# The series switches inject charge as mute falls, about 9 mV on inp for 0.2 ns, so the offset is
# read from 2 ns after the release, over the first words that stage 1 sees.
SETTLE = 2e-9
WINDOW = 8e-9


def single_pulse(t, v, level, name):
    """(rise, fall) of a signal that goes high once and low once."""
    rises = rising_edges(t, v, level)
    falls = rising_edges(t, -v, -level)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{name} must rise once and then fall once "
                           f"(rises at {np.round(rises * 1e9, 3)} ns, falls at {np.round(falls * 1e9, 3)} ns)")
    return rises[0], falls[0]


def release_offset_mv(t, inp, inn, vcm, t_release):
    """Largest |inp - vcm| or |inn - vcm| over the window after the release of mute, in mV."""
    t = np.asarray(t, dtype=float)
    start, stop = t_release + SETTLE, t_release + SETTLE + WINDOW
    if t[-1] < stop:
        raise MeasureError(f"run ends at {t[-1] * 1e9:.3f} ns, before the window closes at {stop * 1e9:.3f} ns")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no simulated points between {start:.4g} and {stop:.4g} s")
    offsets = np.maximum(np.abs(np.asarray(inp) - vcm), np.abs(np.asarray(inn) - vcm))
    return 1e3 * float(offsets[inside].max())


def figures(path):
    tran = read_wrdata(path)
    t = vector(tran, "time", path)

    # stimulus as rx_ctrl drives it
    mute = vector(tran, "v(mute)", path)
    level = 0.5 * mute.max()
    _, t_release = single_pulse(t, mute, level, "mute")
    precharge_on, precharge_off = single_pulse(t, vector(tran, "v(precharge)", path), level, "precharge")
    if precharge_off - precharge_on < PRECHARGE_MIN:
        raise MeasureError(f"precharge high for {(precharge_off - precharge_on) * 1e9:.1f} ns, under 1 us")
    if precharge_off >= t_release:
        raise MeasureError("precharge must fall before mute")
    if np.abs(vector(tran, "v(precharge_off)", path)).max() > 0.1 * level:
        raise MeasureError("precharge of the run without it leaves 0 V")

    return {
        "release_offset_mv": release_offset_mv(t, vector(tran, "v(inp)", path), vector(tran, "v(inn)", path),
                                               vector(tran, "v(vcm)", path), t_release),
        "release_offset_noprecharge_mv": release_offset_mv(t, vector(tran, "v(inp_off)", path),
                                                           vector(tran, "v(inn_off)", path),
                                                           vector(tran, "v(vcm_off)", path), t_release),
    }


def main():
    run_post("startup_post", "startup_tran.txt", figures)


if __name__ == "__main__":
    main()
