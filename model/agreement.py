#!/usr/bin/env python3
"""Model against the transistor lane: conditional eyes and eye centres from a lane run's waveforms."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, driver, lanedeck, measure, pulse, stateye  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402

# the lane bench's stimulus and window (benches/lane.py)
T_FIRST = 0.2e-9
LEAD_BITS = 24
SENT_BITS = 24 + 136 + 16
LINE_DELAY = 0.5e-9
MAX_STEP = 2e-12
SCAN_STEPS = 64


def centre_of_scan(phases, worse, flat=0.02):
    """Middle of the phases whose worse conditional eye lies within flat of the best."""
    if np.size(worse) != np.size(phases):
        raise LaneError("eye scan has another length than its phases")
    try:
        return float(np.asarray(phases)[pulse.flat_top_index(worse, flat)])
    except measure.MeasureError as err:
        raise LaneError(str(err)) from None


def waveform_centre(t, y, bits, first, count, t_first, phases):
    """Eye centre of a transient: sampling instant from each bit's launch with the widest worse eye.

    Bit k (first <= k < first + count) is launched at t_first + k UI.
    """
    sent = bits[first - 1:first + count]
    worse = []
    for phase in phases:
        values = measure.sample(t, y, t_first + (first + np.arange(count)) * UI + phase)
        worse.append(min(_eyes(np.concatenate(([np.nan], values)), sent)))
    return centre_of_scan(phases, worse), np.array(worse)


def read_lane(path):
    data = measure.read_wrdata(path)
    for name in ("time", "v(xlane.ck_s)", "v(xlane.outp)", "v(xlane.outn)"):
        measure.vector(data, name, str(path))
    return data


def lane_samples(t, y, edges, bits, t_first=T_FIRST):
    """Slicer input at each edge, and the sent-bit index of the first edge, aligned as the lane bench does."""
    ys = measure.sample(t, y, edges)
    return ys, lane_bench().align_samples(ys, bits)


def _eyes(values, bits):
    return (measure.conditional_eye(values, bits, 1), measure.conditional_eye(values, bits, 0))


def transistor_eyes(data, vdd, bits, t_first=T_FIRST, line_delay=stateye.LANE_DELAY, lead_bits=LEAD_BITS,
                    steps=SCAN_STEPS, flat=0.02):
    """Eyes at the ck_s 50 % crossing, and the eye centre by a scan of the sampling phase.

    The centre is given as the model gives it, from the launch of a bit at the driver
    to its sampling instant, so the two can be compared directly.
    """
    t = data["time"]
    y = data["v(xlane.outp)"] - data["v(xlane.outn)"]
    edges = measure.rising_edges(t, data["v(xlane.ck_s)"], vdd / 2)
    t_from = t_first + line_delay + lead_bits * UI
    edges = edges[(edges > t_from) & (edges < t[-1] - UI)]
    if edges.size < 64:
        raise LaneError(f"only {edges.size} sampling edges in the compared window")
    ys, first = lane_samples(t, y, edges, bits)
    n = min(ys.size, bits.size - first)
    sent = bits[first - 1:first + n]
    at_edge = _eyes(np.concatenate(([np.nan], ys[:n])), sent)

    # scan one UI either side of the edge
    offsets = np.arange(-steps, steps + 1) * UI / steps
    worse = []
    for offset in offsets:
        values = measure.sample(t, y, edges[:n] + offset)
        worse.append(min(_eyes(np.concatenate(([np.nan], values)), sent)))
    worse = np.array(worse)
    centre_offset = centre_of_scan(offsets, worse, flat)
    launch = t_first + (first + np.arange(n)) * UI
    edge_instant = float(np.median(edges[:n] - launch))
    return {"eye_plus": at_edge[0], "eye_minus": at_edge[1], "edge_s": edge_instant,
            "centre_s": edge_instant + centre_offset, "bits": int(n),
            "scan_offsets": offsets, "scan_worse": worse}


def nibble_streams(data, vdd, t_from):
    """d and e bits from the nibbles at each rising edge of ck2g after t_from, oldest first."""
    return lane_bench().nibble_bits(data, vdd, t_from)


def lane_bench():
    """benches/lane.py as a module, for its transient and nibble reader."""
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import lane  # noqa: PLC0415
    finally:
        sys.path.pop(0)
    return lane


def lane_transient(corner, codes, clock_delay, max_step=MAX_STEP):
    """The lane bench's transient, which idles the driver at the PRBS7 period's mean."""
    return lane_bench().transient(corner, codes, LINE_DELAY, clock_delay, max_step)


def nibble_latency_ui(data, vdd, bits, t_first=T_FIRST, lead_bits=LEAD_BITS):
    """UI from the ck_s edge that samples a bit to the ck2g edge that captures its nibble, for the
    oldest bit of a nibble (the longest), from a lane run's waveforms."""
    t = data["time"]
    t_from = t_first + LINE_DELAY + lead_bits * UI
    received = nibble_streams(data, vdd, t_from)
    _, _, offset = measure.compare_bits(bits, received["dout"], bits.size - 1, min_bits=127)
    captures = measure.rising_edges(t, measure.vector(data, "v(ck2g)", "lane"), vdd / 2)
    captures = captures[captures > t_from]
    edges = measure.rising_edges(t, data["v(xlane.ck_s)"], vdd / 2)
    edges = edges[edges > t_from]
    _, first = lane_samples(t, data["v(xlane.outp)"] - data["v(xlane.outn)"], edges, bits)
    latencies = []
    for nibble, capture in enumerate(captures):
        index = offset + 4 * nibble - first
        if 0 <= index < edges.size:
            latencies.append((capture - edges[index]) / UI)
    if len(latencies) < 8:
        raise LaneError("too few nibbles to measure the lane's latency")
    latencies = np.array(latencies)
    if np.ptp(latencies) > 0.2:
        raise LaneError(f"nibble latency moves by {np.ptp(latencies):.2f} UI over the run")
    return float(np.max(latencies))


