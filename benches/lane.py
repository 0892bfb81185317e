#!/usr/bin/env python3
"""Model and lane benches: block runs, the model, rx_ctrl trained on it, then the transistor lane on its codes."""

import argparse
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import channel, driver, lanedeck, measure  # noqa: E402
from model.agreement import agreement_pct, centre_of_scan  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

BEHAVIOURAL_CODES = ROOT / "tests" / "cases" / "codes_behavioural.toml"
CODE_KEYS = ("ctle", "thr_p", "thr_m", "thr_e", "trim_p", "trim_m", "trim_e")
LEAD_BITS = 24          # pattern history before the first compared bit
COMPARED_BITS = 112     # 132 bits compared, at least one whole PRBS7 period
LATENCY_BITS = 16       # slicer, selecting flip-flop and deserialiser
T_FIRST = 0.2e-9        # idle before bit 0
LINE_DELAY = 0.5e-9     # T line in place of the bulk delay
MAX_STEP = 2e-12
COLD, HOT = -40.0, 105.0
# The cable warms over minutes; 40000 words (80 us) is still about a million times faster. At
# 12000 words the CTLE code, stepping at its track shift, lagged one code behind at ss.
DRIFT_WORDS = 40000
PRBS_WORDS = 2000
# the code-step rows' corners, where the eye is smallest; the run with code steps goes beside the lane's own
STEP_CORNERS = ("tt", "ss_hot")


def log(text):
    print(text, file=sys.stderr)


def cpu_seconds():
    """CPU time of this process and of every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def load_codes(path):
    codes = tomllib.loads(Path(path).read_text())
    for key in CODE_KEYS:
        if key not in codes:
            raise LaneError(f"{path}: code {key} missing")
    return codes


def channel_text(corner, delay):
    return channel.spice_channel(corner.temp, delay=delay)


# Model: block runs, rx_ctrl trained on the bit model, statistical eye

def model_stage(corner, run_dir):
    """Every figure of the model bench, and the codes and eye centre for the lane at this corner.

    The blocks are simulated at the corner's own process and supply, at -40 C, at 105 C and at
    the corner's temperature, in this run. rx_ctrl is then trained on the bit model in Icarus.
    """
    from model import blocks, params, stateye, train

    run_dir = Path(run_dir)
    temps = sorted({COLD, HOT, float(corner.temp)})
    runs = params.extract_all(corner, run_dir, temps)
    by_temp = {run.temp_c: run for run in runs}
    lane_ui = params.LANE_UI
    set_main = params.assemble(corner.name, runs, lane_ui, source_note="model bench")
    main_path = run_dir / "params.json"
    params.write(main_path, set_main)
    logic_dir = run_dir / "logic"

    # tracking: trained at -40 C, drifted to 105 C in track, against a fresh training at 105 C
    drift = train.run(train.drift_spec(main_path, words=DRIFT_WORDS), logic_dir)
    tracking = train.drift_figures(main_path, drift)
    trained_cold = drift["steps"][0]
    fresh_hot = drift["steps"][2]
    for name, step in (("training at -40 C", trained_cold), ("fresh training at 105 C", fresh_hot)):
        if train.reg(step["registers"], train.STATUS) & 15 != train.TRACK:
            raise LaneError(f"{name} ended in {train.registers_text(step['registers'])}")
    tracked = all(state == train.TRACK for _, state in tracking["states"])
    tracking_pct = tracking["pct"] if tracked and tracking["errors"] == 0 else 0.0

    # codes at the corner's own temperature
    if float(corner.temp) == COLD:
        own_step = trained_cold
    elif float(corner.temp) == HOT:
        own_step = fresh_hot
    else:
        own_step = own_training(corner, main_path, logic_dir)
    lane_part = lane_model(corner, set_main, main_path, own_step, runs)

    # vertical margin at 105 C on the codes of the fresh training there
    hot_codes = train.lane_codes(fresh_hot)
    hot_report = stateye.eye_report(set_main, hot_codes, HOT)

    # 19 dB channel at 105 C, trained by the logic, errors counted by its PRBS7 checker
    hot_run = by_temp[HOT]
    set_long = params.assemble(corner.name, [hot_run], lane_ui,
                               line_for=lambda freq, temp: stateye.long_channel(freq, temp),
                               source_note="model bench, 19 dB channel")
    long_path = run_dir / "params_19db.json"
    params.write(long_path, set_long)
    long = train.train(long_path, temp=HOT, writes=train.SHORT_SETTLE, prbs_words=PRBS_WORDS, build_dir=logic_dir)
    long_state = train.reg(long["steps"][0]["registers"], train.STATUS) & 15
    long_errors, long_words = train.prbs_counts(long["steps"][1]["registers"])
    if long_state != train.TRACK or long_words == 0:
        # no lock or no training counts every bit of the window as wrong
        long_errors, long_words = 16 * PRBS_WORDS, PRBS_WORDS

    figures = {
        "tracking_pct": tracking_pct,
        "tracking_margin_mv": tracking["margin_mv"], "fresh_margin_mv": tracking["fresh_mv"],
        "drift_prbs_errors": tracking["errors"], "drift_prbs_words": tracking["checked"],
        "vmargin_mv": hot_report["stat_margin"]["worst"] * 1e3,
        "errors_19db": long_errors, "bits_19db": 16 * long_words,
        "loss_19db_db": stateye.scaled_loss_db(stateye.long_cable_scale(19.0), HOT),
    }
    figures.update(lane_part["figures"])
    log(stateye.margin_text(hot_report))
    return dict(lane_part, figures=figures)


def own_training(corner, main_path, logic_dir, words=None):
    """rx_ctrl trained from reset on the bit model at the corner's temperature; its first step."""
    from model import train
    limit = {} if words is None else {"words": words}
    own = train.train(main_path, temp=float(corner.temp), writes=train.SHORT_SETTLE, prbs_words=PRBS_WORDS,
                      build_dir=logic_dir, **limit)
    own_step = own["steps"][0]
    if train.reg(own_step["registers"], train.STATUS) & 15 != train.TRACK:
        raise LaneError(f"training at {corner.temp} C ended in {train.registers_text(own_step['registers'])}")
    return own_step


