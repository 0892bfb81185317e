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
case_spec = importlib.util.spec_from_file_location("error_stream_case", ROOT / "tests" / "cases" / "error_stream_case.py")
error_case = importlib.util.module_from_spec(case_spec)
case_spec.loader.exec_module(error_case)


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
    instance, drivers = text.split(" rx_lane\n")
    nodes = instance.replace("+", " ").split()[1:]
    assert len(nodes) == len(lanedeck.LANE_PORTS)
    ports = dict(zip(lanedeck.LANE_PORTS, nodes))
    assert [ports[f"lct{i}"] for i in range(15)] == ["vcodes"] * 8 + ["0"] * 7
    assert [ports[f"lpp{i}"] for i in range(7)] == ["vcodes"] * 4 + ["0"] * 3
    assert [ports[f"lmn{i}"] for i in range(7)] == ["vcodes"] * 4 + ["0"] * 3
    assert all(ports[f"lpn{i}"] == "0" and ports[f"lmp{i}"] == "0" for i in range(7))
    assert ports["vss"] == "0" and ports["pad"] == "pad"

    # thr_e = 59 = 0b0111011 into en, trims at 0, each enable through its own output cell
    assert ports["en0"] == "en0" and ports["tep3"] == "tep3"
    cells = {line.split()[2]: line.split()[1] for line in drivers.splitlines()}
    assert len(cells) == len(lanedeck.DRIVEN_BY_LOGIC) == 14 + 3 * 10
    assert [cells[f"en{i}"] for i in range(7)] == ["vcodes", "vcodes", "0", "vcodes", "vcodes", "vcodes", "0"]
    assert all(cells[f"ep{i}"] == "0" for i in range(7))
    assert all(cells[f"tpp{i}"] == "0" and cells[f"ten{i}"] == "0" for i in range(5))
    assert all(line.endswith(" vcodes 0 logic_out") for line in drivers.splitlines())


def test_lane_instance_without_output_cells_ties_every_code_pin():
    codes = {"ctle": 8, "thr_p": -15, "thr_m": 15, "thr_e": -3, "trim_p": 2, "trim_m": 0, "trim_e": 0}
    text = lane.lanedeck.lane_instance(codes, output_cells=False)
    assert "logic_out" not in text
    ports = dict(zip(lanedeck.LANE_PORTS, text.replace("+", " ").split()[1:-1]))
    assert [ports[f"ep{i}"] for i in range(2)] == ["vcodes", "vcodes"] and ports["en0"] == "0"
    assert ports["tpn1"] == "vcodes" and ports["tpp1"] == "0"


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


def _slicer_input(seed=5, noise=0.03):
    """Slicer input of a PRBS7 stream with one post-cursor and noise, by sent bit."""
    bits = _prbs(180)
    symbols = 2.0 * bits - 1
    rng = np.random.default_rng(seed)
    return 0.15 * symbols + 0.04 * np.concatenate(([0.0], symbols[:-1])) + rng.normal(0, noise, bits.size)


def test_error_separation_known_answer():
    y = np.array([0.10, 0.20, 0.30, 0.40])
    assert lane.error_separation(y, np.array([0, 0, 1, 1])) == (0, pytest.approx(0.25), 2, 2)
    # a one below the cut and a zero above it cost one each, and undecided bits always count
    assert lane.error_separation(y, np.array([0, 1, 0, 1]))[0] == 1
    assert lane.error_separation(y, np.array([1, 0, 0, 1]))[0] == 1
    assert lane.error_separation(y, np.array([0, 0, -1, 1]))[0] == 1
    # ones under the zeros are the wrong polarity, which no cut separates
    assert lane.error_separation(y, np.array([1, 1, 0, 0]))[0] == 2


