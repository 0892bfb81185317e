import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 0.7
VCM = 0.45
T_PRECHARGE = (20e-9, 1020e-9)
T_RELEASE = 1084e-9


def _load():
    spec = importlib.util.spec_from_file_location("startup_post", BENCHES / "startup_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))


def _run(path, inp_mv, inn_mv, off_mv=(300.0, -200.0), precharge=T_PRECHARGE, spike_mv=0.0, t_stop=1096e-9,
         drop=None):
    """Start-up waveforms with the given offsets after the release and a spike right at it."""
    t = np.arange(0, t_stop, 0.1e-9)
    ramp = np.clip(t / 10e-9, 0, 1)
    mute = np.interp(t, [0, 10e-9, T_RELEASE, T_RELEASE + 50e-12, 1], [0, VDD, VDD, 0, 0])
    on, off = precharge
    precharge_v = np.interp(t, [0, on, on + 50e-12, off, off + 50e-12, 1], [0, 0, VDD, VDD, 0, 0])
    vcm = VCM * ramp
    after = t > T_RELEASE
    spike = np.where((t > T_RELEASE) & (t < T_RELEASE + 1e-9), spike_mv * 1e-3, 0.0)
    columns = {
        "time": t, "v(mute)": mute, "v(precharge)": precharge_v, "v(precharge_off)": np.zeros(t.size),
        "v(pad)": 0.3 * ramp, "v(inp)": vcm + np.where(after, inp_mv * 1e-3, 0.0) + spike,
        "v(inn)": vcm + np.where(after, inn_mv * 1e-3, 0.0), "v(vcm)": vcm,
        "v(xfe.ac)": vcm, "v(xfe.rep)": vcm,
        "v(inp_off)": vcm + np.where(after, off_mv[0] * 1e-3, 0.0),
        "v(inn_off)": vcm + np.where(after, off_mv[1] * 1e-3, 0.0), "v(vcm_off)": vcm,
    }
    if drop:
        del columns[drop]
    _write(path / "startup_tran.txt", columns)
    return path / "startup_tran.txt"


def test_known_answer(tmp_path):
    figures = _load().figures(_run(tmp_path, inp_mv=3.0, inn_mv=-1.0))
    assert figures["release_offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["release_offset_noprecharge_mv"] == pytest.approx(300.0, abs=0.1)


@pytest.mark.parametrize("inp_mv, inn_mv, worst", [(1.5, -6.0, 6.0), (-6.0, 1.5, 6.0), (-2.0, 1.0, 2.0)])
def test_worst_of_both_sides_and_signs(tmp_path, inp_mv, inn_mv, worst):
    figures = _load().figures(_run(tmp_path, inp_mv, inn_mv, off_mv=(-150.0, 250.0)))
    assert figures["release_offset_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["release_offset_noprecharge_mv"] == pytest.approx(250.0, abs=0.1)


def test_switching_spike_left_out(tmp_path):
    figures = _load().figures(_run(tmp_path, inp_mv=1.0, inn_mv=0.5, spike_mv=40.0))
    assert figures["release_offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_stimulus_checked(tmp_path):
    post = _load()
    with pytest.raises(MeasureError, match="under 1 us"):
        post.figures(_run(tmp_path, 1.0, 1.0, precharge=(20e-9, 520e-9)))
    with pytest.raises(MeasureError, match="precharge must fall before mute"):
        post.figures(_run(tmp_path, 1.0, 1.0, precharge=(20e-9, 1090e-9)))
    with pytest.raises(MeasureError, match="precharge must rise once"):
        post.figures(_run(tmp_path, 1.0, 1.0, precharge=(1200e-9, 1300e-9)))
    with pytest.raises(MeasureError, match="before the window closes"):
        post.figures(_run(tmp_path, 1.0, 1.0, t_stop=1090e-9))


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    post = _load()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such file"):
        post.main()
    _run(tmp_path, 1.0, 1.0, drop="v(inn)")
    with pytest.raises(SystemExit, match="v\\(inn\\).*missing"):
        post.main()
    _run(tmp_path, 1.0, 1.0, drop="v(precharge_off)")
    with pytest.raises(SystemExit, match="v\\(precharge_off\\).*missing"):
        post.main()
    path = _run(tmp_path, 1.0, 1.0)
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(SystemExit, match="unparsed"):
        post.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        post.main()


def test_precharge_off_run_must_stay_low(tmp_path):
    post = _load()
    path = _run(tmp_path, 1.0, 1.0)
    text = path.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(precharge_off)")
    rows = [line.split() for line in text[1:]]
    for row in rows[5000:6000]:
        row[column] = f"{VDD:.12e}"
    path.write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows))
    with pytest.raises(MeasureError, match="leaves 0 V"):
        post.figures(path)
