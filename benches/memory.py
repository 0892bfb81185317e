#!/usr/bin/env python3
"""Memory bench: a slicer's threshold after long runs of ones and of zeros, at the codes in use."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lanedeck  # noqa: E402
from model import measure as waves  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

THR_BITS = lanedeck.THR_BITS
TRIM_BITS = lanedeck.TRIM_BITS

# full scale both ways, and codes across the span that the error slicer trains to at the four corners
# (35 to 73 in the sign-off runs of commits db465d0 and d988104)
CODES = (-127, 41, 47, 73, 127)
NOMINAL_STEP = 2.0e-3
RUN_UI = 16
# runs sit 43 mV or more past their code's threshold at every corner, so every run bit decides its sign
RUN_FLOOR = 0.15        # smallest run level, V
RUN_PER_CODE = 3e-3     # run level a code, V
RESOLUTION = 0.1e-3
FIRST_WIDTH = 8e-3
SHORT_TRANSIENTS = 16
LONG_TRANSIENTS = 12

CLOCK_DELAY = 40e-12
# Every level changes just after a fall of ck_s, where the lane's data crosses between two sampling
# instants, and holds through the next evaluation. A change 26 to 48 ps after the rise, inside the
# last run bit's evaluation, read 0.34 and 0.31 mV at -127 and 127 at ss_hot where this timing reads
# 0.77 and 0.82 mV, because the input late in an evaluation sets what the reset starts from
CHANGE_AFTER_FALL = 2e-12
FALL_CYCLES = 4         # clock cycles of the run that finds the ck_s fall
SAMPLE_AFTER = 120e-12  # q is read just before the next ck_s rise, since it swings in up to 86 ps
SETTLE_BEFORE = 20e-12  # least time from an input change to the next ck_s rise
CTLE_DROP = 0.16
MAX_STEP = 2e-12
VECTORS = ("v(ck_s)", "v(q)", "v(inp)", "v(inn)")


class MemoryBenchError(RuntimeError):
    pass


# Figures

def memory_figure(brackets, codes=CODES):
    """Largest threshold shift between a run of ones and a run of zeros, with the code it sits at.

    brackets maps (code, sign) to (lo, hi), the highest level called low and the lowest called high
    after a run of that sign (+1 ones, -1 zeros). The shift is the ones threshold less the zeros one.
    """
    shifts = {}
    for code in codes:
        mids = []
        for sign in (1, -1):
            if (code, sign) not in brackets:
                raise MemoryBenchError(f"no threshold at code {code} after a run of {'ones' if sign > 0 else 'zeros'}")
            lo, hi = (float(x) for x in brackets[(code, sign)])
            if not (np.isfinite(lo) and np.isfinite(hi)):
                raise MemoryBenchError(f"code {code}: threshold bracket is not finite")
            if hi < lo:
                raise MemoryBenchError(f"code {code}: bracket {lo:.6g} to {hi:.6g} is reversed")
            mids.append(0.5 * (lo + hi))
        shifts[code] = mids[0] - mids[1]
    if not shifts:
        raise MemoryBenchError("no codes")
    worst = max(shifts, key=lambda c: abs(shifts[c]))
    return abs(shifts[worst]), worst, shifts


def run_level(code):
    return max(RUN_FLOOR, abs(code) * RUN_PER_CODE)


# Lockstep bisection of many probes, one transient for each round

class Search:
    """Threshold bracket of one probe, widened from a guess and then halved."""

    def __init__(self, guess, width, lo=None, hi=None):
        self.lo, self.hi = lo, hi
        self.width = width
        self.level = guess
        if lo is not None and hi is not None:
            self.level = lo

    @property
    def done(self):
        return self.lo is not None and self.hi is not None and self.hi - self.lo <= RESOLUTION

    def update(self, decision):
        """Take the decision at self.level (1, 0, or None when undecided) and choose the next level."""
        if decision is None:
            self.lo = self.hi = self.level
            return
        if decision:
            self.hi = self.level if self.hi is None else min(self.hi, self.level)
        else:
            self.lo = self.level if self.lo is None else max(self.lo, self.level)
        if self.lo is not None and self.hi is not None and self.hi < self.lo:
            raise MemoryBenchError(f"decisions not monotonic: high at {self.hi * 1e3:.3f} mV,"
                                   f" low at {self.lo * 1e3:.3f} mV")
        if self.lo is None:
            self.level = self.hi - self.width
            self.width *= 2
        elif self.hi is None:
            self.level = self.lo + self.width
            self.width *= 2
        else:
            self.level = 0.5 * (self.lo + self.hi)


class LongSearch:
    """Bracket after a long run, started on the short-history bracket: both ends are probed first."""

    def __init__(self, lo, hi):
        self.lo, self.hi = None, None
        self.pending = [lo, hi]
        self.width = max(hi - lo, 4 * RESOLUTION)
        self.search = None

    @property
    def done(self):
        return self.search is None and not self.pending and self.lo is not None and self.hi is not None

    def levels(self):
        if self.search is not None:
            return [self.search.level]
        return list(self.pending)

    def update(self, decisions):
        if self.search is not None:
            self.search.update(decisions[0])
            if self.search.done:
                self.lo, self.hi = self.search.lo, self.search.hi
                self.search = None
            return
        (lo, hi), (d_lo, d_hi) = self.pending, decisions
        self.pending = []
        if d_lo is None or d_hi is None:
            at = lo if d_lo is None else hi
            self.lo = self.hi = at
        elif d_lo == 0 and d_hi == 1:
            self.lo, self.hi = lo, hi
        elif d_lo == 1 and d_hi == 1:
            self.search = Search(lo - self.width, self.width * 2, hi=lo)
        elif d_lo == 0 and d_hi == 0:
            self.search = Search(hi + self.width, self.width * 2, lo=hi)
        else:
            raise MemoryBenchError(f"high at {lo * 1e3:.3f} mV and low at {hi * 1e3:.3f} mV")


# Deck

def step_source(name, node, changes, first):
    """PWL source holding first, then each (time, level) from its time on, with 2 ps edges."""
    points = [(0.0, first)]
    for time, level in changes:
        points.append((time, points[-1][1]))
        points.append((time + 2e-12, level))
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.7g}" for t, v in points) + ")"


def clock_load(netlist_text, copies=2, cells=("sa_slicer", "thr_dac", "trim_dac")):
    """The gates and wire on the ck pin of copies of the given cells, as lines of a load on ck_s.

    Gates of one device kind become one MOS capacitor of their summed fins, drain and source on the
    rail of their bulk, so the load costs a few devices rather than those of whole slicers.
    """
    fins, wires = {}, []
    for cell in cells:
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
        if not match:
            raise MemoryBenchError(f"no subcircuit {cell} in the netlist")
        found = 0
        for line in match.group(1).splitlines():
            tokens = line.split()
            if len(tokens) >= 6 and tokens[0][0] in "Nn" and tokens[2] == "ck":
                count = re.search(r"\bnfin=(\d+)", line)
                if tokens[4] not in ("vss", "vdd") or not count:
                    raise MemoryBenchError(f"{cell}: clock gate {tokens[0]} has no rail bulk or fin count")
                key = (tokens[5], tokens[4])
                fins[key] = fins.get(key, 0) + copies * int(count.group(1))
                found += 1
            elif len(tokens) >= 4 and tokens[0][0] in "Cc" and "ck" in tokens[1:3]:
                wires += [f"{tokens[0]}_{cell}_{k} ck_s 0 {tokens[3]}" for k in range(copies)]
        if not found:
            raise MemoryBenchError(f"no device on ck in {cell}")
    lines = []
    for (model, bulk), n in sorted(fins.items()):
        rail = "0" if bulk == "vss" else "vdd"
        lines.append(f"Nck_{model} {rail} ck_s {rail} {rail} {model} l=20n nfin={n} adeo={{{n}*1.2e-15}} "
                     f"aseo={{{n}*1.2e-15}} pdeo={{{n}*88n}} pseo={{{n}*88n}}")
    return lines + wires


def enable_text(plan, vdd):
    """Every DAC enable through the logic's output cell, its input stepped where the code changes."""
    levels = {}
    for code, _, _ in plan:
        pins = lanedeck.dac_pins(code, THR_BITS, "tp", "tn")
        pins.update(lanedeck.dac_pins(0, TRIM_BITS, "rp", "rn"))
        for pin, on in pins.items():
            levels.setdefault(pin, []).append(on * vdd)
    lines = []
    for pin, pin_levels in levels.items():
        changes = [(plan[k][2], pin_levels[k]) for k in range(1, len(plan)) if pin_levels[k] != pin_levels[k - 1]]
        if changes:
            lines.append(step_source(f"v{pin}", f"{pin}_a", changes, pin_levels[0]))
        else:
            lines.append(f"v{pin} {pin}_a 0 dc {pin_levels[0]:.6g}")
        lines.append(f"xo{pin} {pin}_a {pin} vcodes 0 logic_out")
    # node guesses at each output cell's first level, as the lane deck gives them
    for pin, pin_levels in levels.items():
        lines.append(f".nodeset v(xo{pin}.ab)={vdd - pin_levels[0]:.4g} v({pin})={pin_levels[0]:.4g}")
    return lines


