#!/usr/bin/env python3
"""Slicer mismatch bench: offsets before and after the offset calibration, over fixed seeds."""

import argparse
import importlib.util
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

_spec = importlib.util.spec_from_file_location("dac_bench", ROOT / "benches" / "dac.py")
dac = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dac)
DacError = dac.DacError

SEEDS = (7301, 7302, 7303, 7304, 7305, 7306, 7307, 7308, 7309, 7310,
         7311, 7312, 7313, 7314, 7315, 7316, 7317, 7318, 7319, 7320)
SLICERS = 3
MISMATCHED = ("sa_slicer", "thr_dac", "trim_dac")
SIGMA_FIN = 40e-3       # delvtrand sigma of one fin, V; A_VT = 1.5 mV um over 70.5 nm by 20 nm

THR_BITS = dac.THR_BITS
TRIM_BITS = dac.TRIM_BITS
THR_FULL = dac.THR_FULL
TRIM_RAIL = dac.TRIM_FULL

RESOLUTION = 0.4e-3     # bisection stops at this bracket
KNOWN_MARGIN = 0.4e-3   # least distance from a known decision to a level that it answers
OFFSET_STEP = 8e-3      # first half-width of the untrimmed search
INPUT_LIMIT = dac.INPUT_LIMIT
THR_STEP_GUESS = 1.8e-3
TRIM_STEP_GUESS = 2.8e-3

CLOCK_DELAY = dac.CLOCK_DELAY
CTLE_DROP = dac.CTLE_DROP
MAX_STEP = dac.MAX_STEP
PAUSE_AT = 0.9 * UI     # after CLOCK_DELAY: the slicer has decided and is in reset at every corner
DECIDED_AFTER = 60e-12  # least time from the slicer's clock edge to the pause
MAX_CYCLES = 120        # clock cycles of one transient
RESTART_AFTER = 80      # cycles after which the queue starts a new transient
SETTLE_CYCLES = 1       # decisions not used after a code change
IDLE = (0, 0, 0.0)
EARLY = "early"         # setting flag: read the first decision after a code change
PAUSE_NOTES = ("tran simulation interrupted", "simulation interrupted", "doanalyses: pause requested")
PAUSE_MET = re.compile(r"^\d+ ?: condition met: stop when time > (\S+)$")
GMIN_NOTE = "doanalyses: too many iterations without convergence"


class SlicerError(RuntimeError):
    pass


# Mismatch

