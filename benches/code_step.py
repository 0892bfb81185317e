#!/usr/bin/env python3
"""code_step bench: h1 code steps loaded through code_reg into the +h1 and -h1 slicers, input held at DC."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lanedeck  # noqa: E402
from model import measure as waves  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import dac  # noqa: E402

WORD = 16 * UI
THR_BITS = lanedeck.THR_BITS
CASES = [(15, 16), (16, 15), (63, 64), (64, 63)]
CTLE_CODES = (7, 8)
START_CODE = 15
# The logic changes the bus two words before a toggle. The bench changes it HOLD before the request,
# because the latches are opaque until the load pulse, at least 1 ns later, and a run of two words a
# load would cost 4 minutes of CPU a corner; --hold-words runs the logic's own two words.
HOLD = 2 * UI
LOAD_SPAN = 1.3e-9 + 3 * UI     # request to the end of counting, 3 UI past the latest pulse
# The last load has no next request to wait for, so its window gets one CTLE line edge more. At
# ss_cold with doubled wire loads a 653 ps edge reached 90 % 25 ps after a window of LOAD_SPAN + 2 UI.
CTLE_EDGE = 6 * UI
# Static runs step the input from under the dac bench's threshold to 8 LSB over it, one LSB a UI. In
# this deck the thresholds lay 11 to 13 % under the dac bench's at ss_hot and up to 15 LSB under at
# codes 63 and 64 at ff_cold while that bench clocked its slicer with a two-inverter stand-in, and
# code 64's lay 3.5 LSB over it at ss_hot with doubled wire loads and the lane's ck_s load here. Each
# ramp starts 30 % of its code's step from code 0 plus 4 LSB under its guess, at most 26 LSB; a
# threshold outside the ramp fails the run.
RAMP_SHARE = 0.3
RAMP_MARGIN = 4
RAMP_BELOW = 26
RAMP_ABOVE = 8
CLOCK_DELAY = 40e-12
FIRST_TOGGLE = 0.6e-9
SAMPLE_AFTER = 100e-12  # q read this long after each ck_s rise, as in the dac bench
LEVEL_EDGE = 20e-12
BUS_EDGE = 20e-12
BUS_SKEW = 100e-12      # spread of the logic's flop outputs
LOGIC_R = 1e3           # output resistance of the logic's drivers
SETTLED = 0.1           # a line is settled within this fraction of vdd of its final level
MAX_STEP = 2e-12
# A stepped level clears each code's static bracket (last level read 0, first read 1) by 2 LSB and a
# share of the threshold. At the 2 ps step the threshold moves with the phase of the time grid against
# the ck_s edge, by 4.4 % over four phases at codes 16 and 64 at ff_cold, and the toggle request's
# breakpoint 9 ps before an edge is enough to shift the grid. A level 2 LSB from the middle of the
# bracket read one decision wrong there.
MARGIN_LSB = 2
GRID_SHARE = 0.05


class CodeStepError(RuntimeError):
    pass


@dataclass
class Load:
    """One code_load toggle: codes before and after, and the +h1 slicer's input held around it."""
    p_old: int
    p_new: int
    ctle_old: int
    ctle_new: int
    v_p: float


# Logic-side lines

def bus_levels(thr_p, thr_m, ctle):
    """Levels of code_reg's 43 inputs from the logic for one set of codes."""
    pins = {f"lct{i}": level for i, level in enumerate(lanedeck.ctle_lines(ctle))}
    pins.update(lanedeck.dac_pins(thr_p, THR_BITS, "lpp", "lpn"))
    pins.update(lanedeck.dac_pins(thr_m, THR_BITS, "lmp", "lmn"))
    return pins


def register_ports():
    ins = [f"lct{i}" for i in range(lanedeck.CTLE_LINES)] + lanedeck.dac_pin_names("thr_p") \
        + lanedeck.dac_pin_names("thr_m")
    outs = [f"ct{i}" for i in range(lanedeck.CTLE_LINES)] \
        + [f"{g}{s}{i}" for g in "pm" for s in "pn" for i in range(THR_BITS)]
    return ins, outs


def skews(names, spread=BUS_SKEW, seed=7):
    """A fixed launch skew for each logic-side line, 0 to spread."""
    rng = np.random.default_rng(seed)
    return dict(zip(names, rng.uniform(0.0, spread, len(names))))


