import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model.lanedeck import UI
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


code_step = _load("code_step")
code_step_lane = _load("code_step_lane")
VDD = 0.7


def square_clock(t, first_rise=50e-12, period=UI):
    """0/vdd clock with 5 ps ramps, rising at first_rise + n period."""
    phase = np.mod(t - first_rise, period)
    ramp = 5e-12
    high = np.clip(phase / ramp, 0, 1) * np.clip((period / 2 + ramp - phase) / ramp, 0, 1)
    return VDD * np.where(t < first_rise - ramp, 0.0, high)


def line(t, at, rise, up=True):
    """Line moving once at `at` with a linear ramp of `rise` (0 to 100 %)."""
    x = np.clip((t - at) / rise, 0, 1)
    return VDD * (x if up else 1 - x)


# Decisions

def test_disagreements_count_only_decisions_off_both_static_codes():
    edges = np.arange(10) * UI
    levels = np.array([0, 0, 1, 0, 0, 1, 1, 0, 1, 1])
    # first window: both codes say 0, so the 1 at index 2 disagrees; second: they differ, nothing can
    windows = [(0, 5 * UI, 0, 0), (5 * UI, 10 * UI, 1, 0)]
    assert code_step.disagreements(edges, levels, windows) == (1, 10)
    assert code_step.disagreements(edges, levels, [(5 * UI, 10 * UI, 1, 1)]) == (1, 5)


def test_an_undecided_decision_disagrees():
    edges = np.arange(4) * UI
    assert code_step.disagreements(edges, np.array([0, -1, 0, 0]), [(0, 4 * UI, 0, 0)]) == (1, 4)


def test_a_window_without_decisions_fails():
    with pytest.raises(MeasureError):
        code_step.disagreements(np.arange(4) * UI, np.zeros(4, int), [(10 * UI, 12 * UI, 0, 0)])


def test_decisions_read_after_each_rising_edge():
    t = np.arange(0, 6 * UI, 0.5e-12)
    ck = square_clock(t)
    q = np.where((t > 2 * UI) & (t < 4 * UI), VDD, 0.0)
    edges, levels = code_step.decisions(t, q, ck, VDD)
    assert np.allclose(edges[:3], [52.5e-12, 177.5e-12, 302.5e-12], atol=0.5e-12)
    # read 100 ps after each edge: 152, 277, 402, 527 ps
    assert list(levels[:4]) == [0, 1, 1, 0]


# Line timing

def test_transition_finds_leave_and_settle_of_a_rising_and_a_falling_line():
    t = np.arange(0, 400e-12, 0.25e-12)
    leaves, settles = code_step.transition(t, line(t, 100e-12, 20e-12), VDD, 0, 400e-12)
    assert leaves == pytest.approx(102e-12, abs=0.3e-12)
    assert settles == pytest.approx(118e-12, abs=0.3e-12)
    leaves, settles = code_step.transition(t, line(t, 100e-12, 40e-12, up=False), VDD, 0, 400e-12)
    assert (leaves, settles) == (pytest.approx(104e-12, abs=0.3e-12), pytest.approx(136e-12, abs=0.3e-12))


def test_transition_of_a_still_line_is_none_and_a_line_between_rails_fails():
    t = np.arange(0, 400e-12, 1e-12)
    assert code_step.transition(t, np.full(t.size, VDD), VDD, 0, 400e-12) is None
    with pytest.raises(MeasureError):
        code_step.transition(t, np.full(t.size, VDD / 2), VDD, 0, 400e-12)
    with pytest.raises(MeasureError):
        code_step.transition(t, line(t, 100e-12, 10e-12) - line(t, 200e-12, 10e-12), VDD, 0, 400e-12)


