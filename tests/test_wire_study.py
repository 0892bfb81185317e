import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wire_study  # noqa: E402
from wire_study import StudyError  # noqa: E402

CONFIG = """
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40

[[bench]]
name = "ctle"
deck = "benches/ctle.sp"

[[bench]]
name = "dfe_loop"
command = "true"

[[bench]]
name = "lane"
command = "true"

[[bench]]
name = "reset"
command = "true"
no_corners = "logic alone"

[[spec]]
name = "boost"
figure = "ctle.boost_db"
min = 11
unit = "dB"
about = "boost at 4 GHz"

[[spec]]
name = "s11"
figure = "ctle.s11_db"
max = -12
unit = "dB"
about = "return loss"

[[spec]]
name = "order"
figure = "ctle.order_errors"
max = 0
unit = "errors"
at = {wire = 2}
about = "order at wire 2"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| boost at 4 GHz | at least 11 | 16.98 | dB | ff_cold | 16.98 | 17.3 | met on the schematic |
| return loss | at most -12 | -17.5 | dB | tt | -17.7 | -17.5 | met on the schematic |
| order at wire 2 | at most 0 | 0 | errors | tt wire=2 | 0 | 0 | met on the schematic |
"""

VALUES_1 = """row,where,value,unit,netlist
boost,tt,17.3,dB,schematic
boost,ff_cold,16.98,dB,schematic
s11,tt,-17.5,dB,schematic
s11,ff_cold,-17.7,dB,schematic
order,tt wire=2,0.0,errors,schematic
order,ff_cold wire=2,0.0,errors,schematic
"""

SIM_LOG = """$ signoff sim ...
ctle tt wire=2.0: boost_db=10.5, s11_db=-17.4, order_errors=0
ctle ff_cold wire=2.0: boost_db=16.8, s11_db=-17.6, order_errors=0
row boost, missed on the schematic: 10.5 dB (at least 11) at tt wire=2.0; 2 values from 10.5 to 16.8, 1 outside
row s11, met on the schematic: -17.4 dB (at most -12) at tt wire=2.0; 2 values from -17.6 to -17.4
row order, met on the schematic: 0 errors (at most 0) at tt wire=2.0
Not a sign-off. Schematic of ctle_stage; runs in x
exit 1
"""

VALUES_2 = """row,where,value,unit,netlist
boost,tt wire=2.0,10.5,dB,schematic
boost,ff_cold wire=2.0,16.8,dB,schematic
s11,tt wire=2.0,-17.4,dB,schematic
s11,ff_cold wire=2.0,-17.6,dB,schematic
order,tt wire=2.0,0.0,errors,schematic
order,ff_cold wire=2.0,0.0,errors,schematic
"""


LOOP_LOG = """dfe_loop tt wire=2.0: loop_margin_ps=20, loop_margin_x1_ps=20, race_margin_x1_ps=5, loop_margin_x2_ps=12, \
race_margin_x2_ps=-1, first_fail_multiplier=2
dfe_loop ff_cold wire=2.0: loop_margin_ps=25, loop_margin_x1_ps=25, race_margin_x1_ps=3, \
loop_margin_x2_ps=18, race_margin_x2_ps=2, first_fail_multiplier=0
Not a sign-off. Schematic; runs in x
"""

LANE_LOG = """lane tt wire=2.0: errors=0, bits=156, eye_plus_mv=150.5, eye_minus_mv=160.25, energy_pj=0.19
lane ff_cold wire=2.0: errors=2, bits=156, eye_plus_mv=31, eye_minus_mv=45, energy_pj=0.21
Not a sign-off. Schematic; runs in x
"""


def report_json(figures=None):
    figures = figures if figures is not None else {"spec.boost": 16.98, "spec.s11": -17.5, "spec.order": 0.0}
    items = [{"name": n.split(".", 1)[1], "status": "pass", "text": ""} for n in figures]
    return json.dumps({"version": "1.6c", "name": "study", "verdict": "OPEN", "figures": figures,
                       "checks": {"spec": {"status": "pass", "items": items}}, "inputs": {}})


