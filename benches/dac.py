#!/usr/bin/env python3
"""DAC bench: threshold and trim DAC transfer of one slicer, found on the transistors' decisions."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lanedeck  # noqa: E402
from model import measure as waves  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

THR_BITS = 7
TRIM_BITS = 5
THR_FULL = 2 ** THR_BITS - 1
TRIM_FULL = 2 ** TRIM_BITS - 1

# both sides of every major carry, and the codes that the lane's thresholds have used
THR_CODES = sorted({0, 48, -48} | {s * c for s in (1, -1) for k in range(THR_BITS)
                                    for c in (2 ** k - 1, 2 ** k)} | {THR_FULL, -THR_FULL})
TRIM_CODES = [-TRIM_FULL, 0, TRIM_FULL]
MODEL_CODES = [-THR_FULL, -64, -63, 0, 63, 64, THR_FULL]
REPORTED = (-127, -64, -48, 0, 48, 64, 127)

RESOLUTION = 0.1e-3     # bisection stops at this bracket, 0.05 LSB
INPUT_LIMIT = 0.45      # widest differential input searched, V
CYCLES = 2              # clock cycles a level; the first sets the slicer's last decision and is not read
CLOCK_DELAY = 40e-12
SAMPLE_AFTER = 100e-12  # q is read this long after each ck_s rise, before the next one
CTLE_DROP = 0.16        # load drop of the CTLE that sets the slicer input common mode
MAX_STEP = 2e-12
# in the first cycle, after its ck_s edge at every corner (54 ps after the bench clock at ss_hot with
# doubled wire loads)
FIRST_PAUSE = CLOCK_DELAY + 100e-12
SWITCH_AFTER = 50e-12   # the memory test's input step, this long after the first cycle's ck_s edge
MAX_CYCLES = 100        # clock cycles of one transient
PAUSE_MET = re.compile(r"condition met: stop when time > (\S+)")
PAUSE_NOTES = ("tran simulation interrupted", "simulation interrupted", "doanalyses: pause requested")
# ngspice prints this note when the first transient pauses, although gmin stepping found the operating
# point and the transient ran, so it passes only after gmin stepping completed
GMIN_NOTE = "doanalyses: too many iterations without convergence"
GMIN_DONE = "note: dynamic gmin stepping completed"
PRIOR = 0.1             # first-cycle input of the memory test, V
MIRROR_PROBE = 0.2e-3   # probes either side of the threshold mirrored from the code of the other sign
MEMORY_PROBE = 0.1e-3   # probes either side of the code-0 threshold in the memory test
NEIGHBOURS = {"hp": -4, "hm": 4}      # threshold codes of the +-h1 slicers as trained at tt
LOGIC_OUT = lanedeck.LOGIC_OUT


class DacError(RuntimeError):
    pass


# Search

def find_threshold(decide, guess, step, resolution=RESOLUTION, limit=INPUT_LIMIT):
    """Input where decide() turns from 0 to 1, by a widening bracket around guess and bisection.

    decide(v) returns 1 when the slicer calls v high, 0 when low and None when
    the decisions at v disagree, which places the threshold at v. A bracket
    that reaches +-limit without a change of decision raises DacError.
    """
    if step <= 0 or resolution <= 0:
        raise DacError("step and resolution must be positive")
    lo, hi = guess - step, guess + step
    d_lo, d_hi = decide(lo), decide(hi)
    if d_lo is None:
        return lo
    if d_hi is None:
        return hi
    width = step
    while d_lo == 1:
        if lo <= -limit:
            raise DacError(f"decision high down to {lo * 1e3:.1f} mV")
        width *= 2
        hi, lo = lo, max(lo - width, -limit)
        d_lo = decide(lo)
        if d_lo is None:
            return lo
    while d_hi == 0:
        if hi >= limit:
            raise DacError(f"decision low up to {hi * 1e3:.1f} mV")
        width *= 2
        lo, hi = hi, min(hi + width, limit)
        d_hi = decide(hi)
        if d_hi is None:
            return hi
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        d = decide(mid)
        if d is None:
            return mid
        if d:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


class KnownDecisions:
    """decide() that answers from earlier decisions where they settle the level.

    The slicer calls every level above one it called high high, and every level below one
    it called low low, so those levels need no transient. A search through this gives the
    same answer as through decide() itself, with fewer transients when probes near the
    threshold came first. This relies on the decision being monotonic in the input.
    """

    def __init__(self, decide):
        self.decide = decide
        self.low = -np.inf
        self.high = np.inf

    def __call__(self, v):
        if v >= self.high:
            return 1
        if v <= self.low:
            return 0
        d = self.decide(v)
        if d == 1:
            self.high = v
        elif d == 0:
            self.low = v
        return d

    def probe(self, centre, half):
        """Decisions at centre - half and centre + half, for a threshold expected near centre."""
        for v in (centre - half, centre + half):
            self(v)


# Figures from thresholds

def transfer_figures(codes, thresholds, full=THR_FULL):
    """Step from the full-scale span, worst DNL over adjacent measured codes, and monotonicity."""
    codes = np.asarray(codes, dtype=int)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size != thresholds.size or codes.size < 2:
        raise DacError("codes and thresholds must pair up, two or more")
    if np.unique(codes).size != codes.size:
        raise DacError("a code is measured twice")
    if not np.all(np.isfinite(thresholds)):
        raise DacError("a threshold is missing")
    order = np.argsort(codes)
    codes, thresholds = codes[order], thresholds[order]
    if codes[0] != -full or codes[-1] != full:
        raise DacError(f"the span needs codes -{full} and {full}")
    step = (thresholds[-1] - thresholds[0]) / (2 * full)
    if step <= 0:
        raise DacError("full-scale span is not positive")
    adjacent = np.diff(codes) == 1
    if not np.any(adjacent):
        raise DacError("no adjacent codes for the DNL")
    dnl = np.diff(thresholds)[adjacent] / step - 1
    monotonic = int(np.all(np.diff(thresholds) > 0))
    return {"step": float(step), "dnl_lsb": float(np.max(np.abs(dnl))), "monotonic": monotonic}


# Deck

def code_pins(prefix, value, magnitude_bits):
    """Enable levels of one DAC, on nodes {prefix}p0.. (into ip) and {prefix}n0.. (into in)."""
    return lanedeck.dac_pins(value, magnitude_bits, f"{prefix}p", f"{prefix}n")


def code_sources(prefix, value, magnitude_bits):
    return {f"v{pin}": level for pin, level in code_pins(prefix, value, magnitude_bits).items()}


def deck_text(corner, temp=None):
    """One slicer with its DACs in the lane's clock, bias and loads, its enables from logic drivers."""
    temp_line = f".temp {temp}" if temp is not None else ""
    pins = [*code_pins("t", 0, THR_BITS), *code_pins("r", 0, TRIM_BITS)]
    code_lines = "\n".join(f"v{pin} l{pin} 0 dc 0\nxl{pin} l{pin} {pin} vdd 0 logic_out" for pin in pins)
    thr = " ".join(code_pins("t", 0, THR_BITS))
    trim = " ".join(code_pins("r", 0, TRIM_BITS))
    neighbours = []
    for tag, code in NEIGHBOURS.items():
        levels = lanedeck.dac_pins(code, THR_BITS, "p", "n").values()
        nodes = f"{tag}_ia {tag}_ib ck vbdac vdd 0"
        neighbours += [f"x{tag} inp inn ck {tag}_q {tag}_qb {tag}_ia {tag}_ib vdd 0 sa_slicer",
                       f"x{tag}_thr " + " ".join("vdd" if x else "0" for x in levels) + f" {nodes} thr_dac",
                       f"x{tag}_trim " + " ".join(["0"] * (2 * TRIM_BITS)) + f" {nodes} trim_dac",
                       "c{0}_q {0}_q 0 {{2f*wire*cscale}}".format(tag),
                       "c{0}_qb {0}_qb 0 {{1f*wire*cscale}}".format(tag)]
    neighbour_lines = "\n".join(neighbours)
    return f"""cieq dac bench, corner {corner.name}
.include {corner.header}
{temp_line}
.include {corner.netlist}
.include {LOGIC_OUT}
.param wire={lanedeck.wire_value():g}
.options rshunt=1e10 minbreak=1e-15
* the latch sits at its metastable point in the operating point, where the direct Newton
* iteration never converges, so every transient goes straight to gmin stepping
.options noopiter

{lanedeck.bias_text()}

* clock as the lane takes it, 8 GHz through 100 ohm with 15 ps edges into clk_buf
{lanedeck.clock_source(CLOCK_DELAY)}
rck ckgen ck_in 100
cckin ck_in 0 {{1f*wire*cscale}}
xckbuf ck_in ck ck_l vdd 0 clk_buf
ccks ck 0 {{4*3f*wire*cscale}}
* ck_l's branch splits from ck_s's at the second inverter, so its flip-flops do not move ck_s
cckl ck_l 0 {{5*3f*wire*cscale}}

* the rest of ck_s's load, the +-h1 slicers with their DACs
* code_reg is left out. Its 1-fin clock inverter slows ck_s's rise by 0.12 to 0.28 ps at tt, ss_hot
* and ff_cold, and its latches need set states, without which the operating point failed at ss_cold
{neighbour_lines}

* input, the CTLE output that the three slicers share, with its 530 ohm load and its common mode
* one load drop under vdd
vinp srcp 0 dc {{vdd-{CTLE_DROP}}}
vinn srcn 0 dc {{vdd-{CTLE_DROP}}}
rinp srcp inp {{530*rscale}}
rinn srcn inn {{530*rscale}}
cinp inp 0 {{3*2f*wire*cscale}}
cinn inn 0 {{3*2f*wire*cscale}}

* codes, each enable from an rx_ctrl output driver
{code_lines}

* slicer with its DACs
xsl inp inn ck q qb ip in vdd 0 sa_slicer
xthr {thr} ip in ck vbdac vdd 0 thr_dac
xtrim {trim} ip in ck vbdac vdd 0 trim_dac

* dfe_sel input and the feedback wire
cq q 0 {{1f*cscale}}
cqw q 0 {{2f*wire*cscale}}
cqb qb 0 {{1f*wire*cscale}}
.save v(q) v(ck)
.end
"""


