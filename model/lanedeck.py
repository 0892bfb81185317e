"""Decks of the whole lane: corner set-up, code pins, AC and transient decks, ngspice runs."""

import os
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import driver, measure, pulse

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cieq.limits.toml"
LANE = ROOT / "cells" / "rx_lane.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "cells.sp"
UI = 125e-12
CLOCK_EDGE_1090 = 15e-12


class LaneError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    header: Path
    netlist: Path
    run_dir: Path


def _models_file(process):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    return kit / f"7nm_{process.upper()}.pm"


def corner_from_signoff():
    """The corner that signoff hands a command bench, or None outside signoff."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    env = os.environ
    try:
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_RSCALE"]), float(env["SIGNOFF_CSCALE"]),
                      Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]))
    except KeyError as err:
        raise LaneError(f"signoff environment lacks {err}") from None


def corner_standalone(name, run_dir, behavioural=False):
    """The same corner as signoff would give, built from the limits file, for make targets."""
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise LaneError(f"no corner {name!r} in {LIMITS.name}")
    c = corners[name]
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(
        f"* {name}\n.include {_models_file(c['process'])}\n.temp {c['temp']}\n"
        f".param vdd={c['vdd']}\n.param rscale={c['params']['rscale']}\n.param cscale={c['params']['cscale']}\n")
    netlist = run_dir / "cells.spice"
    if behavioural:
        netlist.write_text(BEHAVIOURAL.read_text())
    else:
        cells = sorted(p for p in (ROOT / "cells").glob("*.sp") if p.name != LANE.name)
        netlist.write_text("\n".join(p.read_text() for p in cells))
    return Corner(name, c["process"], c["vdd"], c["temp"], c["params"]["rscale"], c["params"]["cscale"],
                  header, netlist, run_dir)


# Codes to pin levels

THR_BITS = 7
TRIM_BITS = 5
CTLE_LINES = 15

# enable pins of each DAC in rx_lane: (steer into ip, steer into in)
DAC_PINS = {"thr_p": ("lpp", "lpn"), "thr_m": ("lmp", "lmn"), "thr_e": ("ep", "en"),
            "trim_p": ("tpp", "tpn"), "trim_m": ("tmp", "tmn"), "trim_e": ("tep", "ten")}
DAC_BITS = {"thr_p": THR_BITS, "thr_m": THR_BITS, "thr_e": THR_BITS,
            "trim_p": TRIM_BITS, "trim_m": TRIM_BITS, "trim_e": TRIM_BITS}
CTLE_PREFIX = "lct"


def dac_enables(value, magnitude_bits):
    """Steering enables (enp, enn) of a signed DAC code, bit i first.

    Bit i of |value| goes to enn for a positive code and to enp for a negative
    one, so a positive code pulls in and raises the slicer's threshold.
    """
    if isinstance(value, bool) or int(value) != value:
        raise LaneError(f"DAC code {value!r} is not an integer")
    value = int(value)
    limit = 2 ** magnitude_bits - 1
    if not -limit <= value <= limit:
        raise LaneError(f"DAC code {value} outside +-{limit}")
    bits = [(abs(value) >> i) & 1 for i in range(magnitude_bits)]
    off = [0] * magnitude_bits
    return (off, bits) if value > 0 else (bits, off)


def dac_pins(value, magnitude_bits, enp, enn):
    """Pin levels of one DAC's enables, named enp0.. and enn0.. with the given prefixes."""
    high_p, high_n = dac_enables(value, magnitude_bits)
    pins = {f"{enp}{i}": level for i, level in enumerate(high_p)}
    pins.update({f"{enn}{i}": level for i, level in enumerate(high_n)})
    return pins


def dac_pin_names(key):
    """rx_lane's enable pins of the DAC of one code, in the cell's pin order."""
    enp, enn = DAC_PINS[key]
    return [f"{enp}{i}" for i in range(DAC_BITS[key])] + [f"{enn}{i}" for i in range(DAC_BITS[key])]