def pwl(points):
    """PWL text from (time, value) pairs; repeated times are nudged forward."""
    out, last = [], -1.0
    for t, v in points:
        t = max(t, last + 1e-13)
        out.append(f"{t:.5e} {v:.6g}")
        last = t
    return "pwl(" + " ".join(out) + ")"


def step_points(changes, initial, edge):
    """Waveform points holding initial and stepping to each (time, value) over edge."""
    points = [(0.0, initial)]
    level = initial
    for t, value in changes:
        if value == level:
            continue
        points += [(t, level), (t + edge, value)]
        level = value
    return points


# Schedule

def on_grid(t):
    """The first request time from t on, 40 ps past a period of the clock source.

    ck2g rises 60 to 90 ps into a period (source delay, buffer and divider), so a request placed
    here is never in the bench flip-flop's aperture.
    """
    return CLOCK_DELAY + np.ceil((t - CLOCK_DELAY) / UI - 1e-9) * UI


@dataclass
class Program:
    """What the logic and the input source do in one run."""
    first: tuple            # (thr_p, ctle) loaded by the first toggle
    bus: list               # (time, thr_p, ctle) of each bus change
    requests: list          # time of each toggle request after the first
    inputs: list            # (time, differential input) steps of the +h1 slicer's input
    stop: float


def step_program(loads):
    """Each load: input level, then the bus, then the request; counting ends LOAD_SPAN after it.

    Returns the program and (bus change, request, end of counting) of each load.
    """
    windows, bus, requests, inputs = [], [], [], []
    # the CTLE lines of the first load settle before the first bus change, where every line is read
    t = on_grid(FIRST_TOGGLE + LOAD_SPAN + 0.5e-9)
    for load in loads:
        inputs.append((t, load.v_p))
        change = t + 2 * UI
        request = on_grid(change + HOLD)
        end = request + LOAD_SPAN
        bus.append((change, load.p_new, load.ctle_new))
        requests.append(request)
        windows.append((change, request, end))
        t = end
    program = Program((loads[0].p_old, loads[0].ctle_old), bus, requests, inputs, t + 2 * UI + CTLE_EDGE)
    return program, windows


def ramp_levels(span, lsb):
    """Input levels of one static ramp in LSB from its guess, for a guess span above code 0's."""
    below = min(RAMP_BELOW, int(np.ceil(RAMP_SHARE * abs(span) / lsb)) + RAMP_MARGIN)
    return np.arange(-below, RAMP_ABOVE + 0.5)


def static_program(codes, guesses, lsb):
    """Each code loaded in turn and the input stepped up through its guess, one level a UI.

    Returns the program and, for each code, the input levels with the ck_s cycle each is read in.
    """
    bus, requests, inputs, ramps = [], [], [], []
    t = on_grid(FIRST_TOGGLE + LOAD_SPAN)
    for k, code in enumerate(codes):
        levels = ramp_levels(guesses[code] - guesses[0], lsb)
        if k > 0:
            bus.append((t, code, CTLE_CODES[0]))
            requests.append(on_grid(t + HOLD))
            t = requests[-1] + LOAD_SPAN
        # each level steps in near the falling edge of ck_s, after the last decision is made
        steps = on_grid(t) + np.arange(levels.size) * UI - 30e-12
        values = guesses[code] + levels * lsb
        inputs += list(zip(steps, values))
        ramps.append((code, steps, values))
        t = steps[-1] + 2 * UI
    program = Program((codes[0], CTLE_CODES[0]), bus, requests, inputs, t)
    return program, ramps


def guard(bracket, lsb):
    """Least distance of a stepped level from one code's static bracket (last 0, first 1)."""
    below, above = bracket
    if not (np.isfinite(below) and np.isfinite(above) and below < above) or not lsb > 0:
        raise CodeStepError(f"static bracket {below!r} to {above!r} with LSB {lsb!r} is not a threshold")
    return MARGIN_LSB * lsb + GRID_SHARE * 0.5 * abs(below + above)


def level_beyond(brackets, side, lsb):
    """An input level under every bracket by its guard ("low") or over every one ("high")."""
    if side == "low":
        return min(b[0] - guard(b, lsb) for b in brackets)
    if side == "high":
        return max(b[1] + guard(b, lsb) for b in brackets)
    raise CodeStepError(f"no side {side!r}")


