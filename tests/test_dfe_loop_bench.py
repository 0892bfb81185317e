import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dfe_loop  # noqa: E402


def test_decisions_follow_the_unrolled_rule():
    # between the thresholds the bit flips; outside them both slicers agree
    assert dfe_loop.decisions("SMMMM") == [0, 1, 0, 1, 0]
    assert dfe_loop.decisions("LMSMls") == [1, 0, 0, 1, 1, 0]
    assert dfe_loop.decisions("M", first=1) == [0]


def test_pattern_flips_the_select_in_most_bits():
    bits = dfe_loop.decisions(dfe_loop.WARMUP + dfe_loop.PATTERN + "M" * dfe_loop.TAIL)
    flips = sum(a != b for a, b in zip(bits, bits[1:]))
    assert flips >= len(dfe_loop.PATTERN) - 2
    assert bits[:len(dfe_loop.WARMUP)] == [0] * len(dfe_loop.WARMUP)


def test_input_sources_are_differential_around_the_ctle_common_mode():
    lines = dfe_loop.input_sources("SML")
    assert lines[0].startswith("vsrcp srcp 0 pwl(") and lines[1].startswith("vsrcn srcn 0 pwl(")
    levels_p = re.findall(r"\{\(vdd-0\.16\)([+-][0-9.e-]+)\}", lines[0])
    levels_n = re.findall(r"\{\(vdd-0\.16\)([+-][0-9.e-]+)\}", lines[1])
    assert [float(x) for x in levels_p] == pytest.approx([-0.0625, -0.0625, 0, 0, 0.0625])
    assert [float(a) + float(b) for a, b in zip(levels_p, levels_n)] == pytest.approx([0] * 5)
    times = [float(x) for x in re.findall(r"([0-9.e+-]+) \{", lines[0])]
    # the second edge is centred INPUT_LEAD before the bench clock edge of its symbol
    assert (times[3] + times[4]) / 2 == pytest.approx(dfe_loop.CLOCK_DELAY + 2 * dfe_loop.UI - dfe_loop.INPUT_LEAD)


def test_unknown_symbol_fails():
    with pytest.raises(KeyError):
        dfe_loop.decisions("MX")
