import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import lanedeck

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dac_bench", ROOT / "benches" / "dac.py")
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)


def comparator(threshold, log=None):
    def decide(v):
        if log is not None:
            log.append(v)
        return int(v > threshold)
    return decide


def ideal_thresholds(codes, step, offset=0.0):
    return [offset + c * step for c in codes]


# Bisection

@pytest.mark.parametrize("threshold", [0.0123, -0.2031, 0.3999])
def test_threshold_found_from_a_far_guess(threshold):
    found = dac.find_threshold(comparator(threshold), 0.0, 2e-3)
    assert abs(found - threshold) <= dac.RESOLUTION


def test_threshold_from_a_close_guess_takes_few_decisions():
    log = []
    found = dac.find_threshold(comparator(0.1001, log), 0.1, 2e-3)
    assert abs(found - 0.1001) <= dac.RESOLUTION
    assert len(log) <= 9


def test_undecided_level_is_the_threshold():
    def decide(v):
        if abs(v - 0.05) < 1e-4:
            return None
        return int(v > 0.05)
    found = dac.find_threshold(decide, 0.0, 0.05)
    assert found == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("decide", [lambda v: 1, lambda v: 0])
def test_no_change_of_decision_fails(decide):
    with pytest.raises(dac.DacError):
        dac.find_threshold(decide, 0.0, 2e-3)


def test_inverted_slicer_fails():
    # high below 10 mV and low above: no rising threshold to find
    with pytest.raises(dac.DacError):
        dac.find_threshold(lambda v: int(v < 0.01), 0.0, 2e-3)


# Step, DNL and monotonicity

def test_ideal_transfer():
    codes = dac.THR_CODES
    result = dac.transfer_figures(codes, ideal_thresholds(codes, 2e-3, offset=1e-3))
    assert result["step"] == pytest.approx(2e-3)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"] == 1