def decision(t, q, ck, vdd, cycles):
    """Decision read from q at the end of a waveform that holds the given number of ck_s edges:
    1, 0, or None when q is not settled."""
    edges = waves.rising_edges(t, ck, vdd / 2)
    if edges.size != cycles:
        raise DacError(f"{edges.size} rising clock edges where {cycles} were due")
    if t[-1] - edges[-1] < SAMPLE_AFTER - 1e-12:
        raise DacError(f"q read {(t[-1] - edges[-1]) * 1e12:.1f} ps after the clock edge")
    level = q[-1] / vdd
    return None if 0.3 < level < 0.7 else int(level > 0.5)


def rise_times(t, v, vdd):
    """10-90 % rise time of every rising edge of v that reaches both levels, in order."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise DacError("clock waveform needs matching, rising time and value arrays")
    low = waves.rising_edges(t, v, 0.1 * vdd)
    high = waves.rising_edges(t, v, 0.9 * vdd)
    times = []
    for end in high:
        start = low[low < end]
        if start.size and (not times or start[-1] > times[-1][1]):
            times.append((start[-1], end))
    if not times:
        raise DacError("no clock edge rises from 10 to 90 %")
    return np.array([end - start for start, end in times])


def check_output(lines, pause=None):
    """Fail on any error that ngspice printed, and with pause, unless the transient stopped at pause.

    The notes of the pause itself pass only where a pause was asked for.
    """
    paused = False
    gmin_done = any(" ".join(line.lower().split()) == GMIN_DONE for line in lines)
    for line in lines:
        text = " ".join(line.lower().split())
        met = PAUSE_MET.search(text)
        if pause is not None and met:
            try:
                at = float(met.group(1))
            except ValueError:
                raise DacError(f"ngspice: unreadable pause {line.strip()!r}") from None
            if abs(at - pause) <= 1e-6 * pause:
                paused = True
                continue
        if pause is not None and (text in PAUSE_NOTES or (gmin_done and text == GMIN_NOTE)):
            continue
        failed = text == GMIN_NOTE or any(word in text for word in lanedeck.FATAL)
        if failed and "warning" not in text and not text.startswith("ngspice"):
            raise DacError(f"ngspice: {line.strip()}")
    if pause is not None and not paused:
        raise DacError(f"transient did not pause at {pause:.4e} s")


class Bench:
    """One interactive ngspice process that holds the deck and one long transient.

    The transient pauses after each read decision, in the slicer's reset phase, where codes and inputs
    change by alter, so the operating point is found once for many decisions.
    """

    def __init__(self, corner, run_dir, temp=None):
        self.corner = corner
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        lanedeck.write_spiceinit(self.run_dir)
        (self.run_dir / "dac.sp").write_text(deck_text(corner, temp))
        self.log = open(self.run_dir / "dac.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-i", "dac.sp"], cwd=self.run_dir, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.transients = 0
        self.decisions = 0
        self.edges = []
        self.vdd = corner.vdd
        self.cycle = None       # clock cycle of the running transient whose decision was read last
        self.delay = None       # ck_s's 50 % point after the bench clock starts to rise
        self.settle = True
        self.level = 0.0
        self.command("echo ready", "set wr_singlescale", "set wr_vecnames")

    def command(self, *lines, pause=None):
        """Send lines, read to a marker, and fail on any error in between.

        With pause, the transient must have stopped at that time; its own notes are expected.
        """
        self.count += 1
        marker = f"@@done {self.count}"
        for line in lines + (f"echo {marker}",):
            self.proc.stdin.write(line + "\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise DacError(f"ngspice ended before {marker} (log in {self.log.name})")
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        try:
            check_output(out, pause)
        except DacError as err:
            raise DacError(f"{err} (log in {self.log.name})") from None
        return out

    def set_codes(self, thr, trim):
        sources = code_sources("t", thr, THR_BITS) | code_sources("r", trim, TRIM_BITS)
        self.command(*[f"alter {name} dc = {level * self.vdd:.6g}" for name, level in sources.items()])
        self.settle = True

    def set_input(self, v):
        common = self.vdd - CTLE_DROP
        self.command(f"alter vinp dc = {common + v / 2:.9g}", f"alter vinn dc = {common - v / 2:.9g}")
        self.level = v

    def edge(self, cycle):
        """ck_s rise of a clock cycle of the running transient."""
        return CLOCK_DELAY + cycle * UI + self.delay

    def run_to(self, stop, start=False):
        """Resume (or start) the transient up to stop; time, q and ck up to there."""
        stop = float(f"{stop:.5e}")
        data = self.run_dir / "step.txt"
        if data.exists():
            data.unlink()
        if start:
            self.command("destroy all")
            run = f"tran 0.5p {CLOCK_DELAY + (MAX_CYCLES + 2) * UI:.4e} 0 {MAX_STEP:.3e}"
            self.transients += 1
        else:
            run = "resume"
        self.command("delete all", f"stop when time > {stop:.5e}", run, "wrdata step.txt v(q) v(ck)", pause=stop)
        vectors = waves.read_wrdata(data)
        t = waves.vector(vectors, "time", "dac step")
        if t.size < 20 or not stop <= t[-1] <= stop + 2 * MAX_STEP:
            raise DacError(f"transient paused at {t[-1]:.4e} s with {t.size} points, not just after {stop:.4e} s")
        q, ck = waves.vector(vectors, "v(q)", "dac step"), waves.vector(vectors, "v(ck)", "dac step")
        if not (np.all(np.isfinite(q)) and np.all(np.isfinite(ck))):
            raise DacError("a sample of q or ck_s is not finite")
        return t, q, ck

    def start(self):
        """A new transient, run into its first cycle to find the ck_s delay; that cycle settles the codes."""
        t, _, ck = self.run_to(FIRST_PAUSE, start=True)
        edges = waves.rising_edges(t, ck, self.vdd / 2)
        if edges.size != 1:
            raise DacError(f"{edges.size} ck_s edges in the first {FIRST_PAUSE * 1e12:.0f} ps of the transient")
        self.delay = edges[0] - CLOCK_DELAY
        if not 0 < self.delay < FIRST_PAUSE - CLOCK_DELAY - 40e-12:
            raise DacError(f"ck_s follows the bench clock by {self.delay * 1e12:.1f} ps")
        self.cycle = 0
        self.settle = False

    def decide(self, v, prior=None):
        """Decision at input v, read in the second of two cycles; the first sees prior (default v)."""
        first = v if prior is None else prior
        if self.cycle is None or self.cycle + CYCLES + 1 > MAX_CYCLES:
            self.set_input(first)
            self.start()
        cycle = self.cycle
        if self.settle:
            # one cycle for the bit nodes of a new code, not read
            if self.level != first:
                self.set_input(first)
            cycle += 1
            self.run_to(self.edge(cycle) + SAMPLE_AFTER)
            self.settle = False
        if self.level != first:
            self.set_input(first)
        cycle += 1
        if first != v:
            self.run_to(self.edge(cycle) + SWITCH_AFTER)
            self.set_input(v)
        cycle += CYCLES - 1
        read = self.edge(cycle) + SAMPLE_AFTER
        t, q, ck = self.run_to(read)
        self.cycle = cycle
        self.decisions += 1
        self.edges.append(rise_times(t, ck, self.vdd)[-1])
        return decision(t, q, ck, self.vdd, cycle + 1)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.log.close()


def clock_edge(edges):
    """The slowest ck_s rise of the read decisions, which spread by up to 0.7 ps with the codes."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or np.any(edges <= 0):
        raise DacError("no clock edge was measured")
    return float(edges.max())