def lane_model(corner, set_main, main_path, own_step, runs):
    """Codes of a training at the corner's temperature, with the model's eye, centre and clock path on them."""
    from model import stateye, train
    temp = float(corner.temp)
    codes = train.lane_codes(own_step)
    report = stateye.eye_report(set_main, codes, temp)
    temps = [run.temp_c for run in runs]
    path_delay = float(np.interp(temp, temps, [run.clock_delay_s for run in runs]))
    theta = stateye.thresholds(stateye.at_temperature(set_main, temp), codes)
    figures = {
        "model_eye_plus_mv": report["eye_plus_v"] * 1e3, "model_eye_minus_mv": report["eye_minus_v"] * 1e3,
        "model_centre_ps": report["centre_s"] * 1e12, "clock_path_ps": path_delay * 1e12,
        "latency_words": set_main["latency_words"],
    }
    figures.update({f"code_{key}": codes[key] for key in CODE_KEYS})
    return {"figures": figures, "codes": codes, "centre": report["centre_s"], "path_delay": path_delay,
            "eye_plus": report["eye_plus_v"], "eye_minus": report["eye_minus_v"], "theta_e": theta["error"],
            "params": main_path}


def lane_stage(corner, run_dir, drifted=False):
    """Codes, model eye, centre and clock path for the lane, without the model bench's other figures.

    At 25 C and -40 C the blocks are simulated at the corner's temperature alone and rx_ctrl is
    trained there. This gives the model bench's codes, because a one-temperature set holds the same
    slice as the wider one and the first step of the model bench's drift run is the same training
    (we keep its word limit at -40 C). At 105 C the model bench takes the fresh training after the
    drift, which starts where the cold training and the drift left the noise and the pattern, so
    that corner keeps both temperatures and the drift run. With drifted the lane takes the codes
    that tracking reached at the end of that drift instead.
    """
    from model import params, train

    run_dir = Path(run_dir)
    temp = float(corner.temp)
    if drifted and temp != HOT:
        raise LaneError(f"the drift ends at {HOT:g} C, and corner {corner.name} is at {temp:g} C")
    temps = [COLD, HOT] if temp == HOT else [temp]
    runs = params.extract_all(corner, run_dir, temps)
    set_main = params.assemble(corner.name, runs, params.LANE_UI, source_note="lane bench")
    main_path = run_dir / "params.json"
    params.write(main_path, set_main)
    logic_dir = run_dir / "logic"

    if temp == HOT:
        drift = train.run(train.drift_spec(main_path, words=DRIFT_WORDS), logic_dir)
        fresh_hot = drift["steps"][2]
        if train.reg(fresh_hot["registers"], train.STATUS) & 15 != train.TRACK:
            raise LaneError(f"fresh training at 105 C ended in {train.registers_text(fresh_hot['registers'])}")
        own_step = fresh_hot
    elif temp == COLD:
        own_step = own_training(corner, main_path, logic_dir, words=train.drift_spec(main_path)["steps"][0]["words"])
    else:
        own_step = own_training(corner, main_path, logic_dir)
    if not drifted:
        return lane_model(corner, set_main, main_path, own_step, runs)

    drift_step, tracking = drift_end(corner, main_path, drift, run_dir)
    part = lane_model(corner, set_main, main_path, drift_step, runs)
    return dict(part, figures={**part["figures"], **tracking})


