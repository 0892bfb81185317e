"""Compiles a SystemVerilog testbench with the RTL in Icarus and reads its check lines."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
HERE = Path(__file__).resolve().parent

DONE = re.compile(r"^tb_done checks=(\d+) failures=(\d+)$", re.M)


class SimulationError(RuntimeError):
    pass


def run_testbench(top, files, work, rtl=RTL, defines=None):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise SimulationError(f"{name} is not installed")
    image = Path(work) / f"{top}.vvp"
    sources = sorted(Path(rtl).glob("*.sv"))
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(HERE), "-s", top, "-o", str(image),
               *(f"-D{name}={value}" for name, value in (defines or {}).items()),
               *map(str, sources), *(str(HERE / f) for f in files)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")
    if result.stderr.strip():
        raise SimulationError(f"iverilog warned:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def results(log):
    """(checks, failures, failed lines) of a testbench log; a log without its last line is an error."""
    found = DONE.findall(log)
    if len(found) != 1:
        raise SimulationError("testbench did not finish (no single tb_done line)")
    checks, failures = map(int, found[0])
    failed = [line for line in log.splitlines() if line.startswith("check FAIL")]
    passed = [line for line in log.splitlines() if line.strip().startswith("check ok")]
    if len(failed) != failures or len(passed) + len(failed) != checks:
        raise SimulationError("check lines disagree with the tb_done counts")
    return checks, failures, failed
