import shutil
import subprocess

import pytest

from benches import reset
from tests.rtl.simulate import ROOT

PATCH = ROOT / "tests" / "cases" / "reset_code_load_unreset.patch"


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = int(value)
    return values


def rtl_copy(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    return copy


def test_clean_rtl(tmp_path, capsys):
    assert reset.main(["--out", str(tmp_path / "run")]) == 0
    values = figures(capsys.readouterr().out)
    assert values == {"unknown_outputs": 0, "states_reset": 7}


def test_output_left_unknown_is_caught(tmp_path, capsys):
    copy = rtl_copy(tmp_path)
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "Hunk" not in done.stdout, "the patch no longer applies exactly: " + done.stdout
    assert reset.main(["--rtl", str(copy / "rtl"), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert figures(out)["unknown_outputs"] == 1
    assert "outputs seen unknown: code_load" in out


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    assert reset.main(["--rtl", str(tmp_path / "empty"), "--out", str(tmp_path / "run")]) == 1


def test_garbled_rtl_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    top = copy / "rtl" / "rx_ctrl.sv"
    top.write_text(top.read_text().replace("endmodule", "endmodul"))
    assert reset.main(["--rtl", str(copy / "rtl"), "--out", str(tmp_path / "run")]) == 1


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset.main(["--out", str(tmp_path / "run")]) == 1


GOOD_LOG = "\n".join(
    [f"state {name} ({code}): reached 1, reset after 3 words in it, unknown outputs 0"
     for name, code in reset.STATES.items()]
    + ["reset_done unknown_outputs=0 states_reset=7"])


def test_parse_good_log():
    states, unknown = reset.parse(GOOD_LOG)
    assert set(states) == set(reset.STATES) and unknown == set()


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("reset_done unknown_outputs=0 states_reset=7", ""),
    GOOD_LOG.replace("state cal (2)", "state cal (3)"),
    GOOD_LOG.replace("unknown_outputs=0", "unknown_outputs=1"),
    GOOD_LOG.replace("states_reset=7", "states_reset=6"),
    GOOD_LOG.replace("state track (5): reached 1, reset after 3 words in it, unknown outputs 0\n", ""),
    GOOD_LOG + "\nunknown nothing at 5 ps",
    "reset_timeout\n" + GOOD_LOG,
], ids=["no_done", "wrong_code", "count_mismatch", "states_mismatch", "state_missing", "bad_name", "timeout"])
def test_parse_rejects(log):
    with pytest.raises(reset.ResetBenchError):
        reset.parse(log)


def test_parse_counts_unknown_outputs():
    log = GOOD_LOG.replace("unknown_outputs=0", "unknown_outputs=2") + "\nunknown mute at 5 ps\nunknown thr_e_enn at 9 ps"
    _, unknown = reset.parse(log)
    assert unknown == {"mute", "thr_e_enn"}
