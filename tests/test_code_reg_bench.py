import sys
from pathlib import Path

import numpy as np
import pytest

from model.lanedeck import UI, LaneError
from model.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import code_reg  # noqa: E402

VDD = 0.7


def line(t, at, rise, up=True):
    """Line moving once at `at` with a linear ramp of `rise` (0 to 100 %)."""
    x = np.clip((t - at) / rise, 0, 1)
    return VDD * (x if up else 1 - x)


# Program

def test_toggles_of_one_carry_and_a_ctle_step():
    counts = code_reg.line_toggles([(15, 7), (16, 8)])
    assert counts["lpn4"] == [1, 0] and counts["lmp4"] == [1, 0]
    assert all(counts[f"lpn{i}"] == [0, 1] for i in range(4))
    assert counts["lct7"] == [1, 0]
    assert counts["lpp4"] == [0, 0] and counts["lct6"] == [0, 0] and counts["lpn5"] == [0, 0]


def test_toggles_count_each_direction_apart():
    counts = code_reg.line_toggles([(15, 7), (16, 8), (15, 7), (16, 8)])
    assert counts["lpn4"] == [2, 1]
    assert counts["lct7"] == [2, 1]


def test_the_bench_program_moves_every_line_both_ways():
    assert code_reg.unswitched(code_reg.PROGRAM) == []


def test_positive_codes_alone_leave_the_other_sides_unswitched():
    missing = code_reg.unswitched([(15, 7), (16, 8), (15, 7), (64, 8), (63, 7), (64, 8)])
    assert [f"lpp{i}" for i in range(7)] == [p for p in missing if p.startswith("lpp")]
    assert [f"lmn{i}" for i in range(7)] == [p for p in missing if p.startswith("lmn")]
    assert "lct0" in missing and "lct7" not in missing and "lpn6" not in missing


def test_a_code_out_of_range_fails():
    with pytest.raises(LaneError):
        code_reg.unswitched([(15, 7), (128, 7)])
    with pytest.raises(LaneError):
        code_reg.unswitched([(15, 7), (15, 16)])


# Schedule

def test_schedule_reads_each_load_at_the_next_bus_change():
    requests, changes, reads, stop = code_reg.schedule(3)
    assert len(requests) == len(changes) == len(reads) == 3
    assert np.allclose(np.diff(requests), code_reg.PERIOD)
    assert np.allclose(np.array(changes) - np.array(requests), code_reg.BUS_AFTER)
    assert reads[:2] == changes[1:]
    assert reads[2] < stop and stop == pytest.approx(requests[-1] + code_reg.PERIOD + code_reg.LAST_READ)
    # requests sit 40 ps past a clock period, as code_step places them
    assert (requests[0] - code_reg.CLOCK_DELAY) / UI == pytest.approx(round((requests[0] - code_reg.CLOCK_DELAY) / UI))


# First moves

def test_first_move_of_a_rising_and_a_falling_line():
    t = np.arange(0, 1e-9, 0.25e-12)
    moves = code_reg.first_moves(t, {"a": line(t, 200e-12, 40e-12)}, [(0, 0.5e-9)], VDD)
    assert moves == [pytest.approx(204e-12, abs=0.2e-12)]
    moves = code_reg.first_moves(t, {"a": line(t, 200e-12, 80e-12, up=False)}, [(0, 0.5e-9)], VDD)
    assert moves == [pytest.approx(208e-12, abs=0.2e-12)]


def test_first_move_takes_the_earliest_line_in_either_order():
    t = np.arange(0, 1e-9, 0.25e-12)
    early, late = line(t, 100e-12, 20e-12), line(t, 300e-12, 20e-12, up=False)
    windows = [(0, 0.5e-9)]
    assert code_reg.first_moves(t, {"a": early, "b": late}, windows, VDD) == [pytest.approx(102e-12, abs=0.2e-12)]
    assert code_reg.first_moves(t, {"a": late, "b": early}, windows, VDD) == [pytest.approx(102e-12, abs=0.2e-12)]


def test_first_move_per_window_and_none_where_nothing_moves():
    t = np.arange(0, 1e-9, 0.25e-12)
    lines = {"a": line(t, 100e-12, 20e-12) - line(t, 600e-12, 20e-12) + 0.0}
    moves = code_reg.first_moves(t, lines, [(0, 0.4e-9), (0.4e-9, 0.8e-9), (0.8e-9, 0.99e-9)], VDD)
    assert moves[0] == pytest.approx(102e-12, abs=0.2e-12)
    assert moves[1] == pytest.approx(602e-12, abs=0.2e-12)
    assert moves[2] is None


def test_first_move_ignores_a_kick_inside_the_settled_band():
    t = np.arange(0, 1e-9, 0.25e-12)
    kick = 0.05 * VDD * np.exp(-((t - 200e-12) / 20e-12) ** 2)
    assert code_reg.first_moves(t, {"a": kick}, [(0, 0.9e-9)], VDD) == [None]


