#!/usr/bin/env python3
"""The transistor lane with PRBS7 while code_reg loads CTLE 7-8 and h1 15-16 steps (part of the lane bench)."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import code_step  # noqa: E402
import lane  # noqa: E402
from model import blocks, driver, lanedeck, measure  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# (ctle, h1) before and after each load; the first is held from the start
STEPS = [((7, 15), (8, 16)), ((8, 16), (7, 15))]
# The logic holds the bus two words before a toggle. Here it changes 4 UI before the request, which
# keeps the run near 200 UI; the latches are opaque until the pulse, about 1.3 ns after the request.
HOLD = 4 * UI
PULSE_LEAD = 1.5 * UI       # load pulse this long before the target bit's sampling instant
PULSE_AFTER_CAPTURE = 2.5 * UI  # pulse after the ck_s rising edge that ck2g captures code_load on
DEVIATION_BITS = 12         # slicer-input deviation read over this many bits after each pulse
TAIL_BITS = 16              # compared bits after the last target
MIN_COMPARED = 80           # the run ends TAIL_BITS after its last target, not after a whole period
DIVIDER_IC = {"xlane.xdiv.qa": 0.0, "xlane.xdiv.qb": 0.0}


class StepLaneError(RuntimeError):
    pass


def registered_pins():
    ins, _ = code_step.register_ports()
    return ins


def targets(bits, first=None, last=None):
    """Bit indices where the steps land: the isolated 0 after the longest run of 1s that has one, and the
    isolated 1 after the longest run of 0s that has one (design review RR-4), both among the compared bits."""
    text = "".join(map(str, bits))
    first = lane.LEAD_BITS + 8 if first is None else first
    last = len(text) - lane.LATENCY_BITS if last is None else last
    found = []
    for run, other in (("1", "0"), ("0", "1")):
        best = None
        for k in range(max(first, 1), min(last, len(text) - 1)):
            if text[k] == other and text[k + 1] == run and text[k - 1] == run:
                length = len(text[:k]) - len(text[:k].rstrip(run))
                if best is None or length > best[0]:
                    best = (length, k)
        if best is None:
            raise StepLaneError(f"no isolated {other} after a run of {run}s")
        found.append(best[1])
    return found


def step_pattern():
    """PRBS7 started where both targets come earliest after the lead, and long enough to compare TAIL_BITS
    after the later one. Both runs of the bench send it; the lane bench's own run keeps the start of the period."""
    first = lane.LEAD_BITS + 8
    period = driver.prbs7(3 * driver.PRBS7_PERIOD)
    best = None
    for start in range(driver.PRBS7_PERIOD):
        found = targets(period[start:start + 2 * driver.PRBS7_PERIOD], first=first,
                        last=2 * driver.PRBS7_PERIOD - lane.LATENCY_BITS)
        if best is None or max(found) < best[0]:
            best = (max(found), start)
    last, start = best
    return period[start:start + last + TAIL_BITS + lane.LATENCY_BITS]


def divider_ic(vdd):
    return "\n".join(f".ic v({node})={level * vdd:.4g}" for node, level in DIVIDER_IC.items())


def clock_edges(corner, clock_delay):
    """ck_s and ck2g rising edges of the lane's clock path with the divider started as in the lane run."""
    deck = f"""cieq code_step_lane clock phase, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
.param wire={lanedeck.wire_value()}
.options rshunt=1e10
vsup vdd 0 {{vdd}}
{lanedeck.clock_source(clock_delay)}
rck ckgen ck_in 100
xlane_ckbuf ck_in ck_s ck_l vdd 0 clk_buf
cckin ck_in 0 {{1f*wire*cscale}}
ccks ck_s 0 {{4*3f*wire*cscale+27f*cscale}}
cckl ck_l 0 {{5*3f*wire*cscale}}
xlane_xdiv ck_l ck4g ck2g vdd 0 clk_div
cck2g ck2g 0 {{2*1f*wire*cscale}}
{divider_ic(corner.vdd).replace("xlane.xdiv", "xlane_xdiv")}
.tran 0.5p 3n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata phase.txt v(ck_s) v(ck2g)
.endc
.end
"""
    data = measure.read_wrdata(lanedeck.run_ngspice(deck, "phase", corner.run_dir, "phase.txt"))
    t = measure.vector(data, "time", "phase")
    return (measure.rising_edges(t, measure.vector(data, "v(ck_s)", "phase"), corner.vdd / 2),
            measure.rising_edges(t, measure.vector(data, "v(ck2g)", "phase"), corner.vdd / 2))


