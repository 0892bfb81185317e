import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("memory_bench", ROOT / "benches" / "memory.py")
memory = importlib.util.module_from_spec(spec)
spec.loader.exec_module(memory)

CODES = (-127, 41, 127)
FALL = 30e-12 + 62.5e-12    # a ck_s 30 ps behind the bench clock, high for half a UI


def brackets_from(thresholds, half=0.02e-3):
    return {key: (value - half, value + half) for key, value in thresholds.items()}


def flat(offsets=None):
    """Thresholds of 2 mV a code, moved by offsets[(code, sign)]."""
    offsets = offsets or {}
    return {(c, s): c * 2e-3 + offsets.get((c, s), 0.0) for c in CODES for s in (1, -1)}


# Figure

def test_known_shift():
    figure, worst, shifts = memory.memory_figure(brackets_from(flat({(41, 1): 0.3e-3})), CODES)
    assert figure == pytest.approx(0.3e-3, abs=1e-9)
    assert worst == 41
    assert shifts[41] == pytest.approx(0.3e-3, abs=1e-9)
    assert shifts[127] == pytest.approx(0.0, abs=1e-9)


def test_swapped_sign_keeps_its_sign_per_code_and_its_size_in_the_figure():
    up = memory.memory_figure(brackets_from(flat({(127, 1): 0.7e-3})), CODES)
    down = memory.memory_figure(brackets_from(flat({(127, -1): 0.7e-3})), CODES)
    assert up[2][127] == pytest.approx(0.7e-3, abs=1e-9)
    assert down[2][127] == pytest.approx(-0.7e-3, abs=1e-9)
    assert up[0] == down[0] == pytest.approx(0.7e-3, abs=1e-9)


def test_a_factor_of_two_shows():
    one = memory.memory_figure(brackets_from(flat({(41, 1): 0.25e-3})), CODES)[0]
    two = memory.memory_figure(brackets_from(flat({(41, 1): 0.5e-3})), CODES)[0]
    assert two == pytest.approx(2 * one, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-127, 127), (127, -127)])
def test_worst_picked_in_both_orders(first, second):
    thresholds = flat({(first, 1): 0.9e-3, (second, -1): 0.4e-3})
    figure, worst, _ = memory.memory_figure(brackets_from(thresholds), CODES)
    assert worst == first
    assert figure == pytest.approx(0.9e-3, abs=1e-9)


def test_bracket_midpoints_are_used():
    brackets = {key: (v, v) for key, v in flat().items()}
    brackets[(41, 1)] = (82.0e-3, 82.4e-3)
    brackets[(41, -1)] = (81.9e-3, 82.1e-3)
    assert memory.memory_figure(brackets, CODES)[0] == pytest.approx(0.2e-3, abs=1e-9)


def test_missing_history_fails():
    brackets = brackets_from(flat())
    del brackets[(127, -1)]
    with pytest.raises(memory.MemoryBenchError):
        memory.memory_figure(brackets, CODES)


@pytest.mark.parametrize("bad", [(np.nan, 0.1), (0.1, np.inf), (0.2, 0.1)])
def test_garbled_bracket_fails(bad):
    brackets = brackets_from(flat())
    brackets[(41, 1)] = bad
    with pytest.raises(memory.MemoryBenchError):
        memory.memory_figure(brackets, CODES)


def test_no_codes_fails():
    with pytest.raises(memory.MemoryBenchError):
        memory.memory_figure({}, ())


# Searches

def run_search(search, threshold, limit=40):
    for _ in range(limit):
        if search.done:
            return search
        search.update(int(search.level > threshold))
    raise AssertionError("search did not finish")


@pytest.mark.parametrize("threshold", [0.2913, -0.2547, 0.1035])
def test_search_brackets_a_far_threshold(threshold):
    search = run_search(memory.Search(0.0, memory.FIRST_WIDTH), threshold)
    assert search.lo <= threshold <= search.hi
    assert search.hi - search.lo <= memory.RESOLUTION


def test_search_rejects_a_falling_slicer():
    search = memory.Search(0.0, 1e-3)
    search.update(1)
    search.level = 0.5e-3
    with pytest.raises(memory.MemoryBenchError):
        search.update(0)


def long_run(search, threshold, limit=20):
    for _ in range(limit):
        if search.done:
            return search
        search.update([int(level > threshold) for level in search.levels()])
    raise AssertionError("long search did not finish")