def drift_end(corner, main_path, drift, run_dir):
    """The drift step of a drift run, its tracking figures, and the run saved for its plot."""
    import json

    from model import train
    figures = train.drift_figures(main_path, drift)
    if any(state != train.TRACK for _, state in figures["states"]) or figures["errors"] or not figures["checked"]:
        raise LaneError(f"the drift left track or failed its PRBS7 count (states {figures['states']}, "
                        f"{figures['errors']} errors in {figures['checked']} words)")
    (Path(run_dir) / "drift.json").write_text(json.dumps(dict(drift, params=str(main_path), corner=corner.name)))
    log(f"fresh training at 105 C: codes {train.lane_codes(drift['steps'][2])}")
    return drift["steps"][1], {"tracking_pct": figures["pct"], "tracking_margin_mv": figures["margin_mv"],
                               "fresh_margin_mv": figures["fresh_mv"], "drift_prbs_errors": figures["errors"],
                               "drift_prbs_words": figures["checked"]}


# Transient

def transient(corner, codes, delay, clock_delay, max_step=MAX_STEP):
    n_bits = LEAD_BITS + COMPARED_BITS + LATENCY_BITS
    bits = driver.prbs7(n_bits)
    t_stop = T_FIRST + delay + n_bits * UI + 0.3e-9
    # idle at the period's mean, where the coupling capacitor sits once the pattern has run for long
    idle = driver.idle_level(driver.prbs7(driver.PRBS7_PERIOD))
    probes = (["v(xlane.ck_s)", "v(xlane.outp)", "v(xlane.outn)", "v(ck2g)"]
              + [f"v(dout{i})" for i in range(4)] + [f"v(eout{i})" for i in range(4)] + ["i(vsup)"])
    deck = lanedeck.bench_parts(corner, codes, channel_text(corner, delay)) + f"""
{driver.pwl_text(bits, ui=UI, t0=T_FIRST, name="vdrv", node="drv", idle=idle)}
{lanedeck.clock_source(clock_delay)}
* probes only, or ngspice holds all 2850 unknowns at every step (340 MB)
.save {" ".join(probes)}
.tran 0.5p {t_stop:.4e} 0 {max_step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata lane.txt {" ".join(probes)}
.endc
.end
"""
    data = measure.read_wrdata(lanedeck.run_ngspice(deck, "lane", corner.run_dir, "lane.txt"))
    t = measure.vector(data, "time", "lane")
    if t[-1] < t_stop * 0.999:
        raise LaneError(f"transient stopped at {t[-1]:.3e} s of {t_stop:.3e} s")
    return bits, data


def nibble_values(data, vdd, t_from):
    """Data and error nibbles at the rising edges of ck2g, q0 the oldest bit."""
    t = data["time"]
    edges = measure.rising_edges(t, measure.vector(data, "v(ck2g)", "lane"), vdd / 2)
    edges = edges[edges > t_from]
    if edges.size < 8:
        raise MeasureError("fewer than 8 rising edges of ck2g in the compared window")
    out = {}
    for stream in ("dout", "eout"):
        columns = [measure.logic_levels(measure.sample(t, measure.vector(data, f"v({stream}{i})", "lane"), edges), vdd)
                   for i in range(4)]
        out[stream] = np.stack(columns, axis=1)
    return out


