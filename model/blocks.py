"""Block runs that the model takes its parameters from, at one corner and temperature."""

import fcntl
import hashlib
import os
import pickle
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import lanedeck, measure, pulse
from model.lanedeck import ROOT, UI, LaneError

F_MAX = 40e9
LOW_BAND = (10e3, 50e6, 10)           # start, stop, points per decade
STAGE1_SWEEP = (-0.40, 0.40, 0.002)   # inp - vcm, inn held at vcm
STAGE2_SWEEP = (-0.60, 0.60, 0.002)   # differential around stage 1's balanced output
CODES = tuple(range(16))
DAC_THR_STEP_MV = 1.82                # stand-in until benches/dac.py exists
DAC_TRIM_STEP_MV = 2.7
CLOCK_SOURCE_DELAY = 100e-12
CLOCK_STOP = 0.7e-9


class BlockError(LaneError):
    pass


@dataclass
class Blocks:
    """Block parameters of one corner at one temperature, every one from this run's simulations."""
    corner: str
    temp_c: float
    vdd: float
    freq: np.ndarray                  # pattern harmonics k f0, k = 1..K
    z_pad: np.ndarray                 # pad input impedance, ohm
    fe: np.ndarray                    # (inp - inn) / pad
    stage1: np.ndarray                # [code] (mid) / (inp - inn)
    stage2: np.ndarray                # [code] (out) / (mid)
    low_freq: np.ndarray
    fe_low: np.ndarray
    dc1_in: np.ndarray                # stage 1: inp - vcm
    dc1_out: np.ndarray               # midp - midn
    dc2_in: np.ndarray                # stage 2: differential input
    dc2_out: np.ndarray               # outp - outn
    ac: dict                          # [node][code] node voltage per volt at the pad
    stage: dict                       # bias, element values and device tables of the stage model
    clock_delay_s: float
    thr_v: np.ndarray                 # codes -127..127
    trim_v: np.ndarray                # codes -31..31
    dac_source: str
    cpu_s: dict = field(default_factory=dict)         # CPU of this process's own block runs
    origin: str = "simulated here"

    @property
    def gain1_dc(self):
        return slope_at_zero(self.dc1_in, self.dc1_out)

    @property
    def gain2_dc(self):
        return slope_at_zero(self.dc2_in, self.dc2_out)


def slope_at_zero(x, y, span=0.01):
    """Incremental gain at x = 0 from a straight-line fit over +-span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    near = np.abs(x) <= span + 1e-12
    if np.count_nonzero(near) < 3:
        raise BlockError("DC sweep has too few points around zero input")
    return float(np.polyfit(x[near], y[near], 1)[0])


# Decks

def _wire():
    return float(os.environ.get("SIGNOFF_WIRE", "1"))


def _preamble(corner, temp_c, title):
    lines = [title, f".include {corner.header}"]
    # the last .temp wins, so this one runs the corner's process and supply at temp_c
    if temp_c is not None:
        lines.append(f".temp {float(temp_c):g}")
    lines += [f".include {corner.netlist}", f".param wire={_wire():g}",
              "* nodes between two off devices carry almost no leakage when cold, so the operating point needs a shunt",
              ".options rshunt=1e10",
              "vsup vdd 0 {vdd}", "vrefsup vrefsup 0 {vdd}", "iref vrefsup iref 10u"]
    return lines


def _slicer_loads(prefix, out_p, out_n, ck):
    """The three slicers on the CTLE output, with their output wire loads as in rx_lane."""
    lines = []
    for name in "pme":
        q, qb = f"{prefix}q{name}", f"{prefix}q{name}b"
        lines += [f"x{prefix}s{name} {out_p} {out_n} {ck} {q} {qb} {prefix}i{name}a {prefix}i{name}b vdd 0 sa_slicer",
                  f"c{prefix}q{name} {q} 0 {{2f*wire*cscale}}", f"c{prefix}q{name}b {qb} 0 {{1f*wire*cscale}}"]
    return lines


DEVICE_GRID = (0.0, 0.75, 0.01)       # gate and drain volts of the input device table
TAIL_GRID = (0.0, 0.75, 0.005)
CTLE_LINES = 15
STAGE_VALUES = ("rlp", "rs") + tuple(f"cp{i}" for i in range(CTLE_LINES))


def stage_device(netlist_text, device):
    """Model and sizes of one device of ctle_stage, as the cell writes it (all but its four nodes)."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "ctle_stage":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == device:
            if len(words) < 6:
                break
            return " ".join(words[5:]).split("$")[0].strip()
    raise BlockError(f"no device {device} in ctle_stage of the netlist")


