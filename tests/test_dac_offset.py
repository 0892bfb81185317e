import sys
import types

import pytest

from model import blocks


def test_slicer_offset_counts_once(monkeypatch, tmp_path):
    offset, thr_step, trim_step = 0.070, 0.002, 0.003
    thr_codes, trim_codes = [-127, 0, 127], [-31, 0, 31]

    memory_tests = []

    def measure(corner, run_dir, temp=None, thr_codes=None, memory=True):
        memory_tests.append(memory)
        return {"thr_codes": [-127, 0, 127], "thr_v": [offset + c * thr_step for c in (-127, 0, 127)],
                "trim_codes": trim_codes, "trim_v": [offset + c * trim_step for c in trim_codes]}

    monkeypatch.setitem(sys.modules, "dac", types.SimpleNamespace(MODEL_CODES=thr_codes, measure=measure))
    thr, trim, source = blocks.dac_thresholds(None, tmp_path, 25.0)
    assert source == "benches/dac.py"
    # the model has no use for the memory test, so its transients are left out
    assert memory_tests == [False]
    assert thr[127] + trim[31] == pytest.approx(offset)
    assert thr[127 + 10] + trim[31 - 5] == pytest.approx(offset + 10 * thr_step - 5 * trim_step)
    assert thr[127 - 20] + trim[31 + 7] == pytest.approx(offset - 20 * thr_step + 7 * trim_step)