def clears(level, bracket, lsb):
    """Whether level lies outside bracket by its guard, so its static decision is not in doubt."""
    margin = guard(bracket, lsb)
    return level <= bracket[0] - margin or level >= bracket[1] + margin


def build_loads(brackets, lsb):
    """Code steps and inputs: each case twice, below both static brackets and above both."""
    missing = {START_CODE, *STATIC_CODES} - set(brackets)
    if missing:
        raise CodeStepError(f"no static threshold for codes {sorted(missing)}")
    loads = []
    code = START_CODE
    ctle = CTLE_CODES[0]

    def add(old, new, side):
        nonlocal ctle
        # where the carry runs backwards or is wider than an LSB, beyond the outer of the two
        pair = (brackets[old], brackets[new])
        if side == "between":
            level = 0.25 * sum(pair[0] + pair[1])
            if not all(clears(level, b, lsb) for b in pair):
                raise CodeStepError(f"codes {old} and {new} lie too close for a level between them")
        else:
            level = level_beyond(pair, side, lsb)
        ctle_new = CTLE_CODES[1] if ctle == CTLE_CODES[0] else CTLE_CODES[0]
        loads.append(Load(old, new, ctle, ctle_new, level))
        ctle = ctle_new

    for first, second in (CASES[:2], CASES[2:]):
        if code != first[0]:
            add(code, first[0], "between")
        for side in ("low", "high"):
            add(*first, side)
            add(*second, side)
        code = second[1]
    return loads


# Logic side

BENCH_FF = """.subckt bench_ff d ck q vdd vss
Ncbn ckb ck vss vss nmos_lvt l=20n nfin=1
Ncbp ckb ck vdd vdd pmos_lvt l=20n nfin=1
Nmtn d ckb m1 vss nmos_lvt l=20n nfin=1
Nmtp d ck m1 vdd pmos_lvt l=20n nfin=1
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=1
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nstn m2 ck s1 vss nmos_lvt l=20n nfin=1
Nstp m2 ckb s1 vdd pmos_lvt l=20n nfin=1
Nqn q s1 vss vss nmos_lvt l=20n nfin=2
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=2
.ends bench_ff"""


def bus_sources(first, bus, vdd, suffix=""):
    """The logic's 43 registered lines: first (thr_p, ctle) from the start, then each (time, thr_p, ctle)
    of bus, -h1 on the mirrored code, each line through the logic's output resistance with its own skew."""
    ins, _ = register_ports()
    start = bus_levels(first[0], -first[0], first[1])
    changes = {pin: [] for pin in ins}
    for t, thr, ctle in bus:
        for pin, level in bus_levels(thr, -thr, ctle).items():
            changes[pin].append((t, level))
    skew = skews(ins)
    lines = []
    for pin in ins:
        points = step_points([(t + skew[pin], level * vdd) for t, level in changes[pin]], start[pin] * vdd, BUS_EDGE)
        lines += [f"vl{pin} s{pin} 0 {pwl(points)}", f"rl{pin} s{pin} {pin}{suffix} {LOGIC_R:g}"]
    return lines


def logic_text(first_request, requests, bus_lines, vdd, ck2g="ck2g", code_load="code_load"):
    """The toggle from a flip-flop on ck2g through the logic's output resistance, and the bus."""
    request = [(first_request, vdd)]
    for t in requests:
        request.append((t, vdd - request[-1][1]))
    points = step_points(request, 0.0, BUS_EDGE)
    return "\n".join([BENCH_FF, f"vreq req 0 {pwl(points)}", f"xlogic req {ck2g} qload vdd 0 bench_ff",
                      f"rload qload {code_load} {LOGIC_R:g}", *bus_lines])


# Deck

def clock_text(wires):
    """The bench clock, 8 GHz through 100 ohm with 15 ps edges, into clk_buf and clk_div as in the lane,
    with ck_s carrying wires stretches of 3 fF of wire."""
    return f"""{lanedeck.clock_source(CLOCK_DELAY)}
rck ckgen ck_in 100
xckbuf ck_in ck_s ck_l vdd 0 clk_buf
cckin ck_in 0 {{1f*wire*cscale}}
ccks ck_s 0 {{{wires}*3f*wire*cscale}}
cckl ck_l 0 {{5*3f*wire*cscale}}
xdiv ck_l ck4g ck2g vdd 0 clk_div
cck4g ck4g 0 {{1f*wire*cscale}}
cck2g ck2g 0 {{2*1f*wire*cscale}}"""


