import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import lanedeck
from model.lanedeck import LaneError
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def _prbs(n):
    from model import driver
    return driver.prbs7(n)


# Codes to pins

def test_signed_code_pins_known_answer():
    pins = lanedeck.signed_code_pins("thrp", -15, 7)
    assert [pins[f"thrp{i}"] for i in range(7)] == [1, 1, 1, 1, 0, 0, 0]
    assert pins["thrp7"] == 0
    pins = lanedeck.signed_code_pins("thrp", 64, 7)
    assert [pins[f"thrp{i}"] for i in range(7)] == [0, 0, 0, 0, 0, 0, 1]
    assert pins["thrp7"] == 1
    # zero carries no sign
    assert lanedeck.signed_code_pins("trime", 0, 5)["trime5"] == 0


def test_codes_out_of_range_fail():
    with pytest.raises(LaneError):
        lanedeck.signed_code_pins("trimp", 32, 5)
    with pytest.raises(LaneError):
        lanedeck.code_pins({"ctle": 16, "thr_p": 0, "thr_m": 0, "thr_e": 0,
                            "trim_p": 0, "trim_m": 0, "trim_e": 0})


def test_load_codes_needs_every_key(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("ctle = 8\nthr_p = -15\n")
    with pytest.raises(LaneError, match="missing"):
        lane.load_codes(path)


def test_lane_instance_ties_codes_to_levels():
    codes = {"ctle": 8, "thr_p": -15, "thr_m": 15, "thr_e": 59, "trim_p": 0, "trim_m": 0, "trim_e": 0}
    text = lane.lanedeck.lane_instance(codes)
    nodes = text.replace("+", " ").split()[1:-1]
    ports = dict(zip(lanedeck.LANE_PORTS, nodes))
    assert [ports[f"ctle{i}"] for i in range(4)] == ["0", "0", "0", "vcodes"]
    assert ports["thrm7"] == "vcodes" and ports["thrp7"] == "0"
    assert ports["vss"] == "0" and ports["pad"] == "pad"


# Sample alignment

def test_align_samples_finds_the_offset():
    bits = _prbs(200)
    y = 0.1 * (2 * bits[37:187] - 1)
    assert lane.align_samples(y, bits) == 37
    # a dead slicer input follows no bit at all
    with pytest.raises(MeasureError):
        lane.align_samples(np.zeros(150), bits)


def test_error_stream_offset_pairs_e_with_d():
    rng = np.random.default_rng(3)
    expected = rng.integers(0, 2, 180)
    clear = np.ones(180, dtype=bool)
    clear[::5] = False
    received = expected[20:170].copy()
    assert lane.error_stream_offset(expected, clear, received, centre=20)[:2] == (20, 0)
    # one bit ahead is found as such, not as aligned
    ahead = expected[21:171].copy()
    assert lane.error_stream_offset(expected, clear, ahead, centre=20)[0] == 21
    with pytest.raises(MeasureError, match="clear"):
        lane.error_stream_offset(expected, np.zeros(180, dtype=bool), received, centre=20)


# Nibbles, agreement and the transistor eye centre

def test_nibbles_as_codes_puts_q0_in_bit_0():
    levels = np.array([[1, 0, 0, 0], [0, 0, 0, 1], [1, 1, 0, 1]])
    assert lane.nibbles_as_codes(levels).tolist() == [1, 8, 11]
    with pytest.raises(MeasureError):
        lane.nibbles_as_codes(np.array([[1, 0, -1, 0]]))
    with pytest.raises(MeasureError):
        lane.nibbles_as_codes(np.array([1, 0, 0, 0]))


def test_agreement_takes_the_worse_eye_in_either_order():
    assert lane.agreement_pct(0.09, 0.10, 0.10, 0.10) == pytest.approx(10.0)
    assert lane.agreement_pct(0.10, 0.09, 0.10, 0.10) == pytest.approx(10.0)
    # relative to the transistor eye, so a model twice as large reads 100 %
    assert lane.agreement_pct(0.20, 0.10, 0.10, 0.10) == pytest.approx(100.0)
    with pytest.raises(LaneError):
        lane.agreement_pct(0.10, 0.10, 0.10, -0.01)


def test_eye_centre_scan_finds_a_known_centre():
    ui = lane.UI
    bits = _prbs(160)
    step = ui / 64
    t = np.arange(0, lane.T_FIRST + (bits.size + 2) * ui, step)
    # each bit's response peaks 30 ps after its launch, as a raised cosine one UI wide on each side
    y = np.zeros_like(t)
    for k, bit in enumerate(bits):
        centre = lane.T_FIRST + k * ui + 30e-12
        shape = np.clip(1 - np.abs(t - centre) / ui, 0, None)
        y += (2 * bit - 1) * 0.1 * shape
    first = 10
    # clock edges 10 ps after each launch, so the centre lies 20 ps after them
    edges = lane.T_FIRST + (first + np.arange(120)) * ui + 10e-12
    centre, edge = lane.eye_centre_scan(t, y, edges, bits, first)
    assert edge == pytest.approx(10e-12, abs=0.5e-12)
    assert centre == pytest.approx(30e-12, abs=3e-12)


def test_replay_figures_compare_with_the_bench(monkeypatch, tmp_path):
    from model import train
    nibbles = {"dout": np.array([[1, 0, 0, 0]] * 12), "eout": np.array([[0, 0, 0, 0]] * 12)}
    monkeypatch.setattr(train, "replay", lambda dout, eout, build_dir: {"lock": True, "errors": 0, "words": 3})
    assert lane.replay_figures(nibbles, 0, tmp_path) == {"replay_errors": 0, "replay_bits": 48, "replay_disagrees": 0}
    assert lane.replay_figures(nibbles, 2, tmp_path)["replay_disagrees"] == 1
    monkeypatch.setattr(train, "replay", lambda dout, eout, build_dir: {"lock": True, "errors": 5, "words": 3})
    assert lane.replay_figures(nibbles, 0, tmp_path)["replay_disagrees"] == 1
    monkeypatch.setattr(train, "replay", lambda dout, eout, build_dir: {"lock": False, "errors": 0, "words": 0})
    with pytest.raises(LaneError):
        lane.replay_figures(nibbles, 0, tmp_path)