def deck_text(corner, netlist_text, plan, stop):
    """One slicer with its DACs on the lane's clock, and a PWL input and code for every UI."""
    vdd = corner.vdd
    common = vdd - CTLE_DROP
    changes_p, changes_n = [], []
    for k in range(1, len(plan)):
        if plan[k][1] != plan[k - 1][1]:
            changes_p.append((plan[k][2], common + plan[k][1] / 2))
            changes_n.append((plan[k][2], common - plan[k][1] / 2))
    sources = [step_source("vinp", "srcp", changes_p, common + plan[0][1] / 2),
               step_source("vinn", "srcn", changes_n, common - plan[0][1] / 2)]
    thr = " ".join([f"tp{i}" for i in range(THR_BITS)] + [f"tn{i}" for i in range(THR_BITS)])
    trim = " ".join([f"rp{i}" for i in range(TRIM_BITS)] + [f"rn{i}" for i in range(TRIM_BITS)])
    others = "\n".join(clock_load(netlist_text))
    enables = "\n".join(enable_text(plan, vdd))
    return f"""cieq memory bench, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {lanedeck.LOGIC_OUT}
.param wire={lanedeck.wire_value():g}
.options rshunt=1e10 minbreak=1e-15 noopiter

{lanedeck.bias_text()}
vcode vcodes 0 {{vdd}}

* clock through clk_buf, ck_s and ck_l with the lane's wire
{lanedeck.clock_source(CLOCK_DELAY)}
rck ckgen ck_in 100
xckbuf ck_in ck_s ck_l vdd 0 clk_buf
cckin ck_in 0 {{1f*wire*cscale}}
ccks ck_s 0 {{4*3f*wire*cscale}}
cckl ck_l 0 {{5*3f*wire*cscale}}

* the other two slicers and their DACs as their clock gates alone
* With both slicers whole, ck_s rose 1.6 ps slower at ss_hot and their kickback moved the input
* by 0.31 mV after either run, which left the shifts at +-127 there within 0.07 mV of these
{others}

* input, a CTLE output through its load resistor, with the lane's three branches of wire
{chr(10).join(sources)}
rinp srcp inp {{530*rscale}}
rinn srcn inn {{530*rscale}}
cinp inp 0 {{3*2f*wire*cscale}}
cinn inn 0 {{3*2f*wire*cscale}}

* codes from the logic
{enables}

* probed slicer
xsl inp inn ck_s q qb ip in vdd 0 sa_slicer
xthr {thr} ip in ck_s vbdac vdd 0 thr_dac
xtrim {trim} ip in ck_s vbdac vdd 0 trim_dac
cq q 0 {{2f*wire*cscale}}
cqb qb 0 {{1f*wire*cscale}}

.tran 0.5p {stop:.5e} 0 {MAX_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata memory.txt {" ".join(VECTORS)}
.endc
.end
"""