# the error slicer at a data-level code, its enables held as DC levels
THR_E = 58


def slicer_text(name, enables, trims, inputs="outp outn", ck="ck_s"):
    """One slicer with its threshold and trim DACs, loaded as in the lane."""
    return f"""xs{name} {inputs} {ck} q{name} q{name}b i{name}a i{name}b vdd 0 sa_slicer
xthr{name} {enables} i{name}a i{name}b {ck} vbdac vdd 0 thr_dac
xtrim{name} {trims} i{name}a i{name}b {ck} vbdac vdd 0 trim_dac
cq{name} q{name} 0 {{2f*wire*cscale}}
cq{name}b q{name}b 0 {{1f*wire*cscale}}"""


def error_enables():
    """The error slicer's threshold enables at THR_E, each tied to vcodes or to ground."""
    pins = lanedeck.logic_pins({"ctle": CTLE_CODES[0], "thr_p": 0, "thr_m": 0, "thr_e": THR_E,
                                "trim_p": 0, "trim_m": 0, "trim_e": 0})
    return " ".join("vcodes" if pins[p] else "0" for p in lanedeck.dac_pin_names("thr_e"))


# toggle chain of code_reg from code_load to the two ce-domain flip-flops whose xor is the enable
CHAIN = [("xcap", "q1"), ("xsync", "q2"), ("xearly", "q3"), ("xfall1", "q4"), ("xfall2", "q5")]


def quiet_chain(vdd, instance="xreg"):
    """The toggle chain as a long low code_load leaves it. The operating point can otherwise leave q4
    and q5 apart, and the enable then loads the bus before the first request."""
    lines = []
    for flop, q in CHAIN:
        lines.append(f".ic v({instance}.{flop}.m1)=0 v({instance}.{flop}.m2)={vdd:.4g} "
                     f"v({instance}.{q})=0 v({instance}.{q}b)={vdd:.4g}")
    lines.append(f".ic v({instance}.ea)=0")
    # the bench's toggle flip-flop has no keeper, and at ff_cold the operating point left code_load high
    lines.append(f".ic v(xlogic.s1)={vdd:.4g}")
    return lines


def deck_text(corner, program, bypass=False, name="code_step"):
    ins, outs = register_ports()
    vdd = corner.vdd
    common = vdd - dac.CTLE_DROP

    start = bus_levels(program.first[0], -program.first[0], program.first[1])
    bus_lines = bus_sources(program.first, program.bus, vdd)
    bus_lines += [f"cl{pin} {pin} 0 {{1f*wire*cscale}}" for pin in ins]
    bus_lines.append("ccl code_load 0 {1f*wire*cscale}")

    # +h1 slicer input, a CTLE output through its load resistance
    v0 = program.inputs[0][1]
    plus = step_points([(t, common + v / 2) for t, v in program.inputs], common + v0 / 2, LEVEL_EDGE)
    minus = step_points([(t, common - v / 2) for t, v in program.inputs], common - v0 / 2, LEVEL_EDGE)

    if bypass:
        register = "* bypassed run: the logic's lines straight into the DAC and CTLE stages, no register"
        ctle_lines = " ".join(ins[:lanedeck.CTLE_LINES])
        enables = " ".join(lanedeck.dac_pin_names("thr_p"))
        minus_enables = " ".join(lanedeck.dac_pin_names("thr_m"))
        internal = []
        probed = lanedeck.dac_pin_names("thr_p")
    else:
        # every latch starts opposite to its first code, so that the first toggle must move every line (RR-3)
        ics = "\n".join([f".ic v(xreg.x{out}.s)={(1 - start[pin]) * vdd:.4g}" for pin, out in zip(ins, outs)]
                        + quiet_chain(vdd))
        register = f"""xreg code_load ck_in ck2g ck_s {" ".join(ins)}
+ {" ".join(outs)} vdd 0 code_reg
ccks_reg ck_s 0 {{3f*wire*cscale}}
{chr(10).join(f"cw{o} {o} 0 {{1f*wire*cscale}}" for o in outs)}
{ics}"""
        ctle_lines = " ".join(outs[:lanedeck.CTLE_LINES])
        enables = " ".join(outs[lanedeck.CTLE_LINES:lanedeck.CTLE_LINES + 2 * THR_BITS])
        minus_enables = " ".join(outs[lanedeck.CTLE_LINES + 2 * THR_BITS:])
        internal = ["v(xreg.q1)", "v(xreg.csd)", "v(xreg.q2)", "v(xreg.ced)"]
        probed = outs
    probes = ["v(ck_s)", "v(qp)", "v(code_load)"] + internal + [f"v({o})" for o in probed]
    zeros = " ".join(["0"] * (2 * lanedeck.TRIM_BITS))
    return f"""cieq code_step bench, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
.param wire={lanedeck.wire_value()}
.options rshunt=1e10 minbreak=1e-15

{lanedeck.bias_text()}

* clock and divider as in the lane; ck_s carries the lane's three slicers with their DACs and code_reg
{clock_text(3)}
vcode vcodes 0 {{vdd}}

* logic: the toggle from a flip-flop on ck2g through the logic's output resistance, the bus from its flops
{logic_text(on_grid(FIRST_TOGGLE), program.requests, bus_lines, vdd)}

* register bank
{register}

* CTLE lines into both stages' switches
xctle1 vcm vcm midp midn {ctle_lines} vbn vdd 0 ctle_stage
xctle2 midp midn outp outn {ctle_lines} vbn vdd 0 ctle_stage
coutp outp 0 {{3*2f*wire*cscale}}
coutn outn 0 {{3*2f*wire*cscale}}

* +h1 slicer with its DACs, its input from the sources
vinp srcp 0 {pwl(plus)}
vinn srcn 0 {pwl(minus)}
rinp srcp inp {{530*rscale}}
rinn srcn inn {{530*rscale}}
cinp inp 0 {{2f*wire*cscale}}
cinn inn 0 {{2f*wire*cscale}}
{slicer_text("p", enables, zeros, inputs="inp inn")}

* -h1 and error slicers on the CTLE output, for the lane's load on ck_s and on the -h1 enables
{slicer_text("m", minus_enables, zeros)}
{slicer_text("e", error_enables(), zeros)}

.tran 0.5p {program.stop:.5e} 0 {MAX_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(probes)}
.endc
.end
"""