def load_codes(path):
    return tomllib.loads(Path(path).read_text())


def model_at_lane(run, code, edge_s, correct=False, wiener=False):
    """Model eyes at its own centre and at the transistor lane's sampling instant."""
    line = stateye.lane_channel(run.freq, run.temp_c)
    if wiener:
        eyes = stateye.pattern_eyes(run, code, line)
    else:
        eyes = stateye.code_eyes(run, line, [code], stateye.CircuitChain(run, correct))[0]
    ys, _ = stateye.samples(eyes["t"], eyes["y"], edge_s)
    at_edge = stateye.conditional_eyes(ys, eyes["bits"])
    return {"centre_s": eyes["centre"], "eye_plus": eyes["eye_plus"], "eye_minus": eyes["eye_minus"],
            "edge_plus": at_edge[0], "edge_minus": at_edge[1], "t": eyes["t"], "y": eyes["y"]}


def agreement_pct(model_plus, model_minus, lane_plus, lane_minus):
    """Worse of the two relative differences of the conditional eyes, in percent."""
    if lane_plus <= 0 or lane_minus <= 0:
        raise LaneError("a transistor eye is closed, so no agreement can be given")
    return 100 * max(abs(model_plus - lane_plus) / lane_plus, abs(model_minus - lane_minus) / lane_minus)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lane", help="lane waveforms (default build/lane/CORNER/lane.txt)")
    parser.add_argument("--codes", default=str(ROOT / "tests" / "cases" / "codes_behavioural.toml"),
                        help="codes of the lane run (default the fixed codes of the behavioural lane)")
    parser.add_argument("--corrected", action="store_true", help="stage models with their correction filters")
    parser.add_argument("--wiener", action="store_true", help="Wiener stages (AC transfer, then DC transfer)")
    parser.add_argument("--latency", action="store_true", help="print the lane's nibble latency")
    parser.add_argument("--run-lane", action="store_true",
                        help="run the lane afresh, idling at the period mean and clocked at the model's centre")
    args = parser.parse_args(argv)
    corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "model" / "agreement" / args.corner)
    codes = load_codes(args.codes)
    run = blocks.extract(corner, corner.temp, corner.run_dir, dac_stand_in=True)
    if args.run_lane:
        line = stateye.lane_channel(run.freq, run.temp_c)
        chain = stateye.CircuitChain(run, args.corrected)
        centre = stateye.code_eyes(run, line, [codes["ctle"]], chain)[0]["centre"]
        delay = blocks.clock_source_delay(centre, run.clock_delay_s, T_FIRST)
        print(f"model centre {centre * 1e12:.1f} ps, clock path {run.clock_delay_s * 1e12:.1f} ps, "
              f"clock source delay {delay * 1e12:.1f} ps", file=sys.stderr)
        _, data = lane_transient(corner, codes, delay)
    else:
        lane_path = Path(args.lane) if args.lane else ROOT / "build" / "lane" / args.corner / "lane.txt"
        data = read_lane(lane_path)
    bits = driver.prbs7(SENT_BITS)
    if args.latency:
        print(f"corner {args.corner}: nibble latency {nibble_latency_ui(data, corner.vdd, bits):.2f} UI "
              "from the sampling edge of the oldest bit")
    lane = transistor_eyes(data, corner.vdd, bits)
    model = model_at_lane(run, codes["ctle"], lane["edge_s"], args.corrected, args.wiener)
    period = stateye.N_BITS * UI
    # centres compared within one UI of each other; whole UIs are latency
    shift = np.round((lane["centre_s"] - model["centre_s"]) / UI) * UI
    model_centre = model["centre_s"] + shift
    pct = agreement_pct(model["eye_plus"], model["eye_minus"], lane["eye_plus"], lane["eye_minus"])
    print(f"corner {args.corner}: transistor eyes {lane['eye_plus'] * 1e3:.1f} / {lane['eye_minus'] * 1e3:.1f} mV "
          f"at the ck_s edge ({lane['bits']} bits), model {model['eye_plus'] * 1e3:.1f} / "
          f"{model['eye_minus'] * 1e3:.1f} mV at its centre, agreement {pct:.1f} %")
    print(f"  model at the lane's sampling instant {model['edge_plus'] * 1e3:.1f} / {model['edge_minus'] * 1e3:.1f} mV")
    print(f"  centres: transistor {lane['centre_s'] * 1e12:.1f} ps, model {model_centre * 1e12:.1f} ps "
          f"(lane edge at {lane['edge_s'] * 1e12:.1f} ps), "
          f"difference {(model_centre - lane['centre_s']) * 1e12:+.1f} ps")
    del period
    return 0


if __name__ == "__main__":
    sys.exit(main())