def input_plan(segments, fall):
    """Code, level and change time of every UI, and the indices of the probes.

    segments is a list of (code, run level, run length, probe level). fall is the time from a rise
    of the bench clock to the fall of ck_s after that cycle's ck_s rise. Each level comes in just
    after the fall of ck_s before its bit and holds until the fall after it.
    """
    if not 0 < fall < 2 * UI:
        raise MemoryBenchError(f"ck_s falls {fall * 1e12:.1f} ps after the bench clock rises")
    plan, probes = [], []

    def switch(k):
        return CLOCK_DELAY + (k - 1) * UI + fall + CHANGE_AFTER_FALL

    for code, level, length, probe in segments:
        for _ in range(length):
            plan.append((code, level, switch(len(plan))))
        probes.append(len(plan))
        plan.append((code, probe, switch(len(plan))))
    plan.append((plan[-1][0], plan[-1][1], switch(len(plan))))
    return plan, probes


def clock_fall(rises, falls):
    """Time from a rise of the bench clock to the fall of ck_s that follows its ck_s rise.

    rises and falls are ck_s's crossings of half vdd in a short run; the last whole cycle is used.
    ck_s must rise within a UI of the bench clock and stay high for 0.3 to 0.7 UI.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size < 2 or not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MemoryBenchError(f"{rises.size} rises of ck_s in the clock run")
    rise = rises[-2]
    after = falls[falls > rise]
    if after.size == 0:
        raise MemoryBenchError("ck_s does not fall after its rise")
    high = after[0] - rise
    if not 0.3 * UI < high < 0.7 * UI:
        raise MemoryBenchError(f"ck_s stays high for {high * 1e12:.1f} ps")
    delay = (rise - CLOCK_DELAY) % UI
    return float(delay + high)


def decisions(t, ck, q, vdd, plan):
    """Decision of every UI (1, 0, or None when q sits between 0.3 and 0.7 vdd), with timing checks."""
    edges = waves.rising_edges(t, ck, vdd / 2)
    falls = waves.rising_edges(t, -np.asarray(ck), -vdd / 2)
    if edges.size < len(plan):
        raise MemoryBenchError(f"{edges.size} rising edges of ck_s for {len(plan)} bits")
    edges = edges[:len(plan)]
    if edges[-1] + SAMPLE_AFTER > t[-1]:
        raise MemoryBenchError("transient ends before the last decision")
    for k in range(1, len(plan)):
        switch = plan[k][2]
        if edges[k] - switch < SETTLE_BEFORE:
            raise MemoryBenchError(f"bit {k}: input changes {1e12 * (edges[k] - switch):.1f} ps before ck_s rises")
        if switch < edges[k - 1]:
            raise MemoryBenchError(f"bit {k}: input changes before the previous ck_s edge")
        if not np.any((falls > edges[k - 1]) & (falls < switch)):
            raise MemoryBenchError(f"bit {k}: input changes before ck_s falls after the bit before")
    levels = waves.sample(t, q, edges + SAMPLE_AFTER) / vdd
    out = []
    for level in levels:
        out.append(None if 0.3 < level < 0.7 else int(level > 0.5))
    return out, edges, falls


def input_errors(t, vin, edges, plan, probes):
    """Slicer input at each probe's ck_s edge less the probe's level, V."""
    at = waves.sample(t, vin, np.asarray(edges)[probes])
    if not np.all(np.isfinite(at)):
        raise MemoryBenchError("slicer input is not finite at a probe")
    return [float(v - plan[k][1]) for v, k in zip(at, probes)]


def output_delays(t, q, edges, got, vdd):
    """Time from the ck_s edge to q's mid-rail crossing, for every decision that changes q."""
    q = np.asarray(q, dtype=float)
    crossings = np.sort(np.concatenate([waves.rising_edges(t, q, vdd / 2), waves.rising_edges(t, -q, -vdd / 2)]))
    delays = []
    for k in range(1, len(got)):
        if got[k] is None or got[k - 1] is None or got[k] == got[k - 1]:
            continue
        after = crossings[crossings > edges[k]]
        if after.size == 0:
            raise MemoryBenchError(f"bit {k}: q never crosses mid-rail after its ck_s edge")
        delays.append(float(after[0] - edges[k]))
    return delays


