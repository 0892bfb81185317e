#!/usr/bin/env python3
"""code_reg bench: the register on the lane's clock path and loads, every registered line loaded both ways."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import code_step  # noqa: E402
from model import lanedeck  # noqa: E402
from model import measure as waves  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

THR_BITS = lanedeck.THR_BITS
# (thr_p, ctle) held from the start, then loaded in turn; -h1 takes the mirrored code.
# 15-16 and 63-64 both ways as in code_step, with every bit switched on from off on the +h1 side of its
# DAC at least once; the jump to -127 and back moves the other side, and the CTLE codes move every line.
PROGRAM = [(15, 7), (16, 8), (15, 7), (64, 0), (63, 15), (64, 7), (-127, 0), (15, 7)]
# divider started as in the lane's code-step run; the toggle chain and the logic's toggle flip-flop start
# as code_step starts them, since the operating point left q1 high at ss_hot with doubled wire loads and
# the chain then loaded the bus as it changed for the first load
START_IC = {"xdiv.qa": 0.0, "xdiv.qb": 0.0}
CLOCK_DELAY = code_step.CLOCK_DELAY
FIRST_REQUEST = 0.1e-9
# The logic holds the bus two words before a toggle. Here the bus changes 5 UI after its own request,
# because the latches stay opaque until the pulse 0.96 ns after the request at ss_hot (1.13 ns with
# doubled wire loads), and the previous load's CTLE lines then have 0.7 ns or more to pass 70 %. Three
# ck2g periods a load keep every request at the same phase of ck2g; with two, the CTLE lines were
# still between 30 and 70 % at the read at ss_hot with doubled wire loads. The run fails if any line
# moves before the new bus has settled.
PERIOD = 12 * UI            # request to request, three ck2g periods
BUS_AFTER = 5 * UI
LAST_READ = 0.7e-9          # the last read after the last request's pulse
MAX_STEP = code_step.MAX_STEP
# the first two flip-flops of the toggle chain, each with its sampling clock
SYNC_PROBES = ["v(xreg.q1)", "v(xreg.csd)", "v(xreg.q2)", "v(xreg.ced)"]


class CodeRegError(RuntimeError):
    pass


# Program

def line_toggles(states):
    """Rises and falls of every registered line over a list of (thr_p, ctle) states."""
    levels = [code_step.bus_levels(thr, -thr, ctle) for thr, ctle in states]
    counts = {pin: [0, 0] for pin in levels[0]}
    for old, new in zip(levels, levels[1:]):
        for pin, level in new.items():
            if level != old[pin]:
                counts[pin][0 if level else 1] += 1
    return counts


def unswitched(states):
    """Registered lines that do not rise and fall at least once each over the states."""
    return sorted(pin for pin, (rises, falls) in line_toggles(states).items() if not (rises and falls))


def schedule(loads):
    """Request, bus change and read time of each load, and the stop time.

    Each load's lines are read where the next bus change begins, and the last ones LAST_READ after
    the last pulse is due.
    """
    requests = [code_step.on_grid(FIRST_REQUEST) + k * PERIOD for k in range(loads)]
    changes = [r + BUS_AFTER for r in requests]
    stop = requests[-1] + PERIOD + LAST_READ
    reads = changes[1:] + [stop - 2e-12]
    return requests, changes, reads, stop


def first_moves(t, lines, windows, vdd):
    """Earliest time in each (start, stop) window at which any line has left its level at start by
    SETTLED*vdd, or None where no line moves."""
    if not lines:
        raise MeasureError("no lines to look at")
    moves = []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
        tt = t[inside]
        earliest = None
        for wave in lines.values():
            v = np.asarray(wave)[inside]
            away = np.nonzero(np.abs(v - v[0]) > code_step.SETTLED * vdd)[0]
            if away.size == 0:
                continue
            k = away[0]
            level = v[0] + np.sign(v[k] - v[0]) * code_step.SETTLED * vdd
            when = tt[k - 1] + (level - v[k - 1]) * (tt[k] - tt[k - 1]) / (v[k] - v[k - 1])
            earliest = float(when) if earliest is None else min(earliest, float(when))
        moves.append(earliest)
    return moves


def chain_margins(data, vdd):
    """Setup and hold in ps of q1 into the ck_s domain (sync) and of q2 into that of ce (early)."""
    t = waves.vector(data, "time", "code_reg")
    figures = {}
    for figure, (q, ck) in (("sync", SYNC_PROBES[:2]), ("early", SYNC_PROBES[2:])):
        setup, hold = code_step.sync_margins(t, waves.vector(data, q, "code_reg"),
                                             waves.vector(data, ck, "code_reg"), vdd)
        figures[f"{figure}_setup_ps"] = setup * 1e12
        figures[f"{figure}_hold_ps"] = hold * 1e12
    return figures


# Deck

def deck_text(corner, program, requests, changes, stop, name="code_reg"):
    ins, outs = code_step.register_ports()
    vdd = corner.vdd
    first = program[0]
    bus = [(change, thr, ctle) for change, (thr, ctle) in zip(changes, program[1:])]
    bus_lines = code_step.bus_sources(first, bus, vdd)
    bus_lines += [f"cl{pin} {pin} 0 {{1f*wire*cscale}}" for pin in ins]
    bus_lines.append("ccl code_load 0 {1f*wire*cscale}")

    codes = {"ctle": first[1], "thr_p": first[0], "thr_m": -first[0], "thr_e": code_step.THR_E,
             "trim_p": 0, "trim_m": 0, "trim_e": 0}
    ics = lanedeck.register_state(codes, vdd, instance="xreg")
    ics += "\n" + "\n".join([f".ic v({node})={level * vdd:.4g}" for node, level in START_IC.items()]
                             + code_step.quiet_chain(vdd))
    zeros = " ".join(["0"] * (2 * lanedeck.TRIM_BITS))
    wires = "\n".join(f"c{o} {o} 0 {{{2 if o.startswith('ct') else 1}*1f*wire*cscale}}" for o in outs)
    plus = " ".join(outs[lanedeck.CTLE_LINES:lanedeck.CTLE_LINES + 2 * THR_BITS])
    minus = " ".join(outs[lanedeck.CTLE_LINES + 2 * THR_BITS:])
    ctle_lines = " ".join(outs[:lanedeck.CTLE_LINES])
    probes = ["v(ck_s)", "v(ck2g)", "v(code_load)"] + [f"v({o})" for o in outs] + SYNC_PROBES
    return f"""cieq code_reg bench, corner {corner.name}