def _grid_text(grid):
    start, stop, step = grid
    return f"{start:g} {stop:g} {step:g}"


def chain_deck(corner, temp_c, codes=CODES, name="chain"):
    """AC of pad to slicer inputs for each code and the front end's low band."""
    freq = pulse.harmonics(127, UI, F_MAX)
    low_start, low_stop, low_points = LOW_BAND
    ctle_lines = " ".join(f"line{i}" for i in range(CTLE_LINES))
    lines = _preamble(corner, temp_c, f"cieq model blocks: front end, CTLE and slicer loads, {corner.name}")
    lines += [
        "* signal chain, wired and loaded as in rx_lane, slicers held in reset",
        "xbias iref vcm vbn vbdac vdd 0 lane_bias",
        "xfe pad inp inn mute precharge vcm vdd 0 rx_frontend",
        "vmute mute 0 0",
        "vprecharge precharge 0 0",
        "vpad pad 0 dc 0 ac 1",
        "cpad pad 0 {5f*wire*cscale}", "cvcm vcm 0 {1f*wire*cscale}", "cvbn vbn 0 {1f*wire*cscale}",
        "cvbdac vbdac 0 {1f*wire*cscale}", "cinp inp 0 {1f*wire*cscale}", "cinn inn 0 {1f*wire*cscale}",
        f"xctle1 inp inn midp midn {ctle_lines} vbn vdd 0 ctle_stage",
        f"xctle2 midp midn outp outn {ctle_lines} vbn vdd 0 ctle_stage",
        "cmidp midp 0 {1f*wire*cscale}", "cmidn midn 0 {1f*wire*cscale}",
        "coutp outp 0 {3*2f*wire*cscale}", "coutn outn 0 {3*2f*wire*cscale}",
        "vck ck 0 0",
    ] + _slicer_loads("a", "outp", "outn", "ck") + [f"vline{i} line{i} 0 0" for i in range(CTLE_LINES)]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"ac dec {low_points} {low_start:g} {low_stop:g}",
        f"wrdata {name}_low.txt v(inp,inn)",
    ]
    for code in codes:
        for line in range(CTLE_LINES):
            lines.append(f"alter vline{line} dc = {corner.vdd if line < code else 0:g}")
        lines += [f"ac lin {freq.size} {freq[0]:.9e} {freq[-1]:.9e}",
                  f"wrdata {name}_ac{code}.txt i(vpad) v(inp) v(inn) v(midp) v(midn) v(outp) v(outn)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), freq


def dc_deck(corner, temp_c, name="chain"):
    """DC transfers of both stages, and the device tables and element values of the stage model.

    Kept apart from the chain so that each DC point solves only these few devices.
    """
    netlist = Path(corner.netlist).read_text()
    input_card = stage_device(netlist, "Nip")
    tail_card = stage_device(netlist, "Ntp")
    dcode = " ".join(["dcode"] * CTLE_LINES)
    lines = _preamble(corner, temp_c, f"cieq model blocks: CTLE stage DC transfers and devices, {corner.name}")
    lines += [
        "xbias iref vcm vbn vbdac vdd 0 lane_bias",
        "* stage 1 alone for its DC transfer: inp swept, inn at vcm as the replica holds it",
        "vdc1 dinp vcm dc 0",
        f"xdc1 dinp vcm dmidp dmidn {dcode} vbn vdd 0 ctle_stage",
        f"xdc1b vcm vcm dbalp dbaln {dcode} vbn vdd 0 ctle_stage",
        "vdcode dcode 0 0",
        "* stage 2 alone, driven differentially around stage 1's balanced output level",
        "vdc2 dsweep 0 dc 0",
        "bdc2p d2p 0 v = (v(dbalp) + v(dbaln)) / 2 + v(dsweep) / 2",
        "bdc2n d2n 0 v = (v(dbalp) + v(dbaln)) / 2 - v(dsweep) / 2",
        f"xdc2 d2p d2n doutp doutn {dcode} vbn vdd 0 ctle_stage",
        "* the stage's input and tail devices for the stage model's tables",
        "vtgate tgate 0 dc 0.3",
        "vtdrain tdrain 0 dc 0.3",
        f"ntabin tdrain tgate 0 0 {input_card}",
        "vttail ttail 0 dc 0.3",
        f"ntabtail ttail vbn 0 0 {tail_card}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "op",
        "print v(vbn) v(vcm) v(vdd) v(dbalp) v(dbaln) "
        + " ".join(f"@{v[0]}.xdc1.{v}[{'resistance' if v[0] == 'r' else 'capacitance'}]" for v in STAGE_VALUES),
        f"dc vdc1 {STAGE1_SWEEP[0]} {STAGE1_SWEEP[1]} {STAGE1_SWEEP[2]}",
        f"wrdata {name}_dc1.txt v(dinp,vcm) v(dmidp,dmidn) v(dmidp) v(dmidn)",
        f"dc vdc2 {STAGE2_SWEEP[0]} {STAGE2_SWEEP[1]} {STAGE2_SWEEP[2]}",
        f"wrdata {name}_dc2.txt v(dsweep) v(doutp,doutn)",
        f"dc vtdrain {_grid_text(DEVICE_GRID)} vtgate {_grid_text(DEVICE_GRID)}",
        f"wrdata {name}_devin.txt v(tdrain) v(tgate) i(vtdrain)",
        f"dc vttail {_grid_text(TAIL_GRID)}",
        f"wrdata {name}_devtail.txt v(ttail) i(vttail)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def chain_outputs(codes=CODES, name="chain"):
    return [f"{name}_low.txt"] + [f"{name}_ac{c}.txt" for c in codes]


def dc_outputs(name="chain"):
    return [f"{name}_{part}.txt" for part in ("dc1", "dc2", "devin", "devtail")]


def run_deck(text, name, run_dir, outputs):
    """Run one deck in run_dir; fail on an error line, a non-zero exit or a missing output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lanedeck.write_spiceinit(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)
    deck.write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    after = os.times()
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in log.read_text().splitlines()
           if any(word in line.lower() for word in lanedeck.FATAL) and "warning" not in line.lower()]
    missing = [output for output in outputs if not (run_dir / output).is_file()]
    if result.returncode != 0 or bad or missing:
        detail = "; ".join(bad[:3]) or f"exit {result.returncode}, missing {', '.join(missing)}"
        raise BlockError(f"ngspice run {name} failed: {detail} (log in {log})")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return [run_dir / output for output in outputs], cpu


def _columns(path, names, points=None):
    data = measure.read_wrdata(path)
    out = [measure.vector(data, n, path.name) for n in names]
    if points is not None and any(v.size != points for v in out):
        raise BlockError(f"{path.name}: {out[0].size} points where {points} were asked for")
    for v in out:
        if not np.all(np.isfinite(v)):
            raise BlockError(f"{path.name}: non-finite values")
    return out


def _points(grid):
    start, stop, step = grid
    return int(round((stop - start) / step)) + 1


def read_printed(log_path, names):
    """Values that the deck printed as name = value, each exactly once."""
    found = {}
    for line in Path(log_path).read_text().splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key in names:
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise BlockError(f"{log_path}: unreadable value for {key}") from None
            if key in found:
                raise BlockError(f"{log_path}: {key} printed twice")
            found[key] = number
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockError(f"{log_path}: no value printed for {', '.join(missing)}")
    return found


def read_chain(run_dir, name, freq, codes=CODES):
    run_dir = Path(run_dir)
    dc1_in, dc1_out, dc1_p, dc1_n = _columns(run_dir / f"{name}_dc1.txt",
                                             ["v(dinp,vcm)", "v(dmidp,dmidn)", "v(dmidp)", "v(dmidn)"],
                                             _points(STAGE1_SWEEP))
    dc2_in, dc2_out = _columns(run_dir / f"{name}_dc2.txt", ["v(dsweep)", "v(doutp,doutn)"], _points(STAGE2_SWEEP))
    drain, gate, current = _columns(run_dir / f"{name}_devin.txt", ["v(tdrain)", "v(tgate)", "i(vtdrain)"],
                                    _points(DEVICE_GRID) ** 2)
    tail_v, tail_i = _columns(run_dir / f"{name}_devtail.txt", ["v(ttail)", "i(vttail)"], _points(TAIL_GRID))
    low_f, fe_low = _columns(run_dir / f"{name}_low.txt", ["frequency", "v(inp,inn)"])
    names = ["v(vbn)", "v(vcm)", "v(vdd)", "v(dbalp)", "v(dbaln)"] + [
        f"@{v[0]}.xdc1.{v}[{'resistance' if v[0] == 'r' else 'capacitance'}]" for v in STAGE_VALUES]
    printed = read_printed(run_dir / "dc.log", names)

    # the drain source's current flows into its + node, so the device draws -i
    grid = np.arange(_points(DEVICE_GRID)) * DEVICE_GRID[2] + DEVICE_GRID[0]
    table = np.full((grid.size, grid.size), np.nan)
    gi = np.rint((gate - DEVICE_GRID[0]) / DEVICE_GRID[2]).astype(int)
    di = np.rint((drain - DEVICE_GRID[0]) / DEVICE_GRID[2]).astype(int)
    table[gi, di] = -current
    if np.isnan(table).any():
        raise BlockError("input device table has holes")

    ac = {node: [] for node in ("inp", "inn", "midp", "midn", "outp", "outn")}
    z_pad = None
    for code in codes:
        columns = _columns(run_dir / f"{name}_ac{code}.txt",
                           ["frequency", "i(vpad)"] + [f"v({node})" for node in ac], freq.size)
        if np.max(np.abs(columns[0] - freq)) > 1e-3 * freq[0]:
            raise BlockError(f"AC sweep of code {code} did not land on the pattern harmonics")
        if code == codes[0]:
            z_pad = -1.0 / columns[1]
        for node, values in zip(ac, columns[2:]):
            ac[node].append(values)
    ac = {node: np.array(values) for node, values in ac.items()}
    fe = ac["inp"][0] - ac["inn"][0]
    stage1 = (ac["midp"] - ac["midn"]) / (ac["inp"] - ac["inn"])
    stage2 = (ac["outp"] - ac["outn"]) / (ac["midp"] - ac["midn"])
    cs_unit = [printed[f"@c.xdc1.cp{line}[capacitance]"] for line in range(CTLE_LINES)]
    stage = {"vdd": printed["v(vdd)"], "vbn": printed["v(vbn)"], "vcm": printed["v(vcm)"],
             "mid_balanced": 0.5 * (printed["v(dbalp)"] + printed["v(dbaln)"]),
             "r_load": printed["@r.xdc1.rlp[resistance]"], "r_source": printed["@r.xdc1.rs[resistance]"],
             "c_units": cs_unit, "device_grid": grid, "device_table": table,
             "tail_v": tail_v, "tail_i": -tail_i}
    return dict(dc1_in=dc1_in, dc1_out=dc1_out, dc2_in=dc2_in, dc2_out=dc2_out, low_freq=low_f,
                fe_low=fe_low, z_pad=z_pad, fe=fe, stage1=stage1, stage2=stage2, ac=ac, stage=stage)


def clock_deck(corner, temp_c, name="clock"):
    """Clock buffer with the three slicers and their DACs on ck_s."""
    lines = _preamble(corner, temp_c, f"cieq model blocks: clock path, {corner.name}")
    lines += [
        "xbias iref vcm vbn vbdac vdd 0 lane_bias",
        "cvbdac vbdac 0 {1f*wire*cscale}",
        "* slicer inputs at the CTLE's output level, balanced",
        "vinc sin 0 dc {vdd - 0.16}",
        "rck ckgen ck_in 100",
        lanedeck.clock_source(CLOCK_SOURCE_DELAY),
        "xckbuf ck_in ck_s ck_l vdd 0 clk_buf",
        "cckin ck_in 0 {1f*wire*cscale}",
        "* three slicers and code_reg's branch on ck_s, as in rx_lane",
        "ccks ck_s 0 {4*3f*wire*cscale}",
        "* ck_l's branch splits from ck_s's at the second inverter, so its flip-flops, divider and",
        "* deserialisers do not move ck_s and are left out to save their simulation time",
        "cckl ck_l 0 {5*3f*wire*cscale}",
        "vzero zero 0 0",
    ]
    for s in "pme":
        lines += [
            f"xs{s} sin sin ck_s q{s} q{s}b i{s}a i{s}b vdd 0 sa_slicer",
            f"cq{s} q{s} 0 {{2f*wire*cscale}}", f"cq{s}b q{s}b 0 {{1f*wire*cscale}}",
            f"xthr{s} " + " ".join(["zero"] * 14) + f" i{s}a i{s}b ck_s vbdac vdd 0 thr_dac",
            f"xtrim{s} " + " ".join(["zero"] * 10) + f" i{s}a i{s}b ck_s vbdac vdd 0 trim_dac",
        ]
    lines += [
        f".tran 0.5p {CLOCK_STOP:.4e} 0 1p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(ck_s)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def read_clock(path, vdd):
    t, v = _columns(Path(path), ["time", "v(ck_s)"])
    if t[-1] < CLOCK_STOP * 0.999:
        raise BlockError(f"clock run stopped at {t[-1]:.3e} s")
    edges = measure.rising_edges(t, v, vdd / 2)
    source_mid = CLOCK_SOURCE_DELAY + (lanedeck.CLOCK_EDGE_1090 / 0.8) / 2
    # the last edge, after the buffers have settled; it lies a whole number of periods after the source's
    later = edges[edges > CLOCK_STOP / 2]
    if later.size == 0:
        raise BlockError("no rising edge of ck_s in the clock run")
    return float((later[-1] - source_mid) % UI)


def clock_source_delay(centre, path_delay, t_first):
    """Delay of the bench clock source that puts the ck_s 50 % crossing at centre after the
    launch of bit 0 (at t_first). The source's own 50 % point lies half a ramp after its delay."""
    rise = lanedeck.CLOCK_EDGE_1090 / 0.8
    return (t_first + centre - path_delay - rise / 2) % UI


# DAC thresholds

def dac_thresholds(corner, run_dir, temp_c, stand_in=False):
    """Thresholds of thr and trim codes in volts, from benches/dac.py when it is there."""
    bench = ROOT / "benches" / "dac.py"
    thr_codes = np.arange(-127, 128)
    trim_codes = np.arange(-31, 32)
    if stand_in or not bench.is_file():
        # stand-in: the tt step of slicer_step.sp and the trim step of the plan, linear
        return thr_codes * DAC_THR_STEP_MV * 1e-3, trim_codes * DAC_TRIM_STEP_MV * 1e-3, "stand-in linear steps"
    dac = _dac_bench()
    # the step, the largest carry and full scale; the other codes are interpolated
    result = dac.measure(corner, Path(run_dir) / "dac", temp=temp_c, thr_codes=dac.MODEL_CODES, memory=False)
    thr = _dac_table(result, "thr", thr_codes)
    trim = _dac_table(result, "trim", trim_codes)
    # both sweeps include the slicer's own offset; the model adds the two tables, so the trim
    # table keeps only what the trim adds to its code 0
    trim = trim - trim[trim_codes == 0]
    return thr, trim, "benches/dac.py"


def _dac_bench():
    """benches/dac.py as a module, or None where it is not there."""
    if not (ROOT / "benches" / "dac.py").is_file():
        return None
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import dac  # noqa: PLC0415
    finally:
        sys.path.pop(0)
    return dac


def _dac_table(result, kind, codes):
    try:
        got_codes = np.asarray(result[f"{kind}_codes"])
        volts = np.asarray(result[f"{kind}_v"], dtype=float)
    except KeyError as err:
        raise BlockError(f"DAC bench gave no {err}") from None
    if got_codes.shape != volts.shape or not np.all(np.isfinite(volts)):
        raise BlockError(f"DAC bench {kind} codes and volts do not match")
    if set(got_codes.tolist()) != set(codes.tolist()):
        # the bench may measure a subset; every code must still be covered
        if got_codes.size < 2 or codes.min() < got_codes.min() or codes.max() > got_codes.max():
            raise BlockError(f"DAC bench {kind} thresholds do not cover codes {codes.min()}..{codes.max()}")
        order = np.argsort(got_codes)
        return np.interp(codes, got_codes[order], volts[order])
    order = np.argsort(got_codes)
    return volts[order]


# Block runs shared by the benches of one sign-off run

SHARED_FOLDER = "shared_blocks"
ENTRY_MAGIC = "cieq block entry"
INCLUDE_CARDS = (".include", ".inc", ".lib")
_sources_digest = None
_sources_lock = threading.Lock()


def log(text):
    print(text, file=sys.stderr, flush=True)


def shared_folder(corner):
    """Folder of the sign-off run that the corner's bench runs under, or None.

    signoff runs a command bench in RUN/spec/BENCH/CORNER and empties RUN at the start of every
    run, so entries never outlive the run. A corner built outside signoff shares nothing.
    """
    bench_dir = os.environ.get("SIGNOFF_DIR")
    if not bench_dir or "SIGNOFF_HEADER" not in os.environ:
        return None
    bench_dir = Path(bench_dir).resolve()
    if Path(corner.run_dir).resolve() != bench_dir:
        return None
    for parent in bench_dir.parents:
        if parent.name == "spec":
            return parent.parent / SHARED_FOLDER
    return None


def file_digest(path, seen=()):
    """Digest of a netlist file as ngspice reads it: comment lines and blank lines left out, and
    each included file replaced by its own digest, so that the path never matters."""
    path = Path(path).resolve()
    if path in seen:
        raise BlockError(f"{path} includes itself")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise BlockError(f"cannot read included file {path}: {err}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256(_with_digests("\n".join(lines), path.parent, (*seen, path)).encode()).hexdigest()


def _with_digests(text, folder, seen=()):
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in INCLUDE_CARDS and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = folder / target
            words[1] = "sha256:" + file_digest(target, seen)
            line = " ".join(words)
        out.append(line)
    return "\n".join(out)


def deck_digest_text(text, folder):
    """A deck's text with every .include path replaced by the digest of what it includes."""
    return _with_digests(text, Path(folder))


def sources_digest():
    """Digest of the Python that builds and reads the block decks: model/*.py and benches/dac.py."""
    global _sources_digest
    with _sources_lock:
        if _sources_digest is None:
            digest = hashlib.sha256()
            for path in sorted((ROOT / "model").glob("*.py")) + [ROOT / "benches" / "dac.py"]:
                if path.is_file():
                    digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
            _sources_digest = digest.hexdigest()
        return _sources_digest


def _spiceinit_text(run_dir):
    """The simulator set-up of run_dir, with the compiled device model as its digest."""
    lines = []
    for line in (Path(run_dir) / ".spiceinit").read_text().splitlines():
        words = line.split()
        if words and words[0] == "osdi" and len(words) > 1:
            try:
                line = "osdi sha256:" + hashlib.sha256(Path(words[1]).read_bytes()).hexdigest()
            except OSError as err:
                raise BlockError(f"cannot read {words[1]}: {err}") from None
        lines.append(line)
    return "\n".join(lines)


def block_key(decks, temp, dac_stand_in, run_dir):
    """Key of one temperature's block runs, from what is simulated and the code that reads it."""
    parts = [f"temperature {float(temp)!r}", f"dac_stand_in {bool(dac_stand_in)}",
             f"wire {lanedeck.wire_value()!r}", f"sources {sources_digest()}",
             "spiceinit\n" + _spiceinit_text(run_dir)]
    parts += [f"deck {name}\n" + deck_digest_text(text, run_dir) for name, text in decks]
    return hashlib.sha256("\n\0\n".join(parts).encode()).hexdigest()


class SharedStore:
    """Results shared by the benches of one sign-off run, one file and one lock file a key.

    The first caller of a key computes it while holding the key's lock, and the others wait
    on the lock and then read what it wrote. A computation that fails writes nothing.
    """

    def __init__(self, folder):
        self.folder = Path(folder)

    def entry(self, key):
        return self.folder / f"{key}.entry"

    def fetch(self, key, compute, here):
        """The value of key and where it was computed: None when compute() ran in this call,
        else the place that the first caller named as here."""
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{key}.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                if self.entry(key).exists():
                    return self.read(key)
                value = compute()
                self.write(key, value, here)
                return value, None
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def write(self, key, value, origin):
        payload = pickle.dumps({"origin": str(origin), "value": value}, protocol=pickle.HIGHEST_PROTOCOL)
        head = f"{ENTRY_MAGIC} {key} {hashlib.sha256(payload).hexdigest()} {len(payload)}\n".encode()
        entry = self.entry(key)
        temporary = entry.with_name(f"{entry.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        try:
            with open(temporary, "wb") as handle:
                handle.write(head + payload)
                handle.flush()
                os.fsync(handle.fileno())
            os.replace(temporary, entry)
        finally:
            temporary.unlink(missing_ok=True)

    def read(self, key):
        """The stored value and the run that computed it; an entry that does not check out fails."""
        entry = self.entry(key)
        try:
            data = entry.read_bytes()
            head, _, payload = data.partition(b"\n")
            words = head.decode().split()
            magic = ENTRY_MAGIC.split()
            if (words[:len(magic)] != magic or len(words) != len(magic) + 3 or words[len(magic)] != key
                    or int(words[-1]) != len(payload)
                    or hashlib.sha256(payload).hexdigest() != words[len(magic) + 1]):
                raise ValueError("header or checksum does not match")
            stored = pickle.loads(payload)
            return stored["value"], stored["origin"]
        except Exception as err:  # noqa: BLE001
            raise BlockError(f"shared entry {entry} cannot be read ({err})") from None


# All blocks of one temperature

def _simulate(corner, temp, run_dir, jobs, freq, codes, parallel, dac_stand_in):
    if parallel:
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(len(jobs)) as pool:
            results = list(pool.map(lambda job: run_deck(job[0], job[1], run_dir, job[2]), jobs))
    else:
        results = [run_deck(*job[:2], run_dir, job[2]) for job in jobs]
    cpu = {job[1]: result[1] for job, result in zip(jobs, results)}
    chain = read_chain(run_dir, "chain", freq, codes)
    thr, trim, source = dac_thresholds(corner, run_dir, temp, dac_stand_in)
    return Blocks(corner=corner.name, temp_c=temp, vdd=corner.vdd, freq=freq,
                  clock_delay_s=read_clock(results[2][0][0], corner.vdd), thr_v=thr, trim_v=trim,
                  dac_source=source, cpu_s=cpu, **chain)


def _cpu_text(cpu):
    return ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items())


def extract(corner, temp_c=None, run_dir=None, codes=CODES, parallel=True, dac_stand_in=False):
    """Simulate every block of the model at the corner's process and supply and temp_c.

    Under signoff the result is shared with the other benches of the same run through
    SharedStore, keyed by the decks' contents, the temperature, the DAC stand-in, the wire
    value and the model's sources.
    """
    temp = corner.temp if temp_c is None else float(temp_c)
    run_dir = Path(run_dir or corner.run_dir) / f"blocks_{temp:g}C"
    run_dir.mkdir(parents=True, exist_ok=True)
    chain_text, freq = chain_deck(corner, temp, codes)
    jobs = [(chain_text, "chain", chain_outputs(codes)), (dc_deck(corner, temp), "dc", dc_outputs()),
            (clock_deck(corner, temp), "clock", ["clock.txt"])]

    def simulate():
        return _simulate(corner, temp, run_dir, jobs, freq, codes, parallel, dac_stand_in)

    folder = shared_folder(corner)
    if folder is None:
        result = simulate()
        log(f"blocks at {temp:g} C: simulated here, not under a sign-off run ({_cpu_text(result.cpu_s)} of CPU)")
        return result

    lanedeck.write_spiceinit(run_dir)
    decks = [(name, text) for text, name, _ in jobs]
    dac = None if dac_stand_in else _dac_bench()
    if dac is not None:
        decks.append(("dac", dac.deck_text(corner, temp)))
    key = block_key(decks, temp, dac_stand_in, run_dir)
    result, origin = SharedStore(folder).fetch(key, simulate, run_dir)
    if origin is None:
        log(f"blocks at {temp:g} C: simulated here and shared as {key[:12]} ({_cpu_text(result.cpu_s)} of CPU)")
        return result
    if not isinstance(result, Blocks) or result.temp_c != temp:
        raise BlockError(f"shared entry {key[:12]} holds no block parameters at {temp:g} C")
    log(f"blocks at {temp:g} C: read from the shared run, entry {key[:12]} simulated in {origin}")
    # the CPU of those runs was spent in the other bench
    result.cpu_s = {}
    result.origin = f"read from the shared run, simulated in {origin}"
    return result
