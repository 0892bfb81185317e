import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from model import train as tr
from model.driver import prbs7

ROOT = tr.ROOT
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
sys.modules["logic_bench"] = bench
spec.loader.exec_module(bench)

def nibbles(bits):
    bits = np.asarray(bits).reshape(-1, 4)
    return [int(sum(int(b) << i for i, b in enumerate(row))) for row in bits]


# Nibble replay through rx_ctrl's checker

def test_replay_of_clean_prbs7_locks_with_no_errors(tmp_path):
    dout = nibbles(prbs7(40 * 4, seed=0x15))
    result = tr.replay(dout, [0] * len(dout), build_dir=tmp_path)
    assert result["lock"] and result["errors"] == 0
    assert 6 <= result["words"] <= result["fed_words"] - 1
    assert result["unknown_words"] == 0


def test_replay_counts_one_flipped_bit_once(tmp_path):
    bits = prbs7(40 * 4, seed=0x15)
    bits[120] ^= 1
    result = tr.replay(nibbles(bits), [0] * 40, build_dir=tmp_path)
    assert result["lock"] and result["errors"] == 1


def test_replay_refuses_bad_recordings():
    with pytest.raises(tr.TrainError):
        tr.replay([1, 2, 3], [0, 0])
    with pytest.raises(tr.TrainError):
        tr.replay([1, 16], [0, 0])


def test_missing_parameter_file_fails():
    with pytest.raises(tr.TrainError):
        tr.params_path("nokit")


# Bench helpers

def test_case_without_checks_is_a_miss():
    case = bench.Case("empty")
    assert not case.passed and "MISS" in case.line()
    case.check(True, "fine")
    assert case.passed
    case.check(False, "broken")
    assert not case.passed and "broken" in case.line()


def test_register_helpers():
    registers = {str(a): 0 for a in range(0x15)}
    registers.update({"16": 0x0002, "17": 0x0001, "18": 0xFFFF, "19": 0x0000})
    assert tr.prbs_counts(registers) == (0x10002, 0xFFFF)
    registers.update({"2": 9, "3": 0xF1, "4": 0x3F, "5": 0x3F, "6": 0x01, "7": 0x21})
    codes = tr.final_codes({"registers": registers})
    assert codes == {"ctle": 9, "h1": -15, "dlev": 63, "trim_p": -1, "trim_m": 1, "trim_e": -31}
    registers["3"] = None
    with pytest.raises(tr.TrainError):
        tr.final_codes({"registers": registers})


def test_parameter_files_fall_back_to_synthetic(tmp_path, monkeypatch):
    monkeypatch.setattr(tr, "PARAMS", tmp_path)
    files, missing = bench.parameter_files()
    assert [f[0] for f in files] == ["synthetic"] and missing == []
    (tmp_path / "ss_hot.json").write_text("{}")
    files, missing = bench.parameter_files()
    assert [(f[0], f[2]) for f in files] == [("ss_hot", 105.0)]
    assert missing == ["tt", "ss_cold", "ff_cold"]


def test_override_codes_reach_the_pins(tmp_path):
    # override codes through the register port, read back from rx_ctrl's pins
    writes = [(tr.CTLE, 5), (tr.H1, -7 & 0xFF), (tr.DLEV, 20), (tr.TRIM_P, 3), (tr.TRIM_M, -2 & 0x3F),
              (tr.TRIM_E, 1), (tr.CTRL, tr.CTRL_DEFAULT | tr.OVERRIDE)]
    spec = {"params": str(tr.PARAMS / "synthetic.json"), "temp": 25.0, "seed": 1,
            "steps": [{"name": "override", "writes": writes, "words": 20}]}
    result = tr.run(spec, build_dir=tmp_path)
    codes = result["steps"][0]["codes"]
    assert (codes["ctle"], codes["thr_p"], codes["thr_m"]) == (5, -7, 7)
    assert (codes["trim_p"], codes["trim_m"], codes["trim_e"]) == (3, -2, 1)
    assert codes["thr_e"] == 13
    assert result["unknown_words"] == 0