.include {corner.header}
.include {corner.netlist}
.param wire={lanedeck.wire_value()}
.options rshunt=1e10 minbreak=1e-15

{lanedeck.bias_text()}
vcode vcodes 0 {{vdd}}

* clock and divider as in the lane; ck_s carries the lane's three slicers and code_reg
{code_step.clock_text(4)}

* logic: the toggle from a flip-flop on ck2g, the bus from its flops
{code_step.logic_text(requests[0], requests[1:], bus_lines, vdd)}

* register bank, with the lane's wire on each line
xreg code_load ck_in ck2g ck_s {" ".join(ins)}
+ {" ".join(outs)} vdd 0 code_reg
{wires}
{ics}

* both CTLE stages on the CTLE lines, the first with its inputs at vcm
xctle1 vcm vcm midp midn {ctle_lines} vbn vdd 0 ctle_stage
xctle2 midp midn outp outn {ctle_lines} vbn vdd 0 ctle_stage
cmidp midp 0 {{1f*wire*cscale}}
cmidn midn 0 {{1f*wire*cscale}}
coutp outp 0 {{3*2f*wire*cscale}}
coutn outn 0 {{3*2f*wire*cscale}}

* the lane's three slicers with their DACs, so the enables see their own steering gates and ck_s its
* whole load; the slicer outputs carry their wire alone
{code_step.slicer_text("p", plus, zeros)}
{code_step.slicer_text("m", minus, zeros)}
{code_step.slicer_text("e", code_step.error_enables(), zeros)}

.tran 0.5p {stop:.5e} 0 {MAX_STEP:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(probes)}
.endc
.end
"""


# Run

def simulate(corner, run_dir, program):
    requests, changes, reads, stop = schedule(len(program) - 1)
    text = deck_text(corner, program, requests, changes, stop)
    data = waves.read_wrdata(lanedeck.run_ngspice(text, "code_reg", run_dir, "code_reg.txt"))
    t = waves.vector(data, "time", "code_reg")
    if t.size < 1000 or t[-1] < stop * 0.999:
        raise CodeRegError(f"code_reg run stopped at {t[-1]:.3e} s of {stop:.3e} s with {t.size} points")
    return data, requests, changes, reads


def measure_run(data, corner, program, changes, reads, figures):
    """Figures of the run into figures, in order, so that those found before a failed one can be printed."""
    vdd = corner.vdd
    t = waves.vector(data, "time", "code_reg")
    ck = waves.vector(data, "v(ck_s)", "code_reg")
    ins, outs = code_step.register_ports()
    lines = {pin: waves.vector(data, f"v({out})", "code_reg") for pin, out in zip(ins, outs)}
    figures["loads"] = len(program) - 1

    expected = [code_step.bus_levels(thr, -thr, ctle) for thr, ctle in program[1:]]
    figures["lines_wrong"] = code_step.lines_wrong(t, lines, expected, reads, vdd)
    figures.update(chain_margins(data, vdd))

    # every line must stay until the new bus has settled, or the timing below would be the bus's
    windows = list(zip(changes, reads))
    settled = [change + code_step.BUS_SKEW + code_step.BUS_EDGE for change in changes]
    moves = first_moves(t, lines, windows, vdd)
    if any(move is None for move in moves):
        raise CodeRegError(f"no line moved in loads {[k + 1 for k, m in enumerate(moves) if m is None]}")
    figures["bus_margin_ps"] = min(m - s for m, s in zip(moves, settled)) * 1e12
    if figures["bus_margin_ps"] <= 0:
        raise CodeRegError("a line moved before the bus settled; the schedule does not fit this corner")

    enables = {pin: lines[pin] for pin in ins[lanedeck.CTLE_LINES:]}
    start, settle, skew = code_step.line_timing(t, enables, ck, vdd, windows)
    figures["enable_margin_ps"] = settle * 1e12
    figures["start_margin_ps"] = start * 1e12
    figures["enable_skew_ps"] = skew * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    args = parser.parse_args(argv)
    missing = unswitched(PROGRAM)
    if missing:
        raise CodeRegError(f"the program leaves {', '.join(missing)} without a rise and a fall")
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "code_reg" / args.corner)
    data, _, changes, reads = simulate(corner, corner.run_dir, PROGRAM)
    figures = {}
    try:
        measure_run(data, corner, PROGRAM, changes, reads, figures)
    finally:
        figures["cpu_s"] = code_step.cpu_seconds()
        code_step.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CodeRegError, LaneError, MeasureError, OSError) as err:
        print(f"code_reg: {err}", file=sys.stderr)
        sys.exit(1)