def search_window(found, code, nominal_step):
    """Guess and half-width for code, from the measured code nearest below it in magnitude."""
    below = [c for c in found if abs(c) < abs(code) and (c == 0 or (c > 0) == (code > 0))]
    if not below:
        return 0.0, 2 * nominal_step
    nearest = max(below, key=abs)
    step = nominal_step
    widest = max(found, key=abs)
    if abs(widest) >= 8 and 0 in found:
        step = (found[widest] - found[0]) / widest
    distance = abs(code - nearest)
    return found[nearest] + (code - nearest) * step, step * (1 + 0.05 * distance)


def sweep(bench, codes, which, nominal_step, record=None, known=None):
    """Thresholds of codes, found outward from code 0 so that each search starts near its answer.

    known holds the decisions of each (thr, trim) pair; the trim sweep's code 0 is the thr
    sweep's code 0 again when both sweeps share it.
    """
    found = {}
    known = {} if known is None else known
    for code in sorted(codes, key=lambda c: (abs(c), c)):
        pair = (code, 0) if which == "thr" else (0, code)
        bench.set_codes(*pair)
        guess, width = search_window(found, code, nominal_step)
        decide = known.setdefault(pair, KnownDecisions(bench.decide))
        if -code in found and 0 in found:
            # code -c mirrors code c about code 0 to within 0.2 mV at every corner
            decide.probe(2 * found[0] - found[-code], MIRROR_PROBE)
        try:
            found[code] = find_threshold(decide, guess, max(width, 1e-3))
        except DacError as err:
            raise DacError(f"{which} code {code}: {err}") from None
        if record is not None:
            record.write(f"{which} {code} {found[code]:.6e}\n")
            record.flush()
    return [found[c] for c in codes]


