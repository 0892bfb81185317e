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

@pytest.mark.parametrize("value, bits", [(15, [1, 1, 1, 1, 0, 0, 0]), (16, [0, 0, 0, 0, 1, 0, 0]),
                                         (64, [0, 0, 0, 0, 0, 0, 1]), (127, [1] * 7)])
def test_dac_enables_known_answer(value, bits):
    # a positive code steers into in, a negative one into ip, as the sign bit did
    assert lanedeck.dac_enables(value, 7) == ([0] * 7, bits)
    assert lanedeck.dac_enables(-value, 7) == (bits, [0] * 7)


def test_dac_zero_steers_nothing():
    assert lanedeck.dac_enables(0, 7) == ([0] * 7, [0] * 7)
    assert lanedeck.dac_enables(0, 5) == ([0] * 5, [0] * 5)


def test_dac_pins_names_and_levels():
    pins = lanedeck.dac_pins(-16, 5, "tpp", "tpn")
    assert list(pins) == [f"tpp{i}" for i in range(5)] + [f"tpn{i}" for i in range(5)]
    assert [pins[f"tpp{i}"] for i in range(5)] == [0, 0, 0, 0, 1]
    assert not any(pins[f"tpn{i}"] for i in range(5))


@pytest.mark.parametrize("value, bits", [(128, 7), (-128, 7), (32, 5), (-32, 5), (1.5, 7), (True, 7)])
def test_dac_codes_out_of_range_fail(value, bits):
    with pytest.raises(LaneError):
        lanedeck.dac_enables(value, bits)


def test_ctle_lines_known_answer():
    assert lanedeck.ctle_lines(0) == [0] * 15
    assert lanedeck.ctle_lines(1) == [1] + [0] * 14
    assert lanedeck.ctle_lines(8) == [1] * 8 + [0] * 7
    assert lanedeck.ctle_lines(15) == [1] * 15


@pytest.mark.parametrize("code", [16, -1, 7.5])
def test_ctle_code_out_of_range_fails(code):
    with pytest.raises(LaneError):
        lanedeck.ctle_lines(code)


def test_logic_pins_cover_every_logic_port():
    codes = {"ctle": 3, "thr_p": 5, "thr_m": -5, "thr_e": 100, "trim_p": -31, "trim_m": 31, "trim_e": 0}
    pins = lanedeck.logic_pins(codes)
    inputs = set(lanedeck.LANE_PORTS) - {"pad", "ck_in", "iref", "ck2g", "vdd", "vss"}
    inputs -= {f"{name}{i}" for name in ("dout", "eout") for i in range(4)}
    assert set(pins) == inputs
    assert [pins[f"en{i}"] for i in range(7)] == [0, 0, 1, 0, 0, 1, 1]
    assert [pins[f"tpp{i}"] for i in range(5)] == [1] * 5
    assert pins["mute"] == 0 and pins["precharge"] == 0


def test_logic_pins_fail_on_bad_or_missing_codes():
    codes = {"ctle": 16, "thr_p": 0, "thr_m": 0, "thr_e": 0, "trim_p": 0, "trim_m": 0, "trim_e": 0}
    with pytest.raises(LaneError):
        lanedeck.logic_pins(codes)
    with pytest.raises(LaneError, match="trim_e"):
        lanedeck.logic_pins({key: 0 for key in codes if key != "trim_e"})


def test_load_codes_needs_every_key(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("ctle = 8\nthr_p = -15\n")
    with pytest.raises(LaneError, match="missing"):
        lane.load_codes(path)


def test_lane_instance_ties_codes_to_levels():
    codes = {"ctle": 8, "thr_p": -15, "thr_m": 15, "thr_e": 59, "trim_p": 0, "trim_m": 0, "trim_e": 0}
    text = lane.lanedeck.lane_instance(codes)
    nodes = text.replace("+", " ").split()[1:-1]
    assert len(nodes) == len(lanedeck.LANE_PORTS)
    ports = dict(zip(lanedeck.LANE_PORTS, nodes))
    assert [ports[f"lct{i}"] for i in range(15)] == ["vcodes"] * 8 + ["0"] * 7
    assert [ports[f"lpp{i}"] for i in range(7)] == ["vcodes"] * 4 + ["0"] * 3
    assert [ports[f"lmn{i}"] for i in range(7)] == ["vcodes"] * 4 + ["0"] * 3
    assert all(ports[f"lpn{i}"] == "0" and ports[f"lmp{i}"] == "0" for i in range(7))
    assert ports["vss"] == "0" and ports["pad"] == "pad"


def test_lane_ports_follow_the_cell():
    text = (ROOT / "cells" / "rx_lane.sp").read_text()
    header = text[text.index(".subckt rx_lane"):]
    header = header[:header.index("\n\n")].replace("\n+", " ")
    assert header.split()[2:] == lanedeck.LANE_PORTS
    # ngspice 45 renames any port from the 100th on that shares its name with the vdd parameter
    assert lanedeck.LANE_PORTS.index("vdd") < 99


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