@pytest.mark.parametrize("threshold", [0.10005, 0.1003, 0.0985])
def test_long_search_from_the_short_bracket(threshold):
    search = long_run(memory.LongSearch(0.1, 0.10005), threshold)
    assert search.lo <= threshold <= search.hi
    assert search.hi - search.lo <= memory.RESOLUTION


def test_long_search_confirmed_in_one_round():
    search = memory.LongSearch(0.1, 0.10005)
    search.update([0, 1])
    assert search.done
    assert (search.lo, search.hi) == (0.1, 0.10005)


def test_long_search_rejects_crossed_decisions():
    search = memory.LongSearch(0.1, 0.10005)
    with pytest.raises(memory.MemoryBenchError):
        search.update([1, 0])


# Decisions and timing

def clock_and_output(bits, vdd=0.7, delay=30e-12, step=0.5e-12):
    """ck_s as a square wave delay behind each ck_in rise, and q taking bit k 40 ps after edge k."""
    t = np.arange(0, memory.CLOCK_DELAY + (len(bits) + 1) * memory.UI, step)
    start = memory.CLOCK_DELAY + delay
    phase = (t - start) % memory.UI
    ck = np.where((phase < memory.UI / 2) & (t >= start), vdd, 0.0)
    q = np.zeros_like(t)
    for k, bit in enumerate(bits):
        q[t >= start + k * memory.UI + 40e-12] = bit * vdd
    return t, ck, q


def test_decisions_read_after_each_edge():
    bits = [1, 0, 0, 1, 1, 0]
    plan, _ = memory.input_plan([(41, 0.15, 3, 0.1), (41, -0.15, 1, 0.1)], FALL)
    assert len(plan) == len(bits) + 1
    t, ck, q = clock_and_output(bits + [0])
    got, edges, _ = memory.decisions(t, ck, q, 0.7, plan)
    assert got[:len(bits)] == bits


def test_an_inverted_clock_does_not_read_the_bits():
    bits = [1, 0, 0, 1, 1, 0]
    plan, _ = memory.input_plan([(41, 0.15, 3, 0.1), (41, -0.15, 1, 0.1)], FALL)
    t, ck, q = clock_and_output(bits + [0])
    # rising edges taken as falling ones put every input change ahead of the fall it waits for
    with pytest.raises(memory.MemoryBenchError, match="before ck_s falls"):
        memory.decisions(t, 0.7 - ck, q, 0.7, plan)


def test_undecided_output_reads_none():
    plan, _ = memory.input_plan([(41, 0.15, 1, 0.1)], FALL)
    t, ck, q = clock_and_output([1, 0, 1])
    q = np.full_like(q, 0.35)  # between 0.3 and 0.7 of vdd
    got, _, _ = memory.decisions(t, ck, q, 0.7, plan)
    assert got == [None] * len(plan)


def test_short_transient_fails():
    plan, _ = memory.input_plan([(41, 0.15, 4, 0.1)], FALL)
    t, ck, q = clock_and_output([1, 1])
    with pytest.raises(memory.MemoryBenchError):
        memory.decisions(t, ck, q, 0.7, plan)


def test_late_clock_fails_the_timing_check():
    plan, _ = memory.input_plan([(41, 0.15, 2, 0.1)], FALL)
    # with ck_s 150 ps behind ck_in each level would change before the bit before it is taken
    t, ck, q = clock_and_output([1, 1, 0, 0, 0], delay=150e-12)
    with pytest.raises(memory.MemoryBenchError):
        memory.decisions(t, ck, q, 0.7, plan)


def test_input_plan_holds_each_probe_into_the_reset():
    plan, probes = memory.input_plan([(127, 0.3, 16, 0.29), (127, -0.3, 16, 0.29)], FALL)
    assert probes == [16, 33]
    assert len(plan) == 35
    assert plan[16][1] == 0.29 and plan[17][1] == -0.3
    assert plan[17][2] - plan[16][2] == pytest.approx(memory.UI)
    assert all(code == 127 for code, _, _ in plan)


def test_input_plan_changes_every_level_just_after_a_ck_s_fall():
    plan, probes = memory.input_plan([(41, 0.15, 3, 0.1)], FALL)
    for k in range(1, len(plan)):
        fall = memory.CLOCK_DELAY + (k - 1) * memory.UI + FALL
        assert plan[k][2] == pytest.approx(fall + memory.CHANGE_AFTER_FALL)
    # the probe's level holds from the fall before its edge to the fall after it
    t, ck, q = clock_and_output([1, 1, 1, 0, 0], delay=30e-12)
    got, edges, falls = memory.decisions(t, ck, q, 0.7, plan)
    k = probes[0]
    assert falls[falls < edges[k]][-1] < plan[k][2] < edges[k] < falls[falls > edges[k]][0] < plan[k + 1][2]