def test_error_separation_ignores_sample_order():
    y = _slicer_input()
    e = (y > 0.17).astype(int)
    forward = lane.error_separation(y, e)
    assert forward[0] == 0 and forward[1] == pytest.approx(0.17, abs=5e-3)
    assert lane.error_separation(y[::-1], e[::-1]) == forward
    order = np.random.default_rng(1).permutation(y.size)
    assert lane.error_separation(y[order], e[order]) == forward


@pytest.mark.parametrize("true_offset", [17, 20, 23])
def test_error_stream_offset_finds_a_threshold_away_from_the_model(true_offset):
    # the slicer decides at 170 mV where the model would say 150 mV; both sides of the centre
    y = _slicer_input()
    e = (y > 0.17).astype(int)
    found = lane.error_stream_offset(y, e[true_offset:true_offset + 150], centre=20)
    assert (found["offset"], found["mismatches"], found["compared"]) == (true_offset, 0, 150)
    assert found["threshold"] == pytest.approx(0.17, abs=5e-3)
    assert found["ones"] == int(e[true_offset:true_offset + 150].sum())


def test_error_stream_offset_places_a_sparse_stream():
    # a few ones at the top of the input, as the lane gives when its threshold sits above the model's;
    # the first offset tried is never taken on a tie
    y = _slicer_input()
    e = (y > 0.22).astype(int)
    assert 2 <= e[20:170].sum() <= 4
    found = lane.error_stream_offset(y, e[20:170], centre=20)
    assert (found["offset"], found["mismatches"]) == (20, 0)
    assert found["threshold"] > 0.19


def test_error_stream_offset_counts_stray_and_undecided_bits():
    y = _slicer_input()
    received = (y > 0.17).astype(int)[20:170]
    received[[5, 60]] = 1 - received[[5, 60]]
    received[90] = -1
    found = lane.error_stream_offset(y, received, centre=20)
    assert (found["offset"], found["mismatches"], found["compared"], found["placed_by"]) == (20, 3, 150, "count")


def test_error_stream_offset_fails_without_a_clear_winner():
    y = _slicer_input()
    e = (y > 0.17).astype(int)
    # e that follows no offset
    noise = np.random.default_rng(2).integers(0, 2, 150)
    with pytest.raises(MeasureError, match="no offset"):
        lane.error_stream_offset(y, noise, centre=20)
    # the right offset, but with half its ones moved to random bits
    weak = e[20:170].copy()
    ones = np.flatnonzero(weak)
    weak[ones[::2]] = 0
    weak[np.random.default_rng(4).choice(np.flatnonzero(weak == 0), ones[::2].size, replace=False)] = 1
    with pytest.raises(MeasureError):
        lane.error_stream_offset(y, weak, centre=20)
    # a slicer input that repeats every two bits fits every other offset equally
    repeating = np.tile([0.2, -0.1], 90)
    with pytest.raises(MeasureError, match="tie"):
        lane.error_stream_offset(repeating, (repeating > 0.0).astype(int)[20:170], centre=20)
    # a stream that follows its own bit seven times in ten and the next bit otherwise
    mixed = np.where(np.random.default_rng(8).random(150) < 0.7, e[20:170], e[21:171])
    with pytest.raises(MeasureError, match="rivals at \\[21\\]"):
        lane.error_stream_offset(y, mixed, centre=20)
    # a single one cannot place the stream
    single = np.zeros(150, dtype=int)
    single[np.argmax(y[20:170])] = 1
    with pytest.raises(MeasureError, match="too few"):
        lane.error_stream_offset(y, single, centre=20)


