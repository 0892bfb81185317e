"""Baseline wander and high-pass corner from the frontend_wander deck."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.frontend_wave import PERIOD_BITS, baseline_at_centres, check_pattern, midband_gain, prbs7, wander_mv  # noqa: E402
from model.measure import MeasureError, run_post, highpass_corner_hz, read_wrdata, vector  # noqa: E402

T_START = 0.5e-9
BITS = 3 * PERIOD_BITS


def figures(folder):
    ac_path = folder / "frontend_wander_ac.txt"
    tran_path = folder / "frontend_wander_tran.txt"
    ac = read_wrdata(ac_path)
    freq = vector(ac, "frequency", ac_path).real
    h_pad = (vector(ac, "v(inp)", ac_path) - vector(ac, "v(inn)", ac_path)) / vector(ac, "v(pad)", ac_path)
    h_tap = (vector(ac, "v(inp)", ac_path) - vector(ac, "v(inn)", ac_path)) / vector(ac, "v(xdut.tap)", ac_path)

    tran = read_wrdata(tran_path)
    t = vector(tran, "time", tran_path)
    check_pattern(t, vector(tran, "v(pad)", tran_path), T_START, BITS)
    v_diff = vector(tran, "v(inp)", tran_path) - vector(tran, "v(inn)", tran_path)
    v_tap = vector(tran, "v(xdut.tap)", tran_path)
    baseline = baseline_at_centres(t, v_diff, v_tap, midband_gain(freq, h_tap), T_START, BITS)
    corner = highpass_corner_hz(freq, h_pad)
    return {
        "wander_mv": wander_mv(baseline, prbs7(BITS), 1 / (2 * math.pi * corner)),
        "hp_corner_hz": corner,
    }


def main():
    run_post("frontend_wander_post", None, figures)


if __name__ == "__main__":
    main()