def plan(bits, centre, ck_s, ck2g):
    """Pulse, request and bus-change times of each step, from the ck2g phase of the clock run.

    Bit k is sampled at T_FIRST + centre + k UI. The pulse comes PULSE_AFTER_CAPTURE after the
    ck_s edge before the ck2g edge that captures code_load, which the logic launched one ck2g
    period earlier. Each step takes the ck2g edge that puts its pulse nearest PULSE_LEAD before
    its target bit.
    """
    period = 4 * UI
    ck2g = ck2g[ck2g > 1e-9]
    if ck2g.size < 2:
        raise StepLaneError("fewer than two ck2g edges in the clock run")
    phase = ck2g[-1] % period
    lead = float(np.median([e - ck_s[ck_s < e][-1] for e in ck2g]))
    steps = []
    for k in sorted(targets(bits)):
        sample = lane.T_FIRST + centre + k * UI
        wanted = sample - PULSE_LEAD - PULSE_AFTER_CAPTURE + lead
        capture = phase + np.round((wanted - phase) / period) * period
        request = capture - period - UI
        steps.append({"bit": k, "sample": sample, "pulse": capture - lead + PULSE_AFTER_CAPTURE,
                      "request": request, "bus": request - HOLD})
    return steps


def deck_text(corner, codes, bits, clock_delay, steps, delay, data_file, stepping=True, stop=None):
    """The lane deck of lane.py with the registered lines and code_load driven by the bench's logic."""
    first = dict(codes, ctle=STEPS[0][0][0], thr_p=STEPS[0][0][1], thr_m=-STEPS[0][0][1])
    vdd = corner.vdd
    if stepping:
        bus = [(step["bus"], new[1], new[0]) for step, (_, new) in zip(steps, STEPS)]
        requests = [step["request"] for step in steps]
        start = first
    else:
        bus, requests = [], []
        new = STEPS[0][1]
        start = dict(codes, ctle=new[0], thr_p=new[1], thr_m=-new[1])
    driven = registered_pins() + ["code_load"]
    bus_lines = code_step.bus_sources((start["thr_p"], start["ctle"]), bus, vdd)
    if stepping:
        logic = code_step.logic_text(requests[0], requests[1:], bus_lines, vdd)
    else:
        logic = "\n".join(bus_lines + ["vload code_load 0 0"])
    idle = driver.idle_level(driver.prbs7(driver.PRBS7_PERIOD))
    t_stop = stop if stop is not None else lane.T_FIRST + delay + bits.size * UI + 0.3e-9
    probes = (["v(xlane.ck_s)", "v(xlane.outp)", "v(xlane.outn)", "v(ck2g)", "v(xlane.ct7)", "v(code_load)"]
              + [f"v(dout{i})" for i in range(4)] + [f"v(eout{i})" for i in range(4)])
    return lanedeck.bench_parts(corner, start, lane.channel_text(corner, delay), driven) + f"""
{logic}
{divider_ic(vdd)}
{driver.pwl_text(bits, ui=UI, t0=lane.T_FIRST, name="vdrv", node="drv", idle=idle)}
{lanedeck.clock_source(clock_delay)}
.save {" ".join(probes)}
.tran 0.5p {t_stop:.4e} 0 {lane.MAX_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} {" ".join(probes)}
.endc
.end
""", t_stop


def run_lane(corner, deck, name):
    data = measure.read_wrdata(lanedeck.run_ngspice(deck[0], name, corner.run_dir, f"{name}.txt"))
    t = measure.vector(data, "time", name)
    if t[-1] < deck[1] * 0.999:
        raise StepLaneError(f"{name} stopped at {t[-1]:.3e} s of {deck[1]:.3e} s")
    return data