def test_error_distance_known_answer():
    y = np.array([0.10, 0.20, 0.30, 0.40])
    # a clean cut costs nothing; a cut at the top sample leaves the one at 0.3 V 0.1 V under it
    assert lane.error_distance(y, np.array([0, 0, 1, 1])) == (0.0, pytest.approx(0.1))
    # one zero 0.1 V over the cut, or one one 0.1 V under it
    assert lane.error_distance(y, np.array([0, 1, 0, 1])) == (pytest.approx(0.1), pytest.approx(0.2))
    # a one at the bottom costs twice as much as one next to the cut
    assert lane.error_distance(y, np.array([1, 0, 0, 1]))[0] == pytest.approx(0.2)
    # the wrong polarity: the best cut still leaves 0.4 V against 0.5 V for a constant
    assert lane.error_distance(y, np.array([1, 1, 0, 0])) == (pytest.approx(0.4), pytest.approx(0.5))
    # an undecided bit costs its distance from the cut, nothing at the cut itself
    assert lane.error_distance(y, np.array([0, 0, -1, 1]))[0] == 0.0
    # one between two zeros leaves 0.1 V at either cut that keeps the zeros right
    assert lane.error_distance(y, np.array([0, -1, 0, 1]))[0] == pytest.approx(0.1)


def test_error_distance_ignores_sample_order():
    y = _slicer_input()
    e = (y > 0.17).astype(int)
    e[[3, 40]] = 1 - e[[3, 40]]
    forward = lane.error_distance(y, e)
    assert forward[0] > 0
    assert lane.error_distance(y[::-1], e[::-1]) == pytest.approx(forward, rel=1e-12)
    order = np.random.default_rng(1).permutation(y.size)
    assert lane.error_distance(y[order], e[order]) == pytest.approx(forward, rel=1e-12)


def _wavering_stream(threshold=0.19, band=0.005, seed=1):
    """e of a tight slicer input, deciding at random within band of its threshold."""
    y = _slicer_input(noise=0.005)
    e = (y > threshold).astype(int)
    near = np.abs(y - threshold) < band
    e[near] = np.random.default_rng(seed).integers(0, 2, np.count_nonzero(near))
    return y, e


@pytest.mark.parametrize("true_offset", [17, 20, 23])
def test_error_stream_offset_places_a_wavering_stream_by_distance(true_offset):
    # about ten ones, most of them within 5 mV of the threshold: the count of mismatches alone
    # names no clear winner, their distance does; both sides of the centre
    y, e = _wavering_stream()
    received = e[true_offset:true_offset + 150]
    found = lane.error_stream_offset(y, received, centre=20)
    assert (found["offset"], found["placed_by"]) == (true_offset, "distance")
    assert found["mismatches"] >= 5
    assert found["threshold"] == pytest.approx(0.19, abs=5e-3)
    # counted alone, the winner misses more than half of what a constant guess misses
    assert found["share"] > lane.ERROR_WINNER_SHARE


def test_error_stream_offset_places_the_ss_hot_lane_stream():
    # the lane's e stream at ss_hot (tests/cases/error_stream_ss_hot.txt): 14 ones, six decisions
    # that waver within 4 mV of the threshold, a count rival four bits later
    y, received, centre = error_case.read_case(ROOT / "tests" / "cases" / "error_stream_ss_hot.txt")
    found = lane.error_stream_offset(y, received, centre)
    assert (found["offset"], found["placed_by"], found["mismatches"], found["ones"]) == (centre, "distance", 6, 14)
    assert found["threshold"] == pytest.approx(0.0859, abs=3e-4)
    rivals = [s["distance_share"] for s in found["scores"].values() if s is not found["scores"][centre]]
    assert found["distance_share"] < 0.2 and min(rivals) > 0.8


def test_error_stream_offset_distance_places_only_the_count_favourite(monkeypatch):
    # a distance that favours offset 23 while the count ranks 20 first must not place the stream
    y, e = _wavering_stream()
    received = e[20:170]

    def favour_23(y_used, e_used):
        offset = int(np.flatnonzero(y == y_used[0])[0])
        return (0.0 if offset == 23 else 1.0), 1.0

    monkeypatch.setattr(lane, "error_distance", favour_23)
    with pytest.raises(MeasureError, match="rivals|no offset"):
        lane.error_stream_offset(y, received, centre=20)