def nibble_bits(data, vdd, t_from):
    return {stream: measure.nibbles_to_bits(levels) for stream, levels in nibble_values(data, vdd, t_from).items()}


def nibbles_as_codes(levels):
    """4-bit values of nibble rows, bit i from column i; a row with an unknown level fails."""
    levels = np.asarray(levels)
    if levels.ndim != 2 or levels.shape[1] != 4 or np.any((levels != 0) & (levels != 1)):
        raise MeasureError("nibbles must be rows of four levels, each 0 or 1")
    return (levels * (1 << np.arange(4))).sum(axis=1).astype(int)


def slicer_samples(data, vdd, t_from):
    t = data["time"]
    edges = measure.rising_edges(t, measure.vector(data, "v(xlane.ck_s)", "lane"), vdd / 2)
    edges = edges[(edges > t_from) & (edges < t[-1])]
    y = measure.sample(t, data["v(xlane.outp)"] - data["v(xlane.outn)"], edges)
    return edges, y


def slicer_by_bit(data, vdd, t_from, bits):
    """Slicer input at each ck_s edge, by sent bit (nan where none was taken), with the edges and the
    sent-bit index of the first sample."""
    times, y = slicer_samples(data, vdd, t_from)
    first = align_samples(y, bits)
    n = min(y.size, bits.size - first)
    y_by_bit = np.full(bits.size, np.nan)
    y_by_bit[first:first + n] = y[:n]
    return times, y_by_bit, first


def align_samples(y, bits):
    """Sent-bit index of the first slicer sample, found by correlation."""
    symbols = 2.0 * bits - 1.0
    best = None
    for offset in range(bits.size - 64):
        n = min(y.size, bits.size - offset)
        score = float(np.dot(y[:n], symbols[offset:offset + n])) / n
        if best is None or score > best[0]:
            best = (score, offset)
    if best is None or best[0] <= 0:
        raise MeasureError("slicer samples do not follow the sent bits at any offset")
    return best[1]


def error_separation(y, e):
    """Fewest mismatches of e = (y > threshold) over every threshold, and the threshold.

    An undecided e (-1) is a mismatch at every threshold. Returns (mismatches, threshold, ones,
    zeros); the threshold is the median of the cuts that tie for the fewest, each halfway between
    its two samples, and infinite when calling every sample one level is as good as any cut.
    """
    order = np.argsort(y, kind="stable")
    ys, es = y[order], e[order]
    ones = (es == 1).astype(int)
    zeros = (es == 0).astype(int)
    # cut j puts samples 0..j-1 below the threshold and j.. above it
    ones_below = np.concatenate(([0], np.cumsum(ones)))
    zeros_above = np.concatenate((np.cumsum(zeros[::-1])[::-1], [0]))
    cuts = ones_below + zeros_above
    # no cut between equal samples
    cuts[1:-1][ys[1:] == ys[:-1]] = ys.size + 1
    best = int(cuts.min())
    tied = np.flatnonzero(cuts == best)
    if tied[0] == 0 or tied[-1] == ys.size:
        threshold = np.inf
    else:
        threshold = float(np.median(0.5 * (ys[tied - 1] + ys[tied])))
    undecided = int(np.count_nonzero(es < 0))
    return best + undecided, float(threshold), int(ones.sum()), int(zeros.sum())


def error_distance(y, e):
    """Least total distance (V) from one threshold of the samples that e contradicts, and a constant guess's.

    A one below the threshold, a zero above it and an undecided e (-1) on either side each cost their
    sample's distance from the threshold, so a slicer that wavers just at its threshold costs little
    while a bit taken from another slot costs the distance to its level. The cost is convex and
    piecewise linear in the threshold with its corners at the samples, so the samples are the only
    thresholds tried, the lowest and highest of them being the constant guesses. Returns (cost,
    constant), the constant being the cheaper of the two guesses.
    """
    ys = np.sort(y)
    below = y[np.newaxis, :] < ys[:, np.newaxis]         # row: threshold, column: sample
    above = y[np.newaxis, :] > ys[:, np.newaxis]
    wrong = ((e == 1)[np.newaxis, :] & below) | ((e == 0)[np.newaxis, :] & above) | (e < 0)[np.newaxis, :]
    cost = np.where(wrong, np.abs(y[np.newaxis, :] - ys[:, np.newaxis]), 0.0).sum(axis=1)
    return float(cost.min()), float(min(cost[0], cost[-1]))


