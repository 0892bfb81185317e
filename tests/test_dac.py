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


def test_decision_is_q_at_the_read():
    assert dac.decision(*waveform([0.0, 1.0]), 0.7, dac.CYCLES) == 1
    assert dac.decision(*waveform([1.0, 0.0]), 0.7, dac.CYCLES) == 0


def test_unsettled_output_is_undecided():
    assert dac.decision(*waveform([0.0, 0.5]), 0.7, dac.CYCLES) is None


def test_too_few_clock_edges_fail():
    t, q, ck = waveform([0.0, 1.0])
    with pytest.raises(dac.DacError):
        dac.decision(t, q, np.zeros_like(t), 0.7, dac.CYCLES)
    # a clock edge more or less than the cycles run is a lost or extra cycle
    for cycles in (dac.CYCLES - 1, dac.CYCLES + 1):
        with pytest.raises(dac.DacError):
            dac.decision(t, q, ck, 0.7, cycles)


def test_read_too_soon_after_the_edge_fails():
    t, q, ck = waveform([0.0, 1.0])
    edge = dac.CLOCK_DELAY + 10e-12 + dac.UI
    early = t <= edge + dac.SAMPLE_AFTER / 2
    with pytest.raises(dac.DacError):
        dac.decision(t[early], q[early], ck[early], 0.7, dac.CYCLES)


# Whole measurement on a stand-in slicer

class LinearSlicer:
    """Threshold = code * 2 mV + trim * 3 mV + 0.4 mV, in place of the ngspice process."""

    def __init__(self, corner, run_dir, temp=None):
        self.transients = 0
        self.codes = (0, 0)
        self.edges = [30e-12, 31.5e-12]
        self.decisions = 0

    def set_codes(self, thr, trim):
        self.codes = (thr, trim)

    def decide(self, v, prior=None):
        self.transients += 1
        self.decisions += 1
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
    assert result["ck_edge_ps"] == pytest.approx(31.5)
    lines = dac.report(result)
    assert "ck_s_edge_ps = 31.5" in lines
    assert any(line.startswith("thr_m127_mv = -253.") for line in lines)
    assert any(line.startswith("thr_48_mv = 96.") for line in lines)
    assert lines[0].startswith("step_mv = 2")


def test_report_needs_every_printed_code():
    result = {"step_mv": 2.0, "dnl_lsb": 0.1, "monotonic": 1, "trim_step_mv": 3.0, "memory_mv": 0.1,
              "ck_edge_ps": 30.0, "thr_codes": [-127, 0, 127], "thr_v": [-0.254, 0.0, 0.254]}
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


# Clock edge

def clock_ramps(rise, vdd=0.7, period=125e-12, count=3, fall=20e-12):
    """A clock of linear ramps, rising from 0 to vdd in rise / 0.8 so its 10-90 % time is rise."""
    ramp_up, ramp_down = rise / 0.8, fall / 0.8
    t, v = [0.0], [0.0]
    for k in range(count):
        start = 20e-12 + k * period
        t += [start, start + ramp_up, start + period / 2, start + period / 2 + ramp_down]
        v += [0.0, vdd, vdd, 0.0]
    t.append(count * period + 40e-12)
    v.append(0.0)
    fine = np.linspace(0, t[-1], 20001)
    return fine, np.interp(fine, t, v)


@pytest.mark.parametrize("rise", [15e-12, 30e-12])
def test_rise_time_known_answer(rise):
    t, ck = clock_ramps(rise)
    times = dac.rise_times(t, ck, 0.7)
    assert times.size == 3
    assert times == pytest.approx(rise, abs=0.1e-12)


def test_rise_time_is_not_the_fall_time():
    t, ck = clock_ramps(15e-12, fall=45e-12)
    assert dac.rise_times(t, ck, 0.7) == pytest.approx(15e-12, abs=0.1e-12)
    # the same clock inverted rises in 45 ps
    assert dac.rise_times(t, 0.7 - ck, 0.7) == pytest.approx(45e-12, abs=0.1e-12)


