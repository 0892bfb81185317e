import re
import shutil
import subprocess

import pytest

from tests.rtl.simulate import ROOT

# Generic Yosys cells after synth; mapped to the asap7 library the count is lower.
MAX_CELLS = 6000


def cell_count(log):
    counts = re.findall(r"^\s+(\d+)\s+cells$", log, re.M)
    if not counts:
        raise ValueError("no cell count in the Yosys log")
    return int(counts[-1])


def test_synthesis(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    sources = " ".join(str(p) for p in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources}; hierarchy -top rx_ctrl; synth -top rx_ctrl; check -assert; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert result.returncode == 0, result.stderr + log[-3000:]
    assert "ERROR" not in log
    assert not re.search(r"\$_DLATCH|\$dlatch", log), "latch inferred"
    cells = cell_count(log)
    print(f"rx_ctrl: {cells} generic cells after synth")
    assert 500 < cells < MAX_CELLS


def test_cell_count_needs_a_count():
    with pytest.raises(ValueError):
        cell_count("no statistics here")