def test_line_timing_takes_the_worst_load_in_either_order():
    t = np.arange(0, 2e-9, 0.25e-12)
    ck = square_clock(t)
    # falls at 115 ps + n UI, rises 62.5 ps later; load A lines land 20 to 30 ps after a fall, load B 10 to 45 ps
    fall_a, fall_b = 115e-12 + 2 * UI, 115e-12 + 9 * UI
    lines_ab = {"a": line(t, fall_a + 20e-12, 10e-12) - line(t, fall_b + 10e-12, 10e-12),
                "b": line(t, fall_a + 25e-12, 5e-12) - line(t, fall_b + 40e-12, 5e-12)}
    windows = [(fall_a - 30e-12, fall_a + 3 * UI), (fall_b - 30e-12, fall_b + 3 * UI)]
    start, settle, skew = code_step.line_timing(t, lines_ab, ck, VDD, windows)
    # B starts 11 ps after its fall and its last line settles at 44.5 ps, 18 ps before the next rise
    assert start == pytest.approx(11e-12, abs=0.5e-12)
    assert settle == pytest.approx(18e-12, abs=0.5e-12)
    assert skew == pytest.approx(25.5e-12, abs=0.5e-12)
    assert code_step.line_timing(t, lines_ab, ck, VDD, windows[::-1]) == (start, settle, skew)


def test_line_timing_fails_when_no_line_moves():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        code_step.line_timing(t, {"a": np.zeros(t.size)}, square_clock(t), VDD, [(0, 0.9e-9)])


def test_sync_margins_against_the_sampling_clock():
    t = np.arange(0, 1e-9, 0.25e-12)
    csd = square_clock(t, first_rise=60e-12)
    q1 = line(t, 140e-12, 4e-12)
    setup, hold = code_step.sync_margins(t, q1, csd, VDD)
    # q1 crosses half way at 142 ps; edges at 62.5 and 187.5 ps
    assert setup == pytest.approx(45.5e-12, abs=0.5e-12)
    assert hold == pytest.approx(79.5e-12, abs=0.5e-12)


# Static thresholds and levels

def test_ramp_threshold_between_the_last_0_and_the_first_1():
    values = np.arange(9) * 1e-3
    assert code_step.ramp_threshold(values, [0, 0, 0, 1, 1, 1, 1, 1, 1]) == pytest.approx(2.5e-3)


