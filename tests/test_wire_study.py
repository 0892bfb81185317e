import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wire_study  # noqa: E402
from wire_study import StudyError  # noqa: E402

# logs of the wire = 2 runs of dfe_loop and lane and of the lane's sign-off runs, as signoff left them
CASES = Path(__file__).resolve().parent / "cases" / "wire_study"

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

LANE_WIRE_1 = {"tt": "model eye centre 640.6 ps\nerrors = 0\nbits = 156\neye_plus_mv = 170.5\neye_minus_mv = 175\n"
                     "energy_pj = 0.18\n",
               "ff_cold": "errors = 1\nbits = 156\neye_plus_mv = 35.25\neye_minus_mv = 47\nenergy_pj = 0.2\n"}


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
    for corner, text in LANE_WIRE_1.items():
        (run1 / "spec" / "lane" / corner).mkdir(parents=True)
        (run1 / "spec" / "lane" / corner / "command.log").write_text(text)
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
    figures, failures, rows, wheres, more = wire_study.parse_sim_output(text, "ctle")
    assert figures == {(("tt", ()), 2.0): {"boost_db": 17.086, "gain_dc_db": 0.031},
                       (("ss_hot", ()), 2.0): {"gain_dc_db": 0.5}}
    assert list(failures) == [(("ff_cold", ()), 2.0)] and "exited with 1" in failures[(("ff_cold", ()), 2.0)]
    assert rows["boost"][0] == "met on the schematic"
    assert wheres[(("ss_hot", ()), 2.0)] == "ss_hot wire=2.0" and more == {}


def test_line_cut_short_is_a_run_with_more_figures_not_a_failure():
    figures, failures, _, _, more = wire_study.parse_sim_output((CASES / "lane.log").read_text(), "lane")
    ss_hot = (("ss_hot", ()), 2.0)
    assert failures == {}
    assert set(figures) == {ss_hot, (("ff_cold", ()), 2.0)}
    assert figures[ss_hot]["error_offset_bits"] == -3 and figures[ss_hot]["eye_plus_mv"] == 163.58
    assert len(figures[ss_hot]) == 30 and more[ss_hot] == (9, 30)
    # a cut-short line that is garbled before the cut is still a failure
    text = "lane tt wire=2.0: errors=0, bits=lots and 3 more\n"
    figures, failures, _, _, more = wire_study.parse_sim_output(text, "lane")
    assert figures == {} and list(failures) == [(("tt", ()), 2.0)] and more == {}


def lane_run_folder(tmp_path, folders=("ss_hot_wire_2.0", "ff_cold_wire_2.0")):
    out = tmp_path / "wire2" / "lane"
    for name in folders:
        (out / "spec" / "lane" / name).mkdir(parents=True)
        source = CASES / f"lane_{name}.log"
        (out / "spec" / "lane" / name / "command.log").write_text(source.read_text())
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (out / "spec" / "table.md").write_text(TABLE)
    log = tmp_path / "wire2" / "lane.log"
    log.write_text((CASES / "lane.log").read_text())
    return log, out


def test_cut_short_lines_are_completed_from_command_log(tmp_path):
    log, out = lane_run_folder(tmp_path)
    run = wire_study.read_bench_run("lane", [], log, out, 2.0, ["tt", "ss_hot", "ss_cold", "ff_cold"])
    assert run.error == ""
    assert run.corners == ["ss_hot", "ff_cold"]
    ss_hot = run.figures[(("ss_hot", ()), 2.0)]
    assert len(ss_hot) == 39
    assert ss_hot["clock_delay_ps"] == 43.5002 and ss_hot["replay_bits"] == 112
    # the log's own six digits stand in for the line's five
    assert ss_hot["tracking_margin_mv"] == 151.997 and ss_hot["energy_pj"] == 0.183119
    assert run.figures[(("ff_cold", ()), 2.0)]["error_offset_bits"] == 0


