"""Return loss and high-pass corner from the frontend AC deck."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, run_post, highpass_corner_hz, read_wrdata, s11_worst_db, vector  # noqa: E402

S11_LOW_HZ = 10e6
S11_HIGH_HZ = 4e9


def figures(path):
    vectors = read_wrdata(path)
    freq = vector(vectors, "frequency", path).real
    v_pad = vector(vectors, "v(pad)", path)
    v_inp = vector(vectors, "v(inp)", path)
    v_inn = vector(vectors, "v(inn)", path)
    if not all(np.iscomplexobj(v) for v in (v_pad, v_inp, v_inn)):
        raise MeasureError(f"{path}: AC vectors must be complex (real and imaginary columns)")
    if np.any(v_pad == 0):
        raise MeasureError(f"{path}: v(pad) is zero, so (inp - inn)/pad is undefined")
    return {
        "s11_db": s11_worst_db(freq, v_pad, S11_LOW_HZ, S11_HIGH_HZ),
        "hp_corner_hz": highpass_corner_hz(freq, (v_inp - v_inn) / v_pad),
    }


def main():
    run_post("frontend_post", "frontend_ac.txt", figures)


if __name__ == "__main__":
    main()
