#!/usr/bin/env python3
"""Front end and CTLE transient with the slicer loads, PRBS7 through the channel, against the model (DR-1).

The slicers are held in reset, as in the model's own AC run, unless --clocked is given.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import agreement, blocks, channel, driver, lanedeck, measure, stateye  # noqa: E402
from model.lanedeck import UI, LaneError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# mid-range CTLE code, thresholds at zero: the comparison is of the analog path alone
CODES = {"ctle": 8, "thr_p": 0, "thr_m": 0, "thr_e": 0, "trim_p": 0, "trim_m": 0, "trim_e": 0}
LEAD_BITS = 24
COMPARED_BITS = 136
T_FIRST = 0.2e-9
MAX_STEP = 2e-12
# idle at the period's mean, so that the coupling starts where the pattern keeps it
IDLE = driver.idle_level(driver.prbs7(stateye.N_BITS))


def log(text):
    print(text, file=sys.stderr)


def load_codes(path):
    codes = tomllib.loads(Path(path).read_text())
    for key in ("ctle", "thr_p", "thr_m", "thr_e", "trim_p", "trim_m", "trim_e"):
        if key not in codes:
            raise LaneError(f"{path}: code {key} missing")
    return codes


def slicer_lines(codes, with_dacs):
    pins = lanedeck.logic_pins(codes)
    lines = []
    for s in "pme":
        lines += [f"xs{s} outp outn ck_s q{s} q{s}b i{s}a i{s}b vdd 0 sa_slicer",
                  f"cq{s} q{s} 0 {{2f*wire*cscale}}", f"cq{s}b q{s}b 0 {{1f*wire*cscale}}"]
        if with_dacs:
            thr = " ".join("vcodes" if pins[pin] else "0" for pin in lanedeck.dac_pin_names(f"thr_{s}"))
            trim = " ".join("vcodes" if pins[pin] else "0" for pin in lanedeck.dac_pin_names(f"trim_{s}"))
            lines += [f"xthr{s} {thr} i{s}a i{s}b ck_s vbdac vdd 0 thr_dac",
                      f"xtrim{s} {trim} i{s}a i{s}b ck_s vbdac vdd 0 trim_dac"]
    return lines


def deck(corner, codes, bits, clock_delay, clocked=True, with_dacs=True, max_step=MAX_STEP):
    ctle = " ".join("vcodes" if line else "0" for line in lanedeck.ctle_lines(codes["ctle"]))
    t_stop = T_FIRST + stateye.LANE_DELAY + bits.size * UI + 0.3e-9
    clock = lanedeck.clock_source(clock_delay) if clocked else "vck ckgen 0 0"
    lines = [
        f"cieq front end, CTLE and slicers, corner {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param wire={blocks._wire():g}",
        "* nodes between two off devices carry almost no leakage when cold, so the operating point needs a shunt",
        ".options rshunt=1e10 minbreak=1e-15",
        channel.spice_channel(corner.temp, delay=stateye.LANE_DELAY),
        "vsup vdd 0 {vdd}", "vcode vcodes 0 {vdd}", "vrefsup vrefsup 0 {vdd}", "iref vrefsup iref 10u",
        "rdrv drv near 50", "xchannel near pad coax_channel",
        driver.pwl_text(bits, ui=UI, t0=T_FIRST, name="vdrv", node="drv", idle=IDLE),
        "rck ckgen ck_in 100", clock,
        "xbias iref vcm vbn vbdac vdd 0 lane_bias",
        "xfe pad inp inn mute precharge vcm vdd 0 rx_frontend", "vmute mute 0 0", "vprecharge precharge 0 0",
        "cpad pad 0 {5f*wire*cscale}", "cvcm vcm 0 {1f*wire*cscale}", "cvbn vbn 0 {1f*wire*cscale}",
        "cvbdac vbdac 0 {1f*wire*cscale}", "cinp inp 0 {1f*wire*cscale}", "cinn inn 0 {1f*wire*cscale}",
        f"xctle1 inp inn midp midn {ctle} vbn vdd 0 ctle_stage",
        f"xctle2 midp midn outp outn {ctle} vbn vdd 0 ctle_stage",
        "cmidp midp 0 {1f*wire*cscale}", "cmidn midn 0 {1f*wire*cscale}",
        "coutp outp 0 {3*2f*wire*cscale}", "coutn outn 0 {3*2f*wire*cscale}",
        "xckbuf ck_in ck_s ck_l vdd 0 clk_buf",
        "cckin ck_in 0 {1f*wire*cscale}", "ccks ck_s 0 {3*3f*wire*cscale}", "cckl ck_l 0 {5*3f*wire*cscale}",
    ] + slicer_lines(codes, with_dacs) + [
        f".tran 0.5p {t_stop:.4e} 0 {max_step:.3e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata fe_ctle.txt v(ck_s) v(outp) v(outn) v(inp) v(inn) v(midp) v(midn) v(vbn) v(vcm)"
        " v(xctle1.sp) v(xctle1.sn) v(xctle2.sp) v(xctle2.sn)",
        ".endc", ".end", ""]
    return "\n".join(lines), t_stop


def run(corner, codes, clock_delay, clocked=True, with_dacs=True, max_step=MAX_STEP, name="fe_ctle"):
    bits = driver.prbs7(LEAD_BITS + COMPARED_BITS + 2)
    text, t_stop = deck(corner, codes, bits, clock_delay, clocked, with_dacs, max_step)
    (path,), cpu = blocks.run_deck(text, name, corner.run_dir, ["fe_ctle.txt"])
    data = measure.read_wrdata(path)
    t = measure.vector(data, "time", name)
    if t[-1] < t_stop * 0.999:
        raise LaneError(f"transient stopped at {t[-1]:.3e} s of {t_stop:.3e} s")
    return bits, data, cpu


def compare(data, bits, sample_times_rel, model_y, vdd=None):
    """Transistor and model slicer input at the same instants, by sent bit.

    sample_times_rel[k] is the sampling instant of bit k from its launch, the model's
    centre; model_y[k mod 127] is the model's sample of that bit.
    """
    t = measure.vector(data, "time", "fe_ctle")
    y = measure.vector(data, "v(outp)", "fe_ctle") - measure.vector(data, "v(outn)", "fe_ctle")
    ks = np.arange(LEAD_BITS, LEAD_BITS + COMPARED_BITS)
    instants = T_FIRST + ks * UI + sample_times_rel
    if instants[-1] > t[-1]:
        raise MeasureError("the transient ends before the last compared bit is sampled")
    lane_y = measure.sample(t, y, instants)
    model = np.asarray(model_y)[ks % stateye.N_BITS]
    previous = bits[ks - 1]
    sent = bits[ks]

    def eyes(values):
        full = np.concatenate(([np.nan], values))
        seq = np.concatenate(([previous[0]], sent))
        return measure.conditional_eye(full, seq, 1), measure.conditional_eye(full, seq, 0)

    difference = lane_y - model
    scan = sample_times_rel + np.arange(-32, 33) * UI / 64
    centre, _ = agreement.waveform_centre(t, y, bits, LEAD_BITS, COMPARED_BITS, T_FIRST, scan)
    return {"centre": centre, "worst_diff": float(np.max(np.abs(difference))),
            "rms_diff": float(np.sqrt(np.mean(difference ** 2))),
            "lane_eyes": eyes(lane_y), "model_eyes": eyes(model), "bits": int(ks.size),
            "lane_y": lane_y, "model_y": model}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold", help="corner when run outside signoff")
    parser.add_argument("--codes", help="TOML file of codes in place of the mid-range CTLE code")
    parser.add_argument("--clocked", action="store_true",
                        help="slicers clocked at the model's centre with their DACs, as in the lane; their kickback "
                             "then cuts the eye scan short at each edge, so the centre figure is left out")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    args = parser.parse_args(argv)
    corner = lanedeck.corner_from_signoff()
    if corner is None:
        tag = args.corner + ("_clocked" if args.clocked else "")
        corner = lanedeck.corner_standalone(args.corner, ROOT / "build" / "model" / "fe_ctle" / tag)
    codes = load_codes(args.codes) if args.codes else dict(CODES)

    # The DAC thresholds play no part in this comparison. Under signoff the lane bench's blocks at this
    # temperature are read from the shared run; alone, the stand-in saves the DAC search.
    shared = blocks.shared_folder(corner) is not None
    run_blocks = blocks.extract(corner, corner.temp, corner.run_dir, dac_stand_in=not shared)
    line = stateye.lane_channel(run_blocks.freq, corner.temp)
    eyes = stateye.code_eyes(run_blocks, line, [codes["ctle"]])[0]
    centre = eyes["centre"]
    clock_delay = blocks.clock_source_delay(centre, run_blocks.clock_delay_s, T_FIRST)
    log(f"model eye centre {centre * 1e12:.1f} ps, clock path {run_blocks.clock_delay_s * 1e12:.1f} ps")

    bits, data, cpu = run(corner, codes, clock_delay, args.clocked, args.clocked, args.max_step)
    result = compare(data, bits, centre, eyes["y_samples"])
    if args.clocked:
        edges = measure.rising_edges(data["time"], data["v(ck_s)"], corner.vdd / 2)
        late = ((edges - T_FIRST - centre) + UI / 2) % UI - UI / 2
        log(f"ck_s edges {np.median(late) * 1e12:+.1f} ps from the model's centre")
    figures = {
        "worst_diff_mv": result["worst_diff"] * 1e3, "rms_diff_mv": result["rms_diff"] * 1e3,
        "eye_plus_mv": result["lane_eyes"][0] * 1e3, "eye_minus_mv": result["lane_eyes"][1] * 1e3,
        "model_eye_plus_mv": result["model_eyes"][0] * 1e3, "model_eye_minus_mv": result["model_eyes"][1] * 1e3,
        "agreement_pct": agreement.agreement_pct(*result["model_eyes"], *result["lane_eyes"]),
        "centre_ps": result["centre"] * 1e12, "model_centre_ps": centre * 1e12,
        "centre_offset_ps": abs(centre - result["centre"]) * 1e12,
        "bits": result["bits"], "transient_cpu_s": cpu,
    }
    if args.clocked:
        for key in ("centre_ps", "centre_offset_ps"):
            figures.pop(key)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, MeasureError, OSError) as err:
        log(f"fe_ctle: {err}")
        sys.exit(1)
