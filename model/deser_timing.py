"""Timing and bit checks on transient waveforms of the clock and deserialiser path."""

from pathlib import Path

import numpy as np

UI = 125e-12


def read_tran(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by net name.

    v(xdut.mb) comes back as 'xdut.mb'; the first column is 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file at {path}")
    with path.open() as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: first line must name the columns, starting with time")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: unreadable numbers ({err})") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns "
                         f"for {len(header)} names")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in header]
    return {name: rows[:, k] for k, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise KeyError(f"waveform {name!r} missing, have {sorted(data)}")
    return data[name]


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated. edge: rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[above[idx + 1]]
    elif edge == "fall":
        idx = idx[~above[idx + 1]]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def bits_at(t, v, times, level):
    return (np.interp(times, t, v) >= level).astype(int)


def delays(start, stop, window):
    """For each time in stop, the delay since the latest start within window before it."""
    out = []
    for time in stop:
        earlier = start[(start <= time) & (start > time - window)]
        if earlier.size:
            out.append(time - earlier[-1])
    return np.array(out)


def clock_edges(data, name, vdd, minimum):
    edges = crossings(data["time"], column(data, name), vdd / 2, "rise")
    if edges.size < minimum:
        raise ValueError(f"{name}: {edges.size} rising edges, need at least {minimum}")
    return edges


def dfe_sel_figures(data, vdd):
    """Selecting flip-flop checks: normal select, forced qp, forced qm, and loop timing.

    Expects time, ck_l, qp, qm, d (normal select), dp (forced qp), dm (forced qm) and
    xdut.mb (the inverted mux output of the normal instance).
    """
    t = column(data, "time")
    level = vdd / 2
    edges = clock_edges(data, "ck_l", vdd, 6)

    # qp and qm still hold the decision being captured at each edge
    qp = bits_at(t, column(data, "qp"), edges, level)
    qm = bits_at(t, column(data, "qm"), edges, level)

    # each output sampled mid-UI and just before the next edge
    mid = edges[:-1] + UI / 2
    late = edges[1:] - 0.05 * UI
    figures = {}
    errors = 0
    outputs = {}
    unsteady = {}
    for name in ("d", "dp", "dm"):
        wave = column(data, name)
        at_mid = bits_at(t, wave, mid, level)
        at_late = bits_at(t, wave, late, level)
        rings = np.histogram(crossings(t, wave, level, "both"), bins=edges)[0]
        unsteady[name] = (at_mid != at_late) | (rings > 1)
        errors += int(np.sum(unsteady[name]))
        outputs[name] = at_late

    # value captured at edge k is seen in the UI that follows it
    d = outputs["d"]
    wrong = np.zeros(d.size, dtype=bool)
    wrong[1:] = d[1:] != np.where(d[:-1] == 1, qp[1:-1], qm[1:-1])
    wrong |= unsteady["d"]
    errors += int(np.sum(d[1:] != np.where(d[:-1] == 1, qp[1:-1], qm[1:-1])))
    errors += int(np.sum(outputs["dp"] != qp[:-1]))
    errors += int(np.sum(outputs["dm"] != qm[:-1]))
    figures["errors"] = errors

    # the DR-6 cases: qp = 0 and qm = 1 after d = 1 and after d = 0
    for label, previous in (("after_one_ok", 1), ("after_zero_ok", 0)):
        cases = [k for k in range(1, d.size)
                 if d[k - 1] == previous and qp[k] == 0 and qm[k] == 1]
        if not cases:
            raise ValueError(f"no UI with qp=0, qm=1 after d={previous}")
        figures[label] = int(not any(wrong[k] for k in cases))

    # clock to d over every transition of the normal instance
    flips = crossings(t, column(data, "d"), level, "both")
    clk_to_d = delays(edges, flips, UI)
    if clk_to_d.size == 0:
        raise ValueError("d never switched after a clock edge")
    figures["clk_to_d_ps"] = float(np.max(clk_to_d)) * 1e12
    figures["clk_to_d_min_ps"] = float(np.min(clk_to_d)) * 1e12

    # how long each slicer decision stood before the edge that captured it
    decisions = np.concatenate([crossings(t, column(data, name), level, "both")
                                for name in ("qp", "qm")])
    ahead = [edges[edges > time][0] - time for time in decisions if np.any(edges > time)]
    if not ahead:
        raise ValueError("qp and qm never switched before a clock edge")
    figures["q_setup_ps"] = float(np.min(ahead)) * 1e12

    # loop: the select flips the mux while qp and qm still hold, and the next
    # decision leaves the mux where the select put it
    mux = column(data, "xdut.mb")
    mux_flips = crossings(t, mux, level, "both")
    loop = []
    for k in range(1, len(d) - 1):
        held_p, held_m = qp[k], qm[k]
        if d[k] == d[k - 1] or held_p == held_m:
            continue
        selected_next = qp[k + 1] if d[k] else qm[k + 1]
        if selected_next != (held_p if d[k] else held_m):
            continue
        after = mux_flips[(mux_flips > edges[k]) & (mux_flips < edges[k] + UI)]
        if after.size:
            loop.append(after[0] - edges[k])
        elif errors == 0:
            raise ValueError(f"no mux transition after the select flip at {edges[k]:.4g} s")
    if loop:
        figures["loop_ps"] = float(np.max(loop)) * 1e12
    elif errors == 0:
        raise ValueError("pattern has no UI where the select alone flips the mux")
    return figures


def nibble_order_errors(stream, nibbles, last_index, max_latency=12):
    """Fewest nibbles that disagree with stream, over one common latency.

    stream[n] is the bit present at clock edge n; nibbles[j] = (q0, q1, q2, q3) was
    read with last_index[j] the latest edge before the read. q0 must be the oldest.
    Returns (errors, latency).
    """
    best = (len(nibbles) + 1, None)
    for latency in range(max_latency + 1):
        errors = 0
        for bits, last in zip(nibbles, last_index):
            first = last - latency - 3
            if first < 0:
                errors += 1
                continue
            if tuple(stream[first:first + 4]) != tuple(bits):
                errors += 1
        if errors < best[0]:
            best = (errors, latency)
    return best


def deser_figures(data, vdd, supplies):
    """Clock tree delays, divider, deserialiser bit order and output timing, power.

    supplies maps a block name to the column of its supply current (A, into the block).
    """
    t = column(data, "time")
    level = vdd / 2
    figures = {}

    ck_in = clock_edges(data, "ck_in", vdd, 8)
    ck_s = clock_edges(data, "ck_s", vdd, 8)
    ck_l = clock_edges(data, "ck_l", vdd, 8)
    to_s = delays(ck_in, ck_s, UI)
    to_l = delays(ck_in, ck_l, UI)
    if to_s.size == 0 or to_l.size == 0:
        raise ValueError("clock buffer outputs do not follow ck_in within a UI")
    figures["ck_s_delay_ps"] = float(np.median(to_s)) * 1e12
    figures["ck_l_delay_ps"] = float(np.median(to_l)) * 1e12
    figures["ck_l_after_ck_s_ps"] = figures["ck_l_delay_ps"] - figures["ck_s_delay_ps"]

    # divider: ck4g toggles on every edge, ck2g on every other, from the third edge on
    settled = ck_l[ck_l + UI / 2 < t[-1]] + UI / 2
    ck4g = bits_at(t, column(data, "ck4g"), settled, level)
    ck2g = bits_at(t, column(data, "ck2g"), settled, level)
    divider_errors = int(np.sum(ck4g[3:] == ck4g[2:-1]))
    divider_errors += int(np.sum(ck2g[3:] != np.where(ck4g[2:-1] == 1, 1 - ck2g[2:-1], ck2g[2:-1])))
    figures["divider_errors"] = divider_errors

    ck2g_rise = crossings(t, column(data, "ck2g"), level, "rise")
    ck2g_fall = crossings(t, column(data, "ck2g"), level, "fall")
    if ck2g_rise.size < 3 or ck2g_fall.size < 3:
        raise ValueError("ck2g has fewer than three periods")

    order_errors = 0
    nibbles_checked = 0
    q_delays = []
    for lane in ("d", "e"):
        flips = crossings(t, column(data, lane), level, "both")
        clk_to_q = delays(ck_l, flips, UI)
        if clk_to_q.size == 0:
            raise ValueError(f"{lane} never switched after a clock edge")
        if lane == "d":
            figures["clk_to_d_ps"] = float(np.max(clk_to_q)) * 1e12

        # the bit each deserialiser's first stage captures at each edge
        stream = bits_at(t, column(data, lane), ck_l - 0.05 * UI, level)
        reads = ck2g_rise[ck2g_rise > ck_l[4]]
        nibbles = [tuple(bits_at(t, column(data, f"{lane}q{k}"), reads, level)[j]
                         for k in range(4)) for j in range(reads.size)]
        last_index = [int(np.searchsorted(ck_l, read) - 1) for read in reads]
        errors, _ = nibble_order_errors(stream, nibbles, last_index)
        order_errors += errors
        nibbles_checked += len(nibbles)

        # every output transition, timed from the ck2g fall nearest to it
        for k in range(4):
            for time in crossings(t, column(data, f"{lane}q{k}"), level, "both"):
                if time < ck2g_fall[0] - UI:
                    continue
                nearest = ck2g_fall[np.argmin(np.abs(ck2g_fall - time))]
                q_delays.append(time - nearest)
    figures["order_errors"] = order_errors
    figures["nibbles"] = nibbles_checked
    if not q_delays:
        raise ValueError("no deserialiser output ever switched")
    figures["q_after_ck2g_fall_min_ps"] = float(np.min(q_delays)) * 1e12
    figures["q_after_ck2g_fall_max_ps"] = float(np.max(q_delays)) * 1e12

    # power over whole ck2g periods after start-up
    start, stop = ck2g_rise[1], ck2g_rise[-1]
    window = (t >= start) & (t <= stop)
    for block, name in supplies.items():
        current = column(data, name)
        average = np.trapezoid(current[window], t[window]) / (stop - start)
        figures[f"power_{block}_uw"] = float(average * vdd) * 1e6
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
