import numpy as np
import pytest

from model.deser_timing import (UI, crossings, deser_figures, dfe_sel_figures,
                                nibble_order_errors, read_tran)

VDD = 0.7
STEP = 0.5e-12


def grid(units):
    return np.arange(0.0, units * UI, STEP)


def digital(t, times, values, start):
    """0..VDD levels that take values[k] at times[k], with 5 ps linear edges centred there."""
    level = np.full(t.size, float(start))
    for time, value in zip(times, values):
        level[t >= time] = value
    kernel = np.ones(11) / 11
    padded = np.concatenate([np.full(5, level[0]), level, np.full(5, level[-1])])
    return VDD * np.convolve(padded, kernel, mode="valid")


def clock(t, first_rise):
    rises = first_rise + UI * np.arange(int(t[-1] / UI) + 1)
    times = np.sort(np.concatenate([rises, rises + UI / 2]))
    values = [1 if k % 2 == 0 else 0 for k in range(times.size)]
    return digital(t, times, values, 0), rises


# selecting flip-flop

QP = [1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 0, 0]
QM = [1, 1, 1, 1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 0]


def dfe_sel_waves(clk_to_d=25e-12, loop=35e-12, rule="normal"):
    t = grid(len(QP) + 2)
    ck_l, edges = clock(t, 50e-12)
    edges = edges[:len(QP)]
    # decision k is held at edge k and was set 60 ps after edge k-1
    decided = np.concatenate([[0.0], edges[:-1] + 60e-12])
    d_bits = []
    previous = 1
    for k in range(len(QP)):
        if rule == "normal":
            bit = QP[k] if previous else QM[k]
        elif rule == "swapped":
            bit = QM[k] if previous else QP[k]
        else:
            bit = QP[k]
        d_bits.append(bit)
        previous = bit
    changed = edges + clk_to_d
    data = {
        "time": t,
        "ck_l": ck_l,
        "qp": digital(t, decided, QP, QP[0]),
        "qm": digital(t, decided, QM, QM[0]),
        "d": digital(t, changed, d_bits, 1),
        "dp": digital(t, changed, QP, QP[0]),
        "dm": digital(t, changed, QM, QM[0]),
    }
    # inverted mux output: the select moves loop after each edge
    events = sorted([(time, "data", k) for k, time in enumerate(decided)]
                    + [(edges[k] + loop, "select", k) for k in range(len(QP))])
    select, held, times, values = 1, 0, [], []
    for time, kind, k in events:
        if kind == "data":
            held = k
        else:
            select = d_bits[k]
        times.append(time)
        values.append(1 - (QP[held] if select else QM[held]))
    data["xdut.mb"] = digital(t, times, values, 0)
    return data


def test_dfe_sel_known_delays():
    figures = dfe_sel_figures(dfe_sel_waves(clk_to_d=25e-12, loop=35e-12), VDD)
    assert figures["errors"] == 0
    assert figures["after_one_ok"] == 1
    assert figures["after_zero_ok"] == 1
    assert figures["clk_to_d_ps"] == pytest.approx(25, abs=1)
    assert figures["loop_ps"] == pytest.approx(35, abs=1)
    assert figures["q_setup_ps"] == pytest.approx(65, abs=1)


def test_dfe_sel_slower_loop_reads_larger():
    fast = dfe_sel_figures(dfe_sel_waves(loop=20e-12), VDD)["loop_ps"]
    slow = dfe_sel_figures(dfe_sel_waves(loop=45e-12), VDD)["loop_ps"]
    assert fast == pytest.approx(20, abs=1)
    assert slow == pytest.approx(45, abs=1)


def test_dfe_sel_swapped_select_fails():
    figures = dfe_sel_figures(dfe_sel_waves(rule="swapped"), VDD)
    assert figures["errors"] > 0
    assert figures["after_one_ok"] == 0
    assert figures["after_zero_ok"] == 0


def test_dfe_sel_ignoring_select_fails_after_zero():
    figures = dfe_sel_figures(dfe_sel_waves(rule="always_qp"), VDD)
    assert figures["errors"] > 0
    assert figures["after_zero_ok"] == 0


def test_dfe_sel_ringing_output_fails():
    data = dfe_sel_waves()
    t = data["time"]
    edges = crossings(t, data["ck_l"], VDD / 2, "rise")
    # a transparent latch flips d back and forth after the qp=0, qm=1 decision of UI 4
    start = edges[4] + 50e-12
    blip = (t > start) & (t < start + 20e-12)
    data["d"] = np.where(blip, VDD - data["d"], data["d"])
    figures = dfe_sel_figures(data, VDD)
    assert figures["errors"] > 0
    assert figures["after_one_ok"] == 0


def test_dfe_sel_missing_waveform():
    data = dfe_sel_waves()
    del data["xdut.mb"]
    with pytest.raises(KeyError, match="xdut.mb"):
        dfe_sel_figures(data, VDD)


# clock tree, divider and deserialiser

