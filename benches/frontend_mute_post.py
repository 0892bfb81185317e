"""Mute residual and recovery after release from the frontend_mute deck."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.frontend_wave import PERIOD_BITS, check_pattern, peak_abs_mv, recovery_ps  # noqa: E402
from model.measure import MeasureError, run_post, read_wrdata, rising_edges, vector  # noqa: E402

T_START = 0.5e-9
BITS = 3 * PERIOD_BITS
SETTLE = 0.5e-9
RECOVERY_LIMIT = 2e-3


def figures(path):
    tran = read_wrdata(path)
    t = vector(tran, "time", path)
    check_pattern(t, vector(tran, "v(pad)", path), T_START, BITS)

    mute = vector(tran, "v(mute)", path)
    level = 0.5 * mute.max()
    asserted = rising_edges(t, mute, level)
    released = rising_edges(t, -mute, -level)
    if asserted.size != 1 or released.size != 1 or released[0] <= asserted[0]:
        raise MeasureError(f"{path}: mute must be asserted once and then released once")

    v_diff = vector(tran, "v(inp)", path) - vector(tran, "v(inn)", path)
    v_diff_ref = vector(tran, "v(inp_ref)", path) - vector(tran, "v(inn_ref)", path)
    inn_shift = vector(tran, "v(inn)", path) - vector(tran, "v(inn_ref)", path)
    return {
        "mute_residual_mv": peak_abs_mv(t, v_diff, asserted[0] + SETTLE, released[0]),
        "recovery_ps": recovery_ps(t, v_diff - v_diff_ref, released[0], RECOVERY_LIMIT),
        "release_offset_mv": peak_abs_mv(t, v_diff - v_diff_ref, released[0] + SETTLE, t[-1]),
        "inn_shift_mv": peak_abs_mv(t, inn_shift, released[0] + SETTLE, t[-1]),
    }


def main():
    run_post("frontend_mute_post", "frontend_mute_tran.txt", figures)


if __name__ == "__main__":
    main()
