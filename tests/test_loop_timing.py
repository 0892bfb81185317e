import numpy as np
import pytest

from model.loop_timing import (UI, LoopError, loop_figures, loop_paths, race_margins, settle_time,
                               sweep_figures)

VDD = 0.7
STEP = 0.25e-12
FIRST_EDGE = 100e-12


def ramp(t, times, values, start, edge=8e-12):
    """0..VDD levels that move linearly to values[k] over edge, starting at times[k]."""
    level = np.full(t.size, float(start) * VDD)
    previous = float(start)
    for time, value in zip(times, values):
        inside = (t >= time) & (t < time + edge)
        level[inside] = VDD * (previous + (value - previous) * (t[inside] - time) / edge)
        level[t >= time + edge] = VDD * value
        previous = value
    return level


def clock(t, delay, inverted=False):
    rises = FIRST_EDGE + delay + UI * np.arange(int(t[-1] / UI) + 1)
    times = np.sort(np.concatenate([rises, rises + UI / 2]))
    values = [1 if k % 2 == 0 else 0 for k in range(times.size)]
    if inverted:
        values = [1 - v for v in values]
    return ramp(t, times - 4e-12, values, 1 if inverted else 0)


BITS = [0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1]


def loop_waves(select_delay=30e-12, mb_delay=40e-12, ckb_delay=6e-12, bits=BITS, swap=False):
    """dfe_sel as the bench sees it: the select follows bit k after ck_l edge k + 1."""
    t = np.arange(0.0, (len(bits) + 1) * UI + FIRST_EDGE, STEP)
    ck_s = clock(t, 0.0)
    ck_l = clock(t, 1e-12)
    ckb = clock(t, 1e-12 + ckb_delay, inverted=True)
    edges = FIRST_EDGE + 1e-12 + UI * np.arange(len(bits) + 1)
    select_times = edges[1:len(bits) + 1] + select_delay
    sp = ramp(t, select_times, bits, bits[0])
    sm = ramp(t, select_times, [1 - b for b in bits], 1 - bits[0])
    # mb is the inverse of the next bit, driven after the select
    following = bits[1:] + [bits[-1]]
    mb = ramp(t, edges[1:len(bits) + 1] + mb_delay, [1 - b for b in following], 1 - bits[1])
    d = ramp(t, edges[1:len(bits) + 1] + select_delay, bits, bits[0])
    if swap:
        sp, sm = sm, sp
    return {"time": t, "vdd": np.full(t.size, VDD), "ck_s": ck_s, "ck_l": ck_l, "xsel.ckb": ckb,
            "xsel.sp": sp, "xsel.sm": sm, "xsel.mb": mb, "d": d}


def test_loop_margin_is_ui_less_the_select_path():
    fast = loop_figures(loop_waves(select_delay=30e-12), BITS, 2)
    slow = loop_figures(loop_waves(select_delay=60e-12), BITS, 2)
    # settled within 10 % is 0.9 of the 8 ps ramp after it starts; ck_l is 1 ps after ck_s
    assert fast["loop_path_ps"] == pytest.approx(1 + 30 + 7.2, abs=0.3)
    assert fast["loop_margin_ps"] == pytest.approx(125 - 38.2, abs=0.3)
    assert slow["loop_margin_ps"] == pytest.approx(125 - 68.2, abs=0.3)
    assert fast["errors"] == 0


def test_select_later_than_the_next_edge_gives_a_negative_margin():
    late = loop_figures(loop_waves(select_delay=140e-12, mb_delay=150e-12), BITS, 2)
    assert late["loop_margin_ps"] < -10
    assert late["errors"] > 0


def test_swapped_select_fails_every_flip():
    paths = loop_paths(loop_waves(swap=True), BITS, 2)
    assert paths and all(margin < -30e-12 for _, _, margin in paths)


def test_select_that_never_moves_takes_two_ui():
    data = loop_waves()
    data["xsel.sp"] = np.zeros(data["time"].size)
    paths = loop_paths(data, BITS, 2)
    assert all(path == pytest.approx(2 * UI) for k, path, _ in paths if BITS[k] == 1)