@pytest.mark.parametrize("damage", ["absent", "other value", "figure lost", "figure added", "twice"])
def test_cut_short_line_with_a_bad_command_log_fails(tmp_path, damage):
    log, out = lane_run_folder(tmp_path)
    path = out / "spec" / "lane" / "ss_hot_wire_2.0" / "command.log"
    text = path.read_text()
    if damage == "absent":
        path.unlink()
    elif damage == "other value":
        path.write_text(text.replace("eye_plus_mv = 163.58", "eye_plus_mv = 81.79"))
    elif damage == "figure lost":
        path.write_text(text.replace("replay_bits = 112\n", ""))
    elif damage == "figure added":
        path.write_text(text + "spare_ps = 1\n")
    else:
        path.write_text(text + "replay_bits = 113\n")
    run = wire_study.read_bench_run("lane", [], log, out, 2.0, ["tt", "ss_hot", "ss_cold", "ff_cold"])
    assert run.error
    assert "command.log" in run.error or "ss_hot" in run.error
    assert len(run.figures[(("ff_cold", ()), 2.0)]) == 39


def test_command_log_figures_and_last_line(tmp_path):
    path = tmp_path / "command.log"
    path.write_text((CASES / "lane_ss_hot.log").read_text())
    figures, last = wire_study.read_command_log(path)
    assert figures["eye_plus_mv"] == 162.754 and figures["errors"] == 0 and len(figures) == 39
    path.write_text((CASES / "lane_ff_cold.log").read_text())
    figures, last = wire_study.read_command_log(path)
    assert figures == {} and last.startswith("lane: ngspice run lane failed")
    with pytest.raises(StudyError):
        wire_study.read_command_log(tmp_path / "absent.log")


def test_run_folders_are_read_by_condition(tmp_path):
    for name in ("tt", "ff_cold_temp_105_vdd_0.665", "ss_hot_wire_2.0", "ff_cold_temp_105_vdd_0.665_wire_2",
                 "stray", "tt_wire_two"):
        (tmp_path / name).mkdir()
    found = wire_study.run_folders(tmp_path, ["tt", "ss_hot", "ff_cold"])
    assert found == {
        (("tt", ()), 1.0): tmp_path / "tt",
        (("ff_cold", (("temp", 105.0), ("vdd", 0.665))), 1.0): tmp_path / "ff_cold_temp_105_vdd_0.665",
        (("ss_hot", ()), 2.0): tmp_path / "ss_hot_wire_2.0",
        (("ff_cold", (("temp", 105.0), ("vdd", 0.665))), 2.0): tmp_path / "ff_cold_temp_105_vdd_0.665_wire_2"}
    assert wire_study.run_folders(tmp_path / "absent", ["tt"]) == {}


def test_corners_of_a_log_come_from_its_command_line():
    assert wire_study.logged_corners((CASES / "lane.log").read_text()) == ["ss_hot", "ff_cold"]
    assert wire_study.logged_corners("lane tt wire=2.0: errors=0\n") is None
    assert wire_study.logged_corners("") is None


def test_log_is_complete_only_with_its_end_and_exit_line():
    assert wire_study.log_complete((CASES / "lane.log").read_text())
    assert not wire_study.log_complete((CASES / "lane.log").read_text().replace("exit 1\n", ""))
    assert not wire_study.log_complete("$ signoff sim x\nlane tt wire=2.0: errors=0\nexit 0\n")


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
    # the missed row is listed with its figure and its wire = 1 figure
    assert "- boost at tt: 10.5 dB (at least 11 dB), margin -0.5; at wire = 1 17.3 dB, margin +6.3" in text
    assert "verdict OPEN" in text and "- reset: logic alone" in text
    assert "| tt | 20 / 5 | 12 / -1 | x2 |" in text
    assert "| ff_cold | 25 / 3 | 18 / 2 | none up to x2 |" in text
    assert "| tt | 1 | 0 | 156 | 170.5 | 175 | 0.18 |" in text
    assert "| tt | 2 | 0 | 156 | 150.5 | 160.2 | 0.19 |" in text
    assert "| ff_cold | 1 | 1 | 156 | 35.25 | 47 | 0.2 |" in text
    assert "| ff_cold | 2 | 2 | 156 | 31 | 45 | 0.21 |" in text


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