# Measurement

def decisions(t, q, ck, vdd):
    """Times of the ck_s rising edges and the slicer's decision read SAMPLE_AFTER later (-1 undecided)."""
    edges = waves.rising_edges(t, ck, vdd / 2)
    edges = edges[edges + SAMPLE_AFTER <= t[-1]]
    if edges.size == 0:
        raise MeasureError("no rising edge of ck_s")
    return edges, waves.logic_levels(waves.sample(t, q, edges + SAMPLE_AFTER), vdd)


def disagreements(edges, levels, windows):
    """Decisions inside each window that differ from both static decisions of that window.

    windows holds (start, stop, static_old, static_new). An undecided level counts.
    Returns the count and the number of decisions looked at.
    """
    count = looked = 0
    for start, stop, old, new in windows:
        inside = (edges >= start) & (edges < stop)
        if not np.any(inside):
            raise MeasureError(f"no decision between {start:.3e} and {stop:.3e} s")
        values = levels[inside]
        count += int(np.count_nonzero((values != old) & (values != new)))
        looked += int(values.size)
    return count, looked


def crossing_times(t, v, level):
    """Every time v crosses level, either way, interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(v, dtype=float) - level
    idx = np.nonzero(np.signbit(x[:-1]) != np.signbit(x[1:]))[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def transition(t, v, vdd, start, stop):
    """(leaves, settles) of one full-swing move of v inside [start, stop), or None if v stays.

    leaves is where v last leaves within SETTLED*vdd of its level at start, settles where it
    last enters within SETTLED*vdd of its level at stop. A line that ends where it began, or
    ends between the rails, raises MeasureError.
    """
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the window")
    tt, vv = t[inside], v[inside]
    first, last = vv[0] / vdd, vv[-1] / vdd
    for level in (first, last):
        if SETTLED < level < 1 - SETTLED:
            raise MeasureError(f"line between the rails ({level * vdd:.3f} V) at a window end")
    if round(first) == round(last):
        if np.max(np.abs(vv / vdd - round(first))) > 0.5:
            raise MeasureError("line pulses and returns inside the window")
        return None
    rising = last > first
    leave_level = (SETTLED if rising else 1 - SETTLED) * vdd
    settle_level = (1 - SETTLED if rising else SETTLED) * vdd
    leaves = crossing_times(tt, vv, leave_level)
    settles = crossing_times(tt, vv, settle_level)
    return float(leaves[-1]), float(settles[-1])


def line_timing(t, lines, ck, vdd, toggles):
    """Start and settling of every moving line against the ck_s edges around its load.

    Returns (start margin, settle margin, skew) in seconds, each the worst over the loads:
    the earliest start after the ck_s falling edge before it, the least time from the last
    line settled to the next ck_s rising edge, and the widest spread of settling times.
    """
    falls = crossing_times(t, ck, vdd / 2)
    falls = falls[np.interp(falls + 1e-12, t, ck) < vdd / 2]
    rises = waves.rising_edges(t, ck, vdd / 2)
    start_margin = settle_margin = None
    skew = 0.0
    for start, stop in toggles:
        moves = [m for m in (transition(t, v, vdd, start, stop) for v in lines.values()) if m is not None]
        if not moves:
            raise MeasureError(f"no enable line moves between {start:.3e} and {stop:.3e} s")
        first_leave = min(m[0] for m in moves)
        last_settle = max(m[1] for m in moves)
        before = falls[falls <= first_leave]
        after = rises[rises > first_leave]
        if before.size == 0 or after.size == 0:
            raise MeasureError("no ck_s edge around a load")
        s_margin = first_leave - before[-1]
        e_margin = after[0] - last_settle
        start_margin = s_margin if start_margin is None else min(start_margin, s_margin)
        settle_margin = e_margin if settle_margin is None else min(settle_margin, e_margin)
        skew = max(skew, max(m[1] for m in moves) - min(m[1] for m in moves))
    return start_margin, settle_margin, skew


def sync_margins(t, q1, csd, vdd):
    """Setup and hold of a flip-flop clocked by csd's rising edges against each move of its input q1,
    worst over the moves."""
    moves = crossing_times(t, q1, vdd / 2)
    samples = waves.rising_edges(t, csd, vdd / 2)
    setup = hold = None
    for move in moves:
        before, after = samples[samples <= move], samples[samples > move]
        if before.size == 0 or after.size == 0:
            continue
        setup = after[0] - move if setup is None else min(setup, after[0] - move)
        hold = move - before[-1] if hold is None else min(hold, move - before[-1])
    if setup is None:
        raise MeasureError("q1 never moves between two ck_s-domain clock edges")
    return setup, hold


# Static thresholds

STATIC_CODES = sorted({c for case in CASES for c in case})
STATIC_PARTS = [[15, 16], [63, 64]]
SPLIT_LOAD = 4      # the four 15-16 loads; the second part begins with the load from 15 to 63


def ramp_bracket(values, levels):
    """Inputs of the last 0 and the first 1 of a rising staircase, whose decisions must turn once."""
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels)
    if values.size != levels.size or values.size < 3 or np.any(np.diff(values) <= 0):
        raise MeasureError("a staircase needs three or more rising levels, one decision each")
    if np.any(levels < 0):
        raise MeasureError("an undecided decision in a static run")
    turns = np.nonzero(np.diff(levels) != 0)[0]
    if turns.size != 1 or levels[0] != 0:
        raise MeasureError(f"static decisions do not turn once from 0 to 1: {''.join(map(str, levels))}")
    k = turns[0]
    return float(values[k]), float(values[k + 1])


def ramp_threshold(values, levels):
    """Input between the last 0 and the first 1 of a rising staircase."""
    return 0.5 * sum(ramp_bracket(values, levels))


def static_thresholds(corner, run_dir):
    """Thresholds of the cases' codes in this bench's own circuit, their brackets and the LSB.

    The dac bench's static search gives the guesses; a run of this bench then loads each code
    through the register and steps the input through its guess in whole LSBs.
    """
    bench = dac.Bench(corner, Path(run_dir) / "dac")
    try:
        values = dac.sweep(bench, [0] + STATIC_CODES, "thr", 2e-3)
    finally:
        bench.close()
    guesses = dict(zip([0] + STATIC_CODES, values))
    lsb_guess = (guesses[64] - guesses[0]) / 64
    if lsb_guess <= 0:
        raise CodeStepError("the dac bench's thresholds do not grow with the code")

    # the small and the large codes in two decks side by side
    parts = [static_program(codes, guesses, lsb_guess) for codes in STATIC_PARTS]
    runs = simulate_parts(corner, run_dir, [program for program, _ in parts], "static")
    brackets = {}
    for (_, ramps), data, name in zip(parts, runs, part_names("static", len(parts))):
        t = waves.vector(data, "time", name)
        edges, levels = decisions(t, waves.vector(data, "v(qp)", name), waves.vector(data, "v(ck_s)", name),
                                  corner.vdd)
        for code, times, values in ramps:
            # each level is read at the first ck_s rising edge after it steps in
            read = [levels[np.searchsorted(edges, time)] for time in times]
            brackets[code] = ramp_bracket(values, read)
    theta = {code: 0.5 * sum(pair) for code, pair in brackets.items()}
    lsb = (theta[63] + theta[64] - theta[15] - theta[16]) / (2 * 48)
    if lsb <= 0:
        raise CodeStepError("static thresholds do not grow with the code")
    return theta, brackets, lsb, guesses


def part_names(name, count):
    return [f"{name}_{chr(ord('a') + k)}" for k in range(count)]


def simulate_parts(corner, run_dir, programs, name, bypass=False):
    """One deck a program, run side by side, each a single-threaded ngspice."""
    names = part_names(name, len(programs))
    with ThreadPoolExecutor(len(programs)) as pool:
        runs = [pool.submit(simulate, corner, run_dir, program, bypass, part) for program, part in zip(programs, names)]
        return [run.result() for run in runs]


# how the figures of the parts of a run combine into the run's own
COMBINE = {"disagree": sum, "decisions": sum, "first_load_errors": sum, "lines_wrong": sum,
           "enable_start_ps": min, "enable_margin_ps": min, "enable_skew_ps": max,
           "ctle_edge_min_ps": min, "ctle_edge_max_ps": max,
           "sync_setup_ps": min, "sync_hold_ps": min, "early_setup_ps": min, "early_hold_ps": min}


def combine(parts):
    """The figures of one run from those of its parts; a figure of no known rule fails."""
    if not parts:
        raise MeasureError("no part of the run gave figures")
    out = {}
    for name in sorted({name for part in parts for name in part}):
        if name not in COMBINE:
            raise MeasureError(f"no rule to combine {name}")
        out[name] = COMBINE[name](part[name] for part in parts if name in part)
    return out


def simulate(corner, run_dir, program, bypass=False, name="code_step"):
    text = deck_text(corner, program, bypass, name)
    data = waves.read_wrdata(lanedeck.run_ngspice(text, name, run_dir, f"{name}.txt"))
    t = waves.vector(data, "time", name)
    if t.size < 1000 or t[-1] < program.stop * 0.999:
        raise CodeStepError(f"{name} run stopped at {t[-1]:.3e} s of {program.stop:.3e} s with {t.size} points")
    return data


def lines_wrong(t, lines, expected, reads, vdd):
    """Lines not at their expected level (or undecided) at each read time; one expected dict a read."""
    if len(expected) != len(reads) or not reads:
        raise MeasureError("one expected set of lines is needed for every read")
    wrong = 0
    for levels, when in zip(expected, reads):
        if set(levels) != set(lines):
            raise MeasureError("expected lines and simulated lines differ")
        for pin, wave in lines.items():
            got = waves.logic_levels(waves.sample(t, wave, [when]), vdd)[0]
            wrong += int(got != levels[pin])
    return wrong


# Run

def measure_run(data, corner, loads, windows, theta, bypass=False):
    vdd = corner.vdd
    t = waves.vector(data, "time", "code_step")
    ck = waves.vector(data, "v(ck_s)", "code_step")
    ins, outs = register_ports()
    figures = {}

    # decisions against both static codes, from each bus change to the end of its counting
    edges, levels = decisions(t, waves.vector(data, "v(qp)", "code_step"), ck, vdd)
    counted = [(change, end, int(load.v_p > theta[load.p_old]), int(load.v_p > theta[load.p_new]))
               for load, (change, _, end) in zip(loads, windows)]
    figures["disagree"], figures["decisions"] = disagreements(edges, levels, counted)
    if bypass:
        return figures

    # every line after the first toggle, from latches that started opposite to it (RR-3)
    first = bus_levels(loads[0].p_old, -loads[0].p_old, loads[0].ctle_old)
    wrong = 0
    for pin, out in zip(ins, outs):
        level = waves.logic_levels(waves.sample(t, waves.vector(data, f"v({out})", "code_step"), [windows[0][0]]), vdd)
        wrong += int(level[0] != first[pin])
    figures["first_load_errors"] = wrong

    # every line before the next bus change, against the codes of the load before it
    reads = [change for change, _, _ in windows[1:]] + [t[-1]]
    lines = {pin: waves.vector(data, f"v({out})", "code_step") for pin, out in zip(ins, outs)}
    figures["lines_wrong"] = lines_wrong(t, lines, [bus_levels(load.p_new, -load.p_new, load.ctle_new)
                                                    for load in loads], reads, vdd)

    # +h1 enable lines, which carry the DAC, against the slicer's clock
    enables = {o: waves.vector(data, f"v({o})", "code_step") for o in outs[lanedeck.CTLE_LINES:lanedeck.CTLE_LINES + 2 * THR_BITS]}
    start, settle, skew = line_timing(t, enables, ck, vdd, [(request, end) for _, request, end in windows])
    figures["enable_start_ps"] = start * 1e12
    figures["enable_margin_ps"] = settle * 1e12
    figures["enable_skew_ps"] = skew * 1e12

    # CTLE line edges, 10 to 90 %, from each request to the next
    edges_ctle = []
    stops = [request for _, request, _ in windows[1:]] + [t[-1]]
    for (_, request, _), stop in zip(windows, stops):
        for out in outs[:lanedeck.CTLE_LINES]:
            move = transition(t, waves.vector(data, f"v({out})", "code_step"), vdd, request, stop)
            if move is not None:
                edges_ctle.append(move[1] - move[0])
    # a load that moved no CTLE line is already counted in lines_wrong
    if not edges_ctle and figures["lines_wrong"] == 0:
        raise MeasureError("no CTLE line moved")
    if edges_ctle:
        figures["ctle_edge_min_ps"] = min(edges_ctle) * 1e12
        figures["ctle_edge_max_ps"] = max(edges_ctle) * 1e12

    setup, hold = sync_margins(t, waves.vector(data, "v(xreg.q1)", "code_step"),
                               waves.vector(data, "v(xreg.csd)", "code_step"), vdd)
    figures["sync_setup_ps"] = setup * 1e12
    figures["sync_hold_ps"] = hold * 1e12
    setup, hold = sync_margins(t, waves.vector(data, "v(xreg.q2)", "code_step"),
                               waves.vector(data, "v(xreg.ced)", "code_step"), vdd)
    figures["early_setup_ps"] = setup * 1e12
    figures["early_hold_ps"] = hold * 1e12
    return figures


def run(corner, run_dir, bypass=False):
    run_dir = Path(run_dir)
    theta, brackets, lsb, guesses = static_thresholds(corner, run_dir)
    loads = build_loads(brackets, lsb)
    # the 15-16 steps and the 63-64 steps in two decks side by side, each from its own first load
    parts = [loads[:SPLIT_LOAD], loads[SPLIT_LOAD:]]
    programs = [step_program(part) for part in parts]
    runs = simulate_parts(corner, run_dir, [program for program, _ in programs], "code_step", bypass)
    figures = combine([measure_run(data, corner, part, windows, theta, bypass)
                       for data, part, (_, windows) in zip(runs, parts, programs)])
    figures["lsb_mv"] = lsb * 1e3
    for code in STATIC_CODES:
        figures[f"thr_{code}_mv"] = theta[code] * 1e3
        figures[f"dac_thr_{code}_mv"] = guesses[code] * 1e3
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    global HOLD
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--bypass", action="store_true", help="the logic's lines straight into the DACs, no register")
    parser.add_argument("--hold-words", type=float, help="bus change this many words before each toggle")
    args = parser.parse_args(argv)
    if args.hold_words is not None:
        HOLD = args.hold_words * WORD
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        tag = args.corner + ("_bypass" if args.bypass else "") + ("" if args.hold_words is None
                                                                 else f"_hold{args.hold_words:g}")
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "code_step" / tag)
    elif args.bypass or args.hold_words is not None:
        raise CodeStepError("the bypassed and long-hold runs are make targets, not sign-off benches")
    figures = run(corner, corner.run_dir, args.bypass)
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CodeStepError, dac.DacError, LaneError, MeasureError, OSError) as err:
        print(f"code_step: {err}", file=sys.stderr)
        sys.exit(1)