ERROR_MIN_PAIRS = 32        # slicer samples with an e bit, at every offset tried
ERROR_MIN_PLACED = 2        # e decisions that the winner's threshold places beyond a constant guess
ERROR_WINNER_SHARE = 0.5    # the winner misses at most this share of what a constant guess misses
ERROR_RIVAL_GAP = 0.5       # and every other offset misses a share larger by this much


def _clear_winner(ranked, key):
    """Whether the first of ranked meets both bars on key: its own share, and every other's gap to it."""
    best = ranked[0]
    return best[key] <= ERROR_WINNER_SHARE and all(s[key] >= best[key] + ERROR_RIVAL_GAP for s in ranked[1:])


def error_stream_offset(y_by_bit, received, centre, span=4):
    """Offset of the e stream, by the best one-threshold separation of e against the slicer input.

    y_by_bit[k] is the slicer input sampled for sent bit k (nan where none was taken) and
    received[i] is e (0, 1, or -1 undecided) for sent bit offset + i. Each offset within span of
    centre is scored twice against a constant guess, so the model's threshold is not needed: by
    the count of decisions that its best threshold contradicts, and by their distance from the
    threshold (error_distance). A winner must beat the constant guess clearly while no other
    offset comes near it. The count decides first; where decisions that waver within a few mV of
    the threshold hide the offset from it, the distance places the stream, and only on the offset
    that the count also ranks first. A tie, a conflict or a weak minimum raises MeasureError.
    Returns a dict with offset, mismatches, compared, threshold (V, at the fewest mismatches),
    ones, placed_by ("count" or "distance") and the score of every offset.
    """
    y_by_bit = np.asarray(y_by_bit)
    received = np.asarray(received)
    if y_by_bit.ndim != 1 or received.ndim != 1 or not np.issubdtype(y_by_bit.dtype, np.floating):
        raise MeasureError("slicer samples and e must be one-dimensional, the samples in volts")
    if not np.all(np.isin(received, (-1, 0, 1))):
        raise MeasureError("e bits must be 0, 1 or -1")
    if np.any(np.isinf(y_by_bit)):
        raise MeasureError("a slicer sample is infinite")

    scores = {}
    for offset in range(max(0, centre - span), centre + span + 1):
        n = min(received.size, y_by_bit.size - offset)
        y = y_by_bit[offset:offset + max(n, 0)]
        e = received[:max(n, 0)]
        use = ~np.isnan(y)
        if np.count_nonzero(use) < ERROR_MIN_PAIRS:
            raise MeasureError(f"fewer than {ERROR_MIN_PAIRS} slicer samples with an e bit at offset {offset}")
        mismatches, threshold, ones, zeros = error_separation(y[use], e[use])
        distance, constant_distance = error_distance(y[use], e[use])
        undecided = int(np.count_nonzero(e[use] < 0))
        # a constant guess of the commoner level
        constant = min(ones, zeros) + undecided
        scores[offset] = {"offset": offset, "mismatches": mismatches, "compared": int(np.count_nonzero(use)),
                          "threshold": threshold, "ones": ones, "zeros": zeros, "constant": constant,
                          "share": mismatches / constant if constant else 1.0,
                          "distance_share": distance / constant_distance if constant_distance > 0 else 1.0}

    ranked = sorted(scores.values(), key=lambda s: s["mismatches"] / s["compared"])
    best, rival = ranked[0], ranked[1] if len(ranked) > 1 else None
    table = ", ".join(f"{s['offset']}: {s['mismatches']}/{s['compared']} ({s['distance_share']:.2f})"
                      for s in scores.values())
    if rival is not None and rival["mismatches"] * best["compared"] == best["mismatches"] * rival["compared"]:
        raise MeasureError(f"e stream offsets {best['offset']} and {rival['offset']} tie ({table})")
    if best["constant"] - best["mismatches"] < ERROR_MIN_PLACED:
        raise MeasureError(f"e holds {best['ones']} ones and {best['zeros']} zeros at offset {best['offset']}, "
                           f"too few of one level to place it ({table})")
    if _clear_winner(ranked, "share"):
        return dict(best, placed_by="count", scores=scores)
    by_distance = sorted(scores.values(), key=lambda s: s["distance_share"])
    if by_distance[0] is best and _clear_winner(by_distance, "distance_share"):
        return dict(best, placed_by="distance", scores=scores)
    if best["share"] > ERROR_WINNER_SHARE:
        raise MeasureError(f"no offset separates e by the slicer input ({table})")
    close = [s["offset"] for s in ranked[1:] if s["share"] < best["share"] + ERROR_RIVAL_GAP]
    raise MeasureError(f"e stream offset {best['offset']} has rivals at {close} ({table})")