def loop_run():
    run = wire_study.BenchRun("dfe_loop", [], Path("x"), Path("y"))
    run.figures = {
        (("tt", ()), 2.0): {"loop_margin_x1_ps": 20.0, "race_margin_x1_ps": 5.0,
                            "loop_margin_x2_ps": 12.0, "race_margin_x2_ps": -1.0, "first_fail_multiplier": 2.0},
        (("ff_cold", ()), 2.0): {"loop_margin_x1_ps": 25.0, "race_margin_x1_ps": 3.0,
                                 "loop_margin_x2_ps": 18.0, "race_margin_x2_ps": 2.0, "first_fail_multiplier": 0.0}}
    return run


def test_sweep_table_has_a_line_for_each_corner_with_its_first_failing_load():
    lines, missing, problems = wire_study.sweep_table(loop_run(), ["tt", "ff_cold"])
    assert lines[0] == "| Corner | x1 | x2 | Loop first fails at |"
    assert lines[2] == "| tt | 20 / 5 | 12 / -1 | x2 |"
    assert lines[3] == "| ff_cold | 25 / 3 | 18 / 2 | none up to x2 |"
    assert missing == 0 and problems == []


def test_sweep_table_of_the_known_log():
    figures = wire_study.parse_sim_output((CASES / "dfe_loop.log").read_text(), "dfe_loop")[0]
    run = wire_study.BenchRun("dfe_loop", [], Path("x"), Path("y"), figures=figures)
    lines, missing, problems = wire_study.sweep_table(run, ["tt", "ss_hot", "ss_cold", "ff_cold"])
    assert lines[0] == "| Corner | x1 | x2 | x3 | x4 | Loop first fails at |"
    assert lines[2] == "| tt | 74.19 / 20.35 | 62.49 / 27.24 | 50.74 / 34.32 | -125 / 40.76, 2 errors | x4 |"
    assert lines[3] == ("| ss_hot | 48.79 / 27.99 | -125 / 39.58, 2 errors | -125 / 14.84, 2 errors "
                        "| -125 / -125, 4 errors | x2 |")
    assert lines[4].endswith("| -125 / -125, 2 errors | -125 / 26.35, 2 errors | x3 |")
    assert lines[5] == "| ff_cold | 90.39 / 14.51 | 83.64 / 18.56 | 76.93 / 22.49 | 70.23 / 26.4 | none up to x4 |"
    assert missing == 0 and problems == []


def test_sweep_table_flags_a_first_failing_load_that_disagrees_with_the_margins():
    run = loop_run()
    run.figures[(("tt", ()), 2.0)]["first_fail_multiplier"] = 0.0
    lines, missing, problems = wire_study.sweep_table(run, ["tt", "ff_cold"])
    assert missing == 1 and "at tt" in problems[0]
    run = loop_run()
    run.figures[(("ff_cold", ()), 2.0)]["first_fail_multiplier"] = 1.0
    assert wire_study.sweep_table(run, ["tt", "ff_cold"])[1] == 1
    # errors alone fail a load too
    run = loop_run()
    run.figures[(("ff_cold", ()), 2.0)]["errors_x2"] = 1.0
    assert wire_study.sweep_table(run, ["tt", "ff_cold"])[1:] == (1, [
        "at ff_cold the bench gives 0 as its first failing multiplier, its margins 2"])


