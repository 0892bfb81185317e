"""Loop and race margins of the DFE's selecting flip-flop, from transient waveforms.

Edges are 50 % crossings. Bit k is decided at ck_s edge k and taken by dfe_sel at ck_l edge k + 1, whose select (sp, and
sm its complement) then carries d[k] to the mux for bit k + 1.

Loop margin of bit k: the next ck_s edge (k + 2) less the time at which sp and sm have both
settled within 10 % of vdd of their new rails, after ck_s edge k + 1. Only bits that flip the
select count. A select that never settles is given a path of two UI.

Race margin at ck_l edge k: the time at which mb first moves 10 % of vdd toward its new rail,
less the time at which dfe_sel's local ckb has fallen under 10 % of vdd, which closes the
master's nmos pass gate (its pmos closes with ck itself). Both ends are taken on the safe side.
Edges after which mb does not move count for nothing, and so do edges that find mb still
between the bands, which are setup failures and show as bit errors and in the loop margin.
A run with bit errors and no edge left to judge gets a race margin of minus one UI.
"""

import numpy as np

from model.deser_timing import crossings

UI = 125e-12
BAND = 0.1
SIGNALS = ("vdd", "ck_s", "ck_l", "xsel.ckb", "xsel.sp", "xsel.sm", "xsel.mb", "d")


class LoopError(ValueError):
    pass


def signal(data, name):
    if name not in data:
        raise LoopError(f"waveform {name!r} missing, have {sorted(data)}")
    values = np.asarray(data[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise LoopError(f"waveform {name!r} holds values that are not numbers")
    return values


def rising(t, v, vdd, count, name):
    edges = crossings(t, v, vdd / 2, "rise")
    if edges.size < count:
        raise LoopError(f"{name} has {edges.size} rising edges, {count} needed")
    return edges


def settle_time(t, v, start, deadline, final, band):
    """When v settles within band of final after start.

    If v is inside the band at the deadline, this is its last entry before it; otherwise its
    first entry after it. None when it never enters.
    """
    distance = np.abs(v - final) - band
    inside_at_deadline = np.interp(deadline, t, distance) <= 0
    span = (t > start) & (t <= deadline) if inside_at_deadline else t > deadline
    idx = np.nonzero(span)[0]
    if idx.size == 0:
        return None
    if inside_at_deadline:
        outside = idx[distance[idx] > 0]
        if outside.size == 0:
            return start
        i = outside[-1]
        if i + 1 >= t.size:
            return None
    else:
        inside = idx[distance[idx] <= 0]
        if inside.size == 0:
            return None
        i = inside[0] - 1
    return t[i] + distance[i] / (distance[i] - distance[i + 1]) * (t[i + 1] - t[i])


def first_crossing(t, v, level, falling, start, stop):
    """First time in (start, stop] at which v passes level in the given direction, interpolated."""
    beyond = v < level if falling else v > level
    idx = np.nonzero(beyond & (t > start) & (t <= stop))[0]
    if idx.size == 0:
        return None
    i = idx[0]
    if i == 0 or beyond[i - 1]:
        return t[i]
    return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])


def loop_paths(data, bits, first):
    """Path from ck_s edge k + 1 to the select settled, and the margin to edge k + 2, per flipping bit.

    bits[k] is the expected decision at ck_s edge k; first is the index of the first bit measured.
    """
    t = signal(data, "time")
    vdd = float(np.median(signal(data, "vdd")))
    edges = rising(t, signal(data, "ck_s"), vdd, len(bits), "ck_s")
    sp = signal(data, "xsel.sp")
    sm = signal(data, "xsel.sm")
    results = []
    for k in range(first, len(bits) - 2):
        if bits[k] == bits[k - 1]:
            continue
        launch, deadline = edges[k + 1], edges[k + 2]
        limit = launch + 2 * UI
        settled = []
        for wave, final in ((sp, bits[k] * vdd), (sm, (1 - bits[k]) * vdd)):
            window = t <= limit
            settled.append(settle_time(t[window], wave[window], launch, deadline, final, BAND * vdd))
        if any(s is None for s in settled):
            path = 2 * UI
        else:
            path = max(settled) - launch
        results.append((k, path, deadline - launch - path))
    if not results:
        raise LoopError("no bit in the pattern flips the select")
    return results


