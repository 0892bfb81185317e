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