def test_rise_time_at_the_wrong_supply_is_caught():
    t, ck = clock_ramps(20e-12)
    # a clock that reaches only half of vdd has no 90 % point
    with pytest.raises(dac.DacError):
        dac.rise_times(t, ck / 2, 0.7)
    assert dac.rise_times(t, ck, 0.35)[0] == pytest.approx(10e-12, abs=0.1e-12)


def test_missing_clock_fails():
    t = np.linspace(0, 400e-12, 101)
    with pytest.raises(dac.DacError):
        dac.rise_times(t, np.zeros_like(t), 0.7)
    t, ck = clock_ramps(20e-12)
    with pytest.raises(dac.DacError):
        dac.rise_times(t, ck[:-1], 0.7)
    with pytest.raises(dac.DacError):
        dac.rise_times(t[::-1], ck, 0.7)


@pytest.mark.parametrize("edges", [[30e-12, 32e-12, 31e-12], [32e-12, 30e-12, 31e-12]])
def test_clock_edge_is_the_slowest_in_either_order(edges):
    assert dac.clock_edge(edges) == pytest.approx(32e-12)


@pytest.mark.parametrize("edges", [[], [30e-12, float("nan")], [0.0]])
def test_clock_edge_without_a_measured_edge_fails(edges):
    with pytest.raises(dac.DacError):
        dac.clock_edge(edges)


def test_deck_clocks_the_slicer_through_the_lane_clock_buffer(tmp_path):
    corner = lanedeck.corner_standalone("tt", tmp_path / "run")
    text = dac.deck_text(corner)
    lines = text.splitlines()
    assert "xckbuf ck_in ck ck_l vdd 0 clk_buf" in lines
    # the slicer under test and both others share ck_s, each with its two DACs
    assert sum(line.endswith(" sa_slicer") and " ck " in line for line in lines) == 3
    assert sum(line.endswith(" thr_dac") and " ck vbdac " in line for line in lines) == 3
    assert sum(line.endswith(" trim_dac") and " ck vbdac " in line for line in lines) == 3
    # every enable of the DACs under test comes through an output driver of the logic
    for pin in dac.code_pins("t", 0, dac.THR_BITS) | dac.code_pins("r", 0, dac.TRIM_BITS):
        assert f"xl{pin} l{pin} {pin} vdd 0 logic_out" in lines
        assert f"v{pin} l{pin} 0 dc 0" in lines
    assert f".include {dac.LOGIC_OUT}" in lines
    # the +h1 slicer at code -4 steers bit 2 into ip, the -h1 slicer at code 4 into in
    assert dac.NEIGHBOURS == {"hp": -4, "hm": 4}
    assert "xhp_thr 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 hp_ia hp_ib ck vbdac vdd 0 thr_dac" in lines
    assert "xhm_thr 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 hm_ia hm_ib ck vbdac vdd 0 thr_dac" in lines
    assert "xhp inp inn ck hp_q hp_qb hp_ia hp_ib vdd 0 sa_slicer" in lines


# Schedule of the paused transient

class ScriptedBench(dac.Bench):
    """The bench's schedule with ngspice replaced by a log of inputs, codes and pauses."""

    def __init__(self, threshold=0.01, delay=30e-12):
        self.vdd = 0.7
        self.cycle = None
        self.delay = None
        self.settle = True
        self.level = 0.0
        self.transients = 0
        self.decisions = 0
        self.edges = []
        self.threshold = threshold
        self.true_delay = delay
        self.log = []

    def command(self, *lines, pause=None):
        self.log += [("command", line) for line in lines]

    def set_input(self, v):
        self.level = v
        self.log.append(("input", v))

    def run_to(self, stop, start=False):
        if start:
            self.transients += 1
        self.log.append(("run", stop, start))
        # a clock of 20 ps ramps whose 50 % points follow the bench clock by the true delay, q from the input now
        t = np.arange(0, stop, 0.5e-12)
        begin = dac.CLOCK_DELAY + self.true_delay - 10e-12
        phase = (t - begin) % dac.UI
        ck = np.where((t >= begin) & (phase < dac.UI / 2), np.clip(phase / 20e-12, 0, 1) * 0.7, 0.0)
        q = np.full_like(t, 0.7 if self.level > self.threshold else 0.0)
        return t, q, ck


def runs(log):
    return [entry for entry in log if entry[0] == "run"]