def project(tmp_path, figures=None, values_1=VALUES_1, sim_log=SIM_LOG, values_2=VALUES_2):
    (tmp_path / "study.toml").write_text(CONFIG)
    run1 = tmp_path / "run1"
    (run1 / "spec").mkdir(parents=True)
    (run1 / "report.json").write_text(report_json(figures))
    (run1 / "spec" / "values.csv").write_text(values_1)
    (run1 / "spec" / "table.md").write_text(TABLE)
    runs = tmp_path / "wire2"
    (runs / "ctle" / "spec" / "ctle" / "tt_wire_2.0").mkdir(parents=True)
    (runs / "ctle.log").write_text(sim_log)
    (runs / "ctle" / "spec" / "values.csv").write_text(values_2)
    (runs / "ctle" / "spec" / "table.md").write_text(TABLE)
    (runs / "ctle" / "spec" / "ctle" / "tt_wire_2.0" / "run.sp").write_text(
        "* run\n.param wire=1\nV1 a 0 1\n.param wire=2.0\n.end\n")
    for bench, log in (("dfe_loop", LOOP_LOG), ("lane", LANE_LOG)):
        (runs / bench / "spec").mkdir(parents=True)
        (runs / f"{bench}.log").write_text(log)
        (runs / bench / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
        (runs / bench / "spec" / "table.md").write_text(TABLE)
    return ["--config", str(tmp_path / "study.toml"), "--report", str(run1 / "report.json"),
            "--runs", str(runs), "--out", str(tmp_path / "wire_loads.md"), "--reuse"]


def table_line(text, row, corner):
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) > 2 and cells[0] == row and cells[1] == corner:
            return cells
    raise AssertionError(f"no line for {row} at {corner}")


# margins

def test_margin_of_a_min_row_in_both_signs():
    assert wire_study.margin(12.5, 11, None) == pytest.approx(1.5)
    assert wire_study.margin(9.0, 11, None) == pytest.approx(-2.0)


def test_margin_of_a_max_row_in_both_signs():
    assert wire_study.margin(-17.7, None, -12) == pytest.approx(5.7)
    assert wire_study.margin(-10.0, None, -12) == pytest.approx(-2.0)
    assert wire_study.margin(3.0, None, 0) == pytest.approx(-3.0)


def test_band_takes_the_nearer_limit_from_either_side():
    assert wire_study.margin(11.5, 11, 17) == pytest.approx(0.5)
    assert wire_study.margin(16.0, 11, 17) == pytest.approx(1.0)
    assert wire_study.margin(17.3, 11, 17) == pytest.approx(-0.3)
    assert wire_study.margin(1.0, 0, 0) == pytest.approx(-1.0)
    assert wire_study.margin(-1.0, 0, 0) == pytest.approx(-1.0)


def test_no_margin_without_figure_or_limit():
    assert wire_study.margin(None, 11, None) is None
    assert wire_study.margin(3.0, None, None) is None


# signoff's files

def test_limits_as_signoff_prints_them():
    assert wire_study.parse_limit("at least 11") == (11.0, None)
    assert wire_study.parse_limit("at most -12") == (None, -12.0)
    assert wire_study.parse_limit("at least 1.558, at most 2.336") == (1.558, 2.336)
    assert wire_study.parse_limit("at most 1e+06") == (None, 1e6)
    assert wire_study.parse_limit("") == (None, None)
    with pytest.raises(StudyError):
        wire_study.parse_limit("between 1 and 2")


def test_where_splits_into_corner_and_parameters():
    assert wire_study.parse_where("ff_cold temp=105 vdd=0.665 wire=2.0") == (
        "ff_cold", {"temp": 105.0, "vdd": 0.665, "wire": 2.0})
    key_1, wire_1 = wire_study.condition("ff_cold temp=105 vdd=0.665")
    key_2, wire_2 = wire_study.condition("ff_cold temp=105 vdd=0.665 wire=2.0")
    assert key_1 == key_2 and (wire_1, wire_2) == (1.0, 2.0)
    assert wire_study.condition("tt")[0] != wire_study.condition("ff_cold")[0]
    for garbled in ("", "wire=2", "tt wire=two", "tt wire"):
        with pytest.raises(StudyError):
            wire_study.parse_where(garbled)