def test_sweep_table_counts_what_is_missing():
    run = loop_run()
    # a corner that gave nothing, a lost figure and decks at the wrong wire all count as missing
    lines, missing, _ = wire_study.sweep_table(run, ["tt", "ss_hot", "ff_cold"])
    assert lines[3] == "| ss_hot | missing / missing | missing / missing | missing |" and missing == 5
    del run.figures[(("ff_cold", ()), 2.0)]["race_margin_x2_ps"]
    assert wire_study.sweep_table(run, ["tt", "ff_cold"])[1] == 1
    run.wrong_wire = [(Path("loop.sp"), 1.0)]
    lines, missing, _ = wire_study.sweep_table(run, ["tt", "ff_cold"])
    assert lines[-1] == "| ff_cold |  | missing |" or lines[-1].endswith("| missing |")
    assert missing == 3
    assert wire_study.sweep_table(wire_study.BenchRun("dfe_loop", [], Path("x"), Path("y")), ["tt"])[1] == 2


def test_lane_table_sets_the_known_logs_beside_each_other(tmp_path):
    log, out = lane_run_folder(tmp_path)
    run = wire_study.read_bench_run("lane", [], log, out, 2.0, ["tt", "ss_hot", "ss_cold", "ff_cold"])
    signed = tmp_path / "run1" / "spec"
    for corner in ("ss_hot", "ff_cold"):
        (signed / "lane" / corner).mkdir(parents=True)
        (signed / "lane" / corner / "command.log").write_text((CASES / f"lane_{corner}.log").read_text())
    logged = wire_study.logged_runs(signed, "lane", ["tt", "ss_hot", "ss_cold", "ff_cold"])
    lines, missing, notes = wire_study.lane_table(run, ["ss_hot", "ff_cold"], logged, 2.0)
    assert lines[0] == ("| Corner | Wire | PRBS7 errors | bits compared | eye at +h1 (mV) | eye at -h1 (mV) "
                        "| energy (pJ/bit) |")
    assert lines[2:] == ["| ss_hot | 1 | 0 | 156 | 162.8 | 169.2 | 0.1642 |",
                         "| ss_hot | 2 | 0 | 156 | 163.6 | 168.7 | 0.1831 |",
                         "| ff_cold | 1 | missing | missing | missing | missing | missing |",
                         "| ff_cold | 2 | 0 | 156 | 183.4 | 191.7 | 0.2248 |"]
    assert missing == 5
    assert len(notes) == 1 and notes[0].startswith("wire = 1 at ff_cold: lane: ngspice run lane failed")
    # a corner not run at all is missing at both wire values
    assert wire_study.lane_table(run, ["tt"], logged, 2.0)[1] == 10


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


# rows missed at their own corners

OWN_ROW = """
[[spec]]
name = "boost_cold"
figure = "ctle.boost_db"
min = 12
unit = "dB"
corners = ["ff_cold"]
about = "boost when cold"
"""


def own_corner_project(tmp_path, sim_rows="", values_2=VALUES_2):
    args = project(tmp_path, sim_log=SIM_LOG.replace("Not a sign-off.", sim_rows + "Not a sign-off."),
                   values_2=values_2 + "boost_cold,tt wire=2.0,10.5,dB,schematic\n"
                                       "boost_cold,ff_cold wire=2.0,16.8,dB,schematic\n")
    (tmp_path / "study.toml").write_text(CONFIG + OWN_ROW)
    line = "| boost when cold | at least 12 | 16.98 | dB | ff_cold | 16.98 | 16.98 | met on the schematic |\n"
    for table in (tmp_path / "run1" / "spec" / "table.md", tmp_path / "wire2" / "ctle" / "spec" / "table.md"):
        table.write_text(TABLE + line)
    values_1 = tmp_path / "run1" / "spec" / "values.csv"
    values_1.write_text(VALUES_1 + "boost_cold,ff_cold,16.98,dB,schematic\n")
    report = json.loads((tmp_path / "run1" / "report.json").read_text())
    report["figures"]["spec.boost_cold"] = 16.98
    (tmp_path / "run1" / "report.json").write_text(json.dumps(report))
    return args


def missed_section(text):
    return text.split("## Rows missed at wire = 2", 1)[1].split("## Margins", 1)[0]


