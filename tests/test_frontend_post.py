import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import frontend_wave as fw
from model.measure import MeasureError

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def _load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _write(path, columns):
    """wrdata layout: complex vectors as a real and an imaginary column under one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))


def _front_end_ac(freq, corner_hz):
    """50 ohm port into 50 ohm and 200 fF; (inp - inn) is half the pad through a high-pass."""
    w = 2 * np.pi * freq
    z = 50 / (1 + 1j * w * 50 * 200e-15)
    v_pad = z / (50 + z)
    highpass = (1j * freq / corner_hz) / (1 + 1j * freq / corner_hz)
    return v_pad, 0.5 * v_pad * highpass


# frontend_post

def test_frontend_post_known_answers(tmp_path):
    post = _load("frontend_post")
    freq = np.logspace(3, 10, 141)
    v_pad, v_diff = _front_end_ac(freq, 600e3)
    _write(tmp_path / "frontend_ac.txt", {"frequency": freq, "v(pad)": v_pad, "v(inp)": v_diff + 0.45,
                                           "v(inn)": np.full(freq.size, 0.45 + 0j)})
    figures = post.figures(tmp_path / "frontend_ac.txt")
    w = 2 * math.pi * 4e9
    s11 = abs(1j * w * 50 * 200e-15 / (2 + 1j * w * 50 * 200e-15))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(s11), abs=0.05)
    assert figures["hp_corner_hz"] == pytest.approx(600e3, rel=0.03)


def test_frontend_post_fails_on_missing_input(tmp_path, monkeypatch, capsys):
    post = _load("frontend_post")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such file"):
        post.main()
    freq = np.logspace(3, 10, 141)
    v_pad, _ = _front_end_ac(freq, 600e3)
    _write(tmp_path / "frontend_ac.txt", {"frequency": freq, "v(pad)": v_pad, "v(inp)": v_pad})
    with pytest.raises(SystemExit, match="v\\(inn\\).*missing"):
        post.main()
    _write(tmp_path / "frontend_ac.txt", {"frequency": freq, "v(pad)": v_pad.real, "v(inp)": v_pad.real,
                                           "v(inn)": v_pad.real})
    with pytest.raises(SystemExit, match="complex"):
        post.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        post.main()


# frontend_wander_post

def test_wander_post_known_answer(tmp_path):
    post = _load("frontend_wander_post")
    corner, gain, slope = 700e3, 0.99, -0.7e6
    freq = np.logspace(3, 10, 141)
    v_pad, _ = _front_end_ac(freq, corner)
    h_tap = gain * (1j * freq / corner) / (1 + 1j * freq / corner)
    _write(tmp_path / "frontend_wander_ac.txt", {"frequency": freq, "v(pad)": v_pad,
                                                  "v(inp)": 0.5 * v_pad * h_tap + 0.45,
                                                  "v(inn)": np.full(freq.size, 0.45 + 0j),
                                                  "v(xdut.tap)": 0.5 * v_pad})

    bits = fw.prbs7(post.BITS)
    tau = 1 / (2 * math.pi * corner)
    wander = slope * fw.droop(bits, tau)
    t = np.arange(0, post.T_START + post.BITS * fw.UI + 50e-12, 5e-12)
    index = np.clip(((t - post.T_START) // fw.UI).astype(int), 0, post.BITS - 1)
    started = t >= post.T_START
    tap0 = 0.15 * 64 / 127
    v_tap = np.where(started, 0.15 * bits[index], tap0)
    v_diff = gain * (v_tap - tap0) + np.where(started, wander[index], 0.0)
    _write(tmp_path / "frontend_wander_tran.txt", {"time": t, "v(pad)": 2 * v_tap, "v(inp)": 0.45 + v_diff,
                                                    "v(inn)": np.full(t.size, 0.45), "v(xdut.tap)": v_tap})
    figures = post.figures(tmp_path)
    assert figures["wander_mv"] == pytest.approx(1e3 * np.ptp(wander), rel=0.05)
    assert figures["hp_corner_hz"] == pytest.approx(corner, rel=0.03)


def test_wander_post_fails_on_missing_tran(tmp_path, monkeypatch):
    post = _load("frontend_wander_post")
    freq = np.logspace(3, 10, 141)
    v_pad, v_diff = _front_end_ac(freq, 600e3)
    _write(tmp_path / "frontend_wander_ac.txt", {"frequency": freq, "v(pad)": v_pad, "v(inp)": v_diff,
                                                  "v(inn)": 0 * v_diff, "v(xdut.tap)": 0.5 * v_pad})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="frontend_wander_tran.txt: no such file"):
        post.main()


# frontend_mute_post

def _mute_run(path, residual, step, bits_ok=True):
    post = _load("frontend_mute_post")
    bits = fw.prbs7(post.BITS)
    if not bits_ok:
        bits = 1 - bits
    t = np.arange(0, 48.2e-9, 2e-12)
    index = np.clip(((t - post.T_START) // fw.UI).astype(int), 0, post.BITS - 1)
    started = t >= post.T_START
    v_pad = np.where(started, 0.6 * bits[index], 0.3)
    mute = np.interp(t, [0, 6e-9, 6.03e-9, 30e-9, 30.03e-9, 1], [0, 0, 0.7, 0.7, 0, 0])
    released = 30.015e-9
    signal = np.where(started, 0.14 * (2 * bits[index] - 1), 0.0)
    muted = (t > 6.015e-9) & (t < released)
    disturbance = np.where(t >= released, step * np.exp(-(t - released) / 50e-12), 0.0)
    v_inp = np.where(muted, 0.45 + residual * np.sin(2 * np.pi * t / 1e-9), 0.45 + signal / 2 + disturbance)
    v_inn = np.where(muted, 0.45, 0.45 - signal / 2)
    _write(path / "frontend_mute_tran.txt", {"time": t, "v(mute)": mute, "v(pad)": v_pad, "v(inp)": v_inp,
                                             "v(inn)": v_inn, "v(inp_ref)": 0.45 + signal / 2,
                                             "v(inn_ref)": 0.45 - signal / 2})
    return post


def test_mute_post_known_answers(tmp_path):
    post = _mute_run(tmp_path, residual=0.5e-3, step=10e-3)
    figures = post.figures(tmp_path / "frontend_mute_tran.txt")
    assert figures["mute_residual_mv"] == pytest.approx(0.5, rel=0.02)
    # 10 mV decaying with 50 ps falls to the 2 mV limit after 50 ln 5 ps
    assert figures["recovery_ps"] == pytest.approx(50 * math.log(5), abs=3)
    assert figures["release_offset_mv"] < 0.01
    assert figures["inn_shift_mv"] == pytest.approx(0.0, abs=1e-9)
    doubled = _mute_run(tmp_path, residual=1e-3, step=10e-3).figures(tmp_path / "frontend_mute_tran.txt")
    assert doubled["mute_residual_mv"] == pytest.approx(1.0, rel=0.02)


def test_mute_post_refuses_wrong_pattern_and_missing_file(tmp_path, monkeypatch):
    post = _mute_run(tmp_path, residual=0.5e-3, step=10e-3, bits_ok=False)
    with pytest.raises(MeasureError, match="differs from PRBS7"):
        post.figures(tmp_path / "frontend_mute_tran.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    with pytest.raises(SystemExit, match="no such file"):
        post.main()


# Decks

@pytest.mark.parametrize("deck", ["frontend_wander.sp", "frontend_mute.sp"])
def test_deck_driver_is_the_generated_prbs7(deck):
    lines = (BENCHES / deck).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("Vdrv "))
    body = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        body.append(line)
    assert "\n".join(body) == fw.pwl_text(fw.prbs7(3 * 127), 0.5e-9, per_line=8)