def test_values_file_is_read_and_garbled_ones_fail(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text(VALUES_1)
    values = wire_study.read_values(good)
    assert values["boost"][(("ff_cold", ()), 1.0)] == (16.98, "dB", "schematic")
    assert values["order"][(("tt", ()), 2.0)][0] == 0.0
    with pytest.raises(StudyError):
        wire_study.read_values(tmp_path / "absent.csv")
    for text in ("row,where,value\nboost,tt,1\n", VALUES_1 + "boost,tt,lots,dB,schematic\n",
                 VALUES_1 + "boost,tt,nan,dB,schematic\n", VALUES_1 + "boost,tt,1\n"):
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(StudyError):
            wire_study.read_values(bad)


def test_table_gives_limits_by_about_and_garbled_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    limits = wire_study.read_table(path)
    assert limits["boost at 4 GHz"] == (11.0, None)
    assert limits["return loss"] == (None, -12.0)
    path.write_text(TABLE + "| short row | at most 1 |\n")
    with pytest.raises(StudyError):
        wire_study.read_table(path)
    path.write_text("no table\n")
    with pytest.raises(StudyError):
        wire_study.read_table(path)


def test_sim_output_gives_figures_failures_and_rows():
    text = ("ctle tt wire=2.0: boost_db=17.086, gain_dc_db=0.031\n"
            "ctle ff_cold wire=2.0: the command of bench ctle exited with 1: y = 3; see x/command.log\n"
            "row boost, met on the schematic: 17.086 dB (at least 11) at tt wire=2.0\n"
            "ctle_dc tt wire=2.0: linear_range_mv=300\n"
            "ctle ss_hot wire=2.0: boost_db=nan, gain_dc_db=0.5\n")
    figures, failures, rows = wire_study.parse_sim_output(text, "ctle")
    assert figures == {(("tt", ()), 2.0): {"boost_db": 17.086, "gain_dc_db": 0.031},
                       (("ss_hot", ()), 2.0): {"gain_dc_db": 0.5}}
    assert list(failures) == [(("ff_cold", ()), 2.0)] and "exited with 1" in failures[(("ff_cold", ()), 2.0)]
    assert rows["boost"][0] == "met on the schematic"


def test_deck_wire_takes_the_last_setting():
    header = ".include /x/header.spice\n"
    assert wire_study.deck_wire(header + ".param wire=1\n", 2.0) == 1.0
    assert wire_study.deck_wire(".param wire=1\n" + header, 2.0) == 2.0
    assert wire_study.deck_wire(".param wire=1\n.param vdd=0.7 wire=2.0 cscale=1\n", 2.0) == 2.0
    assert wire_study.deck_wire("* nothing\nR1 a 0 1k\n", 2.0) is None


# reports and the document

def test_missing_or_garbled_report_fails(tmp_path):
    args = project(tmp_path)
    report = tmp_path / "run1" / "report.json"
    report.unlink()
    with pytest.raises(StudyError):
        wire_study.main(args)
    report.write_text("{not json")
    with pytest.raises(StudyError):
        wire_study.main(args)
    report.write_text(json.dumps({"name": "study", "figures": {}}))
    with pytest.raises(StudyError):
        wire_study.main(args)


def test_report_figure_must_be_one_of_its_values(tmp_path):
    args = project(tmp_path, figures={"spec.boost": 15.0, "spec.s11": -17.5, "spec.order": 0.0})
    with pytest.raises(StudyError):
        wire_study.main(args)


def test_report_of_another_configuration_fails(tmp_path):
    args = project(tmp_path)
    report = tmp_path / "run1" / "report.json"
    report.write_text(report.read_text().replace('"name": "study"', '"name": "other"'))
    with pytest.raises(StudyError):
        wire_study.main(args)


def test_document_gives_both_figures_and_margins(tmp_path):
    assert wire_study.main(project(tmp_path)) == 0
    text = (tmp_path / "wire_loads.md").read_text()
    assert text.splitlines()[0].startswith("Generated by benches/wire_study.py")
    boost = table_line(text, "boost", "tt")
    assert boost[3:8] == ["17.3", "+6.3", "10.5", "-0.5", "-6.8"]
    s11 = table_line(text, "s11", "ff_cold")
    assert s11[3:8] == ["-17.7", "+5.7", "-17.6", "+5.6", "-0.1"]
    order = table_line(text, "order", "tt")
    assert order[3] == "row at wire 2" and order[5] == "0"
    # the missed row is listed with its figure, from signoff's own line
    assert "- boost: missed on the schematic at wire = 2, 10.5 dB (at least 11)" in text
    assert "verdict OPEN" in text and "- reset: logic alone" in text
    assert "| x2 | 12 / -1 | 18 / 2 |" in text
    assert "| conditional eye, +h1 slicer (mV) | 150.5 | 31 |" in text
    assert "| PRBS7 errors | 0 | 2 |" in text


def test_missing_figure_is_printed_and_exits_non_zero(tmp_path):
    values_2 = VALUES_2.replace("s11,ff_cold wire=2.0,-17.6,dB,schematic\n", "")
    assert wire_study.main(project(tmp_path, values_2=values_2)) == 1
    text = (tmp_path / "wire_loads.md").read_text()
    assert table_line(text, "s11", "ff_cold")[5] == "missing"


def test_report_without_a_figure_exits_non_zero(tmp_path):
    figures = {"spec.boost": 16.98, "spec.order": 0.0}
    values_1 = "\n".join(line for line in VALUES_1.splitlines() if not line.startswith("s11")) + "\n"
    assert wire_study.main(project(tmp_path, figures=figures, values_1=values_1)) == 1
    text = (tmp_path / "wire_loads.md").read_text()
    assert table_line(text, "s11", "tt")[3] == "missing"


def test_deck_left_at_wire_1_voids_its_figures(tmp_path):
    args = project(tmp_path)
    deck = tmp_path / "wire2" / "ctle" / "spec" / "ctle" / "tt_wire_2.0" / "lane.sp"
    deck.write_text("* lane\n.include /x/header.spice\n.param wire=1\n.end\n")
    assert wire_study.main(args) == 1
    text = (tmp_path / "wire_loads.md").read_text()
    assert table_line(text, "boost", "tt")[5] == "missing"
    assert "sets wire = 1 after signoff's header" in text


def test_unfinished_sim_counts_as_missing(tmp_path):
    args = project(tmp_path, sim_log="$ signoff sim ...\nctle tt wire=2.0: boost_db=10.5\n")
    assert wire_study.main(args) == 1
    assert "did not finish" in (tmp_path / "wire_loads.md").read_text()


def test_sweep_table_is_multiplier_by_corner():
    run = wire_study.BenchRun("dfe_loop", [], Path("x"), Path("y"))
    run.figures = {
        (("tt", ()), 2.0): {"loop_margin_x1_ps": 20.0, "race_margin_x1_ps": 5.0,
                            "loop_margin_x2_ps": 12.0, "race_margin_x2_ps": -1.0, "first_fail_multiplier": 2.0},
        (("ff_cold", ()), 2.0): {"loop_margin_x1_ps": 25.0, "race_margin_x1_ps": 3.0,
                                 "loop_margin_x2_ps": 18.0, "race_margin_x2_ps": 2.0, "first_fail_multiplier": 0.0}}
    lines, missing = wire_study.sweep_table(run, ["tt", "ff_cold"])
    assert lines[0] == "| Feedback load | tt | ff_cold |"
    assert lines[2] == "| x1 | 20 / 5 | 25 / 3 |"
    assert lines[3] == "| x2 | 12 / -1 | 18 / 2 |"
    assert lines[4] == "| First failing multiplier | 2 | 0 |"
    assert missing == 0
    # a corner that gave nothing, a lost figure and decks at the wrong wire all count as missing
    lines, missing = wire_study.sweep_table(run, ["tt", "ss_hot", "ff_cold"])
    assert lines[2] == "| x1 | 20 / 5 | missing / missing | 25 / 3 |" and missing == 5
    del run.figures[(("ff_cold", ()), 2.0)]["race_margin_x2_ps"]
    assert wire_study.sweep_table(run, ["tt", "ff_cold"])[1] == 1
    run.wrong_wire = [(Path("loop.sp"), 1.0)]
    lines, missing = wire_study.sweep_table(run, ["tt", "ff_cold"])
    assert lines[-1] == "| First failing multiplier | missing | missing |" and missing == 3


def test_rows_sharing_an_about_fail(tmp_path):
    args = project(tmp_path)
    config = tmp_path / "study.toml"
    config.write_text(config.read_text().replace('about = "return loss"', 'about = "boost at 4 GHz"'))
    with pytest.raises(StudyError):
        wire_study.main(args)


def test_run_bench_calls_signoff_sim_with_its_own_out_folder(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text(f"""#!/bin/sh
echo "$@" > {tmp_path}/args
out=$(echo "$@" | sed 's/.*--out //')
mkdir -p "$out/spec/ctle/tt_wire_2.0"
printf 'row,where,value,unit,netlist\\nboost,tt wire=2.0,10.5,dB,schematic\\n' > "$out/spec/values.csv"
cat {tmp_path}/table.md > "$out/spec/table.md"
echo "ctle tt wire=2.0: boost_db=10.5"
echo "Not a sign-off. Schematic; runs in x"
exit 1
""")
    fake.chmod(0o755)
    (tmp_path / "table.md").write_text(TABLE)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    run = wire_study.run_bench(tmp_path / "study.toml", "ctle", ["tt"], 2.0, 3, tmp_path / "wire2")
    assert (tmp_path / "args").read_text().split() == [
        "sim", str(tmp_path / "study.toml"), "ctle", "--corner", "tt", "--at", "wire=2", "-j", "3",
        "--out", str(tmp_path / "wire2" / "ctle")]
    assert run.error == ""
    assert run.figures == {(("tt", ()), 2.0): {"boost_db": 10.5}}
    assert run.values["boost"][(("tt", ()), 2.0)][0] == 10.5
    assert "exit 1" in (tmp_path / "wire2" / "ctle.log").read_text()


def test_reported_row_has_no_limit():
    assert wire_study.parse_limit("no limit") == (None, None)
    with pytest.raises(wire_study.StudyError):
        wire_study.parse_limit("no limits at all")