class Bench:
    def __init__(self, corner, run_dir):
        self.corner = corner
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.netlist_text = Path(corner.netlist).read_text()
        self.transients = 0
        self.bits = 0
        self.slowest_output = 0.0
        self.record = open(self.run_dir / "probes.txt", "w")
        self.fall = self.find_fall()

    def find_fall(self):
        """clock_fall of a short run at code 0."""
        plan = [(0, 0.1, CLOCK_DELAY + k * UI) for k in range(FALL_CYCLES)]
        stop = CLOCK_DELAY + FALL_CYCLES * UI
        data = waves.read_wrdata(lanedeck.run_ngspice(deck_text(self.corner, self.netlist_text, plan, stop),
                                                      "fall", self.run_dir, "memory.txt"))
        t = waves.vector(data, "time", "fall")
        ck = waves.vector(data, "v(ck_s)", "fall")
        vdd = self.corner.vdd
        return clock_fall(waves.rising_edges(t, ck, vdd / 2), waves.rising_edges(t, -ck, -vdd / 2))

    def run(self, segments):
        plan, probes = input_plan(segments, self.fall)
        stop = CLOCK_DELAY + (len(plan) - 1) * UI + 60e-12 + SAMPLE_AFTER + 20e-12
        text = deck_text(self.corner, self.netlist_text, plan, stop)
        name = f"memory{self.transients}"
        data = waves.read_wrdata(lanedeck.run_ngspice(text, name, self.run_dir, "memory.txt"))
        self.transients += 1
        self.bits += len(plan)
        t = waves.vector(data, "time", name)
        if t.size < 100 or t[-1] < stop * 0.999:
            raise MemoryBenchError(f"transient {name} stopped at {t[-1]:.3e} s of {stop:.3e} s with {t.size} points")
        ck = waves.vector(data, "v(ck_s)", name)
        q = waves.vector(data, "v(q)", name)
        vin = waves.vector(data, "v(inp)", name) - waves.vector(data, "v(inn)", name)
        got, edges, falls = decisions(t, ck, q, self.corner.vdd, plan)
        errors = input_errors(t, vin, edges, plan, probes)
        self.slowest_output = max([self.slowest_output] + output_delays(t, q, edges, got, self.corner.vdd))
        for k in probes:
            # the level after a probe must wait for the slicer's reset
            if k + 1 < len(plan):
                after = falls[falls > edges[k]]
                if after.size == 0 or plan[k + 1][2] < after[0]:
                    raise MemoryBenchError(f"bit {k + 1}: input changes before ck_s falls after the probe")
        for (code, level, length, probe), k, error in zip(segments, probes, errors):
            self.record.write(f"{name} code {code} run {length} at {level * 1e3:.1f} mV probe {probe * 1e3:.4f} mV"
                              f" decided {got[k]} input off by {error * 1e3:.4f} mV\n")
        self.record.flush()
        return got, probes, plan, errors