def test_error_stream_case_reader_fails_on_a_missing_line(tmp_path):
    text = (ROOT / "tests" / "cases" / "error_stream_ss_hot.txt").read_text()
    broken = tmp_path / "case.txt"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("e ")))
    with pytest.raises(ValueError, match="centre, y and e"):
        error_case.read_case(broken)
    broken.write_text(text.replace("centre ", "centre x"))
    with pytest.raises(ValueError):
        error_case.read_case(broken)


def test_error_stream_offset_fails_on_missing_or_garbled_input():
    y = _slicer_input()
    received = (y > 0.17).astype(int)[20:170]
    with pytest.raises(MeasureError, match="0, 1 or -1"):
        lane.error_stream_offset(y, np.where(received == 1, 2, 0), centre=20)
    with pytest.raises(MeasureError):
        lane.error_stream_offset(y, received.astype(float) * np.nan, centre=20)
    with pytest.raises(MeasureError, match="one-dimensional"):
        lane.error_stream_offset(y.reshape(2, 90), received, centre=20)
    with pytest.raises(MeasureError, match="fewer than"):
        lane.error_stream_offset(np.full(180, np.nan), received, centre=20)
    with pytest.raises(MeasureError, match="fewer than"):
        lane.error_stream_offset(y, received[:20], centre=20)
    with pytest.raises(MeasureError, match="infinite"):
        lane.error_stream_offset(np.where(np.arange(180) == 50, np.inf, y), received, centre=20)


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


# The lane's own model stage

class _Run:
    def __init__(self, temp_c):
        self.temp_c = temp_c
        self.clock_delay_s = (30.0 + temp_c / 10) * 1e-12


def _stage(monkeypatch, tmp_path, temp, status=5):
    from types import SimpleNamespace

    from model import params, train
    calls = {}

    def extract_all(corner, run_dir, temps):
        calls["temps"] = list(temps)
        return [_Run(t) for t in temps]

    def step(name):
        return {"name": name, "registers": {str(train.STATUS): status}}

    def run_training(path, build_dir, **scenario):
        calls["train"] = scenario
        return {"steps": [step("train"), step("prbs")]}

    def run_spec(spec, build_dir):
        calls["run"] = spec
        return {"steps": [step("train"), step("drift"), step("fresh")]}

    monkeypatch.setattr(params, "extract_all", extract_all)
    monkeypatch.setattr(params, "assemble", lambda name, runs, lane_ui, source_note: {})
    monkeypatch.setattr(params, "write", lambda path, values: None)
    monkeypatch.setattr(train, "train", run_training)
    monkeypatch.setattr(train, "run", run_spec)
    monkeypatch.setattr(lane, "lane_model", lambda corner, set_main, main_path, own_step, runs:
                        {"step": own_step["name"], "temps": [run.temp_c for run in runs]})
    return lane.lane_stage(SimpleNamespace(name="tt", temp=temp), tmp_path), calls


def test_lane_stage_trains_at_the_corner_temperature_alone(monkeypatch, tmp_path):
    result, calls = _stage(monkeypatch, tmp_path, 25)
    assert result == {"step": "train", "temps": [25.0]}
    assert calls["train"]["temp"] == 25.0 and "words" not in calls["train"] and "run" not in calls


def test_lane_stage_at_the_cold_end_keeps_the_drift_training_limit(monkeypatch, tmp_path):
    from model import train
    result, calls = _stage(monkeypatch, tmp_path, -40)
    assert result == {"step": "train", "temps": [-40.0]}
    assert calls["train"]["temp"] == -40.0
    assert calls["train"]["words"] == train.drift_spec("p.json")["steps"][0]["words"]


def test_lane_stage_at_the_hot_end_takes_the_fresh_training_after_the_drift(monkeypatch, tmp_path):
    result, calls = _stage(monkeypatch, tmp_path, 105)
    assert result == {"step": "fresh", "temps": [-40.0, 105.0]}
    assert calls["run"]["steps"][1]["words"] == lane.DRIFT_WORDS and "train" not in calls


