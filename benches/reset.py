#!/usr/bin/env python3
"""Reset test: rx_ctrl alone in Icarus, a reset driven into every state, outputs watched for X and Z."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
STATES = {"reset": 0, "precharge": 1, "cal": 2, "settle": 3, "adapt": 4, "track": 5, "fail": 15}
OUTPUTS = ("wck", "reg_rdata", "ctle_units", "thr_p_enp", "thr_p_enn", "thr_m_enp", "thr_m_enn",
           "thr_e_enp", "thr_e_enn", "trim_p_enp", "trim_p_enn", "trim_m_enp", "trim_m_enn",
           "trim_e_enp", "trim_e_enn", "code_load", "mute", "precharge", "sel_mode")


class ResetBenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetBenchError(f"{name} is not installed")
    return path


def sources(rtl_dir):
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(f.name == "rx_ctrl.sv" for f in files):
        raise ResetBenchError(f"no rx_ctrl.sv in {rtl_dir}")
    return files


def build(rtl_dir, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_tb", "-o", str(image),
               *map(str, sources(rtl_dir)), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise ResetBenchError(f"Icarus failed to compile the reset test:\n{result.stderr.strip()}")
    return image


def simulate(image, run_dir):
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetBenchError(f"vvp exited with {result.returncode}:\n{result.stderr.strip()}")
    return result.stdout


STATE_LINE = re.compile(r"^state (\w+) \((\d+)\): reached ([01]), reset after (\d+) words in it, "
                        r"unknown outputs (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown (\w+) at (\d+) ps$")
DONE_LINE = re.compile(r"^reset_done unknown_outputs=(\d+) states_reset=(\d+)$")


def parse(log):
    """Per-state results, the outputs that were ever unknown and the testbench's own totals."""
    states, unknown, done = {}, set(), None
    for line in log.splitlines():
        line = line.strip()
        if match := STATE_LINE.match(line):
            name, code = match[1], int(match[2])
            if STATES.get(name) != code:
                raise ResetBenchError(f"state line names {name} as {code}: {line}")
            states[name] = {"reached": match[3] == "1", "words": int(match[4]), "unknown": int(match[5])}
        elif match := UNKNOWN_LINE.match(line):
            if match[1] not in OUTPUTS:
                raise ResetBenchError(f"unknown output name in: {line}")
            unknown.add(match[1])
        elif match := DONE_LINE.match(line):
            done = (int(match[1]), int(match[2]))
        elif line.startswith("reset_timeout"):
            raise ResetBenchError("the reset test ran into its time limit")
    if done is None:
        raise ResetBenchError("the reset test did not finish (no reset_done line)")
    missing = set(STATES) - set(states)
    if missing:
        raise ResetBenchError(f"no result for state(s) {', '.join(sorted(missing))}")
    if done[0] != len(unknown):
        raise ResetBenchError(f"testbench counts {done[0]} unknown outputs but names {len(unknown)}")
    if done[1] != sum(s["reached"] for s in states.values()):
        raise ResetBenchError("testbench count of states reset disagrees with its state lines")
    return states, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL under test")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR or build/reset)")
    args = parser.parse_args(argv)
    run_dir = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()

    try:
        states, unknown = parse(simulate(build(args.rtl, run_dir), run_dir))
    except (ResetBenchError, OSError) as err:
        print(f"reset: {err}", file=sys.stderr)
        return 1

    for name, result in states.items():
        reached = "reset" if result["reached"] else "NOT REACHED"
        print(f"state {STATES[name]:2d} {name:<9s} {reached}, {result['words']} words in, "
              f"unknown outputs {result['unknown']}")
    if unknown:
        print("outputs seen unknown: " + ", ".join(sorted(unknown)))
    print(f"unknown_outputs = {len(unknown)}")
    print(f"states_reset = {sum(r['reached'] for r in states.values())}")

    not_reached = [name for name, result in states.items() if not result["reached"]]
    if not_reached:
        print(f"reset: state(s) never reached: {', '.join(not_reached)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
