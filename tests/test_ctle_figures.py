import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.ctle_figures import ctle_figures
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "ctle_post.py"


def write_ac(path, freq, vin, vout, names=("vdiff_in", "vdiff_out")):
    header = ["frequency", names[0], names[0], names[1], names[1]]
    rows = np.column_stack([freq, vin.real, vin.imag, vout.real, vout.imag])
    lines = [" ".join(header)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def zero_pole(freq, gain, f_zero, f_pole):
    s = 1j * freq
    return gain * (1 + s / f_zero) / (1 + s / f_pole)


def expected_boost_db(f, f_zero, f_pole):
    return 20 * math.log10(abs((1 + 1j * f / f_zero) / (1 + 1j * f / f_pole)))


@pytest.fixture
def freq():
    return np.logspace(6, math.log10(20e9), 301)


def test_known_zero_pole(tmp_path, freq):
    vin = np.ones_like(freq) * (1 + 0j)
    vout = zero_pole(freq, 0.5, 0.7e9, 30e9)
    figures = ctle_figures(write_ac(tmp_path / "ctle_ac.txt", freq, vin, vout))
    low = expected_boost_db(1e6, 0.7e9, 30e9)
    assert figures["boost_db"] == pytest.approx(expected_boost_db(4e9, 0.7e9, 30e9) - low, abs=0.05)
    assert figures["gain_dc_db"] == pytest.approx(20 * math.log10(0.5) + low, abs=0.01)
    assert figures["gain_4g_db"] == pytest.approx(figures["gain_dc_db"] + figures["boost_db"])


def test_input_amplitude_divides_out(tmp_path, freq):
    vin = np.full(freq.shape, 2.0 + 0j)
    vout = zero_pole(freq, 1.0, 0.7e9, 30e9)
    figures = ctle_figures(write_ac(tmp_path / "ctle_ac.txt", freq, vin, vout))
    assert figures["gain_dc_db"] == pytest.approx(-6.02, abs=0.02)


def test_swapped_vectors_give_a_cut(tmp_path, freq):
    vin = zero_pole(freq, 1.0, 0.7e9, 30e9)
    vout = np.ones_like(freq) * (1 + 0j)
    figures = ctle_figures(write_ac(tmp_path / "ctle_ac.txt", freq, vin, vout))
    assert figures["boost_db"] < -10


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ctle_figures(tmp_path / "ctle_ac.txt")


def test_missing_vector(tmp_path, freq):
    vin = np.ones_like(freq) * (1 + 0j)
    path = write_ac(tmp_path / "ctle_ac.txt", freq, vin, vin, names=("vdiff_in", "v_out"))
    with pytest.raises(MeasureError, match="vdiff_out"):
        ctle_figures(path)


def test_zero_input(tmp_path, freq):
    vin = np.zeros_like(freq) * (1 + 0j)
    path = write_ac(tmp_path / "ctle_ac.txt", freq, vin, vin + 1)
    with pytest.raises(MeasureError, match="zero"):
        ctle_figures(path)


def test_sweep_short_of_4ghz(tmp_path):
    freq = np.logspace(6, 9, 31)
    vin = np.ones_like(freq) * (1 + 0j)
    path = write_ac(tmp_path / "ctle_ac.txt", freq, vin, vin)
    with pytest.raises(MeasureError, match="does not cover"):
        ctle_figures(path)


def run_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True, cwd=ROOT)


def test_post_prints_figures(tmp_path, freq):
    vin = np.ones_like(freq) * (1 + 0j)
    write_ac(tmp_path / "ctle_ac.txt", freq, vin, zero_pole(freq, 1.0, 0.7e9, 30e9))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["boost_db", "gain_4g_db", "gain_dc_db"]


def test_post_fails_without_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ctle_ac.txt" in done.stderr
    assert " = " not in done.stdout