@pytest.mark.parametrize("temp", [25, -40, 105])
def test_lane_stage_fails_when_the_training_does_not_track(monkeypatch, tmp_path, temp):
    with pytest.raises(LaneError):
        _stage(monkeypatch, tmp_path, temp, status=15)


def test_one_temperature_set_gives_the_wider_set_at_that_temperature():
    import json

    from model import bitmodel, stateye
    base = json.loads((ROOT / "tests" / "cases" / "params" / "synthetic.json").read_text())
    keys = ("y_v", "dydt_v_per_s", "centre_s", "thr_v", "trim_v")
    wide = dict(base, temps_c=[-40.0, 25.0, 105.0])
    for key in keys:
        cold, hot = (np.asarray(table) for table in base[key])
        wide[key] = [cold.tolist(), (0.3 * cold + 0.9 * hot).tolist(), hot.tolist()]
    for index, temp in enumerate(wide["temps_c"]):
        one = dict(wide, temps_c=[temp], **{key: [wide[key][index]] for key in keys})
        full, alone = stateye.at_temperature(wide, temp), stateye.at_temperature(one, temp)
        for key in keys:
            assert np.array_equal(full[key], alone[key])
        full, alone = (bitmodel.at_temperature(bitmodel.parse_params(p), temp) for p in (wide, one))
        for name in ("y", "dydt", "thr_v", "trim_v"):
            assert np.array_equal(getattr(full, name), getattr(alone, name))
    # between two temperatures the wider set differs from either end
    assert not np.array_equal(stateye.at_temperature(wide, 60.0)["y_v"], stateye.at_temperature(wide, 105.0)["y_v"])


def test_threshold_gap_is_the_distance_in_mv_either_way():
    assert lane.threshold_gap_mv(0.1267, 0.1051) == pytest.approx(21.6)
    assert lane.threshold_gap_mv(0.1051, 0.1267) == pytest.approx(21.6)
    # a factor of 2 in the unit would read 43.2 or 10.8
    assert lane.threshold_gap_mv(0.103, 0.1) == pytest.approx(3.0)


def test_threshold_gap_without_a_lane_threshold_gives_no_figure():
    assert lane.threshold_gap_mv(None, 0.1) is None


@pytest.mark.parametrize("values", [(float("inf"), 0.1), (0.1, float("nan")), ("0.1x", 0.1)])
def test_threshold_gap_refuses_garbled_thresholds(values):
    with pytest.raises((lane.MeasureError, ValueError)):
        lane.threshold_gap_mv(*values)


def test_output_cell_state_guesses_each_driver_at_its_level():
    codes = {"ctle": 8, "thr_p": -15, "thr_m": 15, "thr_e": 5, "trim_p": -1, "trim_m": 0, "trim_e": 0}
    lines = lanedeck.output_cell_state(codes, 0.7, driven=["tep0"]).splitlines()
    guesses = {line.split()[2].split("=")[0]: float(line.split()[2].split("=")[1]) for line in lines}
    inner = {line.split()[1]: line for line in lines}
    assert len(lines) == len(lanedeck.DRIVEN_BY_LOGIC) - 1
    # thr_e = 5 sets en0 and en2; trim_p = -1 sets tpp0
    assert guesses["v(en0)"] == 0.7 and guesses["v(en1)"] == 0.0 and guesses["v(en2)"] == 0.7
    assert guesses["v(tpp0)"] == 0.7 and guesses["v(tpn0)"] == 0.0
    assert inner["v(xoen0.ab)=0"].endswith("v(en0)=0.7") and inner["v(xoen1.ab)=0.7"].endswith("v(en1)=0")
    assert "v(tep0)=0" not in " ".join(lines)
