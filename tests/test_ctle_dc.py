"""The ctle_dc deck's measurements, run by ngspice on stages of known DC transfer."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ctle_dc.sp"


def control_block():
    text = DECK.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    assert match, "ctle_dc.sp has no .control block"
    return match.group(0)


def run(tmp_path, stage1, stage2, swing=0.1, control=None):
    """stage1 and stage2 are B-source expressions of {x}, the differential input of that stage."""
    one = stage1.format(x="(v(inp) - v(inn))")
    two = stage2.format(x="(v(mid_p) - v(mid_n))")
    deck = "\n".join([
        "ctle_dc measurement on known stages",
        "Vcm vcm 0 0.4",
        "Vinp inp vcm dc 0",
        "Vinn inn vcm dc 0",
        f"Vswing swing 0 {swing}",
        f"Bmid_p mid_p 0 v = 0.5 + ({one})/2",
        f"Bmid_n mid_n 0 v = 0.5 - ({one})/2",
        f"Bout_p outp 0 v = 0.5 + ({two})/2",
        f"Bout_n outn 0 v = 0.5 - ({two})/2",
        control if control is not None else control_block(),
        ".end", ""])
    path = tmp_path / "ctle_dc_known.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout + result.stderr


def test_cubic_stage_1_gives_its_known_errors(tmp_path):
    # gain 1 + 3 b x^2: 5 % at 100 mV with b = 5/3, and 10 % at 141.4 mV
    code, figures, log = run(tmp_path, "{x} + 1.6667*{x}*{x}*{x}", "{x}")
    assert code == 0, log
    assert figures["gain_error_at_swing_pct"] == pytest.approx(5.0, abs=0.1)
    assert figures["stage2_gain_error_at_swing_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["swing_mv"] == pytest.approx(100.0)
    assert figures["linear_high_mv"] == pytest.approx(141, abs=1.5)
    assert figures["linear_low_mv"] == pytest.approx(-141, abs=1.5)


def test_stage_2_is_taken_at_stage_1_output(tmp_path):
    # stage 1 has a gain of 2, so stage 2 sees 200 mV: 3 d (0.2)^2 = 6 % with d = 0.5;
    # read at stage 1's input it would be 1.5 %
    code, figures, log = run(tmp_path, "2*{x}", "{x} + 0.5*{x}*{x}*{x}")
    assert code == 0, log
    assert figures["gain_error_at_swing_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["stage2_gain_error_at_swing_pct"] == pytest.approx(6.0, abs=0.15)


def test_worst_side_is_found_in_both_orders(tmp_path):
    # unequal compression on the two sides, 4 % and 1 % at the swing
    high = "{x} - 1.3333*pow(max({x}, 0), 3) - 0.3333*pow(min({x}, 0), 3)"
    low = "{x} - 0.3333*pow(max({x}, 0), 3) - 1.3333*pow(min({x}, 0), 3)"
    for expression in (high, low):
        code, figures, log = run(tmp_path, expression, expression)
        assert code == 0, log
        assert figures["gain_error_at_swing_pct"] == pytest.approx(4.0, abs=0.1)
        assert figures["stage2_gain_error_at_swing_pct"] == pytest.approx(3.9, abs=0.3)


def test_larger_swing_reads_a_larger_error(tmp_path):
    _, small, _ = run(tmp_path, "{x} + 1.6667*{x}*{x}*{x}", "{x}", swing=0.05)
    _, large, _ = run(tmp_path, "{x} + 1.6667*{x}*{x}*{x}", "{x}", swing=0.1)
    assert small["gain_error_at_swing_pct"] == pytest.approx(1.25, abs=0.05)
    assert large["gain_error_at_swing_pct"] == pytest.approx(4 * small["gain_error_at_swing_pct"], rel=0.05)


def test_swing_beyond_the_sweep_fails(tmp_path):
    code, figures, _ = run(tmp_path, "{x}", "{x}", swing=0.35)
    assert code != 0
    assert "gain_error_at_swing_pct" not in figures


def test_inverted_stages_fail(tmp_path):
    code, figures, _ = run(tmp_path, "-{x}", "{x}")
    assert code != 0
    assert "gain_error_at_swing_pct" not in figures
    code, figures, _ = run(tmp_path, "{x}", "-{x}")
    assert code != 0
    assert "stage2_gain_error_at_swing_pct" not in figures


def test_missing_swing_source_fails(tmp_path):
    # ngspice goes on after an unknown vector, so the run must show the error and print no figure;
    # signoff voids any run with an ngspice error
    text = control_block()
    code, figures, log = run(tmp_path, "{x}", "{x}", control=text.replace("v(swing)", "v(no_swing)"))
    assert code != 0 or "Error" in log
    assert "gain_error_at_swing_pct" not in figures
    assert "stage2_gain_error_at_swing_pct" not in figures