def test_missing_code_at_the_carry_is_one_lsb_of_dnl():
    codes = dac.THR_CODES
    thresholds = np.array(ideal_thresholds(codes, 2e-3))
    thresholds[np.array(codes) >= 64] += 2e-3
    result = dac.transfer_figures(codes, thresholds)
    step = (thresholds[-1] - thresholds[0]) / 254
    assert result["step"] == pytest.approx(step)
    assert result["dnl_lsb"] == pytest.approx(4e-3 / step - 1, rel=1e-6)
    assert result["monotonic"] == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_fold_back_is_not_monotonic_in_either_order(reverse):
    codes = list(dac.THR_CODES)
    thresholds = ideal_thresholds(codes, 2e-3)
    thresholds[codes.index(64)] = thresholds[codes.index(63)] - 1e-3
    if reverse:
        codes, thresholds = codes[::-1], thresholds[::-1]
    result = dac.transfer_figures(codes, thresholds)
    assert result["monotonic"] == 0
    assert result["dnl_lsb"] == pytest.approx(1.5, rel=0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_dnl_of_two_carries(reverse):
    codes = list(dac.THR_CODES)
    thresholds = np.array(ideal_thresholds(codes, 2e-3))
    thresholds[codes.index(16)] += 0.6e-3
    thresholds[codes.index(-32)] -= 1.0e-3
    if reverse:
        codes, thresholds = codes[::-1], thresholds[::-1]
    assert dac.transfer_figures(codes, thresholds)["dnl_lsb"] == pytest.approx(0.5, rel=1e-6)


def test_swapped_sign_fails():
    codes = dac.THR_CODES
    with pytest.raises(dac.DacError):
        dac.transfer_figures(codes, ideal_thresholds(codes, -2e-3))


def test_garbled_transfer_fails():
    codes = list(dac.THR_CODES)
    thresholds = ideal_thresholds(codes, 2e-3)
    with pytest.raises(dac.DacError):
        dac.transfer_figures(codes[1:], thresholds[1:])        # no -127
    with pytest.raises(dac.DacError):
        dac.transfer_figures(codes, thresholds[:-1])
    bad = list(thresholds)
    bad[3] = float("nan")
    with pytest.raises(dac.DacError):
        dac.transfer_figures(codes, bad)
    with pytest.raises(dac.DacError):
        dac.transfer_figures(codes + [0], thresholds + [0.0])


def test_carries_of_both_signs_are_measured():
    for k in range(7):
        for sign in (1, -1):
            assert sign * (2 ** k - 1) in dac.THR_CODES and sign * 2 ** k in dac.THR_CODES
    assert {-127, 127, -48, 48} <= set(dac.THR_CODES)


# Decisions from a waveform

def waveform(q_levels, vdd=0.7):
    t = np.linspace(0, dac.CLOCK_DELAY + dac.CYCLES * dac.UI, 2001)
    phase = (t - dac.CLOCK_DELAY - 10e-12) % dac.UI
    ck = np.where((t > dac.CLOCK_DELAY + 10e-12) & (phase < dac.UI / 2), vdd, 0.0)
    cycle = np.clip(((t - dac.CLOCK_DELAY - 10e-12) // dac.UI).astype(int), 0, len(q_levels) - 1)
    q = np.array(q_levels)[cycle] * vdd
    return t, q, ck


def test_decision_reads_the_cycle_after_the_first():
    assert dac.decision(*waveform([0.0, 1.0]), 0.7) == 1
    assert dac.decision(*waveform([1.0, 0.0]), 0.7) == 0


def test_unsettled_output_is_undecided():
    assert dac.decision(*waveform([0.0, 0.5]), 0.7) is None


def test_too_few_clock_edges_fail():
    t, q, ck = waveform([0.0, 1.0])
    with pytest.raises(dac.DacError):
        dac.decision(t, q, np.zeros_like(t), 0.7)


# Whole measurement on a stand-in slicer

class LinearSlicer:
    """Threshold = code * 2 mV + trim * 3 mV + 0.4 mV, in place of the ngspice process."""

    def __init__(self, corner, run_dir, temp=None):
        self.transients = 0
        self.codes = (0, 0)

    def set_codes(self, thr, trim):
        self.codes = (thr, trim)

    def decide(self, v, prior=None):
        self.transients += 1
        # 0.5 mV of memory: the threshold moves towards the first-cycle input
        memory = 0.0 if prior is None else 0.25e-3 * np.sign(prior - v)
        return int(v > self.codes[0] * 2e-3 + self.codes[1] * 3e-3 + 0.4e-3 - memory)

    def close(self):
        pass


def test_measure_known_answer(monkeypatch, tmp_path):
    monkeypatch.setattr(dac, "Bench", LinearSlicer)
    result = dac.measure(None, tmp_path)
    assert result["step_mv"] == pytest.approx(2.0, abs=0.001)
    assert result["trim_step_mv"] == pytest.approx(3.0, abs=0.002)
    assert result["dnl_lsb"] < 0.05
    assert result["monotonic"] == 1
    assert result["memory_mv"] == pytest.approx(0.5, abs=0.11)
    assert result["thr_codes"] == dac.THR_CODES
    by_code = dict(zip(result["thr_codes"], result["thr_v"]))
    assert by_code[-127] == pytest.approx(-0.2536, abs=1e-4)
    lines = dac.report(result)
    assert any(line.startswith("thr_m127_mv = -253.") for line in lines)
    assert any(line.startswith("thr_48_mv = 96.") for line in lines)
    assert lines[0].startswith("step_mv = 2")


def test_report_needs_every_printed_code():
    result = {"step_mv": 2.0, "dnl_lsb": 0.1, "monotonic": 1, "trim_step_mv": 3.0, "memory_mv": 0.1,
              "thr_codes": [-127, 0, 127], "thr_v": [-0.254, 0.0, 0.254]}
    with pytest.raises(dac.DacError):
        dac.report(result)


# ngspice

def test_missing_netlist_fails(tmp_path):
    corner = lanedeck.corner_standalone("tt", tmp_path / "run")
    corner = dataclasses.replace(corner, netlist=tmp_path / "absent.spice")
    with pytest.raises(dac.DacError):
        bench = dac.Bench(corner, corner.run_dir)
        try:
            bench.set_codes(0, 0)
            bench.decide(0.01)
        finally:
            bench.close()


def test_search_window_follows_the_measured_slope():
    found = {0: 0.001, 16: 0.001 + 16 * 1.5e-3}
    guess, width = dac.search_window(found, 32, 2e-3)
    assert guess == pytest.approx(0.001 + 32 * 1.5e-3)
    assert 1.5e-3 < width < 4e-3
    # negative codes start from code 0 until a negative code is known
    guess, _ = dac.search_window(found, -16, 2e-3)
    assert guess == pytest.approx(0.001 - 16 * 1.5e-3)


def test_search_window_without_a_slope_uses_the_nominal_step():
    guess, width = dac.search_window({0: 0.0}, 1, 2e-3)
    assert guess == pytest.approx(2e-3)
    guess, width = dac.search_window({}, 0, 2e-3)
    assert guess == 0.0 and width == pytest.approx(4e-3)


def test_model_codes_give_every_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(dac, "Bench", LinearSlicer)
    result = dac.measure(None, tmp_path, thr_codes=dac.MODEL_CODES)
    assert result["step_mv"] == pytest.approx(2.0, abs=0.001)
    assert result["monotonic"] == 1 and result["dnl_lsb"] < 0.05


def test_memory_test_needs_code_zero(tmp_path):
    with pytest.raises(dac.DacError):
        dac.measure(None, tmp_path, thr_codes=[-127, -64, -63, 63, 64, 127])


def test_deck_temperature_follows_the_header(tmp_path):
    corner = lanedeck.corner_standalone("ss_hot", tmp_path / "run")
    lines = dac.deck_text(corner, temp=-40).splitlines()
    header = lines.index(f".include {corner.header}")
    assert lines.index(".temp -40") > header
    assert not any(line.startswith(".temp") for line in dac.deck_text(corner).splitlines())
    # the cells come from the netlist that the corner names, with a bench clock through 100 ohm
    assert f".include {corner.netlist}" in lines
    assert "rck ckgen ck_in 100" in lines


# Decisions known from earlier ones

@pytest.mark.parametrize("threshold", [0.10012, 0.09951, 0.1013, -0.0042])
def test_probes_leave_the_answer_unchanged(threshold):
    plain = dac.find_threshold(comparator(threshold), 0.1, 2e-3)
    log = []
    known = dac.KnownDecisions(comparator(threshold, log))
    known.probe(0.1, 0.2e-3)
    assert dac.find_threshold(known, 0.1, 2e-3) == plain
    # every level simulated lies between the closest low and high decisions so far
    assert len(log) == len(set(log))


def test_probes_close_to_the_threshold_save_decisions():
    full, probed = [], []
    dac.find_threshold(comparator(0.10012, full), 0.095, 8e-3)
    known = dac.KnownDecisions(comparator(0.10012, probed))
    known.probe(0.1001, 0.2e-3)
    dac.find_threshold(known, 0.095, 8e-3)
    assert len(probed) <= len(full) - 4


def test_known_decisions_answer_without_a_transient():
    log = []
    known = dac.KnownDecisions(comparator(0.05, log))
    assert known(0.06) == 1 and known(0.04) == 0
    assert known(0.07) == 1 and known(0.03) == 0
    assert log == [0.06, 0.04]


def test_undecided_probe_is_not_kept():
    calls = []

    def decide(v):
        calls.append(v)
        return None if abs(v - 0.05) < 1e-6 else int(v > 0.05)
    known = dac.KnownDecisions(decide)
    assert known(0.05) is None
    assert known(0.05) is None
    assert calls == [0.05, 0.05]


def test_mirrored_codes_give_the_same_thresholds(monkeypatch, tmp_path):
    class Skewed(LinearSlicer):
        # an asymmetric DAC with a large carry step, so the mirror guesses miss by a little
        def decide(self, v, prior=None):
            self.transients += 1
            code = self.codes[0]
            level = code * 2e-3 + 0.4e-3 + (7e-3 if code >= 64 else 0) - (7e-3 if code <= -64 else 0)
            return int(v > level + 0.13e-3 * (code > 0))

    class Plain(Skewed):
        pass

    monkeypatch.setattr(dac, "KnownDecisions", lambda decide: type("Bare", (), {
        "__call__": staticmethod(decide), "probe": staticmethod(lambda c, h: None)})())
    plain = Plain(None, None)
    expected = dac.sweep(plain, dac.THR_CODES, "thr", 2e-3)
    monkeypatch.undo()
    probed = Skewed(None, None)
    assert dac.sweep(probed, dac.THR_CODES, "thr", 2e-3) == expected
    assert probed.transients < 0.85 * plain.transients


def test_model_run_leaves_the_memory_test_out(monkeypatch, tmp_path):
    made = []

    class Counted(LinearSlicer):
        def __init__(self, *args):
            super().__init__(*args)
            made.append(self)
    monkeypatch.setattr(dac, "Bench", Counted)
    with_memory = dac.measure(None, tmp_path, thr_codes=dac.MODEL_CODES)
    without = dac.measure(None, tmp_path, thr_codes=dac.MODEL_CODES, memory=False)
    assert without["memory_mv"] is None
    assert without["thr_v"] == with_memory["thr_v"] and without["trim_v"] == with_memory["trim_v"]
    assert made[1].transients < made[0].transients


def test_trim_code_zero_reuses_the_thr_decisions():
    alone = LinearSlicer(None, None)
    expected = dac.sweep(alone, [0], "trim", 3e-3)
    shared = LinearSlicer(None, None)
    known = {}
    dac.sweep(shared, [-1, 0, 1], "thr", 2e-3, known=known)
    before = shared.transients
    assert dac.sweep(shared, [0], "trim", 3e-3, known=known) == expected
    assert shared.transients - before <= 2 < alone.transients
    # another trim code is a circuit of its own
    before = shared.transients
    dac.sweep(shared, [5], "trim", 3e-3, known=known)
    assert shared.transients - before >= 5