@pytest.mark.parametrize("fall", [0.0, -10e-12, 2 * 125e-12, float("nan")])
def test_input_plan_refuses_a_fall_outside_two_ui(fall):
    with pytest.raises(memory.MemoryBenchError):
        memory.input_plan([(41, 0.15, 3, 0.1)], fall)


def square(delay, high, cycles=4, step=0.25e-12):
    t = np.arange(0, memory.CLOCK_DELAY + cycles * memory.UI, step)
    phase = (t - memory.CLOCK_DELAY - delay) % memory.UI
    return t, np.where((phase < high) & (t >= memory.CLOCK_DELAY + delay), 0.7, 0.0)


@pytest.mark.parametrize("delay, high", [(30e-12, 62.5e-12), (54e-12, 62.5e-12), (40e-12, 50e-12)])
def test_clock_fall_is_the_rise_delay_and_the_high_time(delay, high):
    t, ck = square(delay, high)
    rises = memory.waves.rising_edges(t, ck, 0.35)
    falls = memory.waves.rising_edges(t, -ck, -0.35)
    assert memory.clock_fall(rises, falls) == pytest.approx(delay + high, abs=0.5e-12)


def test_clock_fall_of_an_inverted_clock_is_not_the_same():
    t, ck = square(30e-12, 40e-12)
    true = memory.clock_fall(memory.waves.rising_edges(t, ck, 0.35), memory.waves.rising_edges(t, -ck, -0.35))
    swapped = memory.clock_fall(memory.waves.rising_edges(t, -ck, -0.35), memory.waves.rising_edges(t, ck, 0.35))
    assert true == pytest.approx(70e-12, abs=0.5e-12)
    assert swapped == pytest.approx(155e-12, abs=0.5e-12)


def test_clock_fall_needs_two_rises_and_a_fall():
    with pytest.raises(memory.MemoryBenchError):
        memory.clock_fall([100e-12], [160e-12])
    with pytest.raises(memory.MemoryBenchError):
        memory.clock_fall([100e-12, 225e-12], [90e-12])
    with pytest.raises(memory.MemoryBenchError):
        memory.clock_fall([100e-12, float("nan")], [160e-12])


def test_brackets_move_onto_the_input():
    brackets = {(41, 1): (0.0820, 0.0821), (41, -1): (0.0820, 0.0821)}
    errors = {(41, 1): [0.1e-3, 0.1e-3], (41, -1): [-0.3e-3, -0.1e-3]}
    moved = memory.on_input(brackets, errors)
    assert moved[(41, 1)] == pytest.approx((0.0821, 0.0822))
    assert moved[(41, -1)] == pytest.approx((0.0818, 0.0819))
    # a residue the other way round moves the shift's sign with it
    figure, _, shifts = memory.memory_figure(moved, (41,))
    assert shifts[41] == pytest.approx(0.3e-3) and figure == pytest.approx(0.3e-3)


def test_brackets_without_input_readings_fail():
    with pytest.raises(memory.MemoryBenchError):
        memory.on_input({(41, 1): (0.08, 0.0801)}, {(41, 1): []})
    with pytest.raises(memory.MemoryBenchError):
        memory.on_input({(41, 1): (0.08, 0.0801)}, {})
    with pytest.raises(memory.MemoryBenchError):
        memory.on_input({(41, 1): (0.08, 0.0801)}, {(41, 1): [float("nan")]})


def test_run_check_catches_a_wrong_run_bit():
    plan, probes = memory.input_plan([(41, 0.15, 3, 0.1)], FALL)
    got = [1, 1, 1, 0, 0]
    memory.check_runs(got, plan, probes, {41: 0.086})
    got[1] = 0
    with pytest.raises(memory.MemoryBenchError):
        memory.check_runs(got, plan, probes, {41: 0.086})


# Deck