def test_first_move_fails_without_lines_or_samples():
    t = np.arange(0, 1e-9, 0.25e-12)
    with pytest.raises(MeasureError):
        code_reg.first_moves(t, {}, [(0, 0.5e-9)], VDD)
    with pytest.raises(MeasureError):
        code_reg.first_moves(t, {"a": line(t, 100e-12, 20e-12)}, [(2e-9, 3e-9)], VDD)


# Toggle chain

def clock(t, first_rise, period=UI):
    """0/vdd clock with 5 ps ramps, rising at first_rise + n period."""
    phase = np.mod(t - first_rise, period)
    high = np.clip(phase / 5e-12, 0, 1) * np.clip((period / 2 + 5e-12 - phase) / 5e-12, 0, 1)
    return VDD * np.where(t < first_rise - 5e-12, 0.0, high)


def chain(t, q1_at=440e-12, q2_at=520e-12):
    """q1 and q2 each moving once, csd rising at 2.5 ps + n UI and ced at 52.5 ps + n UI."""
    return {"time": t, "v(xreg.q1)": line(t, q1_at, 4e-12), "v(xreg.csd)": clock(t, 0.0),
            "v(xreg.q2)": line(t, q2_at, 4e-12, up=False), "v(xreg.ced)": clock(t, 50e-12)}


def test_chain_margins_of_both_flip_flops():
    t = np.arange(0, 1e-9, 0.25e-12)
    figures = code_reg.chain_margins(chain(t), VDD)
    # q1 crosses half way at 442 ps, between csd edges at 377.5 and 502.5 ps
    assert figures["sync_setup_ps"] == pytest.approx(60.5, abs=0.5)
    assert figures["sync_hold_ps"] == pytest.approx(64.5, abs=0.5)
    # q2 at 522 ps, between ced edges at 427.5 and 552.5 ps
    assert figures["early_setup_ps"] == pytest.approx(30.5, abs=0.5)
    assert figures["early_hold_ps"] == pytest.approx(94.5, abs=0.5)


def test_chain_margins_follow_a_late_move_and_ignore_falling_clock_edges():
    t = np.arange(0, 1e-9, 0.25e-12)
    # 20 ps later: setup falls by 20 ps and hold grows by as much; the falls at 65 ps past each rise do not count
    figures = code_reg.chain_margins(chain(t, q1_at=460e-12), VDD)
    assert figures["sync_setup_ps"] == pytest.approx(40.5, abs=0.5)
    assert figures["sync_hold_ps"] == pytest.approx(84.5, abs=0.5)


def test_chain_margins_fail_without_a_probe_or_a_move():
    t = np.arange(0, 1e-9, 0.25e-12)
    data = chain(t)
    del data["v(xreg.ced)"]
    with pytest.raises(MeasureError):
        code_reg.chain_margins(data, VDD)
    data = chain(t)
    data["v(xreg.q1)"] = np.zeros(t.size)
    with pytest.raises(MeasureError):
        code_reg.chain_margins(data, VDD)


def test_the_deck_probes_the_chain(tmp_path):
    corner = code_reg.lanedeck.corner_standalone("tt", tmp_path)
    requests, changes, _, stop = code_reg.schedule(len(code_reg.PROGRAM) - 1)
    wrdata = [line for line in code_reg.deck_text(corner, code_reg.PROGRAM, requests, changes, stop).splitlines()
              if line.startswith("wrdata")]
    assert len(wrdata) == 1 and all(probe in wrdata[0].split() for probe in code_reg.SYNC_PROBES)


def test_requests_keep_one_phase_of_ck2g():
    requests, _, _, _ = code_reg.schedule(4)
    # ck2g has a period of 4 UI; a request half a ck2g period off would be captured 250 ps later
    periods = np.diff(requests) / (4 * UI)
    assert np.allclose(periods, np.round(periods)) and np.all(periods >= 1)
    assert code_reg.PERIOD == pytest.approx(12 * UI)


def test_the_deck_starts_the_toggle_chain_quiet(tmp_path):
    corner = code_reg.lanedeck.corner_standalone("tt", tmp_path)
    requests, changes, _, stop = code_reg.schedule(len(code_reg.PROGRAM) - 1)
    lines = code_reg.deck_text(corner, code_reg.PROGRAM, requests, changes, stop).splitlines()
    for flop, q in code_reg.code_step.CHAIN:
        assert any(line.startswith(".ic") and f"v(xreg.{q})=0 " in line for line in lines)
    assert ".ic v(xreg.ea)=0" in lines
    # each node once, so that no .ic overrides another
    nodes = [part.split("=")[0] for line in lines if line.startswith(".ic") for part in line.split()[1:]]
    assert len(nodes) == len(set(nodes))