def test_a_row_missed_only_outside_its_own_corners_is_not_listed(tmp_path):
    sim_rows = ("row boost_cold, missed on the schematic: 10.5 dB (at least 12) at tt wire=2.0; "
                "2 values from 10.5 to 16.8, 1 outside\n")
    assert wire_study.main(own_corner_project(tmp_path, sim_rows)) == 0
    text = missed_section((tmp_path / "wire_loads.md").read_text())
    assert "boost_cold" not in text
    assert "- boost at tt: 10.5 dB (at least 11 dB), margin -0.5" in text


def test_a_row_missed_at_its_own_corner_is_listed_with_its_figure(tmp_path):
    values_2 = VALUES_2.replace("boost,ff_cold wire=2.0,16.8", "boost,ff_cold wire=2.0,10.75")
    args = own_corner_project(tmp_path, values_2=values_2)
    values = tmp_path / "wire2" / "ctle" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("boost_cold,ff_cold wire=2.0,16.8",
                                                 "boost_cold,ff_cold wire=2.0,11.5"))
    assert wire_study.main(args) == 0
    text = missed_section((tmp_path / "wire_loads.md").read_text())
    assert "- boost_cold at ff_cold: 11.5 dB (at least 12 dB), margin -0.5; at wire = 1 16.98 dB, margin +4.98" in text
    assert "boost_cold at tt" not in text
    # both corners of the row with every corner are listed, each with its own figure
    assert "- boost at tt: 10.5 dB" in text and "- boost at ff_cold: 10.75 dB (at least 11 dB), margin -0.25" in text


def test_signoffs_own_miss_at_an_own_corner_is_kept(tmp_path):
    sim_log = SIM_LOG.replace("row s11, met on the schematic", "row s11, missed on the schematic")
    assert wire_study.main(project(tmp_path, sim_log=sim_log)) == 0
    text = missed_section((tmp_path / "wire_loads.md").read_text())
    assert "- s11: missed on the schematic at wire = 2, -17.4 dB (at most -12) at tt wire=2.0" in text


def test_signoff_where_reads_the_worst_condition():
    assert wire_study.signoff_where("16.2 dB (at least 13, at most 13.5) at ss_hot wire=2.0; 4 values") == (
        ("ss_hot", ()), 2.0)
    assert wire_study.signoff_where("289 mV (at least 300) at ss_hot temp=105 vdd=0.665 wire=2.0") == (
        ("ss_hot", (("temp", 105.0), ("vdd", 0.665))), 2.0)
    assert wire_study.signoff_where("no value") is None


def test_a_row_that_signoff_left_out_of_values_keeps_its_printed_figure(tmp_path):
    values_2 = "\n".join(line for line in VALUES_2.splitlines() if not line.startswith("boost,")) + "\n"
    assert wire_study.main(project(tmp_path, values_2=values_2)) == 0
    text = (tmp_path / "wire_loads.md").read_text()
    assert table_line(text, "boost", "tt")[5] == "10.5 (log)"
    assert "- boost at tt: 10.5 dB (log) (at least 11 dB), margin -0.5" in missed_section(text)


def test_a_row_with_no_figure_at_an_own_corner_is_listed_and_fails(tmp_path):
    sim_log = SIM_LOG.replace("ctle ff_cold wire=2.0: boost_db=16.8, s11_db=-17.6, order_errors=0",
                              "ctle ff_cold wire=2.0: the command of bench ctle exited with 1: no op")
    values_2 = "\n".join(line for line in VALUES_2.splitlines() if "ff_cold" not in line) + "\n"
    assert wire_study.main(project(tmp_path, sim_log=sim_log, values_2=values_2)) == 1
    text = missed_section((tmp_path / "wire_loads.md").read_text())
    assert "- boost at ff_cold: the command of bench ctle exited with 1: no op" in text
    assert "- s11 at ff_cold" in text and "- order at ff_cold" in text


# resuming and running side by side