def memory_thresholds(bench, threshold):
    """Code-0 thresholds after a high and after a low first decision."""
    bench.set_codes(0, 0)
    after = []
    for prior in (PRIOR, -PRIOR):
        decide = KnownDecisions(lambda v, p=prior: bench.decide(v, p))
        decide.probe(threshold, MEMORY_PROBE)
        after.append(find_threshold(decide, threshold, 1e-3))
    return after


def measure_dac(corner, run_dir, temp=None, thr_codes=THR_CODES, trim_codes=TRIM_CODES, memory=True):
    if memory and 0 not in thr_codes:
        raise DacError("code 0 is needed for the memory test")
    bench = Bench(corner, run_dir, temp)
    try:
        with open(Path(run_dir) / "thresholds.txt", "w") as record:
            known = {}
            thr_v = sweep(bench, thr_codes, "thr", 2e-3, record, known)
            trim_v = sweep(bench, trim_codes, "trim", 3e-3, record, known)
        after = memory_thresholds(bench, thr_v[list(thr_codes).index(0)]) if memory else None
    finally:
        bench.close()
    figures = transfer_figures(thr_codes, thr_v)
    trim_codes_arr = np.asarray(trim_codes)
    trim_arr = np.asarray(trim_v)
    low, high = trim_codes_arr.argmin(), trim_codes_arr.argmax()
    if trim_codes_arr[low] != -TRIM_FULL or trim_codes_arr[high] != TRIM_FULL:
        raise DacError(f"the trim span needs codes -{TRIM_FULL} and {TRIM_FULL}")
    trim_step = float(trim_arr[high] - trim_arr[low]) / (2 * TRIM_FULL)
    return {"thr_codes": list(thr_codes), "thr_v": thr_v, "trim_codes": list(trim_codes), "trim_v": trim_v,
            "step_mv": figures["step"] * 1e3, "trim_step_mv": trim_step * 1e3,
            "dnl_lsb": figures["dnl_lsb"], "monotonic": figures["monotonic"],
            "memory_mv": None if after is None else abs(after[0] - after[1]) * 1e3,
            "ck_edge_ps": clock_edge(bench.edges) * 1e12, "ck_edge_fastest_ps": min(bench.edges) * 1e12,
            "transients": bench.transients,
            "decisions": bench.decisions}