def threshold_gap_mv(lane_threshold, model_threshold):
    """Distance in mV of the lane's error threshold from the model's, or None where the lane's is unknown."""
    if lane_threshold is None:
        return None
    values = np.array([lane_threshold, model_threshold], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"error thresholds must be finite, got {lane_threshold!r} and {model_threshold!r}")
    return float(abs(values[0] - values[1]) * 1e3)


def eye_centre_scan(t, y, edges, bits, first, steps=64, flat=0.02):
    """Sampling instant, from the launch of a bit at the driver, with the widest worse conditional eye.

    The scan runs one UI either side of the ck_s edges; the middle of the phases within flat of the
    best is taken, as the model does.
    """
    n = min(edges.size, bits.size - first)
    sent = bits[first - 1:first + n]
    offsets = np.arange(-steps, steps + 1) * UI / steps
    worse = []
    for offset in offsets:
        values = np.concatenate(([np.nan], measure.sample(t, y, edges[:n] + offset)))
        worse.append(min(measure.conditional_eye(values, sent, 1), measure.conditional_eye(values, sent, 0)))
    launch = T_FIRST + (first + np.arange(n)) * UI
    edge = float(np.median(edges[:n] - launch))
    return edge + centre_of_scan(offsets, worse, flat), edge


def measure_lane(corner, bits, data, model, delay, with_energy=True, min_bits=127):
    vdd = corner.vdd
    t_from = T_FIRST + delay + LEAD_BITS * UI
    nibbles = nibble_values(data, vdd, t_from)
    received = {stream: measure.nibbles_to_bits(levels) for stream, levels in nibbles.items()}
    errors, compared, offset_d = measure.compare_bits(bits, received["dout"], bits.size - 1, min_bits=min_bits)

    times, y_by_bit, first = slicer_by_bit(data, vdd, t_from, bits)
    sampled = ~np.isnan(y_by_bit)
    eye_plus = measure.conditional_eye(y_by_bit[sampled], bits[sampled], 1)
    eye_minus = measure.conditional_eye(y_by_bit[sampled], bits[sampled], 0)
    centre, edge = eye_centre_scan(data["time"], data["v(xlane.outp)"] - data["v(xlane.outn)"], times, bits, first)

    # error slicer: e[k] must leave in the same nibble slot as d[k]
    # Its threshold is found from e itself, because the model's can sit several mV off the lane's.
    # A stream that singles out no offset leaves the row without a figure, which fails it.
    try:
        e_stream = error_stream_offset(y_by_bit, received["eout"], offset_d)
    except MeasureError as err:
        log(f"lane: e stream against the slicer input: {err}")
        e_stream = {"offset": None, "mismatches": None, "compared": None, "threshold": None, "ones": None}
    else:
        log(f"e stream placed by its {e_stream['placed_by']}; mismatches and distance shares by offset from d: "
            + ", ".join(f"{offset - offset_d:+d}: {s['mismatches']}/{s['compared']} ({s['distance_share']:.2f})"
                        for offset, s in e_stream["scores"].items()))

    energy = None
    if with_energy:
        window_start = times[0]
        window_stop = window_start + compared * UI
        current = -measure.vector(data, "i(vsup)", "lane")
        energy = measure.energy_per_bit_pj(data["time"], current, vdd, window_start,
                                           min(window_stop, data["time"][-1]), compared)

    # centres are compared within one UI; whole UIs are latency
    model_centre = model["centre"] + np.round((centre - model["centre"]) / UI) * UI
    figures = {
        "errors": errors, "bits": compared,
        "eye_plus_mv": eye_plus * 1e3, "eye_minus_mv": eye_minus * 1e3,
        "energy_pj": energy,
        "agreement_pct": agreement_pct(model["eye_plus"], model["eye_minus"], eye_plus, eye_minus),
        "error_offset_bits": None if e_stream["offset"] is None else e_stream["offset"] - offset_d,
        "error_mismatches": e_stream["mismatches"], "error_bits_compared": e_stream["compared"],
        "error_ones": e_stream["ones"],
        "error_threshold_mv": None if e_stream["threshold"] is None else e_stream["threshold"] * 1e3,
        "model_theta_e_mv": model["theta_e"] * 1e3,
        "error_threshold_gap_mv": threshold_gap_mv(e_stream["threshold"], model["theta_e"]),
        "lane_centre_ps": centre * 1e12, "lane_edge_ps": edge * 1e12,
        "centre_difference_ps": (model_centre - centre) * 1e12,
    }
    return figures, nibbles