def test_race_margin_from_ckb_closed_to_mb_moving():
    data = loop_waves(mb_delay=40e-12, ckb_delay=6e-12)
    races = race_margins(data, 3, len(BITS) - 1)
    # ckb starts falling 4 ps before its edge, 1 + 6 ps after ck_s, and is under 10 % after 0.9 of 8 ps;
    # mb starts 1 + 40 ps after the edge and has moved 10 % after 0.8 ps
    expected = (1 + 40 + 0.8) - (1 + 6 - 4 + 7.2)
    assert min(m for _, m in races) == pytest.approx(expected * 1e-12, abs=0.3e-12)
    early = race_margins(loop_waves(mb_delay=5e-12, ckb_delay=10e-12), 3, len(BITS) - 1)
    assert min(m for _, m in early) < 0


def test_race_skips_edges_where_mb_holds():
    races = race_margins(loop_waves(), 3, len(BITS) - 1)
    # the stand-in mb takes the inverse of bit k after ck_l edge k
    moves = [k for k in range(3, len(BITS)) if BITS[k] != BITS[k - 1]]
    assert [k for k, _ in races] == moves


def test_race_leaves_out_edges_that_find_mb_moving():
    # mb 121 ps late is still moving at the next edge: a setup failure, not a race
    assert race_margins(loop_waves(mb_delay=121e-12), 3, len(BITS) - 1) == []
    broken = loop_figures(loop_waves(mb_delay=121e-12, select_delay=140e-12), BITS, 2)
    assert broken["errors"] > 0 and broken["race_margin_ps"] == pytest.approx(-125)
    frozen = loop_waves()
    frozen["xsel.mb"] = np.full(frozen["time"].size, VDD)
    with pytest.raises(LoopError):
        loop_figures(frozen, BITS, 2)
    data = loop_waves(mb_delay=40e-12)
    assert 7 in [k for k, _ in race_margins(data, 3, len(BITS) - 1)]
    edge = FIRST_EDGE + 1e-12 + 7 * UI
    moving = (data["time"] > edge - 3e-12) & (data["time"] < edge + 3e-12)
    data["xsel.mb"] = np.where(moving, VDD / 2, data["xsel.mb"])
    assert 7 not in [k for k, _ in race_margins(data, 3, len(BITS) - 1)]


def test_wrong_bits_are_counted():
    wrong = list(BITS)
    wrong[6] = 1 - wrong[6]
    figures = loop_figures(loop_waves(bits=wrong), BITS, 2)
    assert figures["errors"] >= 1


def test_missing_or_garbled_input_fails():
    data = loop_waves()
    del data["xsel.sp"]
    with pytest.raises(LoopError):
        loop_figures(data, BITS, 2)
    data = loop_waves()
    data["xsel.mb"] = data["xsel.mb"].copy()
    data["xsel.mb"][10] = np.nan
    with pytest.raises(LoopError):
        loop_figures(data, BITS, 2)
    short = {k: v[: v.size // 3] for k, v in loop_waves().items()}
    with pytest.raises(LoopError):
        loop_figures(short, BITS, 2)
    with pytest.raises(LoopError):
        loop_figures(loop_waves(), [0] * len(BITS), 2)


def test_settle_time_takes_the_last_entry_before_the_deadline():
    t = np.arange(0.0, 100e-12, 1e-12)
    v = np.where(t < 20e-12, 0.0, np.where(t < 30e-12, VDD, np.where(t < 40e-12, 0.3, VDD)))
    assert settle_time(t, v, 0.0, 80e-12, VDD, 0.07) == pytest.approx(39.5e-12, abs=0.6e-12)
    assert settle_time(t, np.zeros(t.size), 0.0, 80e-12, VDD, 0.07) is None


def test_sweep_picks_the_first_failing_multiplier_in_either_order():
    good = {"loop_margin_ps": 50.0, "race_margin_ps": 10.0, "errors": 0}
    slow = {"loop_margin_ps": -3.0, "race_margin_ps": 10.0, "errors": 0}
    racy = {"loop_margin_ps": 40.0, "race_margin_ps": -1.0, "errors": 0}
    assert sweep_figures({1: good, 2: good, 3: slow, 4: racy})["first_fail_multiplier"] == 3
    assert sweep_figures({4: slow, 3: racy, 2: good, 1: good})["first_fail_multiplier"] == 3
    assert sweep_figures({1: good, 2: good, 3: good, 4: good})["first_fail_multiplier"] == 0
    figures = sweep_figures({1: good, 2: slow})
    assert figures["loop_margin_x2_ps"] == -3.0 and figures["race_margin_x1_ps"] == 10.0
    with pytest.raises(LoopError):
        sweep_figures({})