def check_runs(got, plan, probes, thresholds):
    """Every run bit must decide the sign of its level against the code's threshold."""
    probe_set = set(probes)
    for k, (code, level, _) in enumerate(plan[:-1]):
        if k in probe_set:
            continue
        expected = int(level > thresholds[code])
        if got[k] != expected:
            raise MemoryBenchError(f"run bit {k} at code {code}, {level * 1e3:.1f} mV decided {got[k]}")


def short_thresholds(bench, codes):
    """Thresholds after a single decision of each sign, as guesses for the long runs.

    Each code holds one UI to settle after its change, then a high bit and a probe, a low bit and a
    probe. Every search is a bracket after one decision, not yet after a long run.
    """
    searches = {(code, sign): Search(code * NOMINAL_STEP, FIRST_WIDTH) for code in codes for sign in (1, -1)}
    for _ in range(SHORT_TRANSIENTS):
        active = [c for c in codes if not (searches[(c, 1)].done and searches[(c, -1)].done)]
        if not active:
            break
        segments = []
        for code in active:
            level = run_level(code)
            segments.append((code, level, 2, searches[(code, 1)].level))
            segments.append((code, -level, 1, searches[(code, -1)].level))
        got, probes, _, _ = bench.run(segments)
        for i, code in enumerate(active):
            for j, sign in enumerate((1, -1)):
                if not searches[(code, sign)].done:
                    searches[(code, sign)].update(got[probes[2 * i + j]])
    missing = [key for key, s in searches.items() if not s.done]
    if missing:
        raise MemoryBenchError(f"no short-history threshold within {SHORT_TRANSIENTS} transients at {missing}")
    return {key: (s.lo, s.hi) for key, s in searches.items()}