@pytest.mark.parametrize("levels", [[0, 0, 1, 0, 1], [1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [0, 0, -1, 1, 1],
                                    [1, 1, 0, 0, 0]])
def test_ramp_threshold_fails_unless_decisions_turn_once_upward(levels):
    with pytest.raises(MeasureError):
        code_step.ramp_threshold(np.arange(5) * 1e-3, levels)


def test_ramp_bracket_is_the_last_0_and_the_first_1():
    values = np.arange(9) * 1e-3
    assert code_step.ramp_bracket(values, [0, 0, 0, 1, 1, 1, 1, 1, 1]) == (pytest.approx(2e-3), pytest.approx(3e-3))
    with pytest.raises(MeasureError):
        code_step.ramp_bracket(values[::-1], [0, 0, 0, 1, 1, 1, 1, 1, 1])


# 63 to 64 goes backwards here
BRACKETS = {15: (29e-3, 31e-3), 16: (31e-3, 33e-3), 63: (125e-3, 127e-3), 64: (119e-3, 121e-3)}


def test_guard_is_two_lsb_and_a_share_of_the_threshold():
    # 2 LSB of 2 mV and 5 % of 30 mV; 5 % of 120 mV at code 64
    assert code_step.guard((29e-3, 31e-3), 2e-3) == pytest.approx(5.5e-3)
    assert code_step.guard((119e-3, 121e-3), 2e-3) == pytest.approx(10e-3)


@pytest.mark.parametrize("bracket, lsb", [((31e-3, 29e-3), 2e-3), ((30e-3, 30e-3), 2e-3), ((np.nan, 31e-3), 2e-3),
                                          ((29e-3, 31e-3), 0.0), ((29e-3, 31e-3), -2e-3)])
def test_guard_fails_on_a_garbled_bracket(bracket, lsb):
    with pytest.raises(code_step.CodeStepError):
        code_step.guard(bracket, lsb)


def test_level_beyond_takes_the_outer_bracket_in_either_order():
    lsb = 2e-3
    pair = (BRACKETS[15], BRACKETS[16])
    # under 15 by 5.5 mV, over 16 by 5.6 mV
    assert code_step.level_beyond(pair, "low", lsb) == pytest.approx(23.5e-3)
    assert code_step.level_beyond(pair[::-1], "low", lsb) == pytest.approx(23.5e-3)
    assert code_step.level_beyond(pair, "high", lsb) == pytest.approx(38.6e-3)
    assert code_step.level_beyond(pair[::-1], "high", lsb) == pytest.approx(38.6e-3)
    # backwards carry: 64 sets the low level, 63 the high one
    pair = (BRACKETS[63], BRACKETS[64])
    assert code_step.level_beyond(pair, "low", lsb) == pytest.approx(109e-3)
    assert code_step.level_beyond(pair[::-1], "high", lsb) == pytest.approx(137.3e-3)
    with pytest.raises(code_step.CodeStepError):
        code_step.level_beyond(pair, "middle", lsb)


def test_clears_needs_the_whole_guard_on_either_side():
    lsb = 2e-3
    assert code_step.clears(23.5e-3, BRACKETS[15], lsb) and code_step.clears(36.5e-3, BRACKETS[15], lsb)
    assert not code_step.clears(23.6e-3, BRACKETS[15], lsb)
    assert not code_step.clears(36.4e-3, BRACKETS[15], lsb)
    assert not code_step.clears(30e-3, BRACKETS[15], lsb)


def test_levels_lie_outside_both_static_brackets():
    lsb = 2e-3
    loads = code_step.build_loads(BRACKETS, lsb)
    assert [(x.p_old, x.p_new) for x in loads] == [(15, 16), (16, 15), (15, 16), (16, 15), (15, 63),
                                                   (63, 64), (64, 63), (63, 64), (64, 63)]
    up_low, down_low, up_high, down_high = loads[:4]
    assert up_low.v_p == pytest.approx(23.5e-3) and up_high.v_p == pytest.approx(38.6e-3)
    assert down_low.v_p == pytest.approx(23.5e-3) and down_high.v_p == pytest.approx(38.6e-3)
    for load in loads[:4] + loads[5:]:
        assert code_step.clears(load.v_p, BRACKETS[load.p_old], lsb)
        assert code_step.clears(load.v_p, BRACKETS[load.p_new], lsb)
    # the step between the cases sits between its codes and can agree with one of them only
    assert loads[4].v_p == pytest.approx(78e-3)
    assert [x.ctle_new for x in loads[:3]] == [8, 7, 8]


def test_the_parts_split_at_the_load_between_the_cases():
    assert sorted(c for part in code_step.STATIC_PARTS for c in part) == code_step.STATIC_CODES
    loads = code_step.build_loads(BRACKETS, 2e-3)
    first, second = loads[:code_step.SPLIT_LOAD], loads[code_step.SPLIT_LOAD:]
    assert {x.p_old for x in first} | {x.p_new for x in first} == {15, 16}
    assert (second[0].p_old, second[0].p_new) == (15, 63)
    assert code_step.part_names("static", 2) == ["static_a", "static_b"]


def test_combine_sums_counts_and_takes_the_worst_margin_in_either_order():
    a = {"lines_wrong": 0, "disagree": 1, "decisions": 40, "enable_margin_ps": 30.0, "enable_skew_ps": 9.0,
         "ctle_edge_min_ps": 300.0}
    b = {"lines_wrong": 2, "disagree": 0, "decisions": 50, "enable_margin_ps": 12.5, "enable_skew_ps": 3.0}
    for parts in ([a, b], [b, a]):
        out = code_step.combine(parts)
        assert out["lines_wrong"] == 2 and out["disagree"] == 1 and out["decisions"] == 90
        assert out["enable_margin_ps"] == 12.5 and out["enable_skew_ps"] == 9.0
        # a figure that one part could not give comes from the other
        assert out["ctle_edge_min_ps"] == 300.0


def test_combine_fails_on_an_unknown_figure_or_no_parts():
    with pytest.raises(MeasureError):
        code_step.combine([{"lines_wrong": 0, "something_new": 1.0}])
    with pytest.raises(MeasureError):
        code_step.combine([])


def test_build_loads_fails_on_a_missing_code_or_codes_too_close():
    with pytest.raises(code_step.CodeStepError):
        code_step.build_loads({k: v for k, v in BRACKETS.items() if k != 64}, 2e-3)
    close = {**BRACKETS, 63: (35e-3, 37e-3), 64: (37e-3, 39e-3)}
    with pytest.raises(code_step.CodeStepError):
        code_step.build_loads(close, 2e-3)


def test_requests_stay_on_the_clock_grid():
    for t in (0.0, 0.61e-9, 3.333e-9):
        grid = code_step.on_grid(t)
        assert grid >= t and grid - t < UI
        assert ((grid - code_step.CLOCK_DELAY) / UI) == pytest.approx(round((grid - code_step.CLOCK_DELAY) / UI))


def test_bus_levels_mirror_the_minus_h1_code():
    pins = code_step.bus_levels(16, -16, 8)
    assert [pins[f"lpn{i}"] for i in range(7)] == [0, 0, 0, 0, 1, 0, 0]
    assert [pins[f"lmp{i}"] for i in range(7)] == [0, 0, 0, 0, 1, 0, 0]
    assert all(pins[f"lpp{i}"] == 0 and pins[f"lmn{i}"] == 0 for i in range(7))
    assert [pins[f"lct{i}"] for i in range(15)] == [1] * 8 + [0] * 7


# Lane-level placement

def test_targets_are_the_isolated_bits_after_the_longest_runs():
    bits = np.array([int(c) for c in "0" * 40 + "1101110111110100000010" + "0" * 40])
    # five ones at 47 to 51 and the isolated zero at 52; six zeros at 54 to 59 and the isolated one at 60
    assert code_step_lane.targets(bits, first=32, last=100) == [52, 60]
    with pytest.raises(code_step_lane.StepLaneError):
        code_step_lane.targets(np.zeros(100, int), first=32, last=90)


def test_step_pattern_puts_both_targets_early_and_ends_a_tail_after_the_later():
    from model import driver
    bits = code_step_lane.step_pattern()
    found = sorted(code_step_lane.targets(bits))
    first = code_step_lane.lane.LEAD_BITS + 8
    assert found[0] >= first
    assert bits.size == found[1] + code_step_lane.TAIL_BITS + code_step_lane.lane.LATENCY_BITS
    # a rotation of the period, so every 7-bit pattern is still sent
    period = driver.prbs7(2 * driver.PRBS7_PERIOD)
    text = "".join(map(str, period))
    assert "".join(map(str, bits[:driver.PRBS7_PERIOD])) in text
    # the unrotated period puts its later target at bit 133, well after this one
    assert found[1] < 133


def test_plan_orders_the_steps_by_time():
    bits = np.array([int(c) for c in "10" * 20 + "0000001011111110" + "10" * 30])
    # six zeros at 40 to 45 and the isolated one at 46, seven ones at 48 to 54 and the isolated zero at 55
    assert code_step_lane.targets(bits, first=32, last=100) == [55, 46]
    ck_s = np.arange(0, 20e-9, 125e-12) + 30e-12
    ck2g = ck_s[::4] + 60e-12
    steps = code_step_lane.plan(bits, 600e-12, ck_s, ck2g)
    assert [s["bit"] for s in steps] == [46, 55]
    assert steps[0]["pulse"] < steps[1]["pulse"]


# Lane decks

def test_register_state_sets_every_latch_to_its_line():
    from model import lanedeck
    codes = {"ctle": 3, "thr_p": 5, "thr_m": -6, "thr_e": 100, "trim_p": 0, "trim_m": 0, "trim_e": 0}
    text = lanedeck.register_state(codes, 0.7).splitlines()
    lines = [line for line in text if line.startswith(".ic ")]
    guesses = [line for line in text if line.startswith(".nodeset ")]
    assert len(lines) == 43 and len(guesses) == 43
    levels = dict(line[len(".ic v(xlane.xreg.x"):].split(".s)=") for line in lines)
    # the inverted node and the output guessed on the same side as the storage node
    assert guesses[0] == ".nodeset v(xlane.xreg.xct0.sb)=0"
    assert guesses[3] == ".nodeset v(xlane.xreg.xct3.sb)=0.7"
    assert [float(levels[f"ct{i}"]) for i in range(15)] == [0.7] * 3 + [0.0] * 12
    assert [float(levels[f"pn{i}"]) for i in range(7)] == [0.7, 0, 0.7, 0, 0, 0, 0]
    assert [float(levels[f"mp{i}"]) for i in range(7)] == [0, 0.7, 0.7, 0, 0, 0, 0]
    assert all(float(levels[f"pp{i}"]) == 0 and float(levels[f"mn{i}"]) == 0 for i in range(7))


def test_driven_pins_keep_their_names():
    from model import lanedeck
    codes = {"ctle": 8, "thr_p": 15, "thr_m": -15, "thr_e": 59, "trim_p": 0, "trim_m": 0, "trim_e": 0}
    nodes = lanedeck.lane_instance(codes, ["code_load", "lpn0"]).split(" rx_lane")[0].replace("+", " ").split()[1:]
    ports = dict(zip(lanedeck.LANE_PORTS, nodes))
    assert ports["code_load"] == "code_load" and ports["lpn0"] == "lpn0"
    assert ports["lpn1"] == "vcodes" and ports["lpp0"] == "0"


def test_lines_wrong_counts_each_line_off_its_code_at_each_read():
    t = np.linspace(0.0, 4e-9, 401)
    vdd = 0.7
    rising = np.where(t > 1e-9, vdd, 0.0)
    stuck = np.zeros_like(t)
    lines = {"a": rising, "b": stuck}
    reads = [0.5e-9, 3e-9]
    expected = [{"a": 0, "b": 0}, {"a": 1, "b": 1}]
    assert code_step.lines_wrong(t, lines, expected, reads, vdd) == 1
    # the same lines read against swapped codes
    assert code_step.lines_wrong(t, lines, expected[::-1], reads, vdd) == 3


def test_lines_wrong_counts_an_undecided_line_and_fails_on_missing_lines():
    t = np.linspace(0.0, 1e-9, 101)
    vdd = 0.7
    half = np.full_like(t, vdd / 2)
    assert code_step.lines_wrong(t, {"a": half}, [{"a": 1}], [0.5e-9], vdd) == 1
    with pytest.raises(code_step.MeasureError):
        code_step.lines_wrong(t, {"a": half}, [{"b": 1}], [0.5e-9], vdd)
    with pytest.raises(code_step.MeasureError):
        code_step.lines_wrong(t, {"a": half}, [], [], vdd)


@pytest.mark.parametrize("span, below", [(32e-3, 9), (-32e-3, 9), (128e-3, 24), (0.0, 4), (200e-3, 26)])
def test_ramp_starts_under_its_guess_by_a_share_of_the_code_step(span, below):
    levels = code_step.ramp_levels(span, 2e-3)
    assert levels[0] == -below and levels[-1] == code_step.RAMP_ABOVE
    assert np.all(np.diff(levels) == 1)


def test_static_program_ramps_each_code_from_its_own_start():
    lsb = 2e-3
    guesses = {0: 1e-3, 15: 31e-3, 63: 127e-3}
    program, ramps = code_step.static_program([15, 63], guesses, lsb)
    (code_a, times_a, values_a), (code_b, times_b, values_b) = ramps
    assert (code_a, code_b) == (15, 63)
    # 30 % of 15 LSB is 4.5, so 5 + 4 LSB under; 30 % of 63 LSB is 18.9, so 19 + 4
    assert values_a[0] == pytest.approx(31e-3 - 9 * lsb) and values_a.size == 18
    assert values_b[0] == pytest.approx(127e-3 - 23 * lsb) and values_b.size == 32
    assert values_a[-1] == pytest.approx(31e-3 + 8 * lsb)
    assert np.allclose(np.diff(times_a), UI) and times_b[0] > times_a[-1]
    assert len(program.requests) == 1 and program.stop > times_b[-1]


# Deck

def test_the_last_window_runs_a_ctle_edge_past_the_others():
    loads = code_step.build_loads(BRACKETS, 2e-3)[:code_step.SPLIT_LOAD]
    program, windows = code_step.step_program(loads)
    assert program.stop == pytest.approx(windows[-1][2] + 2 * UI + code_step.CTLE_EDGE)
    # the slowest CTLE edge seen, 653 ps at ss_cold with doubled wire loads, fits after the old end
    assert code_step.CTLE_EDGE > 0.653e-9 and code_step.CTLE_EDGE < 1e-9


def step_deck(tmp_path, bypass=False):
    corner = code_step.lanedeck.corner_standalone("tt", tmp_path)
    loads = code_step.build_loads(BRACKETS, 2e-3)[:code_step.SPLIT_LOAD]
    program, _ = code_step.step_program(loads)
    return code_step.deck_text(corner, program, bypass).splitlines()


def instances(lines, subckt):
    return [line.split() for line in lines if line.startswith("x") and line.split()[-1] == subckt]


def test_ck_s_carries_the_lanes_three_slicers_and_six_dacs(tmp_path):
    for bypass in (False, True):
        lines = step_deck(tmp_path, bypass)
        slicers = instances(lines, "sa_slicer")
        assert [s[0] for s in slicers] == ["xsp", "xsm", "xse"]
        assert all(s[3] == "ck_s" for s in slicers)
        # thr_dac and trim_dac take ck_s fourth from the end: ... ck vbdac vdd 0 cell
        for cell in ("thr_dac", "trim_dac"):
            dacs = instances(lines, cell)
            assert len(dacs) == 3 and all(d[-5] == "ck_s" for d in dacs)
        assert "ccks ck_s 0 {3*3f*wire*cscale}" in lines
    assert "ccks_reg ck_s 0 {3f*wire*cscale}" in step_deck(tmp_path)


def test_the_minus_h1_dac_takes_the_registered_minus_h1_enables(tmp_path):
    lines = step_deck(tmp_path)
    thr = {d[0]: d for d in instances(lines, "thr_dac")}
    assert thr["xthrm"][1:15] == [f"m{s}{i}" for s in "pn" for i in range(7)]
    assert thr["xthrp"][1:15] == [f"p{s}{i}" for s in "pn" for i in range(7)]
    bypassed = {d[0]: d for d in instances(step_deck(tmp_path, bypass=True), "thr_dac")}
    assert bypassed["xthrm"][1:15] == [f"lm{s}{i}" for s in "pn" for i in range(7)]


def test_the_error_dac_holds_its_code_from_the_supply():
    pins = code_step.error_enables().split()
    assert len(pins) == 14 and set(pins) <= {"vcodes", "0"}
    code = code_step.lanedeck.dac_pins(code_step.THR_E, code_step.THR_BITS, "ep", "en")
    assert pins == ["vcodes" if code[p] else "0" for p in code_step.lanedeck.dac_pin_names("thr_e")]