def ctle_lines(code):
    """Thermometer lines t0..t14 of a CTLE code: line i is high when i < code."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= CTLE_LINES:
        raise LaneError(f"ctle code {code!r} outside 0..{CTLE_LINES}")
    return [int(i < code) for i in range(CTLE_LINES)]


def logic_pins(codes):
    """Level (0 or 1) of every logic-side input pin of rx_lane for a codes dict."""
    missing = [key for key in ("ctle", *DAC_PINS) if key not in codes]
    if missing:
        raise LaneError(f"codes lack {', '.join(missing)}")
    pins = {f"{CTLE_PREFIX}{i}": level for i, level in enumerate(ctle_lines(codes["ctle"]))}
    for key, (enp, enn) in DAC_PINS.items():
        pins.update(dac_pins(codes[key], DAC_BITS[key], enp, enn))
    pins.update({"mute": 0, "precharge": 0, "sel0": 0, "sel1": 0, "code_load": 0})
    return pins


# logic-side lines that go through the code registers, each to the latch of the same name less the l
REGISTERED = [f"{CTLE_PREFIX}{i}" for i in range(CTLE_LINES)] + dac_pin_names("thr_p") + dac_pin_names("thr_m")


def register_state(codes, vdd, instance="xlane.xreg"):
    """Initial conditions of code_reg's latches holding codes, as the load in precharge leaves them.

    code_load is a DC level in the lane decks, so the latches keep what the toggle after reset
    loaded. Without these the operating point would leave them in whichever state it finds.
    """
    pins = logic_pins(codes)
    lines = []
    for pin in REGISTERED:
        latch, level = f"{instance}.x{pin[1:]}", pins[pin]
        lines.append(f".ic v({latch}.s)={level * vdd:.4g}")
        # the inverted node as a guess: with the storage node alone the operating point failed at ff_cold
        lines.append(f".nodeset v({latch}.sb)={(1 - level) * vdd:.4g}")
    return "\n".join(lines)


# enables that leave rx_ctrl straight for a DAC, each through the logic's output cell
DRIVEN_BY_LOGIC = dac_pin_names("thr_e") + dac_pin_names("trim_p") + dac_pin_names("trim_m") + dac_pin_names("trim_e")
LOGIC_OUT = ROOT / "benches" / "logic_out.sp"


def output_cell_state(codes, vdd, driven=()):
    """Node guesses for the logic's output cells at the levels of codes.

    Without them the operating point at ss_cold failed in gmin stepping, beside the code
    registers' latches that register_state sets.
    """
    pins = logic_pins(codes)
    lines = []
    for pin in DRIVEN_BY_LOGIC:
        if pin in driven:
            continue
        level = pins[pin] * vdd
        lines.append(f".nodeset v(xo{pin}.ab)={vdd - level:.4g} v({pin})={level:.4g}")
    return "\n".join(lines)


# the supplies stay among the first 99 ports (see rx_lane)
LANE_PORTS = (["pad", "ck_in", "iref", "mute", "precharge", "sel0", "sel1", "code_load"]
              + [f"dout{i}" for i in range(4)] + [f"eout{i}" for i in range(4)] + ["ck2g", "vdd", "vss"]
              + [f"{CTLE_PREFIX}{i}" for i in range(CTLE_LINES)]
              + [pin for key in DAC_PINS for pin in dac_pin_names(key)])


def lane_instance(codes, driven=(), output_cells=True):
    """The lane with its logic-side pins at the levels of codes, except the pins in driven,
    which keep their own names for a bench to drive.

    With output_cells, every pin of DRIVEN_BY_LOGIC comes from a logic_out instance on the
    logic's own supply (vcodes), as rx_ctrl drives it; the others are DC levels.
    """
    pins = logic_pins(codes)
    nodes = []
    drivers = []
    for port in LANE_PORTS:
        if port in driven:
            nodes.append(port)
        elif port in pins:
            level = "vcodes" if pins[port] else "0"
            if output_cells and port in DRIVEN_BY_LOGIC:
                drivers.append(f"xo{port} {level} {port} vcodes 0 logic_out")
                nodes.append(port)
            else:
                nodes.append(level)
        elif port == "vss":
            nodes.append("0")
        else:
            nodes.append(port)
    lines = ["xlane " + " ".join(nodes[:12])]
    for i in range(12, len(nodes), 12):
        lines.append("+ " + " ".join(nodes[i:i + 12]))
    lines[-1] += " rx_lane"
    return "\n".join(lines + drivers)


def wire_value():
    """Wire-load multiplier of this run: 1, or what signoff sets for a row at another wire value."""
    text = os.environ.get("SIGNOFF_WIRE", "1")
    try:
        value = float(text)
    except ValueError:
        raise LaneError(f"SIGNOFF_WIRE is not a number: {text!r}") from None
    if not value > 0:
        raise LaneError(f"SIGNOFF_WIRE must be positive, got {value}")
    return value


def bench_parts(corner, codes, channel_text, driven=()):
    """Supply, code levels, reference current, channel and the lane with its output loads."""
    loads = "\n".join(f"cl{n} {n} 0 1f" for n in [f"dout{i}" for i in range(4)] + [f"eout{i}" for i in range(4)])
    # behavioural stand-ins run without the kit's devices, so their enables stay DC levels
    behavioural = Path(corner.netlist).read_text() == BEHAVIOURAL.read_text()
    return f"""cieq lane, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {LANE}
{"" if behavioural else f".include {LOGIC_OUT}"}
.param wire={wire_value():g}
* nodes between two off devices carry almost no leakage when cold, so the operating point needs a shunt
.options rshunt=1e10 minbreak=1e-15
{channel_text}
vsup vdd 0 {{vdd}}
vcode vcodes 0 {{vdd}}
vrefsup vrefsup 0 {{vdd}}
iref vrefsup iref 10u
rdrv drv near 50
xchannel near pad coax_channel
rck ckgen ck_in 100
{lane_instance(codes, driven, output_cells=not behavioural)}
{register_state(codes, corner.vdd)}
{"" if behavioural else output_cell_state(codes, corner.vdd, driven)}
{loads}
cl2g ck2g 0 1f
"""


def clock_source(delay, vdd_expr="{vdd}"):
    rise = CLOCK_EDGE_1090 / 0.8
    width = UI / 2 - rise
    return f"vck ckgen 0 pulse(0 {vdd_expr} {delay:.4e} {rise:.4e} {rise:.4e} {width:.4e} {UI:.4e})"


def bias_text():
    """Supplies, the reference current and lane_bias with its wire, as the lane has them."""
    return """vsup vdd 0 {vdd}
