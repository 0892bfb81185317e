import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet_rows as rows  # noqa: E402
import wire_study as study  # noqa: E402


def row(name="eye", low=None, high=None, corners=("tt", "ss_hot"), stretch=False, at=None):
    return study.Row(name=name, bench="lane", figure="x", low=low, high=high, unit="mV", corners=list(corners),
                     at=at or {}, stretch=stretch, about="an eye")


def test_limit_text_for_each_kind_of_bound():
    assert rows.limit_text(row(low=40)) == "≥ 40"
    assert rows.limit_text(row(high=0)) == "≤ 0"
    assert rows.limit_text(row(low=1.558, high=2.336)) == "1.558 to 2.336"
    assert rows.limit_text(row(low=0, high=0)) == "0"
    assert rows.limit_text(row()) == "reported"


def test_cells_mark_a_miss_and_leave_unrun_corners_blank():
    values = {"eye": {(("tt", ()), 1.0): (184.6, "mV", "schematic"), (("ss_hot", ()), 1.0): (30.0, "mV", "schematic")}}
    assert rows.cells(row(low=40), values) == ["184.6", "**30** (missed)", "", ""]
    # a row that should run somewhere but gave nothing there
    assert rows.cells(row(low=40, corners=("tt", "ss_hot", "ss_cold")), values)[2] == "not measured"
    # a stretch row is printed without a verdict
    assert rows.cells(row(low=40, stretch=True), values)[1] == "30"


def test_meets_both_bounds_either_side():
    band = row(low=1.0, high=2.0)
    assert rows.meets(band, 1.5) and not rows.meets(band, 0.5) and not rows.meets(band, 2.5)


def test_two_values_at_one_corner_or_an_unknown_corner_fail():
    twice = {"eye": {(("tt", ()), 1.0): (1.0, "mV", "s"), (("tt", (("vdd", 0.665),)), 1.0): (2.0, "mV", "s")}}
    with pytest.raises(rows.RowsError):
        rows.cells(row(), twice)
    elsewhere = {"eye": {(("nokit_corner", ()), 1.0): (1.0, "mV", "s")}}
    with pytest.raises(rows.RowsError):
        rows.cells(row(), elsewhere)


def test_replace_rows_between_the_markers_only():
    text = f"head\n{rows.BEGIN}\nold\n{rows.END}\ntail\n"
    out = rows.replace_rows(text, f"{rows.BEGIN}\nnew\n{rows.END}")
    assert out == f"head\n{rows.BEGIN}\nnew\n{rows.END}\ntail\n"
    for broken in ("no markers", f"{rows.END}\n{rows.BEGIN}", f"{rows.BEGIN}{rows.BEGIN}{rows.END}"):
        with pytest.raises(rows.RowsError):
            rows.replace_rows(broken, "x")


def test_table_names_every_row_and_its_source():
    values = {"eye": {(("tt", ()), 1.0): (184.6, "mV", "schematic")}}
    text = rows.table([row(low=40, corners=("tt",))], values, "the run of abc")
    assert "| eye: an eye | ≥ 40 | mV | 184.6 |" in text and "schematic, lane |" in text
    assert text.startswith(rows.BEGIN) and text.endswith(rows.END)