def test_first_decision_starts_a_transient_and_reads_the_second_cycle():
    bench = ScriptedBench(delay=30e-12)
    assert bench.decide(0.02) == 1
    assert bench.delay == pytest.approx(30e-12, abs=0.6e-12)
    first, read = runs(bench.log)
    assert first == ("run", dac.FIRST_PAUSE, True)
    # the settle cycle 0 of the start, then cycles 1 and 2; q is read after cycle 2's edge
    assert read[1] == pytest.approx(dac.CLOCK_DELAY + 2 * dac.UI + bench.delay + dac.SAMPLE_AFTER)
    assert bench.decide(0.0) == 0
    assert runs(bench.log)[-1][1] == pytest.approx(read[1] + 2 * dac.UI)
    assert bench.transients == 1 and bench.decisions == 2


def test_memory_input_steps_between_the_two_edges():
    bench = ScriptedBench()
    bench.decide(0.0)
    start = len(bench.log)
    bench.decide(0.001, prior=0.1)
    steps = [entry for entry in bench.log[start:] if entry[0] in ("input", "run")]
    # prior before the first cycle, v after its edge and well before the second
    assert steps[0] == ("input", 0.1)
    assert steps[1][0] == "run" and steps[2] == ("input", 0.001)
    switch = steps[1][1]
    first_edge = dac.CLOCK_DELAY + (bench.cycle - 1) * dac.UI + bench.delay
    assert first_edge < switch < first_edge + dac.UI - 60e-12


def test_code_change_costs_one_more_cycle():
    bench = ScriptedBench()
    bench.decide(0.0)
    before = bench.cycle
    bench.set_codes(5, 0)
    bench.decide(0.0)
    assert bench.cycle == before + 3
    bench.decide(0.0)
    assert bench.cycle == before + 5


def test_long_search_starts_a_new_transient():
    bench = ScriptedBench()
    for _ in range(dac.MAX_CYCLES // dac.CYCLES + 1):
        bench.decide(0.0)
    assert bench.transients == 2
    assert bench.cycle <= dac.MAX_CYCLES


def test_missing_first_clock_edge_fails():
    bench = ScriptedBench(delay=dac.FIRST_PAUSE)
    with pytest.raises(dac.DacError):
        bench.decide(0.0)


def test_late_clock_fails():
    # ck_s 70 ps after the bench clock still rises before the first pause, but too close to it
    bench = ScriptedBench(delay=70e-12)
    with pytest.raises(dac.DacError):
        bench.decide(0.0)


# ngspice output of a paused transient

START = """ngspice 10036 -> stop when time > 1.40000e-10
ngspice 10037 -> tran 0.5p 1.2790e-08 0 2.000e-12
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
vdd                                        0.7
3 : condition met: stop  when time > 1.4e-10
doAnalyses: Too many iterations without convergence
tran simulation interrupted
ngspice 10038 -> wrdata step.txt v(q) v(ck)
""".splitlines(keepends=True)

RESUME = """ngspice 10041 -> stop when time > 4.27650e-10
ngspice 10042 -> resume
4 : condition met: stop  when time > 4.2765e-10
doAnalyses: pause requested
simulation interrupted
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ngspice 10043 -> wrdata step.txt v(q) v(ck)
""".splitlines(keepends=True)


def test_paused_transients_pass():
    dac.check_output(START, 1.4e-10)
    dac.check_output(RESUME, 4.2765e-10)


def test_transient_that_did_not_pause_fails():
    # the transient ran to its end, or stopped without the condition
    ended = [line for line in RESUME if "condition met" not in line]
    with pytest.raises(dac.DacError, match="did not pause"):
        dac.check_output(ended, 4.2765e-10)
    with pytest.raises(dac.DacError, match="did not pause"):
        dac.check_output(["ngspice 10042 -> resume\n"], 4.2765e-10)


def test_pause_at_another_time_fails():
    with pytest.raises(dac.DacError):
        dac.check_output(RESUME, 4.3e-10)
    with pytest.raises(dac.DacError):
        dac.check_output(RESUME, 2 * 4.2765e-10)


def test_pause_notes_without_a_pause_fail():
    with pytest.raises(dac.DacError, match="interrupted"):
        dac.check_output(RESUME)


def test_convergence_note_passes_only_after_gmin_stepping():
    without = [line for line in START if "gmin stepping completed" not in line]
    with pytest.raises(dac.DacError, match="convergence"):
        dac.check_output(without, 1.4e-10)


def test_error_in_a_paused_transient_fails():
    trouble = RESUME[:2] + ["doAnalyses: TRAN:  Timestep too small; time = 4.1e-10, timestep = 1e-21\n"] + RESUME[2:]
    with pytest.raises(dac.DacError, match="(?i)timestep too small"):
        dac.check_output(trouble, 4.2765e-10)


def test_garbled_pause_time_fails():
    garbled = [line.replace("4.2765e-10", "4.2765e-1O") for line in RESUME]
    with pytest.raises(dac.DacError):
        dac.check_output(garbled, 4.2765e-10)


# Reading a paused transient

class Replayed(dac.Bench):
    """run_to on a written waveform in place of ngspice, which ends where end says."""

    def __init__(self, run_dir, end, q_level=0.7):
        self.run_dir = Path(run_dir)
        self.transients = 0
        self.end = end
        self.q_level = q_level
        self.sent = []

    def command(self, *lines, pause=None):
        self.sent += lines
        if any(line.startswith("wrdata") for line in lines):
            t = np.linspace(0, self.end(pause), 400)
            ck = np.where((t % dac.UI) < dac.UI / 2, 0.7, 0.0)
            q = np.full_like(t, self.q_level)
            rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, q, ck))
            (self.run_dir / "step.txt").write_text("time v(q) v(ck)\n" + rows + "\n")