def prbs7(count, seed):
    state, bits = seed, []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def deser_waves(ck_s_delay=20e-12, ck_l_delay=23e-12, order="oldest_first"):
    units = 44
    t = grid(units + 1)
    ck_in, rises = clock(t, 40e-12)
    ck_s, _ = clock(t, 40e-12 + ck_s_delay)
    ck_l, edges = clock(t, 40e-12 + ck_l_delay)
    edges = edges[:units]
    data = {"time": t, "vdd": np.full(t.size, VDD), "ck_in": ck_in, "ck_s": ck_s, "ck_l": ck_l}

    # divider states after each edge, (ck2g, ck4g) = 00 01 10 11
    count = np.arange(1, units + 1) % 4
    after = edges + 30e-12
    data["ck4g"] = digital(t, after, count & 1, 0)
    data["ck2g"] = digital(t, after, count >> 1, 0)

    for lane, seed in (("d", 0x7F), ("e", 0x35)):
        # stream[n] is the bit present at edge n
        stream = prbs7(units, seed)
        data[lane] = digital(t, edges[:-1] + 25e-12, stream[1:], stream[0])
        # load at the edge that ends state 11, outputs switch 25 ps after it
        loads = [n for n in range(3, units) if count[n - 1] == 3]
        for k in range(4):
            source = k if order == "oldest_first" else 3 - k
            values = [stream[n - 3 + source] for n in loads]
            data[f"{lane}q{k}"] = digital(t, edges[loads] + 25e-12, values, 0)
    for name in ("i_buf", "i_div"):
        data[name] = np.full(t.size, 100e-6)
    return data


SUPPLIES = {"clk_buf": "i_buf", "clk_div": "i_div"}


def test_deser_known_answer():
    figures = deser_figures(deser_waves(), VDD, SUPPLIES)
    assert figures["ck_s_delay_ps"] == pytest.approx(20, abs=0.5)
    assert figures["ck_l_delay_ps"] == pytest.approx(23, abs=0.5)
    assert figures["ck_l_after_ck_s_ps"] == pytest.approx(3, abs=0.5)
    assert figures["divider_errors"] == 0
    assert figures["order_errors"] == 0
    assert figures["nibbles"] >= 16
    assert figures["clk_to_d_ps"] == pytest.approx(25, abs=1)
    assert figures["q_after_ck2g_fall_min_ps"] == pytest.approx(-5, abs=1)
    assert figures["q_after_ck2g_fall_max_ps"] == pytest.approx(-5, abs=1)
    assert figures["power_clk_buf_uw"] == pytest.approx(70, rel=0.01)


def test_deser_early_ck_l_reads_negative():
    figures = deser_figures(deser_waves(ck_s_delay=26e-12, ck_l_delay=21e-12), VDD, SUPPLIES)
    assert figures["ck_l_after_ck_s_ps"] == pytest.approx(-5, abs=0.5)


def test_deser_reversed_bit_order_fails():
    figures = deser_figures(deser_waves(order="newest_first"), VDD, SUPPLIES)
    assert figures["order_errors"] > 0


def test_deser_stuck_divider_fails():
    data = deser_waves()
    data["ck4g"] = np.zeros(data["time"].size)
    assert deser_figures(data, VDD, SUPPLIES)["divider_errors"] > 10


def test_deser_missing_output():
    data = deser_waves()
    del data["eq2"]
    with pytest.raises(KeyError, match="eq2"):
        deser_figures(data, VDD, SUPPLIES)


def test_nibble_order_picks_best_latency_either_way():
    stream = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    nibbles = [tuple(stream[4:8]), tuple(stream[8:12])]
    assert nibble_order_errors(stream, nibbles, [8, 12]) == (0, 1)
    assert nibble_order_errors(stream, nibbles, [9, 13]) == (0, 2)
    reversed_nibbles = [bits[::-1] for bits in nibbles]
    assert nibble_order_errors(stream, reversed_nibbles, [8, 12])[0] > 0


# waveform files

def test_read_tran_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(ck_l) v(xdut.mb) i_buf\n 0 0 0.7 1e-6\n 1e-12 0.1 0.6 2e-6\n")
    data = read_tran(path)
    assert sorted(data) == ["ck_l", "i_buf", "time", "xdut.mb"]
    assert data["xdut.mb"][1] == pytest.approx(0.6)


def test_read_tran_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no waveform file"):
        read_tran(tmp_path / "absent.txt")


def test_read_tran_garbled(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(ck_l)\n 0 zero\n")
    with pytest.raises(ValueError, match="unreadable"):
        read_tran(path)
    path.write_text("v(ck_l) time\n 0 0\n 1 1\n")
    with pytest.raises(ValueError, match="starting with time"):
        read_tran(path)
    path.write_text(" time v(ck_l) v(d)\n 0 0\n 1 1\n")
    with pytest.raises(ValueError, match="columns"):
        read_tran(path)


def test_crossings_edges():
    t = np.linspace(0, 1, 1001)
    v = np.where((t > 0.25) & (t < 0.75), 1.0, 0.0)
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.2505], abs=1e-3)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([0.7505], abs=1e-3)
    assert crossings(t, v, 0.5, "both").size == 2
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")
