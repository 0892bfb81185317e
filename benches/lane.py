#!/usr/bin/env python3
"""Lane bench: PRBS7 through driver, channel, pad and the whole lane on transistors."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, driver, lanedeck, measure, pulse  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CODES = ROOT / "model" / "codes_tt.toml"
LEAD_BITS = 24          # pattern history before the first compared bit
COMPARED_BITS = 136     # at least one whole PRBS7 period
LATENCY_BITS = 16       # slicer, selecting flip-flop and deserialiser
T_FIRST = 0.2e-9        # idle before bit 0
LINE_DELAY = 0.5e-9     # T line in place of the bulk delay
MAX_STEP = 2e-12


def log(text):
    print(text, file=sys.stderr)


def load_codes(path=CODES):
    codes = tomllib.loads(Path(path).read_text())
    for key in ("ctle", "thr_p", "thr_m", "thr_e", "trim_p", "trim_m", "trim_e", "thr_step_mv", "aperture_ps"):
        if key not in codes:
            raise LaneError(f"{path}: code {key} missing")
    return codes


def channel_text(corner, delay):
    return channel.spice_channel(corner.temp, delay=delay)


# Clock path

def clock_path_delay(corner, codes, delay):
    """From the bench clock source's 50% point to the +h1 slicer's ck_s 50% point."""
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
    source_mid = source_delay + (lanedeck.CLOCK_EDGE_1090 / 0.8) / 2
    # an edge after the buffers have settled; only the phase within the UI matters
    later = edges[edges > 0.5e-9]
    if later.size == 0:
        raise LaneError("no rising edge of ck_s in the clock run")
    return float((later[-1] - source_mid) % UI)


# Transient

def transient(corner, codes, delay, clock_delay, max_step=MAX_STEP):
    n_bits = LEAD_BITS + COMPARED_BITS + LATENCY_BITS
    bits = driver.prbs7(n_bits)
    t_stop = T_FIRST + delay + n_bits * UI + 0.3e-9
    probes = (["v(xlane.ck_s)", "v(xlane.outp)", "v(xlane.outn)", "v(ck2g)"]
              + [f"v(dout{i})" for i in range(4)] + [f"v(eout{i})" for i in range(4)] + ["i(vsup)"])
    deck = lanedeck.bench_parts(corner, codes, channel_text(corner, delay)) + f"""
{driver.pwl_text(bits, ui=UI, t0=T_FIRST, name="vdrv", node="drv")}
{lanedeck.clock_source(clock_delay)}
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


def nibble_bits(data, vdd, t_from):
    t = data["time"]
    edges = measure.rising_edges(t, measure.vector(data, "v(ck2g)", "lane"), vdd / 2)
    edges = edges[edges > t_from]
    if edges.size < 8:
        raise MeasureError("fewer than 8 rising edges of ck2g in the compared window")
    out = {}
    for stream in ("dout", "eout"):
        columns = [measure.logic_levels(measure.sample(t, measure.vector(data, f"v({stream}{i})", "lane"), edges), vdd)
                   for i in range(4)]
        out[stream] = measure.nibbles_to_bits(np.stack(columns, axis=1))
    return out


def slicer_samples(data, vdd, aperture, t_from):
    t = data["time"]
    edges = measure.rising_edges(t, measure.vector(data, "v(xlane.ck_s)", "lane"), vdd / 2) + aperture
    edges = edges[(edges > t_from) & (edges < t[-1])]
    y = measure.sample(t, data["v(xlane.outp)"] - data["v(xlane.outn)"], edges)
    return edges, y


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


def error_stream_offset(expected, clear, received, centre, span=4):
    """Offset of the e stream, by the fewest mismatches on samples clear of the threshold.

    expected[k] and clear[k] are indexed by sent bit; received[i] is e for
    sent bit offset + i. Returns (offset, mismatches, bits compared).
    """
    best = None
    for offset in range(max(0, centre - span), centre + span + 1):
        n = min(received.size, expected.size - offset)
        if n <= 0:
            continue
        use = clear[offset:offset + n] & (received[:n] >= 0)
        mismatches = int(np.count_nonzero(received[:n][use] != expected[offset:offset + n][use]))
        if best is None or mismatches < best[1]:
            best = (offset, mismatches, int(np.count_nonzero(use)))
    if best is None or best[2] < 32:
        raise MeasureError("too few error-slicer samples clear of the threshold")
    return best