def test_run_to_returns_the_waveform_up_to_the_pause(tmp_path):
    bench = Replayed(tmp_path, lambda stop: stop + 0.5e-12)
    t, q, ck = bench.run_to(300e-12, start=True)
    assert t[-1] == pytest.approx(300.5e-12)
    assert bench.transients == 1
    assert "stop when time > 3.00000e-10" in bench.sent and "resume" not in bench.sent
    bench.run_to(425e-12)
    assert bench.transients == 1 and "resume" in bench.sent


@pytest.mark.parametrize("end", [lambda stop: stop - 20e-12, lambda stop: stop + 10e-12])
def test_waveform_that_ends_away_from_the_pause_fails(tmp_path, end):
    bench = Replayed(tmp_path, end)
    with pytest.raises(dac.DacError):
        bench.run_to(300e-12)


def test_waveform_that_is_not_finite_fails(tmp_path):
    bench = Replayed(tmp_path, lambda stop: stop + 0.5e-12, q_level=float("nan"))
    with pytest.raises(dac.DacError):
        bench.run_to(300e-12)


def test_pause_one_step_away_fails():
    near = [line.replace("4.2765e-10", "1.17765e-08") for line in RESUME]
    dac.check_output(near, 1.17765e-08)
    with pytest.raises(dac.DacError, match="did not pause"):
        dac.check_output(near, 1.17766e-08)


class SlowingClock(ScriptedBench):
    """ck_s ramps take 20 ps plus 1 ps for every cycle, each centred on its edge, so each rise is known."""

    def run_to(self, stop, start=False):
        t, q, _ = super().run_to(stop, start)
        begin = dac.CLOCK_DELAY + self.true_delay - 20e-12
        cycle = np.floor((t - begin) / dac.UI)
        phase = t - begin - cycle * dac.UI
        ramp = 20e-12 + np.maximum(cycle, 0) * 1e-12
        level = np.clip((phase - 20e-12 + ramp / 2) / ramp, 0, 1) * 0.7
        ck = np.where((t >= begin) & (phase < dac.UI / 2), level, 0.0)
        return t, q, ck


def test_edge_is_the_read_cycle_rise():
    bench = SlowingClock(delay=30e-12)
    bench.decide(0.02)
    bench.decide(0.0)
    # reads in cycles 2 and 4: 10-90 % of 22 and 24 ps ramps
    assert bench.edges == pytest.approx([0.8 * 22e-12, 0.8 * 24e-12], abs=0.05e-12)
    assert dac.clock_edge(bench.edges) == pytest.approx(0.8 * 24e-12, abs=0.05e-12)