NETLIST = """* three cells
.subckt sa_slicer inp inn ck q qb ip in vdd vss
Ntail1 cs1 ck vss vss nmos_lvt l=20n nfin=14
Nrst3 ip ck vdd vdd pmos_slvt l=20n nfin=10
Neq1 ip ck in vdd pmos_slvt l=20n nfin=12
Neq2 sp ck sn vdd pmos_lvt l=20n nfin=2
Nin1 ip inp cs1 vss nmos_lvt l=20n nfin=24
Cw3 ck vss {0.15f*wire*cscale}
.ends sa_slicer
.subckt thr_dac enp0 enn0 ip in ck vbdac vdd vss
Nck0 x0 ck d0 vss nmos_lvt l=20n nfin=1
Nck6 x6 ck d6 vss nmos_lvt l=20n nfin=32
Nsp0 ip enp0 x0 vss nmos_lvt l=20n nfin=1
.ends thr_dac
.subckt trim_dac enp0 enn0 ip in ck vbdac vdd vss
Nck0 x0 ck d0 vss nmos_lvt l=20n nfin=3
.ends trim_dac
"""


def test_clock_load_sums_the_clock_gates_of_both_copies():
    lines = memory.clock_load(NETLIST)
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 3
    by_model = {line.split()[5]: line for line in devices}
    # 14 tail fins, 1 and 32 evaluation fins in thr_dac and 3 in trim_dac, twice; the input pair is not on ck
    assert by_model["nmos_lvt"].startswith("Nck_nmos_lvt 0 ck_s 0 0 nmos_lvt l=20n nfin=100 ")
    assert "{100*1.2e-15}" in by_model["nmos_lvt"]
    # the slvt reset and equaliser, and the lvt equaliser, on the vdd rail
    assert by_model["pmos_slvt"].startswith("Nck_pmos_slvt vdd ck_s vdd vdd pmos_slvt l=20n nfin=44 ")
    assert by_model["pmos_lvt"].startswith("Nck_pmos_lvt vdd ck_s vdd vdd pmos_lvt l=20n nfin=4 ")
    assert sum(line.startswith("Cw3_sa_slicer") and "ck_s 0 {0.15f*wire*cscale}" in line for line in lines) == 2
    assert not any("nfin=48" in line or "nfin=50" in line for line in lines)


def test_clock_load_reads_the_cells_in_the_tree():
    cells = "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in ("sa_slicer", "thr_dac", "trim_dac"))
    lines = memory.clock_load(cells)
    assert {line.split()[5] for line in lines if line.startswith("N")} >= {"nmos_lvt", "pmos_slvt"}
    assert sum(line.startswith("C") for line in lines) == 6


def test_clock_load_of_a_missing_cell_fails():
    with pytest.raises(memory.MemoryBenchError):
        memory.clock_load(NETLIST.replace("trim_dac", "other_dac"))


def test_clock_load_of_a_cell_without_clock_gates_fails():
    with pytest.raises(memory.MemoryBenchError):
        memory.clock_load(NETLIST.replace("Nck0 x0 ck d0", "Nck0 x0 ckb d0"))


# Enables

def enable_lines(plan, vdd=0.7):
    lines = memory.enable_text(plan, vdd)
    drivers = {line.split()[2]: line for line in lines if line.startswith("xo")}
    sources = {line.split()[0][1:]: line for line in lines if line.startswith("v")}
    return lines, drivers, sources


def test_every_enable_comes_through_the_logic_output_cell():
    plan, _ = memory.input_plan([(41, 0.15, 2, 0.08)], FALL)
    lines, drivers, sources = enable_lines(plan)
    pins = ([f"tp{i}" for i in range(7)] + [f"tn{i}" for i in range(7)]
            + [f"rp{i}" for i in range(5)] + [f"rn{i}" for i in range(5)])
    assert sorted(drivers) == sorted(pins)
    for pin in pins:
        assert drivers[pin] == f"xo{pin} {pin}_a {pin} vcodes 0 logic_out"
        # the source drives the cell's input, never the DAC pin
        assert sources[pin].split()[1] == f"{pin}_a"


def test_a_positive_code_steers_into_in_and_a_negative_one_into_ip():
    plan, _ = memory.input_plan([(41, 0.15, 1, 0.08)], FALL)
    _, _, sources = enable_lines(plan)
    high = {pin for pin, line in sources.items() if line.endswith("dc 0.7")}
    # 41 is 0b0101001
    assert high == {"tn0", "tn3", "tn5"}
    plan, _ = memory.input_plan([(-127, -0.381, 1, -0.25)], FALL)
    _, _, sources = enable_lines(plan)
    high = {pin for pin, line in sources.items() if line.endswith("dc 0.7")}
    assert high == {f"tp{i}" for i in range(7)}


