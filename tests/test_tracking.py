import importlib.util
import json

import pytest

from model import bitmodel as bm
from model import train as tr
from model.lanedeck import LaneError

ROOT = tr.ROOT
PARAMS = tr.PARAMS / "synthetic.json"
spec = importlib.util.spec_from_file_location("lane_bench_tracking", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def snapshot(state=tr.TRACK, ctle=8, h1=-6, dlev=56, errors=0, words=39997):
    registers = {str(a): 0 for a in range(0x15)}
    registers.update({"1": state, "2": ctle, "3": h1 & 0xFF, "4": dlev & 0xFF,
                      "16": errors, "18": words})
    return registers


def drift_result(rows, start_word=1000, drift_states=((1000, tr.TRACK),), errors=0, fresh_h1=-6):
    """A drift_spec() result whose drift step holds the given trace rows (dicts)."""
    keys = ("word", "status", "state", "ctle", "h1", "thr_m", "thr_e", "dlev", "trim_p", "trim_m", "trim_e",
            "mute", "sel_mode", "temp")
    lead = {key: 0 for key in keys}
    lead.update(word=900, state=tr.TRACK, temp=-40.0)
    trace = {key: [] for key in keys}
    for row in [lead] + list(rows):
        full = {**lead, "state": tr.TRACK, **row}
        for key in keys:
            trace[key].append(full[key])
    train = {"name": "train", "registers": snapshot(), "states": [[4, 1]], "start_word": 4,
             "trace_rows": [0, 1], "bit_errors": 0}
    drift = {"name": "drift", "registers": snapshot(errors=errors), "states": [list(s) for s in drift_states],
             "start_word": start_word, "words": 40000, "trace_rows": [1, 1 + len(rows)], "bit_errors": 0,
             "dac_scale": 1.0}
    fresh = {"name": "fresh", "registers": snapshot(h1=fresh_h1), "states": [[41000, tr.TRACK]],
             "start_word": 41000, "trace_rows": [1 + len(rows), 1 + len(rows)], "bit_errors": 0}
    return {"steps": [train, drift, fresh], "trace": trace, "unknown_words": 0}


ROWS = [{"word": 1064, "temp": -40.0, "ctle": 8, "h1": -6, "thr_m": 6, "dlev": 56},
        {"word": 1128, "temp": 30.0, "ctle": 8, "h1": -15, "thr_m": 15, "dlev": 50},
        {"word": 1192, "temp": 105.0, "ctle": 9, "h1": -6, "thr_m": 6, "dlev": 44, "trim_p": 2, "trim_m": -3}]


def expected_margin_mv(row):
    s = bm.at_temperature(bm.load_params(PARAMS), row["temp"])
    codes = {"ctle": row["ctle"], "thr_p": row["h1"], "thr_m": row["thr_m"],
             "trim_p": row.get("trim_p", 0), "trim_m": row.get("trim_m", 0)}
    return 1e3 * bm.margin(s, codes)[0]


# Trace reader

def test_drift_trace_gives_each_row_its_own_temperature_and_codes():
    rows = tr.drift_trace(PARAMS, drift_result(ROWS))
    assert rows["word"].tolist() == [64, 128, 192]
    assert rows["temp"].tolist() == [-40.0, 30.0, 105.0]
    assert rows["ctle"].tolist() == [8, 8, 9] and rows["trim_m"].tolist() == [0, 0, -3]
    assert rows["margin_mv"] == pytest.approx([expected_margin_mv(row) for row in ROWS], abs=1e-9)
    # a worse h1 costs margin at the same temperature
    assert rows["margin_mv"][1] < expected_margin_mv(dict(ROWS[1], h1=-6, thr_m=6))


def test_drift_trace_follows_the_row_order():
    swapped = [dict(ROWS[0], temp=105.0), dict(ROWS[1]), dict(ROWS[2], temp=-40.0)]
    ahead, behind = (tr.drift_trace(PARAMS, drift_result(r))["margin_mv"] for r in (ROWS, swapped))
    assert behind[0] == pytest.approx(expected_margin_mv(swapped[0]))
    assert behind[2] == pytest.approx(expected_margin_mv(swapped[2]))
    assert ahead[0] != pytest.approx(behind[0]) and ahead[2] != pytest.approx(behind[2])


def test_drift_trace_takes_thr_m_from_the_pins():
    bent = [dict(row, thr_m=row["thr_m"] + 20) for row in ROWS]
    margins = tr.drift_trace(PARAMS, drift_result(bent))["margin_mv"]
    assert margins == pytest.approx([expected_margin_mv(row) for row in bent])
    assert margins[0] < tr.drift_trace(PARAMS, drift_result(ROWS))["margin_mv"][0]


def test_drift_trace_fails_on_missing_or_garbled_input():
    result = drift_result(ROWS)
    del result["trace"]["dlev"]
    with pytest.raises(tr.TrainError):
        tr.drift_trace(PARAMS, result)
    result = drift_result(ROWS)
    result["trace"]["ctle"].pop()
    with pytest.raises(tr.TrainError):
        tr.drift_trace(PARAMS, result)
    with pytest.raises(tr.TrainError):
        tr.drift_trace(PARAMS, drift_result(ROWS[:1]))
    with pytest.raises(tr.TrainError):
        tr.drift_trace(PARAMS, {"steps": [{}], "trace": {}})
    scaled = drift_result(ROWS)
    scaled["steps"][1]["dac_scale"] = 1.2
    with pytest.raises(tr.TrainError):
        tr.drift_trace(PARAMS, scaled)
    # a row outside the file's temperatures
    with pytest.raises(bm.ParamError):
        tr.drift_trace(PARAMS, drift_result([dict(ROWS[0], temp=125.0), ROWS[1]]))


# Plot from a saved drift

def saved(tmp_path, result):
    path = tmp_path / "drift.json"
    path.write_text(json.dumps(dict(result, params=str(PARAMS), corner="synthetic")))
    return path


def test_drift_plot_writes_a_png_and_passes_a_clean_drift(tmp_path, capsys):
    plot = tmp_path / "tracking.png"
    assert tr.main(["--drift-result", str(saved(tmp_path, drift_result(ROWS))), "--plot", str(plot)]) == 0
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    out = capsys.readouterr().out
    assert "ctle 9, h1 -6, thr_m 6, dlev 44, trim_p 2, trim_m -3" in out
    assert "0 errors in 39997 words" in out


@pytest.mark.parametrize("change", [{"errors": 3}, {"drift_states": ((1000, tr.TRACK), (1100, 4))}])
def test_drift_plot_fails_a_drift_that_left_track_or_erred(tmp_path, change):
    path = saved(tmp_path, drift_result(ROWS, **change))
    assert tr.main(["--drift-result", str(path), "--plot", str(tmp_path / "p.png")]) == 1


def test_drift_plot_fails_on_a_missing_or_garbled_file(tmp_path):
    plot = str(tmp_path / "p.png")
    assert tr.main(["--drift-result", str(tmp_path / "none.json"), "--plot", plot]) == 2
    (tmp_path / "bad.json").write_text('{"steps": [')
    assert tr.main(["--drift-result", str(tmp_path / "bad.json"), "--plot", plot]) == 2
    (tmp_path / "noparams.json").write_text(json.dumps(drift_result(ROWS)))
    assert tr.main(["--drift-result", str(tmp_path / "noparams.json"), "--plot", plot]) == 2
    assert tr.main(["--drift-result", str(saved(tmp_path, drift_result(ROWS)))]) == 2


# The lane on the drift's end codes

class _Run:
    def __init__(self, temp_c):
        self.temp_c = temp_c
        self.clock_delay_s = 30e-12


def _drifted_stage(monkeypatch, tmp_path, temp, states=((0, tr.TRACK),), errors=0, checked=39997):
    from types import SimpleNamespace

    from model import params
    calls = {}

    def extract_all(corner, run_dir, temps):
        calls["temps"] = list(temps)
        return [_Run(t) for t in temps]

    def step(name):
        return {"name": name, "registers": {str(tr.STATUS): tr.TRACK}}

    def run_spec(spec, build_dir):
        calls["run"] = spec
        return {"steps": [step("train"), step("drift"), step("fresh")], "trace": {"word": [1]}}

    def figures(path, drift):
        return {"pct": 91.0, "margin_mv": 127.5, "fresh_mv": 140.1, "errors": errors, "checked": checked,
                "states": [list(s) for s in states]}

    monkeypatch.setattr(params, "extract_all", extract_all)
    monkeypatch.setattr(params, "assemble", lambda name, runs, lane_ui, source_note: {})
    monkeypatch.setattr(params, "write", lambda path, values: None)
    monkeypatch.setattr(tr, "run", run_spec)
    monkeypatch.setattr(tr, "drift_figures", figures)
    monkeypatch.setattr(tr, "lane_codes", lambda step: {"ctle": 6})
    monkeypatch.setattr(lane, "lane_model", lambda corner, set_main, main_path, own_step, runs:
                        {"step": own_step["name"], "figures": {"code_ctle": 5}})
    corner = SimpleNamespace(name="ss_hot", temp=temp)
    return lane.lane_stage(corner, tmp_path, drifted=True), calls


def test_drifted_lane_takes_the_drift_step_and_saves_the_drift(monkeypatch, tmp_path):
    result, calls = _drifted_stage(monkeypatch, tmp_path, 105)
    assert result["step"] == "drift"
    assert result["figures"] == {"code_ctle": 5, "tracking_pct": 91.0, "tracking_margin_mv": 127.5,
                                 "fresh_margin_mv": 140.1, "drift_prbs_errors": 0, "drift_prbs_words": 39997}
    assert calls["temps"] == [-40.0, 105.0] and calls["run"]["steps"][1]["words"] == lane.DRIFT_WORDS
    saved_run = json.loads((tmp_path / "drift.json").read_text())
    assert saved_run["corner"] == "ss_hot" and saved_run["params"] == str(tmp_path / "params.json")
    assert [s["name"] for s in saved_run["steps"]] == ["train", "drift", "fresh"] and "trace" in saved_run


@pytest.mark.parametrize("temp", [25, -40])
def test_drifted_lane_needs_the_hot_end(monkeypatch, tmp_path, temp):
    with pytest.raises(LaneError):
        _drifted_stage(monkeypatch, tmp_path, temp)


@pytest.mark.parametrize("change", [{"states": ((0, tr.TRACK), (500, 4))}, {"errors": 1}, {"checked": 0}])
def test_drifted_lane_fails_when_the_drift_does_not_hold(monkeypatch, tmp_path, change):
    with pytest.raises(LaneError):
        _drifted_stage(monkeypatch, tmp_path, 105, **change)
    assert not (tmp_path / "drift.json").exists()


@pytest.mark.parametrize("other", ["--model-only", "--behavioural"])
def test_drifted_lane_refuses_other_modes(other):
    with pytest.raises(LaneError):
        lane.main(["--corner", "ss_hot", "--drifted", other])