def replay_figures(nibbles, bench_errors, build_dir):
    """The lane's nibbles through rx_ctrl's PRBS7 checker in Icarus (SR-4)."""
    from model import train
    result = train.replay(nibbles_as_codes(nibbles["dout"]), nibbles_as_codes(nibbles["eout"]), build_dir)
    lock, errors, words = result["lock"], result["errors"], result["words"]
    if not lock or words == 0:
        raise LaneError("rx_ctrl's PRBS7 checker did not lock on the lane's nibbles")
    # the checker sees only whole words after its lock, so it can agree with an error-free bench only
    return {"replay_errors": errors, "replay_bits": 16 * words,
            "replay_disagrees": int((errors == 0) != (bench_errors == 0))}


def plot_eye(path, data, corner, delay):
    """Slicer input folded over two UI around the sampling instants of the compared bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    y = data["v(xlane.outp)"] - data["v(xlane.outn)"]
    t_from = T_FIRST + delay + LEAD_BITS * UI
    edges = measure.rising_edges(t, data["v(xlane.ck_s)"], corner.vdd / 2)
    edges = edges[(edges > t_from) & (edges < t[-1] - UI)]
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    grid = np.linspace(-UI, UI, 161)
    for edge in edges[::2]:
        ax.plot(grid * 1e12, np.interp(edge + grid, t, y) * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from sampling instant (ps)")
    ax.set_ylabel("slicer input (mV)")
    ax.set_title(f"transistor lane, {corner.name}, {edges.size} bits", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def behavioural_model(corner, codes, delay):
    """Clock phase of the behavioural stand-ins from their small-signal pattern response and
    their own clock path, which a short transient measures."""
    model = lanedeck.pattern_eye(corner, codes, channel_text(corner, delay))
    source_delay = 100e-12
    deck = lanedeck.bench_parts(corner, codes, channel_text(corner, delay)) + f"""
vdrv drv 0 dc 0.6
{lanedeck.clock_source(source_delay)}
.tran 0.5p 1n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(xlane.ck_s)
.endc
.end
"""
    data = measure.read_wrdata(lanedeck.run_ngspice(deck, "clock", corner.run_dir, "clock.txt"))
    t = measure.vector(data, "time", "clock")
    edges = measure.rising_edges(t, measure.vector(data, "v(xlane.ck_s)", "clock"), corner.vdd / 2)
    # an edge after the buffers have settled; only the phase within the UI matters
    later = edges[edges > 0.5e-9]
    if later.size == 0:
        raise LaneError("no rising edge of ck_s in the clock run")
    source_mid = source_delay + (lanedeck.CLOCK_EDGE_1090 / 0.8) / 2
    theta = codes["thr_e"] * codes["thr_step_mv"] * 1e-3
    return {"centre": model["centre"], "path_delay": float((later[-1] - source_mid) % UI),
            "eye_plus": model["eye_plus"], "eye_minus": model["eye_minus"], "theta_e": theta}


def step_figures(corner, model, delay, clock_delay):
    """The run with code steps beside the lane's own; a failed step run leaves its rows without figures."""
    sys.modules.setdefault("lane", sys.modules[__name__])
    import code_step
    import code_step_lane
    try:
        return code_step_lane.run_steps(corner, model, delay, clock_delay)
    except (code_step_lane.StepLaneError, code_step.CodeStepError, LaneError, MeasureError) as err:
        log(f"lane: run with code steps: {err}")
        return {}