def deviation(step_data, static_data, start, stop, vdd):
    """Largest slicer-input difference of two runs at the step run's ck_s rising edges in [start, stop)."""
    t = step_data["time"]
    edges = measure.rising_edges(t, measure.vector(step_data, "v(xlane.ck_s)", "step"), vdd / 2)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise MeasureError("no ck_s edge in the deviation window")
    ts = static_data["time"]
    if edges[-1] > ts[-1]:
        raise MeasureError("the static run ends before the deviation window")
    y_step = measure.sample(t, step_data["v(xlane.outp)"] - step_data["v(xlane.outn)"], edges)
    y_static = measure.sample(ts, static_data["v(xlane.outp)"] - static_data["v(xlane.outn)"], edges)
    return float(np.max(np.abs(y_step - y_static)))


def run_steps(corner, model, delay, clock_delay):
    """Figures of the lane run with code steps, next to a static run at the stepped-to codes.

    The two transients run side by side, each a single-threaded ngspice.
    """
    from concurrent.futures import ThreadPoolExecutor

    codes = model["codes"]
    bits = step_pattern()
    ck_s, ck2g = clock_edges(corner, clock_delay)
    steps = plan(bits, model["centre"], ck_s, ck2g)
    lane.log(f"code steps at bits and pulse times {[(s['bit'], round(s['pulse'] * 1e12)) for s in steps]}")

    first = steps[0]
    static_stop = first["pulse"] + (DEVIATION_BITS + 4) * UI
    step_deck = deck_text(corner, codes, bits, clock_delay, steps, delay, "step.txt")
    static_deck = deck_text(corner, codes, bits, clock_delay, steps, delay, "static.txt",
                            stepping=False, stop=static_stop)
    with ThreadPoolExecutor(2) as pool:
        step_run = pool.submit(run_lane, corner, step_deck, "step")
        static_run = pool.submit(run_lane, corner, static_deck, "static")
        step_data, static_data = step_run.result(), static_run.result()

    # errors over the compared bits, as the lane bench counts them
    lane_figures, _ = lane.measure_lane(corner, bits, step_data, model, delay, with_energy=False,
                                        min_bits=MIN_COMPARED)
    figures = {"step_errors": lane_figures["errors"], "step_bits": lane_figures["bits"],
               "step_eye_plus_mv": lane_figures["eye_plus_mv"], "step_eye_minus_mv": lane_figures["eye_minus_mv"]}

    # where the CTLE line crossed half way, against the target bit's own sampling edge
    t = step_data["time"]
    t_from = lane.T_FIRST + delay + lane.LEAD_BITS * UI
    edges, y = lane.slicer_samples(step_data, corner.vdd, t_from)
    offset = lane.align_samples(y, bits)
    crossings = code_step.crossing_times(t, measure.vector(step_data, "v(xlane.ct7)", "step"), corner.vdd / 2)
    for n, step in enumerate(steps, 1):
        k = step["bit"] - offset
        if not 0 <= k < edges.size:
            raise StepLaneError(f"step {n}: target bit {step['bit']} is outside the sampled bits")
        after = crossings[crossings > step["request"]]
        if after.size == 0:
            raise StepLaneError(f"step {n}: the CTLE line never moved")
        figures[f"step_ctle_cross_{n}_ps"] = (after[0] - edges[k]) * 1e12
    figures["ctle_step_dev_mv"] = 1e3 * deviation(step_data, static_data, first["pulse"],
                                                  first["pulse"] + DEVIATION_BITS * UI, corner.vdd)
    figures["step_cpu_s"] = sum(lanedeck.RUN_CPU_S.get(name, 0.0) for name in ("phase", "step", "static"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of the run")
    args = parser.parse_args(argv)
    corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "code_step_lane" / args.corner)

    start = lane.cpu_seconds()
    model = lane.lane_stage(corner, corner.run_dir)
    figures = {"model_cpu_s": lane.cpu_seconds() - start}
    clock_delay = blocks.clock_source_delay(model["centre"], model["path_delay"], lane.T_FIRST)
    lane.log(f"codes {model['codes']}")
    figures.update(run_steps(corner, model, lane.LINE_DELAY, clock_delay))
    figures["clock_delay_ps"] = clock_delay * 1e12
    lane.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StepLaneError, code_step.CodeStepError, LaneError, MeasureError, OSError, ValueError) as err:
        print(f"code_step_lane: {err}", file=sys.stderr)
        sys.exit(1)