vrefsup vrefsup 0 {vdd}
iref vrefsup iref 10u

* bias, as in the lane
xbias iref vcm vbn vbdac vdd 0 lane_bias
cvcm vcm 0 {1f*wire*cscale}
cvbn vbn 0 {1f*wire*cscale}
cvbdac vbdac 0 {1f*wire*cscale}"""


def write_spiceinit(run_dir):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    text = f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n"
    path = Path(run_dir) / ".spiceinit"
    # runs side by side share the folder, so the file is replaced whole and only when it differs
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


FATAL = ("error", "fatal", "aborted", "timestep too small", "singular matrix", "no such vector",
         "simulation interrupted", "cannot", "unknown")


# CPU seconds of each ngspice run of this process, by run name
RUN_CPU_S = {}


def run_ngspice(deck_text, name, run_dir, data_file):
    """Run a deck in run_dir; fail on any error line or a missing data file."""
    run_dir = Path(run_dir)
    write_spiceinit(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    data = run_dir / data_file
    if data.exists():
        data.unlink()
    deck.write_text(deck_text)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU_S[name] = usage.ru_utime + usage.ru_stime
    bad = [line for line in log.read_text().splitlines()
           if any(word in line.lower() for word in FATAL) and "warning" not in line.lower()]
    if returncode != 0 or bad or not data.is_file():
        detail = "; ".join(bad[:3]) or f"exit {returncode}, data file {data.name} missing"
        raise LaneError(f"ngspice run {name} failed: {detail} (log in {log})")
    return data


# Model: small-signal transfer at the pattern's harmonics

def pattern_eye(corner, codes, channel_text, f_max=40e9, name="model_ac"):
    """PRBS7 response at the slicer inputs from an AC run, its eye centre and conditional eyes.

    The clock is held low, so the slicers load the CTLE as they do in reset.
    """
    bits = driver.prbs7(127)
    freq = pulse.harmonics(127, UI, f_max)
    deck = bench_parts(corner, codes, channel_text) + f"""
vdrv drv 0 dc 0.6 ac 1
vck ckgen 0 dc 0
.ac lin {freq.size} {freq[0]:.9e} {freq[-1]:.9e}
.control
run
set wr_singlescale
set wr_vecnames
let vslicer = v(xlane.outp) - v(xlane.outn)
wrdata {name}.txt vslicer
.endc
.end
"""
    data = measure.read_wrdata(run_ngspice(deck, name, corner.run_dir, f"{name}.txt"))
    f = measure.vector(data, "frequency", name)
    h = measure.vector(data, "vslicer", name)
    if f.size != freq.size or np.max(np.abs(f - freq)) > 1e-3 * freq[0]:
        raise LaneError("model AC sweep did not land on the pattern harmonics")
    t, y = pulse.pattern_response(freq, h, bits, UI, swing=1.2)
    centre, plus, minus = pulse.eye_centre(t, y, bits, UI)
    return {"t": t, "y": y, "centre": centre, "eye_plus": plus, "eye_minus": minus, "bits": bits}