def long_thresholds(bench, codes, short):
    """Brackets after RUN_UI bits of ones and of zeros, started on the short-history brackets."""
    middle = {c: 0.25 * sum(short[(c, 1)] + short[(c, -1)]) for c in codes}
    levels = {c: run_level(c) for c in codes}
    searches = {(c, s): LongSearch(*short[(c, s)]) for c in codes for s in (1, -1)}
    errors = {key: [] for key in searches}
    for _ in range(LONG_TRANSIENTS):
        active = [key for key in searches if not searches[key].done]
        if not active:
            break
        segments, owners = [], []
        for code, sign in active:
            for probe in searches[(code, sign)].levels():
                segments.append((code, sign * levels[code], RUN_UI, probe))
                owners.append((code, sign))
        got, probes, plan, probe_errors = bench.run(segments)
        check_runs(got, plan, probes, middle)
        for owner, error in zip(owners, probe_errors):
            errors[owner].append(error)
        for key in active:
            searches[key].update([got[probes[i]] for i, owner in enumerate(owners) if owner == key])
    missing = [key for key, s in searches.items() if not s.done]
    if missing:
        raise MemoryBenchError(f"no long-run threshold within {LONG_TRANSIENTS} transients at {missing}")
    return {key: (s.lo, s.hi) for key, s in searches.items()}, levels, errors


def on_input(brackets, errors):
    """Brackets moved onto the slicer input at the probes' ck_s edges.

    A probe's level has not quite settled at its edge after a long run of the other sign, so each
    bracket moves by the mean of its probes' input errors (input at the edge less the level).
    """
    moved = {}
    for key, (lo, hi) in brackets.items():
        if not errors.get(key):
            raise MemoryBenchError(f"no input reading for the probes at {key}")
        offset = float(np.mean(errors[key]))
        if not np.isfinite(offset):
            raise MemoryBenchError(f"input reading at {key} is not finite")
        moved[key] = (lo + offset, hi + offset)
    return moved


def measure(corner, run_dir, codes=CODES):
    bench = Bench(corner, run_dir)
    try:
        short = short_thresholds(bench, codes)
        brackets, levels, errors = long_thresholds(bench, codes, short)
    finally:
        bench.record.close()
    figure, worst, shifts = memory_figure(on_input(brackets, errors), codes)
    short_figure, _, short_shifts = memory_figure(short, codes)
    return {"memory_mv": figure * 1e3, "worst_code": worst, "shifts": shifts, "short_shifts": short_shifts,
            "short_mv": short_figure * 1e3, "brackets": brackets, "levels": levels, "input_errors": errors,
            "slowest_output": bench.slowest_output, "transients": bench.transients, "bits": bench.bits,
            "cpu_s": sum(lanedeck.RUN_CPU_S.values())}


def report(result, codes=CODES):
    lines = [f"memory_codes_mv = {result['memory_mv']:.6g}", f"memory_code = {result['worst_code']}"]
    for code in codes:
        if code not in result["shifts"]:
            raise MemoryBenchError(f"no shift at code {code}")
        name = f"shift_m{-code}_mv" if code < 0 else f"shift_{code}_mv"
        lines.append(f"{name} = {result['shifts'][code] * 1e3:.6g}")
    lines.append(f"cpu_s = {result['cpu_s']:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    args = parser.parse_args(argv)
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "memory" / args.corner)
    result = measure(corner, corner.run_dir)
    for (code, sign), (lo, hi) in sorted(result["brackets"].items()):
        print(f"# code {code:4d} after {'ones ' if sign > 0 else 'zeros'} {lo * 1e3:9.3f} to {hi * 1e3:9.3f} mV"
              f" (runs at {sign * result['levels'][code] * 1e3:.0f} mV)", file=sys.stderr)
    for (code, sign), errors in sorted(result["input_errors"].items()):
        print(f"# code {code:4d} after {'ones ' if sign > 0 else 'zeros'} input at the probe's edge"
              f" {min(errors) * 1e3:+8.4f} to {max(errors) * 1e3:+8.4f} mV off its level", file=sys.stderr)
    for code in CODES:
        print(f"# code {code:4d} shift after one bit {result['short_shifts'][code] * 1e3:7.3f} mV", file=sys.stderr)
    step = (result["brackets"][(127, 1)][0] - result["brackets"][(-127, 1)][0]) / 254
    print(f"# step from the +-127 span after ones {step * 1e3:.3f} mV", file=sys.stderr)
    print(f"# q crosses mid-rail at most {result['slowest_output'] * 1e12:.1f} ps after ck_s", file=sys.stderr)
    print(f"# {result['transients']} transients, {result['bits']} bits", file=sys.stderr)
    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MemoryBenchError, LaneError, MeasureError, OSError) as err:
        print(f"memory: {err}", file=sys.stderr)
        sys.exit(1)