FAKE_SIGNOFF = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "signoff fake"; exit 0; fi
echo "$@" >> {calls}
bench=$3
out=$(echo "$@" | sed 's/.*--out //')
mkdir -p "$out/spec/$bench/tt_wire_2.0"
echo "start $bench $(date +%s.%N)" >> {calls}.times
sleep {pause}
printf 'row,where,value,unit,netlist\\n' > "$out/spec/values.csv"
if [ "$bench" = ctle ]; then
  printf 'boost,tt wire=2.0,10.5,dB,schematic\\nboost,ff_cold wire=2.0,16.8,dB,schematic\\n' >> "$out/spec/values.csv"
  printf 's11,tt wire=2.0,-17.4,dB,schematic\\ns11,ff_cold wire=2.0,-17.6,dB,schematic\\n' >> "$out/spec/values.csv"
  printf 'order,tt wire=2.0,0,errors,schematic\\norder,ff_cold wire=2.0,0,errors,schematic\\n' >> "$out/spec/values.csv"
  echo "ctle tt wire=2.0: boost_db=10.5, s11_db=-17.4, order_errors=0"
  echo "ctle ff_cold wire=2.0: boost_db=16.8, s11_db=-17.6, order_errors=0"
fi
cat {table} > "$out/spec/table.md"
echo "end $bench $(date +%s.%N)" >> {calls}.times
echo "Not a sign-off. Schematic; runs in x"
exit 0
"""


def fake_signoff(tmp_path, monkeypatch, pause=0):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir(exist_ok=True)
    (tmp_path / "table.md").write_text(TABLE)
    fake.write_text(FAKE_SIGNOFF.format(calls=tmp_path / "calls", table=tmp_path / "table.md", pause=pause))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    return tmp_path / "calls"


def calls(path):
    return path.read_text().splitlines() if path.is_file() else []


def test_study_reuses_a_complete_run_with_unchanged_inputs(tmp_path, monkeypatch, capsys):
    calls_file = fake_signoff(tmp_path, monkeypatch)
    args = [a for a in project(tmp_path) if a != "--reuse"] + ["--bench", "ctle", "-j", "2"]
    assert wire_study.main(args) == 0
    out = capsys.readouterr().out
    assert "wire_study: will run ctle (no record of its inputs)" in out
    assert "wire_study: run ctle at tt,ff_cold, signoff sim -j 2, 2 cores" in out
    assert len(calls(calls_file)) == 1 and (tmp_path / "wire2" / "ctle.inputs.json").is_file()

    assert wire_study.main(args) == 0
    assert "wire_study: reuse ctle (log complete, inputs unchanged)" in capsys.readouterr().out
    assert len(calls(calls_file)) == 1
    assert "| boost | tt |" in (tmp_path / "wire_loads.md").read_text()

    # another bench's entry, a comment or a fault leave it be
    config = tmp_path / "study.toml"
    config.write_text(config.read_text().replace('name = "lane"\ncommand = "true"', 'name = "lane"\ncommand = "false"')
                      + '\n# spare line\n[[fault]]\nname = "stuck"\n')
    assert wire_study.main(args) == 0
    assert "wire_study: reuse ctle (log complete, inputs unchanged)" in capsys.readouterr().out

    # a changed input, an incomplete log or other corners each run it again
    config.write_text(config.read_text().replace('deck = "benches/ctle.sp"', 'deck = "benches/ctle.sp"\nminutes = 5'))
    assert wire_study.main(args) == 0
    assert "wire_study: will run ctle (inputs changed: configuration)" in capsys.readouterr().out
    assert len(calls(calls_file)) == 2

    log = tmp_path / "wire2" / "ctle.log"
    log.write_text(log.read_text().replace("exit 0\n", ""))
    assert wire_study.main(args) == 0
    assert "wire_study: will run ctle (its log is incomplete)" in capsys.readouterr().out

    assert wire_study.main(args + ["--corner", "tt"]) == 0
    assert "wire_study: will run ctle (its corners changed)" in capsys.readouterr().out

    assert wire_study.main(args + ["--fresh"]) == 0
    assert "wire_study: will run ctle (--fresh)" in capsys.readouterr().out
    assert len(calls(calls_file)) == 5


def test_reuse_reason_of_a_damaged_record(tmp_path):
    folder = tmp_path / "wire2"
    folder.mkdir()
    wanted = wire_study.stamp("ctle", ["tt"], 2.0, {"cells/a.sp": "1"}, {"signoff": "x"})
    assert wire_study.reuse_reason(folder, "ctle", wanted) == "no log"
    (folder / "ctle.log").write_text("$ signoff sim x\nNot a sign-off.\nexit 0\n")
    assert wire_study.reuse_reason(folder, "ctle", wanted) == "no record of its inputs"
    (folder / "ctle.inputs.json").write_text("{garbled")
    assert wire_study.reuse_reason(folder, "ctle", wanted) == "no record of its inputs"
    (folder / "ctle.inputs.json").write_text(json.dumps(wanted))
    assert wire_study.reuse_reason(folder, "ctle", wanted) == ""
    other = dict(wanted, inputs={"cells/a.sp": "2", "cells/b.sp": "3"})
    assert wire_study.reuse_reason(folder, "ctle", other) == "inputs changed: cells/a.sp, cells/b.sp"
    assert wire_study.reuse_reason(folder, "ctle", dict(wanted, tools={"signoff": "y"})) == "its tools changed"
    assert wire_study.reuse_reason(folder, "ctle", dict(wanted, wire=3.0)) == "its wire changed"


def test_bench_inputs_follow_the_bench_kind(tmp_path):
    files = {"cells/ctle_stage.sp": "* ctle\n",
             "benches/ctle.sp": "* ctle bench\n.include ../data/line.inc\n.include $PDK\n",
             "data/line.inc": "* line\n",
             "benches/lane.py": "import sys\nimport helper\n\ndef main():\n    from model import eye\n",
             "benches/helper.py": "from model.sub import deep\n",
             "benches/other.py": "",
             "model/__init__.py": "", "model/eye.py": "from . import shared\n", "model/shared.py": "",
             "model/unused.py": "", "model/sub/__init__.py": "", "model/sub/deep.py": "",
             "model/table.json": "{}", "model/__pycache__/eye.pyc": ""}
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    (tmp_path / "study.toml").write_text(CONFIG.replace('name = "lane"\ncommand = "true"',
                                                        'name = "lane"\ncommand = "python3 benches/lane.py --fast"'))
    config = wire_study.load_config(tmp_path / "study.toml", tmp_path)
    deck = wire_study.bench_inputs(config, "ctle", tmp_path)
    assert sorted(deck) == ["benches/ctle.sp", "cells/ctle_stage.sp", "configuration", "data/line.inc"]
    assert deck["cells/ctle_stage.sp"] == wire_study.digest(tmp_path / "cells" / "ctle_stage.sp")
    command = wire_study.bench_inputs(config, "lane", tmp_path)
    assert sorted(command) == ["benches/ctle.sp", "benches/helper.py", "benches/lane.py", "cells/ctle_stage.sp",
                               "configuration", "model/__init__.py", "model/eye.py", "model/shared.py",
                               "model/sub/__init__.py", "model/sub/deep.py", "model/table.json", "requirements.txt"]
    assert command["requirements.txt"] == "absent"
    # a row of the bench changes its configuration digest, a row of another bench does not
    before = deck["configuration"]
    (tmp_path / "study.toml").write_text((tmp_path / "study.toml").read_text().replace("min = 11", "min = 12"))
    config = wire_study.load_config(tmp_path / "study.toml", tmp_path)
    assert wire_study.bench_inputs(config, "ctle", tmp_path)["configuration"] != before
    assert wire_study.bench_inputs(config, "lane", tmp_path)["configuration"] == command["configuration"]
    (tmp_path / "benches" / "helper.py").write_text("import broken(\n")
    with pytest.raises(StudyError):
        wire_study.bench_inputs(config, "lane", tmp_path)


def test_plan_gives_each_bench_its_cores():
    config = wire_study.Config(Path("x"), "study", ["tt", "ss_hot", "ss_cold", "ff_cold"],
                               {"lane": {"command": "true", "minutes": 75}, "ctle": {"deck": "absent.sp"}}, [])
    corners = config.corners
    bench_inputs = wire_study.bench_inputs
    try:
        wire_study.bench_inputs = lambda config, bench: {}
        lane = wire_study.plan_bench(config, "lane", corners, 2.0, 8, {})
        assert (lane.sim_jobs, lane.cores, lane.minutes) == (2, 6, 75)
        assert (lambda p: (p.sim_jobs, p.cores))(wire_study.plan_bench(config, "lane", corners, 2.0, 2, {})) == (1, 2)
        assert (lambda p: (p.sim_jobs, p.cores))(wire_study.plan_bench(config, "ctle", corners, 2.0, 8, {})) == (4, 4)
        assert (lambda p: (p.sim_jobs, p.cores))(wire_study.plan_bench(config, "ctle", corners, 2.0, 3, {})) == (3, 3)
        assert (lambda p: (p.sim_jobs, p.cores))(wire_study.plan_bench(config, "ctle", ["tt"], 2.0, 8, {})) == (1, 1)
    finally:
        wire_study.bench_inputs = bench_inputs


def test_benches_run_side_by_side_within_the_cores(tmp_path, monkeypatch):
    calls_file = fake_signoff(tmp_path, monkeypatch, pause=0.4)
    plans = [wire_study.Plan("ctle", 1, 1, 10, {}), wire_study.Plan("lane", 1, 3, 75, {}),
             wire_study.Plan("deser", 2, 2, 30, {})]
    said = []
    runs = wire_study.run_plans(tmp_path / "study.toml", plans, ["tt"], ["tt"], 2.0, 4, tmp_path / "wire2",
                                say=said.append)
    assert sorted(runs) == ["ctle", "deser", "lane"]
    # deser waits for two cores, and ctle takes the one left beside the lane
    assert [line.split()[2] for line in said if " run " in line] == ["lane", "ctle", "deser"]
    cores = {"ctle": 1, "lane": 3, "deser": 2}
    events = sorted((float(t), kind == "start", bench) for kind, bench, t in
                    (line.split() for line in (tmp_path / "calls.times").read_text().splitlines()))
    busy, peak = 0, 0
    for _, start, bench in events:
        busy += cores[bench] if start else -cores[bench]
        peak = max(peak, busy)
    assert peak == 4
    for bench in cores:
        assert (tmp_path / "wire2" / f"{bench}.inputs.json").is_file()
    assert len(calls(calls_file)) == 3


def test_a_bench_that_cannot_start_is_an_error_not_a_pass(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    runs = wire_study.run_plans(tmp_path / "study.toml", [wire_study.Plan("ctle", 1, 1, 10, {})], ["tt"], ["tt"],
                                2.0, 2, tmp_path / "wire2", say=lambda text: None)
    assert "did not start" in runs["ctle"].error
    assert not (tmp_path / "wire2" / "ctle.inputs.json").exists()


def test_a_reported_row_with_figures_is_not_listed_as_without_one(tmp_path):
    sim_log = SIM_LOG.replace("row s11, met on the schematic", "row s11, measured on the schematic")
    assert wire_study.main(project(tmp_path, sim_log=sim_log)) == 0
    text = missed_section((tmp_path / "wire_loads.md").read_text())
    assert "- s11" not in text
    assert "no figure at wire = 2" not in text


def test_the_run_behind_the_report_is_named_on_the_page(tmp_path):
    args = project(tmp_path) + ["--report-run", "a test run of commit abc1234"]
    assert wire_study.main(args) == 0
    text = (tmp_path / "wire_loads.md").read_text()
    assert ", made by a test run of commit abc1234. The report holds no date" in text