def subckt_devices(netlist_text, name):
    """(device, nfin) of every transistor of subcircuit name, in netlist order."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    devices = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            devices = []
        elif devices is not None and key == ".ends":
            if not devices:
                raise SlicerError(f"subcircuit {name} has no transistors")
            return devices
        elif devices is not None and key.startswith("n"):
            fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
            if not fins:
                raise SlicerError(f"{name}: no nfin on {words[0]}")
            devices.append((key, int(fins.group(1))))
    raise SlicerError(f"subcircuit {name} not found or not closed in the netlist")


def instances(slicer):
    return dict(zip(MISMATCHED, (f"xsl{slicer}", f"xthr{slicer}", f"xtrim{slicer}")))


def moved(values, slicer, slot):
    """The delvtrand values of one slicer, as drawn, renamed onto the devices of the slicer in slot."""
    found = {}
    for cell, instance in instances(slicer).items():
        prefix = f"n.{instance}."
        target = f"n.{instances(slot)[cell]}."
        found |= {target + name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    if not found:
        raise SlicerError(f"no delvtrand drawn for slicer {slicer}")
    return found


def draw_mismatch(seed, devices, slicers=SLICERS, sigma_fin=SIGMA_FIN):
    """delvtrand of every transistor of every slicer and its DACs, keyed by its ngspice name.

    devices maps each subcircuit of MISMATCHED to its (device, nfin) list. The draws
    follow slicer, subcircuit and netlist order, so a seed always gives the same values.
    """
    rng = np.random.default_rng(seed)
    values = {}
    for slicer in range(1, slicers + 1):
        for cell, instance in instances(slicer).items():
            for device, nfin in devices[cell]:
                values[f"n.{instance}.{device}"] = float(rng.normal(0.0, sigma_fin / np.sqrt(nfin)))
    return values


# Searches, each a generator that yields a level and takes the decision at it

def threshold_search(guess, step, resolution=RESOLUTION, limit=INPUT_LIMIT):
    """Input where the decision turns from 0 to 1, by a widening bracket around guess and bisection.

    The same search as the DAC bench's: a decision of None places the threshold at
    that input, and a bracket that reaches +-limit without a change raises.
    """
    if step <= 0 or resolution <= 0:
        raise SlicerError("step and resolution must be positive")
    lo, hi = guess - step, guess + step
    d_lo = yield lo
    if d_lo is None:
        return lo
    d_hi = yield hi
    if d_hi is None:
        return hi
    width = step
    while d_lo == 1:
        if lo <= -limit:
            raise SlicerError(f"decision high down to {lo * 1e3:.1f} mV")
        width *= 2
        hi, lo = lo, max(lo - width, -limit)
        d_lo = yield lo
        if d_lo is None:
            return lo
    while d_hi == 0:
        if hi >= limit:
            raise SlicerError(f"decision low up to {hi * 1e3:.1f} mV")
        width *= 2
        lo, hi = hi, min(hi + width, limit)
        d_hi = yield hi
        if d_hi is None:
            return hi
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        d = yield mid
        if d is None:
            return mid
        if d:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def calibration_walk(rail=TRIM_RAIL):
    """rx_offset_cal's trim walk: yields trim codes, takes the muted decision at each.

    Mostly ones means the trim must go up. The first decision sets the direction and the
    walk stops at the first code where the output changes side; an undecided output
    (None, exactly half ones) stops it too. Returns (trim, failed, decisions).
    """
    trim = 0
    first = yield trim
    decisions = [first]
    if first is None:
        return trim, False, decisions
    direction = 1 if first else -1
    while True:
        if trim == direction * rail:
            return trim, True, decisions
        trim += direction
        decision = yield trim
        decisions.append(decision)
        if decision != first:
            return trim, False, decisions


def early(setting):
    return len(setting) > 3 and setting[3] == EARLY


def settled_walk(rail=TRIM_RAIL, first_early=False):
    """calibration_walk on settled decisions, most of them read early; yields settings.

    The first decision after a one-code step of the trim DAC is off by a few percent of the
    step, so an early read can only differ from a settled one at a code whose threshold lies
    that close to zero, which is where the walk ends. An early read that keeps the first side
    is taken as it is, and one that changes side is read again, settled. Returns
    calibration_walk's result and whether the code before the end was read settled; if it was
    read early only, it may hide the end, which walk_back checks. With first_early the read at
    code 0 is early too, and the caller must check it.
    """
    def at(code, read_early=False):
        return (0, code, 0.0, EARLY) if read_early else (0, code, 0.0)

    first = yield at(0, read_early=first_early)
    decisions = [first]
    if first is None:
        return (0, False, decisions), True
    direction = 1 if first else -1
    trim = 0
    settled = True
    while True:
        if trim == direction * rail:
            return (trim, True, decisions), settled
        trim += direction
        # the rail is read settled, so that a failed calibration never rests on an early read
        decision = yield at(trim, read_early=trim != direction * rail)
        if decision == first and trim != direction * rail:
            decisions.append(decision)
            settled = False
            continue
        if trim != direction * rail:
            decision = yield at(trim)
        decisions.append(decision)
        if decision != first:
            return (trim, False, decisions), settled
        settled = True


def walk_back(trim, first, direction):
    """Settled reads below a walk's end until one keeps the first side; the true end and its decisions.

    Returns None when the code before the end keeps the first side, as it should.
    """
    code = trim - direction
    changed = []
    while code != 0:
        decision = yield (0, code, 0.0)
        if decision == first:
            break
        changed.append(decision)
        code -= direction
    if not changed:
        return None
    end = code + direction
    return end, [first] * abs(end) + [changed[-1]]


def replay(search, decisions):
    """Run a search on a recorded sequence of decisions; the record must end with the search."""
    levels = []
    try:
        levels.append(next(search))
        for decision in decisions:
            levels.append(search.send(decision))
    except StopIteration as stop:
        if len(levels) != len(decisions):
            raise SlicerError(f"search ended after {len(levels)} of {len(decisions)} decisions") from None
        return stop.value, levels
    raise SlicerError(f"search still running after {len(decisions)} decisions")


def drive(search, decide):
    """Run a search against a decision function."""
    try:
        level = next(search)
        while True:
            level = search.send(decide(level))
    except StopIteration as stop:
        return stop.value


def at_setting(search, setting, known=None, first_early=False):
    """The search with each level turned into a (thr, trim, input) setting.

    known is a (level, decision) read earlier at the same codes. A level at least KNOWN_MARGIN
    beyond it on the side of that decision takes the same decision without a clock cycle, since
    the slicer's decision only rises with its input. With first_early the first read is early,
    and the search returns its result with that read as (level, decision), or None.
    """
    reads = []
    try:
        level = next(search)
        while True:
            if known is not None and known[1] is not None and \
                    (level - known[0]) * (1 if known[1] else -1) >= KNOWN_MARGIN:
                decision = known[1]
            else:
                chosen = setting(level)
                decision = yield chosen[:3] + (EARLY,) if first_early and not reads else chosen
                reads.append((level, decision))
            level = search.send(decision)
    except StopIteration as stop:
        if first_early:
            return stop.value, (reads[0] if reads else None)
        return stop.value


# Figures

def worst(values):
    """Index and value of the largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SlicerError("worst of an empty list or of a value that is not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def trimmed_figure(sample):
    """Trimmed offset of a sample; a failed calibration counts with its untrimmed offset at least."""
    if sample["failed"]:
        return max(abs(sample["trimmed"]), abs(sample["untrimmed"]))
    return abs(sample["trimmed"])


# Deck

def code_levels(slicer, thr, trim):
    """Source levels (0 or 1) of one slicer's threshold and trim codes."""
    return (dac.code_sources(f"t{slicer}_", thr, THR_BITS)
            | dac.code_sources(f"r{slicer}_", trim, TRIM_BITS))


def slicer_text(slicer):
    thr = " ".join(dac.code_pins(f"t{slicer}_", 0, THR_BITS))
    trim = " ".join(dac.code_pins(f"r{slicer}_", 0, TRIM_BITS))
    codes = "\n".join(f"{name} {name[1:]} 0 dc 0" for name in code_levels(slicer, 0, 0))
    junction = {n: f"adeo={{{n}*1.2e-15}} aseo={{{n}*1.2e-15}} pdeo={{{n}*88n}} pseo={{{n}*88n}}" for n in (4, 14)}
    k = slicer
    return f"""
* slicer {k}: its share of the clock buffer
Nc1p{k} ckm{k} ck_in vdd vdd pmos_lvt l=20n nfin=4 {junction[4]}
Nc1n{k} ckm{k} ck_in 0 0 nmos_lvt l=20n nfin=4 {junction[4]}
Nc2p{k} ck{k} ckm{k} vdd vdd pmos_lvt l=20n nfin=14 {junction[14]}
Nc2n{k} ck{k} ckm{k} 0 0 nmos_lvt l=20n nfin=14 {junction[14]}
cck{k} ck{k} 0 {{3f*wire*cscale}}

* slicer {k}: CTLE-like input, its 530 ohm load and common mode
vinp{k} srcp{k} 0 dc {{vdd-{CTLE_DROP}}}
vinn{k} srcn{k} 0 dc {{vdd-{CTLE_DROP}}}
rinp{k} srcp{k} inp{k} {{530*rscale}}
rinn{k} srcn{k} inn{k} {{530*rscale}}
cinp{k} inp{k} 0 {{2f*wire*cscale}}
cinn{k} inn{k} 0 {{2f*wire*cscale}}

* slicer {k}: codes
{codes}

* slicer {k} with its DACs
xsl{k} inp{k} inn{k} ck{k} q{k} qb{k} ip{k} in{k} vdd 0 sa_slicer
xthr{k} {thr} ip{k} in{k} ck{k} vbdac vdd 0 thr_dac
xtrim{k} {trim} ip{k} in{k} ck{k} vbdac vdd 0 trim_dac

* slicer {k}: dfe_sel input and the feedback wire
cq{k} q{k} 0 {{1f*cscale}}
cqw{k} q{k} 0 {{2f*wire*cscale}}
cqb{k} qb{k} 0 {{1f*wire*cscale}}
"""


def deck_text(corner, slicers=SLICERS):
    """Three slicers with their DACs on one lane bias and one clock, each with its own input."""
    body = "".join(slicer_text(k) for k in range(1, slicers + 1))
    return f"""cieq slicer mismatch bench, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
.param wire={lanedeck.wire_value():g}
.options rshunt=1e10 minbreak=1e-15

{lanedeck.bias_text()}

* clock, 8 GHz through 100 ohm with 15 ps edges
{lanedeck.clock_source(CLOCK_DELAY)}
rck ckgen ck_in 100
{body}
.end
"""


def read_columns(path):
    """Real vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The file holds every point of the transient so far, so it is parsed in one numpy call
    rather than row by row.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header, _, body = path.read_text().partition("\n")
    names = header.split()
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header {header[:60]!r} is not one name a column")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")
    rows = [line for line in body.splitlines() if line.strip()]
    if len(rows) < 2 or any(len(row.split()) != len(names) for row in (rows[0], rows[-1])):
        raise MeasureError(f"{path}: no data rows, or rows of another width than the {len(names)} names")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as err:
        raise MeasureError(f"{path}: unparsed data row ({err})") from None
    if values.size != len(rows) * len(names):
        raise MeasureError(f"{path}: {values.size} values in {len(rows)} rows of {len(names)}")
    table = values.reshape(len(rows), len(names))
    return {name: table[:, i] for i, name in enumerate(names)}


def read_decisions(path, slicers, vdd, cycle, stop):
    """Each slicer's decision of the given clock cycle, from q at the pause that follows it."""
    vectors = read_columns(path)
    t = waves.vector(vectors, "time", "slicer cycle")
    if t.size < 20 or not stop <= t[-1] <= stop + 2 * MAX_STEP:
        raise SlicerError(f"cycle {cycle}: transient paused at {t[-1]:.4e} s with {t.size} points, "
                          f"not just after {stop:.4e} s")
    decisions = []
    for k in range(1, slicers + 1):
        q = waves.vector(vectors, f"v(q{k})", "slicer cycle")
        ck = waves.vector(vectors, f"v(ck{k})", "slicer cycle")
        if not (np.all(np.isfinite(q)) and np.all(np.isfinite(ck))):
            raise SlicerError(f"slicer {k}: a sample that is not finite")
        edges = waves.rising_edges(t, ck, vdd / 2)
        if edges.size != cycle + 1 or t[-1] - edges[-1] < DECIDED_AFTER:
            raise SlicerError(f"slicer {k}: {edges.size} clock edges by cycle {cycle}, "
                              "or the last too close to the pause")
        level = q[-1] / vdd
        decisions.append(None if 0.3 < level < 0.7 else int(level > 0.5))
    return decisions


class Bench(dac.Bench):
    """One interactive ngspice process holding three slicers.

    Each clock cycle gives one decision a slicer. The transient pauses in the reset phase after
    each decision, where codes, inputs and a slicer's mismatch change by alter, and resumes, so
    the operating point is found once a transient of many jobs.
    """

    def __init__(self, corner, run_dir, slicers=SLICERS):
        self.corner = corner
        self.slicers = slicers
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        lanedeck.write_spiceinit(self.run_dir)
        (self.run_dir / "slicer.sp").write_text(deck_text(corner, slicers))
        self.log = open(self.run_dir / "slicer.log", "w")
        self.trace = open(self.run_dir / "cycles.txt", "w")
        self.trace.write("# transient cycle, then thr trim input_mv decision of each slicer\n")
        self.proc = subprocess.Popen(["ngspice", "-i", "slicer.sp"], cwd=self.run_dir, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.cycles = 0
        self.transients = 0
        self.cycle = None
        self.vdd = corner.vdd
        self.levels = {}
        for k in range(1, slicers + 1):
            self.levels |= code_levels(k, 0, 0)
        self.command("echo ready", "set wr_singlescale", "set wr_vecnames")

    def command(self, *lines, pause=None):
        """Send lines, read to a marker, and fail on any error in between.

        With pause, the transient must have stopped at that condition; its own notes are expected.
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
                raise SlicerError(f"ngspice ended before {marker} (log in {self.log.name})")
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        paused = False
        bad = []
        gmin_done = any(line.strip().lower() == "note: dynamic gmin stepping completed" for line in out)
        for line in out:
            text = " ".join(line.lower().split())
            met = PAUSE_MET.search(text)
            if pause is not None and met and abs(float(met.group(1)) - pause) <= 1e-6 * pause:
                paused = True
                continue
            if pause is not None and text in PAUSE_NOTES:
                continue
            # the direct operating point's failure is reported again at the first pause, after
            # gmin stepping has found the operating point
            if pause is not None and gmin_done and text == GMIN_NOTE:
                continue
            if (any(word in text for word in lanedeck.FATAL) and "warning" not in text
                    and not text.startswith("ngspice")):
                bad.append(line.strip())
        if bad:
            raise SlicerError(f"ngspice: {bad[0]} (log in {self.log.name})")
        if pause is not None and not paused:
            raise SlicerError(f"transient did not pause at {pause} s (log in {self.log.name})")
        return out

    def set_mismatch(self, values, record=None):
        """Alter delvtrand of every listed device and read two of them back."""
        lines = [f"alter @{name}[delvtrand] = {value:.6e}" for name, value in values.items()]
        if record is not None:
            Path(record).write_text("\n".join(lines) + "\n")
        names = list(values)
        checked = [names[0], names[-1]]
        out = self.command(*lines, *[f"print @{name}[delvtrand]" for name in checked])
        for name in checked:
            pattern = re.compile(rf"@{re.escape(name)}\[delvtrand\]\s*=\s*(\S+)", re.IGNORECASE)
            found = [m for m in (pattern.search(line) for line in out) if m]
            if not found:
                raise SlicerError(f"no read-back of {name}'s delvtrand")
            if abs(float(found[-1].group(1)) - values[name]) > 1e-9 + 1e-5 * abs(values[name]):
                raise SlicerError(f"{name}: delvtrand reads {found[-1].group(1)}, set {values[name]:.6e}")

    def load(self, slot, key, values):
        """Set one slicer's delvtrand for the job key and note it in the cycle trace."""
        self.set_mismatch(values)
        self.trace.write(f"# slicer {slot} takes {key}\n")

    def step(self, settings, start=False):
        """One clock cycle with each slicer at its (thr, trim, input); the decisions of all slicers.

        start begins a new transient from the operating point at these settings.
        """
        if len(settings) != self.slicers:
            raise SlicerError(f"{len(settings)} settings for {self.slicers} slicers")
        self.cycle = 0 if start else self.cycle + 1
        if self.cycle >= MAX_CYCLES:
            raise SlicerError(f"more than {MAX_CYCLES} cycles in one transient")
        common = self.vdd - CTLE_DROP
        lines = []
        for k, (thr, trim, v) in enumerate((setting[:3] for setting in settings), 1):
            for name, level in code_levels(k, thr, trim).items():
                if self.levels.get(name) != level:
                    lines.append(f"alter {name} dc = {level * self.vdd:.6g}")
                    self.levels[name] = level
            lines.append(f"alter vinp{k} dc = {common + v / 2:.9g}")
            lines.append(f"alter vinn{k} dc = {common - v / 2:.9g}")
        stop = CLOCK_DELAY + self.cycle * UI + PAUSE_AT
        data = self.run_dir / "cycle.txt"
        if data.exists():
            data.unlink()
        if start:
            run = [f"tran 1p {CLOCK_DELAY + MAX_CYCLES * UI:.4e} 0 {MAX_STEP:.3e}"]
            self.transients += 1
        else:
            run = ["resume"]
        vectors = " ".join(f"v(q{k}) v(ck{k})" for k in range(1, self.slicers + 1))
        self.command(*lines, "delete all", f"stop when time > {stop:.6e}", *run, f"wrdata cycle.txt {vectors}",
                     pause=float(f"{stop:.6e}"))
        self.cycles += 1
        decisions = read_decisions(data, self.slicers, self.vdd, self.cycle, stop)
        columns = []
        for setting, d in zip(settings, decisions):
            thr, trim, v = setting[:3]
            mark = "e" if early(setting) else ""
            columns.append(f"{thr} {trim} {v * 1e3:.4f} {'x' if d is None else d}{mark}")
        self.trace.write(f"{self.transients} {self.cycle} " + "  ".join(columns) + "\n")
        return decisions

    def reset(self):
        self.command("delete all", "destroy all")

    def close(self):
        super().close()
        self.trace.close()


def run_programs(bench, programs, settle=SETTLE_CYCLES):
    """Run one program a slicer in the same clock cycles until each has returned.

    A program is a generator of (thr, trim, input) settings that takes the decision at each.
    After the operating point and after a change of a slicer's codes, its next settle
    decisions are not used, as the logic waits for settle words after a code load, unless
    the setting asks for an early read (a fourth item EARLY). An undecided output is read
    again at the same setting before the program takes it. A slicer whose program has
    ended keeps its last setting.
    """
    active = {k: p for k, p in enumerate(programs) if p is not None}
    settings = [IDLE] * len(programs)
    results = [None] * len(programs)
    for k, program in active.items():
        settings[k] = next(program)
    waiting = {k: settle for k in active}
    again = set()
    previous = list(settings)
    start = True
    while active:
        decisions = bench.step(settings, start=start)
        start = False
        for k, program in list(active.items()):
            if waiting[k] > 0:
                waiting[k] -= 1
                continue
            # q can still be on its way at the pause after a change of side, when its load is
            # heavy, so an output between the levels counts only if the next cycle repeats it
            if decisions[k] is None and k not in again:
                again.add(k)
                settings[k] = settings[k][:3]
                continue
            again.discard(k)
            try:
                settings[k] = program.send(decisions[k])
            except StopIteration as stop:
                results[k] = stop.value
                del active[k]
                continue
            if settings[k][:2] != previous[k][:2] and not early(settings[k]):
                waiting[k] = settle
            previous[k] = settings[k]
    bench.reset()
    return results


def run_queue(bench, jobs, settle=SETTLE_CYCLES, restart_after=RESTART_AFTER):
    """Run jobs on the bench's slicers, each slicer taking the next job as soon as its own has ended.

    A job is (key, slicer, values, program): the delvtrand values of every drawn slicer, the one
    of them that the job measures, and its program. The values go onto whichever slicer of the
    deck takes the job, so no slicer idles until the queue is empty. That slicer then waits
    settle decisions, as after a code change, unless the program's first setting asks for an
    early read. An undecided output is read again at the same setting, as in run_programs. Every
    restart_after cycles a new transient bounds the stored waveforms, and each running program
    waits settle decisions after its operating point. Returns {key: result}.
    """
    jobs = iter(jobs)
    slots = bench.slicers
    programs = [None] * slots
    keys = [None] * slots
    settings = [IDLE] * slots
    waiting = [0] * slots
    again = [False] * slots
    results = {}

    def take(k):
        job = next(jobs, None)
        if job is None:
            programs[k] = None
            return
        key, slicer, values, program = job
        if key in results or key in keys:
            raise SlicerError(f"job {key} queued twice")
        bench.load(k + 1, key, moved(values, slicer, k + 1))
        programs[k], keys[k] = program, key
        settings[k] = next(program)
        again[k] = False
        waiting[k] = 0 if early(settings[k]) else settle

    for k in range(slots):
        take(k)
    start = True
    while any(program is not None for program in programs):
        if start:
            waiting = [max(w, settle) if programs[k] is not None else 0 for k, w in enumerate(waiting)]
        decisions = bench.step(settings, start=start)
        start = False
        for k in range(slots):
            if programs[k] is None:
                continue
            if waiting[k] > 0:
                waiting[k] -= 1
                continue
            if decisions[k] is None and not again[k]:
                again[k] = True
                settings[k] = settings[k][:3]
                continue
            again[k] = False
            previous = settings[k]
            try:
                settings[k] = programs[k].send(decisions[k])
            except StopIteration as stop:
                results[keys[k]] = stop.value
                keys[k] = None
                take(k)
                continue
            if settings[k][:2] != previous[:2] and not early(settings[k]):
                waiting[k] = settle
        if bench.cycle + 1 >= restart_after and any(program is not None for program in programs):
            bench.reset()
            start = True
    bench.reset()
    return results


def search(guess, width, setting, resolution=RESOLUTION, limit=INPUT_LIMIT, known=None):
    return at_setting(threshold_search(guess, width, resolution, limit), setting, known)


def checked_search(guess, width, setting, known=None):
    """search() whose first read comes right after a code change, without a settling cycle.

    A wrong early decision leaves every later read on the other side of its level, so that
    level ends as an end of the last bracket. Only then is it read again, settled, and if
    the two differ the search runs again on settled reads.
    """
    result, first = yield from at_setting(threshold_search(guess, width), setting, known, first_early=True)
    if first is None or abs(first[0] - result) > RESOLUTION:
        return result
    if (yield setting(first[0])) == first[1]:
        return result
    return (yield from search(guess, width, setting, known=known))


def trimmed_search(trim, failed, decisions, trim_step):
    first, last = decisions[0], decisions[-1]
    direction = 0 if first is None else (1 if first else -1)

    # the walk ends where the muted output has changed side, so the trimmed threshold lies within
    # about one trim step of zero, on the far side
    if failed or direction == 0 or last is None:
        guess, width = 0.0, trim_step * (4 if failed else 1)
    else:
        guess, width = direction * trim_step / 2, 0.75 * trim_step
    # the walk's settled read at this code, with the input at zero, answers the near end of the bracket
    return (yield from search(guess, width, lambda v: (0, trim, v), limit=INPUT_LIMIT, known=(0.0, last)))


def slicer_program(trim_step, first_early=False):
    """Walk, trimmed threshold and untrimmed threshold of one slicer.

    first_early reads code 0 right after the slicer's mismatch is set, without a settling
    cycle, and checks that read against the untrimmed threshold at the end.
    """
    # one decision a trim code stands for the majority over CAL_WORDS words, since the
    # transient has no noise and every word at a code would decide the same
    (trim, failed, decisions), before_settled = yield from settled_walk(first_early=first_early)
    first = decisions[0]
    direction = 0 if first is None else (1 if first else -1)
    trimmed = yield from trimmed_search(trim, failed, decisions, trim_step)

    # the check of the code before the end comes after the trimmed search, which stays at the
    # end code and so needs no settling cycle; a settled read there in the walk, which came up
    # from below as the calibration does, is kept, because a threshold within 0.05 mV of zero
    # reads differently when approached from the end code
    if direction and not failed and not before_settled:
        back = yield from walk_back(trim, first, direction)
        if back is not None:
            trim, decisions = back
            trimmed = yield from trimmed_search(trim, failed, decisions, trim_step)

    # untrimmed, from the walk's bracket; the trim DAC's own mismatch widens it
    guess = -(trim - direction / 2) * trim_step if direction else 0.0
    width = trim_step * (0.75 + 0.1 * abs(trim))
    untrimmed = yield from checked_search(guess, width, lambda v: (0, 0, v),
                                          known=None if first_early else (0.0, first))

    # a settled read of code 0 at zero input follows from the untrimmed threshold unless that lies
    # within RESOLUTION of zero, where it is read; a walk that began on a wrong early read runs again
    if first_early:
        settled = int(untrimmed < 0) if abs(untrimmed) > RESOLUTION else (yield (0, 0, 0.0))
        if settled != first:
            return (yield from slicer_program(trim_step))
    return {"untrimmed": untrimmed, "trim": trim, "failed": failed, "walk": len(decisions),
            "trimmed": trimmed}


# Bench

def full_scales(bench, settle=SETTLE_CYCLES):
    """Threshold and trim DAC half-spans in V, and the code-0 threshold, of mismatch-free slicers."""
    def thr(code):
        return lambda v: (code, 0, v)

    def trim(code):
        return lambda v: (0, code, v)

    def two(first, second):
        a = yield from first
        b = yield from second
        return a, b

    results = run_programs(bench, [
        two(search(THR_FULL * THR_STEP_GUESS, 40e-3, thr(THR_FULL)),
            search(-TRIM_RAIL * TRIM_STEP_GUESS, 20e-3, trim(-TRIM_RAIL))),
        two(search(-THR_FULL * THR_STEP_GUESS, 40e-3, thr(-THR_FULL)),
            search(0.0, 4e-3, thr(0))),
        search(TRIM_RAIL * TRIM_STEP_GUESS, 20e-3, trim(TRIM_RAIL))], settle)
    (thr_high, trim_low), (thr_low, systematic), trim_high = results
    thr_half = (thr_high - thr_low) / 2
    trim_half = (trim_high - trim_low) / 2
    if thr_half <= 0 or trim_half <= 0:
        raise SlicerError(f"DAC span not positive: threshold {thr_half * 1e3:.2f} mV, trim {trim_half * 1e3:.2f} mV")
    return thr_half, trim_half, systematic


def seed_jobs(seeds, devices, trim_step, run_dir, slicers=SLICERS):
    """One job a slicer of each seed, in seed order; each seed's draw is recorded as it is made."""
    for seed in seeds:
        values = draw_mismatch(seed, devices, slicers)
        Path(run_dir, f"mismatch_{seed}.txt").write_text(
            "".join(f"alter @{name}[delvtrand] = {value:.6e}\n" for name, value in values.items()))
        for k in range(1, slicers + 1):
            yield (seed, k), k, values, slicer_program(trim_step, first_early=True)


def measure(corner, run_dir, seeds=SEEDS, settle=SETTLE_CYCLES):
    netlist = Path(corner.netlist).read_text()
    devices = {cell: subckt_devices(netlist, cell) for cell in MISMATCHED}
    bench = Bench(corner, run_dir)
    samples = []
    try:
        thr_half, trim_half, systematic = full_scales(bench, settle)
        trim_step = trim_half / TRIM_RAIL
        results = run_queue(bench, seed_jobs(seeds, devices, trim_step, run_dir, bench.slicers), settle)
    finally:
        bench.close()
    with open(Path(run_dir) / "samples.txt", "w") as record:
        record.write("# seed slicer untrimmed_mv trim failed walk trimmed_mv\n")
        for (seed, k), sample in sorted(results.items()):
            sample |= {"seed": seed, "slicer": k}
            samples.append(sample)
            record.write(f"{seed} {k} {sample['untrimmed'] * 1e3:.3f} {sample['trim']} "
                         f"{int(sample['failed'])} {sample['walk']} {sample['trimmed'] * 1e3:.3f}\n")
    if len(samples) != len(seeds) * bench.slicers:
        raise SlicerError(f"{len(samples)} samples of {len(seeds) * bench.slicers}")
    return {"samples": samples, "thr_full_scale": thr_half, "trim_full_scale": trim_half,
            "systematic": systematic, "transients": bench.transients, "cycles": bench.cycles}


def report(result):
    samples = result["samples"]
    if not samples:
        raise SlicerError("no samples")
    _, untrimmed = worst([s["untrimmed"] for s in samples])
    trimmed = max(trimmed_figure(s) for s in samples)
    failures = sum(1 for s in samples if s["failed"])
    return [f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.6g}", f"offset_trimmed_mv = {trimmed * 1e3:.6g}",
            f"cal_failures = {failures}", f"trim_full_scale_mv = {result['trim_full_scale'] * 1e3:.6g}",
            f"thr_full_scale_mv = {result['thr_full_scale'] * 1e3:.6g}"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, for trials")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="decisions not used after a code change")
    parser.add_argument("--run-dir", help="run folder outside signoff")
    args = parser.parse_args(argv)
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        corner = lanedeck.corner_standalone(args.corner, args.run_dir or ROOT / "build" / "slicer" / args.corner)
    if not 1 <= args.seeds <= len(SEEDS):
        raise SlicerError(f"--seeds must be 1 to {len(SEEDS)}")
    result = measure(corner, corner.run_dir, SEEDS[:args.seeds], args.settle)
    for s in result["samples"]:
        flag = "  calibration failed" if s["failed"] else ""
        print(f"# seed {s['seed']} slicer {s['slicer']}  {s['untrimmed'] * 1e3:8.3f} mV  trim {s['trim']:3d}  "
              f"{s['trimmed'] * 1e3:7.3f} mV{flag}", file=sys.stderr)
    print(f"# code-0 threshold without mismatch {result['systematic'] * 1e3:.3f} mV", file=sys.stderr)
    print(f"# {result['transients']} transients, {result['cycles']} clock cycles, {cpu_seconds():.1f} s of CPU",
          file=sys.stderr)
    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SlicerError, DacError, LaneError, MeasureError, OSError) as err:
        print(f"slicer: {err}", file=sys.stderr)
        sys.exit(1)