def race_margins(data, first_edge, last_edge):
    """Race margin at each ck_l edge in first_edge..last_edge after which mb moves."""
    t = signal(data, "time")
    vdd = float(np.median(signal(data, "vdd")))
    edges = rising(t, signal(data, "ck_l"), vdd, last_edge + 1, "ck_l")
    ckb = signal(data, "xsel.ckb")
    mb = signal(data, "xsel.mb")
    band = BAND * vdd
    results = []
    for k in range(first_edge, last_edge + 1):
        edge = edges[k]
        stop = edge + UI / 2
        closed = first_crossing(t, ckb, band, True, edge, stop)
        if closed is None:
            raise LoopError(f"ckb does not fall under {BAND:.0%} of vdd within half a UI of ck_l edge {k}")
        before = float(np.interp(edge, t, mb))
        if band < before < vdd - band:
            continue
        if before > vdd / 2:
            moved = first_crossing(t, mb, before - band, True, edge, stop)
        else:
            moved = first_crossing(t, mb, before + band, False, edge, stop)
        if moved is not None:
            results.append((k, moved - closed))
    return results


def decided_bits(data, count, first):
    """d as held just before each ck_l edge k + 2, for the bits first..count-3; -1 when undecided."""
    t = signal(data, "time")
    vdd = float(np.median(signal(data, "vdd")))
    edges = rising(t, signal(data, "ck_l"), vdd, count, "ck_l")
    d = np.interp(edges[first + 2:count] - 2e-12, t, signal(data, "d"))
    return np.where(d > 0.8 * vdd, 1, np.where(d < 0.2 * vdd, 0, -1))


def loop_figures(data, bits, first):
    """Worst loop and race margins in ps and the bit errors of one run."""
    bits = [int(b) for b in bits]
    if first < 1 or first > len(bits) - 3:
        raise LoopError(f"first measured bit {first} outside 1..{len(bits) - 3}")
    paths = loop_paths(data, bits, first)
    races = race_margins(data, first + 1, len(bits) - 1)
    got = decided_bits(data, len(bits), first)
    errors = int(np.sum(got != np.asarray(bits[first:len(bits) - 2])))
    if races:
        race = min(m for _, m in races)
    elif errors:
        race = -UI
    else:
        raise LoopError("mb moves after no ck_l edge, yet every bit is right")
    return {"loop_margin_ps": min(m for _, _, m in paths) * 1e12,
            "loop_path_ps": max(p for _, p, _ in paths) * 1e12,
            "race_margin_ps": race * 1e12,
            "errors": errors}


def sweep_figures(runs):
    """Figures of the multiplier sweep: runs maps each multiplier to loop_figures of its run."""
    if not runs:
        raise LoopError("no run in the sweep")
    figures = {}
    first_fail = 0
    for multiplier in sorted(runs):
        run = runs[multiplier]
        figures[f"loop_margin_x{multiplier:g}_ps"] = run["loop_margin_ps"]
        figures[f"race_margin_x{multiplier:g}_ps"] = run["race_margin_ps"]
        figures[f"errors_x{multiplier:g}"] = run["errors"]
        failed = run["loop_margin_ps"] < 0 or run["race_margin_ps"] < 0 or run["errors"] > 0
        if failed and not first_fail:
            first_fail = multiplier
    figures["first_fail_multiplier"] = first_fail
    return figures


def read_tran(path):
    from model.deser_timing import read_tran as read
    try:
        return read(path)
    except (OSError, ValueError) as err:
        raise LoopError(str(err)) from None