def measure(corner, run_dir, temp=None, thr_codes=THR_CODES, memory=True):
    """Figures of the DAC bench at corner, optionally at another temperature.

    thr_codes may be cut to MODEL_CODES where only the step and the largest carry are needed,
    and memory=False leaves out the memory test, whose memory_mv is then None.
    """
    return measure_dac(corner, run_dir, temp, thr_codes=thr_codes, memory=memory)


def report(result):
    lines = [f"step_mv = {result['step_mv']:.6g}", f"dnl_lsb = {result['dnl_lsb']:.6g}",
             f"monotonic = {result['monotonic']}", f"trim_step_mv = {result['trim_step_mv']:.6g}",
             f"memory_mv = {result['memory_mv']:.6g}", f"ck_s_edge_ps = {result['ck_edge_ps']:.6g}"]
    by_code = dict(zip(result["thr_codes"], result["thr_v"]))
    missing = [code for code in REPORTED if code not in by_code]
    if missing:
        raise DacError(f"no threshold at codes {missing}")
    for code in REPORTED:
        name = f"thr_m{-code}_mv" if code < 0 else f"thr_{code}_mv"
        lines.append(f"{name} = {by_code[code] * 1e3:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    args = parser.parse_args(argv)
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        tag = args.corner + ("" if args.temp is None else f"_t{args.temp:g}")
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "dac" / tag)
    result = measure(corner, corner.run_dir, args.temp)
    for code, v in zip(result["thr_codes"], result["thr_v"]):
        print(f"# thr {code:4d}  {v * 1e3:9.3f} mV", file=sys.stderr)
    for code, v in zip(result["trim_codes"], result["trim_v"]):
        print(f"# trim {code:3d}  {v * 1e3:9.3f} mV", file=sys.stderr)
    print(f"# ck_s rise {result['ck_edge_fastest_ps']:.2f} to {result['ck_edge_ps']:.2f} ps", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {result['decisions']} decisions in {result['transients']} transients, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of ngspice CPU", file=sys.stderr)
    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DacError, LaneError, MeasureError, OSError) as err:
        print(f"dac: {err}", file=sys.stderr)
        sys.exit(1)