def print_figures(figures):
    for name, value in figures.items():
        if value is None:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--model-only", action="store_true", help="the model bench: stop before the transistor lane")
    parser.add_argument("--stage-only", action="store_true",
                        help="the lane's own model stage at the corner's temperature, without the transient")
    parser.add_argument("--behavioural", action="store_true",
                        help="behavioural stand-ins in place of the cells, on the codes of tests/cases")
    parser.add_argument("--bulk", action="store_true", help="whole bulk delay of the line in place of 0.5 ns")
    parser.add_argument("--plot", help="write a PNG of the slicer input around the sampling instants")
    parser.add_argument("--max-step", type=float, help="largest transient step, s")
    parser.add_argument("--no-steps", action="store_true", help="leave out the run with code steps")
    parser.add_argument("--drifted", action="store_true",
                        help="at a 105 C corner, the lane on the codes that tracking reached after the drift "
                             "from -40 C, and the drift saved as drift.json")
    args = parser.parse_args(argv)
    if args.drifted and (args.model_only or args.behavioural):
        raise LaneError("--drifted runs the transistor lane; it takes neither --model-only nor --behavioural")

    # the behavioural flip-flops are ideal switches and need the finer step
    default_step = 1e-12 if args.behavioural else MAX_STEP
    if args.max_step is None:
        args.max_step = default_step
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        tag = (args.corner + ("_model" if args.model_only else "") + ("_stage" if args.stage_only else "")
               + ("_behavioural" if args.behavioural else "")
               + ("_bulk" if args.bulk else "") + ("_drifted" if args.drifted else "")
               + ("" if args.max_step == default_step else f"_step{args.max_step * 1e12:g}"))
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "lane" / tag, args.behavioural)
    elif args.behavioural:
        raise LaneError("behavioural stand-ins never run under signoff")
    delay = channel.bulk_delay_s(corner.temp) if args.bulk else LINE_DELAY

    start = cpu_seconds()
    if args.behavioural:
        codes = load_codes(BEHAVIOURAL_CODES)
        model = behavioural_model(corner, codes, delay)
        figures = {}
    elif args.drifted:
        model = lane_stage(corner, corner.run_dir, drifted=True)
        codes = model["codes"]
        figures = dict(model["figures"])
    else:
        model = (model_stage if args.model_only else lane_stage)(corner, corner.run_dir)
        codes = model["codes"]
        figures = dict(model["figures"])
    figures["model_cpu_s"] = cpu_seconds() - start
    if args.model_only or args.stage_only:
        print_figures(figures)
        return 0

    from model import blocks
    clock_delay = blocks.clock_source_delay(model["centre"], model["path_delay"], T_FIRST)
    log(f"model eye centre {model['centre'] * 1e12:.1f} ps, clock path {model['path_delay'] * 1e12:.1f} ps, "
        f"clock source delay {clock_delay * 1e12:.1f} ps, codes {codes}")
    steps = corner.name in STEP_CORNERS and not args.behavioural and not args.no_steps
    with ThreadPoolExecutor(1) as pool:
        lane_run = pool.submit(transient, corner, codes, delay, clock_delay, args.max_step)
        if steps:
            figures.update(step_figures(corner, model, delay, clock_delay))
        bits, data = lane_run.result()
    figures["lane_cpu_s"] = lanedeck.RUN_CPU_S["lane"]
    # behavioural stand-ins draw no supply current
    lane_figures, nibbles = measure_lane(corner, bits, data, model, delay, with_energy=not args.behavioural)
    figures.update(lane_figures)
    if not args.behavioural:
        figures.update(replay_figures(nibbles, figures["errors"], corner.run_dir / "replay"))
    if args.plot:
        plot_eye(args.plot, data, corner, delay)
    figures["clock_delay_ps"] = clock_delay * 1e12
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as err:
        log(f"lane: {err}")
        sys.exit(1)