def test_drift_figures_ratio_and_order():
    def snapshot(h1, dlev):
        registers = {str(a): 0 for a in range(0x15)}
        registers.update({"1": tr.TRACK, "2": 10, "3": h1 & 0xFF, "4": dlev})
        return {"registers": registers, "states": [[0, tr.TRACK]], "start_word": 0, "bit_errors": 0}

    path = tr.PARAMS / "synthetic.json"
    good, bad = snapshot(-6, 56), snapshot(-15, 56)
    same = {"steps": [good, good, good], "unknown_words": 0}
    worse = {"steps": [good, bad, good], "unknown_words": 0}
    better = {"steps": [good, good, bad], "unknown_words": 0}
    assert tr.drift_figures(path, same)["pct"] == pytest.approx(100.0)
    low = tr.drift_figures(path, worse)
    high = tr.drift_figures(path, better)
    assert low["pct"] < 100.0 < high["pct"]
    assert low["pct"] * high["pct"] == pytest.approx(1e4)
    s = tr.slice_for(path, 105.0)
    codes = {"ctle": 10, "h1": -15, "trim_p": 0, "trim_m": 0}
    assert low["margin_mv"] == pytest.approx(1e3 * tr.margin_of(s, codes))


def test_bench_fails_without_icarus(tmp_path):
    env = {"PATH": str(tmp_path), "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--only", "cal_fail"],
                          env=env, capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert done.returncode != 0
    assert "Icarus" in done.stderr and "failures =" not in done.stdout


def test_bench_counts_a_garbled_corner_file_as_a_crash(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tr, "PARAMS", tmp_path)
    (tmp_path / "tt.json").write_text('{"corner": "tt", "y_v": [')
    assert bench.main(["--only", "train"]) == 1
    out = capsys.readouterr().out
    assert "train_tt: MISS" in out and "crashed" in out
    assert "failures = 4" in out and "cases = 4" in out


# Load and precharge watch

def watched(events, words=40):
    """Watch of a run of words; events maps a word to (lines, code_load, precharge) from then on."""
    if str(ROOT / "tests" / "logic") not in sys.path:
        sys.path.append(str(ROOT / "tests" / "logic"))
    import lane_driver as ld
    watch = ld.Watch()
    watch.reset(0)
    lines, load, precharge = 0, 0, 0
    for word in range(1, words + 1):
        lines, load, precharge = events.get(word, (lines, load, precharge))
        pins = lines | load << ld.FIELDS["code_load"][0] | precharge << ld.FIELDS["precharge"][0]
        watch.word(word, pins)
    return watch.summary()


def test_watch_hold_and_precharge_runs():
    # lines move at word 3, the load toggles at 5 inside a precharge of words 2 to 6
    good = watched({2: (0, 0, 1), 3: (5, 0, 1), 5: (5, 1, 1), 7: (5, 1, 0)})
    assert good["runs"] == [[2, 5, 1]] and good["toggles"] == 1 and good["hold_faults"] == 0
    # the toggle on the word after the lines move, and on the same word
    assert watched({3: (5, 0, 0), 4: (5, 1, 0)})["hold_faults"] == 1
    assert watched({3: (5, 1, 0)})["hold_faults"] == 1
    # lines moving on the word after a toggle are allowed
    assert watched({3: (0, 1, 0), 4: (6, 1, 0), 6: (6, 0, 0)})["hold_faults"] == 0


def bench_result(runs, resets=(0,), hold_faults=0, bad_lines=0):
    return {"watch": {"runs": [list(r) for r in runs], "resets": list(resets), "starts": [], "toggles": 1,
                      "hold_faults": hold_faults}, "bad_lines": bad_lines}


def test_sequence_faults_known_answers():
    words = bench.PRECHARGE_WORDS
    assert bench.sequence_faults(bench_result([(4, words, 1)])) == []
    assert bench.sequence_faults(bench_result([(4, words, 1), (900, words, 1)], resets=(0, 896))) == []
    for bad in (bench_result([(4, words - 1, 1)]), bench_result([(4, words + 1, 1)]),
                bench_result([(4, words, 0)]), bench_result([(4, words, 2)]),
                bench_result([(4 + bench.RESET_TO_PRECHARGE + 1, words, 1)]),
                bench_result([(4, words, 1), (3000, words, 1)]), bench_result([]),
                bench_result([(4, words, 1)], hold_faults=1), bench_result([(4, words, 1)], bad_lines=2)):
        assert bench.sequence_faults(bad)


def test_sequence_faults_needs_the_watch():
    with pytest.raises(KeyError):
        bench.sequence_faults({"bad_lines": 0})