def measure_lane(corner, codes, bits, data, model, delay, with_energy=True):
    vdd = corner.vdd
    t_from = T_FIRST + delay + LEAD_BITS * UI
    received = nibble_bits(data, vdd, t_from)
    errors, compared, offset_d = measure.compare_bits(bits, received["dout"], bits.size - 1, min_bits=127)

    # slicer input at each sampling instant, by sent bit
    times, y = slicer_samples(data, vdd, codes["aperture_ps"] * 1e-12, t_from)
    first = align_samples(y, bits)
    n = min(y.size, bits.size - first)
    y_by_bit = np.full(bits.size, np.nan)
    y_by_bit[first:first + n] = y[:n]
    sampled = ~np.isnan(y_by_bit)
    eye_plus = measure.conditional_eye(y_by_bit[sampled], bits[sampled], 1)
    eye_minus = measure.conditional_eye(y_by_bit[sampled], bits[sampled], 0)

    # error slicer: e[k] must leave in the same nibble slot as d[k]
    theta = codes["thr_e"] * codes["thr_step_mv"] * 1e-3
    expected_e = (np.nan_to_num(y_by_bit, nan=theta) > theta).astype(int)
    clear = sampled & (np.abs(np.nan_to_num(y_by_bit, nan=theta) - theta) > 14e-3)
    offset_e, e_mismatch, e_compared = error_stream_offset(expected_e, clear, received["eout"], offset_d)

    energy = None
    if with_energy:
        window_start = times[0]
        window_stop = window_start + compared * UI
        current = -measure.vector(data, "i(vsup)", "lane")
        energy = measure.energy_per_bit_pj(data["time"], current, vdd, window_start,
                                           min(window_stop, data["time"][-1]), compared)

    agreement = max(abs(model["eye_plus"] - eye_plus) / abs(eye_plus),
                    abs(model["eye_minus"] - eye_minus) / abs(eye_minus)) * 100
    return {
        "errors": errors, "bits": compared,
        "eye_plus_mv": eye_plus * 1e3, "eye_minus_mv": eye_minus * 1e3,
        "energy_pj": energy, "agreement_pct": agreement,
        "error_offset_bits": offset_e - offset_d, "error_mismatches": e_mismatch,
        "error_bits_compared": e_compared,
        "model_eye_plus_mv": model["eye_plus"] * 1e3, "model_eye_minus_mv": model["eye_minus"] * 1e3,
    }, y_by_bit


def plot_eye(path, data, codes, corner, delay):
    """Slicer input folded over two UI around the sampling instants of the compared bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    y = data["v(xlane.outp)"] - data["v(xlane.outn)"]
    t_from = T_FIRST + delay + LEAD_BITS * UI
    edges = measure.rising_edges(t, data["v(xlane.ck_s)"], corner.vdd / 2) + codes["aperture_ps"] * 1e-12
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--behavioural", action="store_true", help="behavioural stand-ins in place of the cells")
    parser.add_argument("--bulk", action="store_true", help="whole bulk delay of the line in place of 0.5 ns")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--plot", help="write a PNG of the slicer input around the sampling instants")
    parser.add_argument("--max-step", type=float, help="largest transient step, s")
    args = parser.parse_args(argv)

    # the behavioural flip-flops are ideal switches and need the finer step
    default_step = 1e-12 if args.behavioural else MAX_STEP
    if args.max_step is None:
        args.max_step = default_step
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        tag = (args.corner + ("_behavioural" if args.behavioural else "") + ("_bulk" if args.bulk else "")
               + ("" if args.max_step == default_step else f"_step{args.max_step * 1e12:g}"))
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "lane" / tag, args.behavioural)
    elif args.behavioural:
        raise LaneError("behavioural stand-ins never run under signoff")
    delay = channel.bulk_delay_s(corner.temp) if args.bulk else LINE_DELAY

    codes = load_codes(args.codes)
    model = lanedeck.pattern_eye(corner, codes, channel_text(corner, delay))
    path_delay = clock_path_delay(corner, codes, delay) + codes["aperture_ps"] * 1e-12
    clock_delay = (T_FIRST + model["centre"] - path_delay) % UI
    log(f"model eye centre {model['centre'] * 1e12:.1f} ps, clock path {path_delay * 1e12:.1f} ps, "
        f"clock source delay {clock_delay * 1e12:.1f} ps")

    bits, data = transient(corner, codes, delay, clock_delay, args.max_step)
    # behavioural stand-ins draw no supply current
    figures, y_by_bit = measure_lane(corner, codes, bits, data, model, delay, with_energy=not args.behavioural)
    if args.plot:
        plot_eye(args.plot, data, codes, corner, delay)
    figures["clock_delay_ps"] = clock_delay * 1e12
    for name, value in figures.items():
        if value is None:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, MeasureError, OSError) as err:
        log(f"lane: {err}")
        sys.exit(1)