def test_a_code_change_steps_the_enables_after_the_probe():
    plan, probes = memory.input_plan([(41, 0.15, 1, 0.08), (47, 0.15, 1, 0.09)], FALL)
    lines, _, sources = enable_lines(plan)
    change = plan[probes[0] + 1][2]
    # 41 to 47 (0b0101111) turns tn1 and tn2 on, the rest stay
    for pin in ("tn1", "tn2"):
        assert sources[pin].startswith(f"v{pin} {pin}_a 0 pwl(0.000000e+00 0 {change:.6e} 0 {change + 2e-12:.6e} 0.7")
    assert sources["tn0"].endswith("dc 0.7") and sources["tp0"].endswith("dc 0")
    assert change - plan[probes[0]][2] == pytest.approx(memory.UI)
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert ".nodeset v(xotn1.ab)=0.7 v(tn1)=0" in nodesets
    assert ".nodeset v(xotn0.ab)=0 v(tn0)=0.7" in nodesets


# Input and output checks

def test_input_error_at_each_probe_edge():
    plan, probes = memory.input_plan([(41, 0.15, 2, 0.08), (41, -0.15, 2, 0.09)], FALL)
    edges = np.array([memory.CLOCK_DELAY + 30e-12 + k * memory.UI for k in range(len(plan))])
    t = np.linspace(0, edges[-1] + 10e-12, 4001)
    # 0.3 mV above the first probe, 0.5 mV below the second
    vin = np.where(t < edges[probes[0]] + 20e-12, 0.0803, 0.0895)
    errors = memory.input_errors(t, vin, edges, plan, probes)
    assert errors == pytest.approx([0.3e-3, -0.5e-3], abs=1e-9)


def test_input_error_of_a_garbled_input_fails():
    plan, probes = memory.input_plan([(41, 0.15, 2, 0.08)], FALL)
    edges = np.array([memory.CLOCK_DELAY + 30e-12 + k * memory.UI for k in range(len(plan))])
    t = np.linspace(0, edges[-1] + 10e-12, 401)
    with pytest.raises(memory.MemoryBenchError):
        memory.input_errors(t, np.full_like(t, np.nan), edges, plan, probes)
    with pytest.raises(memory.MeasureError):
        memory.input_errors(t[:50], np.zeros(50), edges, plan, probes)


def test_output_delay_of_rising_and_falling_decisions():
    bits = [1, 0, 0, 1, 1, 0, 0]
    t, ck, q = clock_and_output(bits, delay=30e-12)
    plan, _ = memory.input_plan([(41, 0.15, 5, 0.1)], FALL)
    got, edges, _ = memory.decisions(t, ck, q, 0.7, plan)
    delays = memory.output_delays(t, q, edges, got, 0.7)
    # q takes each bit 40 ps after its edge; three changes, falling, rising and falling
    assert len(delays) == 3
    assert delays == pytest.approx([40e-12] * 3, abs=0.6e-12)


def test_output_delay_fails_when_q_never_moves():
    t, ck, q = clock_and_output([1, 0, 1])
    plan, _ = memory.input_plan([(41, 0.15, 1, 0.1)], FALL)
    edges = memory.decisions(t, ck, q, 0.7, plan)[1]
    with pytest.raises(memory.MemoryBenchError):
        memory.output_delays(t, np.zeros_like(q), edges, [1, 0, 1], 0.7)


# Report

def test_report_names_every_code_and_the_worst():
    shifts = {-127: -0.2e-3, 41: 0.1e-3, 47: 0.0, 73: 0.3e-3, 127: 0.6e-3}
    result = {"memory_mv": 0.6, "worst_code": 127, "shifts": shifts, "cpu_s": 12.5}
    lines = memory.report(result)
    assert lines[:2] == ["memory_codes_mv = 0.6", "memory_code = 127"]
    assert "shift_m127_mv = -0.2" in lines and "shift_73_mv = 0.3" in lines and "shift_127_mv = 0.6" in lines
    assert lines[-1] == "cpu_s = 12.5"


def test_report_without_a_code_fails():
    result = {"memory_mv": 0.6, "worst_code": 127, "shifts": {127: 0.6e-3}, "cpu_s": 1.0}
    with pytest.raises(memory.MemoryBenchError):
        memory.report(result)
