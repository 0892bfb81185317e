#!/usr/bin/env python3
"""DFE loop bench: loop and race margins of the selecting flip-flop, with the feedback wire swept."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lanedeck  # noqa: E402
from model import loop_timing  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.loop_timing import LoopError  # noqa: E402

MULTIPLIERS = (1, 2, 3, 4)
CLOCK_DELAY = 100e-12
CTLE_DROP = 0.16        # load drop of the CTLE, which sets the slicer input common mode
RAMP = 30e-12           # input edge, 0 to 100 %
INPUT_LEAD = 35e-12     # input edges centred this long before each bench clock edge
MAX_STEP = 1e-12

# threshold codes: about +-31 mV for the data slicers and 93 mV for the error slicer at tt
THR_P = 16
THR_M = -16
THR_E = 48

# differential slicer input levels, V: the lane's four levels and one between the thresholds
LEVELS = {"L": 0.125, "l": 0.055, "M": 0.0, "s": -0.055, "S": -0.125}
# two settling bits, then bits with qp and qm apart (M), or with one slicer moving as the select flips.
# Every level stays 18 mV or more off the thresholds over the DAC step's spread.
WARMUP = "SS"
PATTERN = "MMLMSMlsM"
TAIL = 2


def decisions(symbols, thr_p=0.031, thr_m=-0.031, first=0):
    """Bits that the loop-unrolled DFE must give: qp selected after a 1, qm after a 0."""
    bits = []
    previous = first
    for symbol in symbols:
        x = LEVELS[symbol]
        bit = int(x > thr_p) if previous else int(x > thr_m)
        bits.append(bit)
        previous = bit
    return bits


def input_sources(symbols, vdd_expr="vdd"):
    """PWL sources of the CTLE output pair, one symbol a UI, edges centred before each clock edge."""
    common = f"({vdd_expr}-{CTLE_DROP})"
    points_p = [(0.0, LEVELS[symbols[0]])]
    for k in range(1, len(symbols)):
        centre = CLOCK_DELAY + k * UI - INPUT_LEAD
        points_p.append((centre - RAMP / 2, LEVELS[symbols[k - 1]]))
        points_p.append((centre + RAMP / 2, LEVELS[symbols[k]]))

    def pwl(sign):
        pairs = " ".join(f"{t:.4e} {{{common}{sign * x / 2:+.6g}}}" for t, x in points_p)
        return f"pwl({pairs})"

    return [f"vsrcp srcp 0 {pwl(1)}", f"vsrcn srcn 0 {pwl(-1)}"]


def fins(count):
    return f"nfin={count} adeo={{{count}*1.2e-15}} aseo={{{count}*1.2e-15}} pdeo={{{count}*88n}} pseo={{{count}*88n}}"


def dac_instance(name, code, bits, ip, in_, ck, cell):
    pins = lanedeck.dac_pins(code, bits, "p", "n")
    nodes = " ".join("vhi" if level else "0" for level in pins.values())
    return f"{name} {nodes} {ip} {in_} {ck} vbdac vdd 0 {cell}"


def deck_text(corner, wire, loopload, symbols):
    stop = CLOCK_DELAY + len(symbols) * UI
    slicers = []
    for tag, code in (("p", THR_P), ("m", THR_M), ("e", THR_E)):
        slicers += [f"xs{tag} outp outn ck_s q{tag} q{tag}b int{tag}_a int{tag}_b vdd 0 sa_slicer",
                    dac_instance(f"xthr{tag}", code, lanedeck.THR_BITS, f"int{tag}_a", f"int{tag}_b", "ck_s",
                                 "thr_dac"),
                    dac_instance(f"xtrim{tag}", 0, lanedeck.TRIM_BITS, f"int{tag}_a", f"int{tag}_b", "ck_s",
                                 "trim_dac")]
    lines = [
        f"cieq dfe_loop bench, corner {corner.name}, wire {wire:g}, feedback wire x{loopload:g}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param wire={wire:g}",
        f".param loopload={loopload:g}",
        "* nodes between two off devices carry almost no leakage when cold, so the operating point needs a shunt",
        ".options rshunt=1e10 minbreak=1e-15",
        "",
        "* supplies and reference",
        "vsup vdd 0 {vdd}",
        "vcode vhi 0 {vdd}",
        "vrefsup vrefsup 0 {vdd}",
        "iref vrefsup iref 10u",
        "",
        "* bias",
        "xbias iref vcm vbn vbdac vdd 0 lane_bias",
        "cvcm vcm 0 {1f*wire*cscale}",
        "cvbn vbn 0 {1f*wire*cscale}",
        "cvbdac vbdac 0 {1f*wire*cscale}",
        "",
        "* CTLE output pair: its 530 ohm loads, common mode one load drop under vdd",
        *input_sources(symbols),
        "rsrcp srcp outp {530*rscale}",
        "rsrcn srcn outn {530*rscale}",
        "coutp outp 0 {3*2f*wire*cscale}",
        "coutn outn 0 {3*2f*wire*cscale}",
        "",
        "* clock, 8 GHz through 100 ohm with 15 ps edges",
        lanedeck.clock_source(CLOCK_DELAY),
        "rck ckgen ck_in 100",
        "xckbuf ck_in ck_s ck_l vdd 0 clk_buf",
        "cckin ck_in 0 {1f*wire*cscale}",
        "ccks ck_s 0 {3*3f*wire*cscale}",
        "cckl ck_l 0 {5*3f*wire*cscale}",
        "",
        "* slicers at +h1, -h1 and the data level",
        *slicers,
        "",
        "* slicer outputs; qp and qm are the DFE feedback wires",
        "cqp qp 0 {2f*wire*loopload*cscale}",
        "cqm qm 0 {2f*wire*loopload*cscale}",
        "cqe qe 0 {2f*wire*cscale}",
        "cqpb qpb 0 {1f*wire*cscale}",
        "cqmb qmb 0 {1f*wire*cscale}",
        "cqeb qeb 0 {1f*wire*cscale}",
        "",
        "* selecting flip-flop in normal select, and the error retimer",
        "xsel qp qm ck_l 0 0 d vdd 0 dfe_sel loopwire={loopload}",
        "xeret qe qe ck_l 0 0 e vdd 0 dfe_sel",
        "cd d 0 {1f*wire*cscale}",
        "ce e 0 {1f*wire*cscale}",
        "",
        "* clock inputs of the divider and both deserialisers, 4 + 3 + 3 fins, as one inverter. Their",
        "* flip-flops would double the run's time and do not load ck_l beyond this first stage",
        "nckpn ckpins ck_l 0 0 nmos_lvt l=20n " + fins(10),
        "nckpp ckpins ck_l vdd vdd pmos_lvt l=20n " + fins(10),
        "cckpins ckpins 0 {0.3f*wire*cscale}",
        "",
        f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata loop.txt {' '.join(f'v({n})' for n in loop_timing.SIGNALS)}",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def run(corner, wire, loopload, run_dir):
    symbols = WARMUP + PATTERN + "M" * TAIL
    bits = decisions(symbols)
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    data_file = lanedeck.run_ngspice(deck_text(corner, wire, loopload, symbols), "loop", run_dir, "loop.txt")
    data = loop_timing.read_tran(data_file)
    stop = CLOCK_DELAY + len(symbols) * UI
    if data["time"][-1] < stop * 0.999:
        raise LoopError(f"transient stopped at {data['time'][-1]:.4e} s of {stop:.4e} s")
    return loop_timing.loop_figures(data, bits, len(WARMUP))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--multipliers", default=",".join(str(m) for m in MULTIPLIERS),
                        help="feedback wire multipliers, with commas")
    args = parser.parse_args(argv)
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "dfe_loop" / f"{args.corner}_w{wire:g}")
    multipliers = [float(m) for m in args.multipliers.split(",")]
    if 1 not in multipliers:
        raise LoopError("the sweep must hold multiplier 1, which gives the bench's own figures")
    runs = {}
    for multiplier in multipliers:
        runs[multiplier] = run(corner, wire, multiplier, Path(corner.run_dir) / f"x{multiplier:g}")
        print(f"# x{multiplier:g}: " + ", ".join(f"{k} {v:.4g}" for k, v in runs[multiplier].items()),
              file=sys.stderr)
    figures = {"loop_margin_ps": runs[1]["loop_margin_ps"], "loop_path_ps": runs[1]["loop_path_ps"],
               "race_margin_ps": runs[1]["race_margin_ps"], "errors": runs[1]["errors"]}
    figures.update(loop_timing.sweep_figures(runs))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, LaneError, OSError, ValueError) as err:
        print(f"dfe_loop: {err}", file=sys.stderr)
        sys.exit(1)
