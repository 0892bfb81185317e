#!/usr/bin/env python3
"""Wire-load study: every row's margin with all wire loads doubled, against a sign-off run at wire = 1."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8
LANE_FIGURES = (("errors", "PRBS7 errors", ""), ("bits", "bits compared", ""),
                ("eye_plus_mv", "conditional eye, +h1 slicer", "mV"),
                ("eye_minus_mv", "conditional eye, -h1 slicer", "mV"),
                ("energy_pj", "energy", "pJ/bit"))
DECK_SUFFIXES = (".sp", ".cir", ".spice", ".net")


class StudyError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: list
    at: dict
    stretch: bool
    about: str


@dataclass
class Config:
    path: Path
    name: str
    corners: list
    benches: dict
    rows: list


@dataclass
class Report:
    path: Path
    name: str
    verdict: str
    written: datetime.datetime
    figures: dict
    items: dict
    values: dict
    limits: dict
    changed_inputs: list


@dataclass
class BenchRun:
    bench: str
    command: list
    log: Path
    folder: Path
    figures: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)
    wrong_wire: list = field(default_factory=list)
    error: str = ""


# configuration

def load_config(path, root=ROOT):
    """Corners, benches and rows of a configuration and the files it includes."""
    path = Path(path)
    data = _read_toml(path)
    corners, benches, rows = [], {}, []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(root / include, root)
        corners += part.corners
        benches.update(part.benches)
        rows += part.rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    for spec in data.get("spec", []):
        rows.append(_row(spec))
    for row in rows:
        if not row.corners:
            row.corners = corners
    return Config(path, data.get("name", path.stem), corners, benches, rows)


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise StudyError(f"{path}: {err}") from None


def _row(spec):
    try:
        bench, figure = spec["figure"].split(".", 1)
        return Row(name=spec["name"], bench=bench, figure=figure, low=spec.get("min"), high=spec.get("max"),
                   unit=spec.get("unit", ""), corners=list(spec.get("corners", [])), at=dict(spec.get("at", {})),
                   stretch=bool(spec.get("stretch", False)), about=spec.get("about", spec["name"]))
    except (KeyError, ValueError, AttributeError) as err:
        raise StudyError(f"row {spec.get('name', '?')}: unreadable ({err})") from None


# signoff's files

def parse_where(where):
    """Corner and parameters of a values.csv 'where', such as 'ff_cold vdd=0.665 wire=2.0'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise StudyError(f"no corner in '{where}'")
    params = {}
    for word in words[1:]:
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if not match:
            raise StudyError(f"unreadable parameter '{word}' in '{where}'")
        params[match.group(1)] = float(match.group(2))
    return words[0], params


def condition(where):
    """A run's corner and parameters other than wire, as a key that both wire values share."""
    corner, params = parse_where(where)
    return (corner, tuple(sorted((k, v) for k, v in params.items() if k != "wire"))), params.get("wire", 1.0)


def condition_text(key):
    corner, params = key
    return ", ".join([corner] + [f"{k} {v:g}" for k, v in params])


def read_values(path):
    """values.csv of a run: row name -> {(condition, wire): (value, unit, netlist)}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as err:
        raise StudyError(f"{path}: {err}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise StudyError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise StudyError(f"{path}:{number}: {len(line)} fields")
        name, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise StudyError(f"{path}:{number}: value '{value}' is no number") from None
        if math.isnan(value):
            raise StudyError(f"{path}:{number}: value is nan")
        key, wire = condition(where)
        values.setdefault(name, {})[(key, wire)] = (value, unit, netlist)
    return values


def read_table(path):
    """table.md of a run: the limit text of each row, by the row's 'about'."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise StudyError(f"{path}: {err}") from None
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise StudyError(f"{path}: no specification table")
    limits = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != TABLE_COLUMNS:
            raise StudyError(f"{path}: {len(cells)} columns in '{line}'")
        limits[cells[0]] = parse_limit(cells[1])
    return limits


def parse_limit(text):
    """(min, max) of a limit as signoff prints it: 'at least 11', 'at most -12' or both."""
    low = re.search(rf"at least ({NUMBER})", text)
    high = re.search(rf"at most ({NUMBER})", text)
    # a stretch row that is only reported prints "no limit"
    if text.strip() == "no limit":
        return (None, None)
    if text.strip() and not (low or high):
        raise StudyError(f"unreadable limit '{text}'")
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def read_report(path, root=ROOT):
    """A signoff run's report.json with the spec/values.csv and spec/table.md beside it."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no sign-off report (run signoff run first)")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise StudyError(f"{path}: {err}") from None
    if not isinstance(report, dict) or any(key not in report for key in ("name", "verdict", "figures", "checks")):
        raise StudyError(f"{path}: no name, verdict, figures or checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise StudyError(f"{path}: no spec check with items")
    items = {item["name"]: item for item in spec["items"] if isinstance(item, dict) and "name" in item}
    folder = path.parent / "spec"
    changed = []
    for name, digest in report.get("inputs", {}).items():
        source = root / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            changed.append(name)
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime)
    return Report(path, report["name"], report["verdict"], written, report["figures"], items,
                  read_values(folder / "values.csv"), read_table(folder / "table.md"), sorted(changed))


def report_figure(report, row):
    """The row's figure in the report, which must be one of its values in values.csv."""
    value = report.figures.get(f"spec.{row.name}")
    if value is None:
        return None
    if not isinstance(value, (int, float)):
        raise StudyError(f"{report.path}: figure of {row.name} is '{value}'")
    values = [v[0] for v in report.values.get(row.name, {}).values()]
    if not any(math.isclose(value, v, rel_tol=1e-9, abs_tol=1e-15) for v in values):
        raise StudyError(f"{report.path}: figure {value:g} of {row.name} is not among its values in values.csv")
    return float(value)


def parse_sim_output(text, bench):
    """Figures of each run, failed runs and row lines, from what signoff sim prints."""
    figures, failures, rows = {}, {}, {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), ([^:]+): (.*)$", line)
        if match:
            rows[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
            continue
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, payload = line[len(bench) + 1:].split(": ", 1)
        key, wire = condition(where)
        pairs = [re.fullmatch(rf"(\w+)=({NUMBER})", piece.strip()) for piece in payload.split(",")]
        if all(pairs):
            # a nan is kept out, so it shows as missing
            figures[(key, wire)] = {pair.group(1): float(pair.group(2)) for pair in pairs
                                    if not math.isnan(float(pair.group(2)))}
        else:
            failures[(key, wire)] = payload.strip()
    return figures, failures, rows


def deck_wire(text, header_wire):
    """The wire value in effect at the end of a deck: ngspice takes the last .param, and the header sets one."""
    value = None
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".include") and "header" in lower:
            value = header_wire
        elif lower.startswith(".param"):
            match = re.search(rf"\bwire\s*=\s*({NUMBER})", lower)
            if match:
                value = float(match.group(1))
    return value


def decks_off_wire(folder, wire):
    """Decks of a run folder that end with another wire value than the one asked for."""
    wrong = []
    for path in sorted(Path(folder).rglob("*")):
        if path.suffix not in DECK_SUFFIXES or path.name in ("header.spice", "cells.spice") or not path.is_file():
            continue
        value = deck_wire(path.read_text(errors="replace"), wire)
        if value is not None and not math.isclose(value, wire):
            wrong.append((path, value))
    return wrong


# margins

def margin(value, low, high):
    """Distance to the limit in the row's unit, negative when missed; the nearer side of a band."""
    if value is None or (low is None and high is None):
        return None
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


# runs at wire = 2

def run_bench(config_path, bench, corners, wire, jobs, folder):
    out = Path(folder) / bench
    command = ["signoff", "sim", str(config_path), bench, "--corner", ",".join(corners), "--at", f"wire={wire:g}",
               "-j", str(jobs), "--out", str(out)]
    log = Path(folder) / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"wire_study: {' '.join(command)}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            sys.stderr.write(line)
        handle.write(f"exit {process.wait()}\n")
    return read_bench_run(bench, command, log, out, wire)


def read_bench_run(bench, command, log, out, wire):
    run = BenchRun(bench, command, log, out)
    try:
        text = log.read_text()
    except OSError as err:
        run.error = str(err)
        return run
    if "Not a sign-off." not in text:
        run.error = f"signoff sim did not finish, see {log}"
        return run
    run.figures, run.failures, run.rows = parse_sim_output(text, bench)
    try:
        run.values = read_values(out / "spec" / "values.csv")
        run.limits = read_table(out / "spec" / "table.md")
    except StudyError as err:
        run.error = str(err)
    run.wrong_wire = decks_off_wire(out / "spec" / bench, wire)
    return run


# document

def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def fmt(value):
    if value is None:
        return "missing"
    return f"{value:.4g}"


def fmt_margin(value):
    if value is None:
        return ""
    return f"{value:+.4g}"


def limit_text(low, high, unit):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return (" and ".join(parts) + (f" {unit}" if unit else "")) if parts else "none (reported)"


@dataclass
class Line:
    row: Row
    where: tuple
    value1: float | None
    value2: float | None
    margin1: float | None
    margin2: float | None
    run2: str
    note: str = ""


def row_limit(row, report, runs):
    """The row's limit as signoff printed it, in the sign-off run and in the wire = 2 run alike."""
    limits = []
    if row.about in report.limits:
        limits.append(report.limits[row.about])
    run = runs.get(row.bench)
    if run and row.about in run.limits:
        limits.append(run.limits[row.about])
    if not limits:
        raise StudyError(f"row {row.name}: no limit in either table.md (about '{row.about}')")
    if any(limit != limits[0] for limit in limits):
        raise StudyError(f"row {row.name}: the two runs print different limits {limits}")
    return limits[0]


def study_lines(row, report, runs, corners, wire):
    """One line for each corner (and 'at' point) of the row, with both figures and margins."""
    low, high = row_limit(row, report, runs)
    run = runs.get(row.bench)
    row_wire = float(row.at.get("wire", 1))
    wanted = [c for c in row.corners if c in corners]
    keys1 = {key for key, w in report.values.get(row.name, {}) if key[0] in wanted}
    keys2 = {key for key, w in (run.values.get(row.name, {}) if run else {}) if key[0] in wanted}
    keys = sorted(keys1 | keys2 | {(c, ()) for c in wanted if not any(k[0] == c for k in keys1 | keys2)},
                  key=lambda k: (corners.index(k[0]), k[1]))
    signed = report_figure(report, row)
    lines = []
    for key in keys:
        entry1 = report.values.get(row.name, {}).get((key, row_wire))
        value1 = entry1[0] if entry1 and signed is not None and math.isclose(row_wire, 1.0) else None
        entry2 = run.values.get(row.name, {}).get((key, wire)) if run else None
        value2 = entry2[0] if entry2 else None
        note = ""
        if not math.isclose(row_wire, 1.0):
            note = f"the row itself runs at wire = {row_wire:g}"
        if run and run.wrong_wire:
            value2 = None
            note = "its decks end at another wire value"
        elif run and (key, wire) in run.failures:
            note = run.failures[(key, wire)]
        run2 = f"{row.bench} {condition_text(key)}" + (f", {entry2[2]}" if entry2 else "") if run else ""
        lines.append(Line(row, key, value1, value2, margin(value1, low, high), margin(value2, low, high),
                          run2, note))
    return (low, high), lines


def missing_count(lines, wire1_expected):
    count = 0
    for line in lines:
        if line.value2 is None:
            count += 1
        if line.value1 is None and wire1_expected(line.row):
            count += 1
    return count


def at_study_wire(run):
    """Figures of each corner's run, none where a deck of the bench ended at another wire value."""
    if run.wrong_wire:
        return {}
    return {key[0]: figures for (key, _), figures in run.figures.items() if not key[1]}


def sweep_table(run, corners):
    """dfe_loop's loop and race margins by feedback multiplier and corner, at the study's wire."""
    by_corner = at_study_wire(run)
    multipliers = sorted({float(m) for figures in by_corner.values()
                          for name in figures for m in re.findall(r"^loop_margin_x([\d.]+)_ps$", name)})
    lines = ["| Feedback load | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    missing = 0 if multipliers else 1
    for multiplier in multipliers:
        cells = []
        for corner in corners:
            figures = by_corner.get(corner, {})
            loop = figures.get(f"loop_margin_x{multiplier:g}_ps")
            race = figures.get(f"race_margin_x{multiplier:g}_ps")
            missing += (loop is None) + (race is None)
            cells.append(f"{fmt(loop)} / {fmt(race)}")
        lines.append(f"| x{multiplier:g} | " + " | ".join(cells) + " |")
    first = [by_corner.get(corner, {}).get("first_fail_multiplier") for corner in corners]
    missing += sum(value is None for value in first)
    lines.append("| First failing multiplier | " + " | ".join(fmt(value) for value in first) + " |")
    return lines, missing


def lane_table(run, corners):
    by_corner = at_study_wire(run)
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    missing = 0
    for name, label, unit in LANE_FIGURES:
        values = [by_corner.get(c, {}).get(name) for c in corners]
        missing += sum(v is None for v in values)
        lines.append(f"| {label}{f' ({unit})' if unit else ''} | " + " | ".join(fmt(v) for v in values) + " |")
    return lines, missing


def write_document(path, config, report, runs, corners, wire, skipped, partial, started, finished):
    out = []
    missing = 0
    wire1_expected = lambda row: math.isclose(float(row.at.get("wire", 1)), 1.0)  # noqa: E731

    out += ["Generated by benches/wire_study.py (make wire-study) from the runs named below. "
            "Edit the script, not this file.", "",
            "# Wire-load study", "",
            "Every wire load of the lane is a capacitor to vss written as its value times `wire`, which is 1 in the "
            f"sign-off run. For this study every bench with corners was run again with wire = {wire:g} at each "
            "corner, and each row's figure and margin are set beside those of the sign-off run. The margin is the "
            "figure less the minimum, or the maximum less the figure, in the row's unit, so a negative margin "
            "misses the limit. For a row with both limits the nearer one counts. signoff judges both runs, and "
            "this page only reports.", ""]
    if partial:
        out += [f"This is a partial study: {partial}. Rows of other benches are not listed.", ""]
    out += ["## Runs", "",
            f"The wire = 1 figures come from `{shown(report.path)}` "
            f"of configuration {report.name}, verdict {report.verdict}. The report holds no date, so the time given "
            f"is the file's own, {report.written:%Y-%m-%d %H:%M}. Its per-corner values are those of "
            "spec/values.csv beside it.", ""]
    if report.changed_inputs:
        out += ["These inputs of that run have changed since, so their rows compare two different designs: "
                + ", ".join(f"`{name}`" for name in report.changed_inputs) + ".", ""]
    else:
        out += ["Every input that the report lists is unchanged since that run.", ""]
    example = next(iter(runs.values()), None)
    out += [f"The wire = {wire:g} figures come from `signoff sim {shown(config.path)} "
            f"BENCH --corner {','.join(corners)} --at wire={wire:g}`, one bench after another"
            + (f", finished between {started:%Y-%m-%d %H:%M} and {finished:%Y-%m-%d %H:%M}." if started else ".")
            + (f" Each bench's log is `{shown(example.log.parent)}/BENCH.log`, "
               "and each run's deck and log sit in `BENCH/spec/BENCH/CORNER_wire_N` beside it." if example else ""),
            ""]
    if skipped:
        out += ["Benches with no corners are not run, because they simulate no wire load:", ""]
        out += [f"- {name}: {reason}" for name, reason in skipped]
        out += [""]

    # failures and gaps at wire = 2
    rows = [row for row in config.rows if row.bench in runs]
    failing = []
    for row in rows:
        run = runs[row.bench]
        status, text = run.rows.get(row.name, ("not printed", ""))
        if not status.startswith("met"):
            signed = report.items.get(row.name, {}).get("status", "not in the report")
            failing.append(f"- {row.name}: {status} at wire = {wire:g}" + (f", {text}" if text else "")
                           + f" (sign-off run: {signed})")
    broken = [f"- {run.bench}: {run.error}" for run in runs.values() if run.error]
    for run in runs.values():
        for deck, value in run.wrong_wire:
            broken.append(f"- {run.bench}: `{shown(deck)}` sets wire = {value:g} after signoff's header, "
                          "so its figures are not at the study's wire and are left out")
        for (key, _), message in sorted(run.failures.items()):
            broken.append(f"- {run.bench} at {condition_text(key)}: {message}")
    out += ["## Rows missed at wire = %g" % wire, "",
            "These are signoff's own lines from the runs at wire = %g. Note that signoff sim judges a row at every "
            "corner that it is given, so a row with fewer corners of its own is judged at the others as well. The "
            "tables below give each row at its own corners only." % wire, ""]
    out += failing or ["No row is missed."]
    out += [""]
    if broken:
        out += ["These runs gave no figure or a figure at the wrong wire value:", ""] + broken + [""]

    # margins by bench
    out += ["## Margins", "",
            f"Figures and margins at wire = 1 and wire = {wire:g}. A row that runs at wire = 2 in the sign-off run "
            "has no wire = 1 figure here. The last column names the bench, corner and netlist of the run at "
            f"wire = {wire:g}. Figures of the model bench come from the statistical model, built from block runs on "
            "that netlist.", ""]
    for bench in [b for b in config.benches if b in runs]:
        bench_rows = [row for row in rows if row.bench == bench]
        if not bench_rows:
            continue
        out += [f"### {bench}", "",
                f"| Row | Corner | Limit | wire = 1 | Margin | wire = {wire:g} | Margin | Change "
                f"| Run at wire = {wire:g} |",
                "|---|---|---|---|---|---|---|---|---|"]
        notes = []
        for row in bench_rows:
            (low, high), lines = study_lines(row, report, runs, corners, wire)
            missing += missing_count(lines, wire1_expected)
            for line in lines:
                change = (line.margin2 - line.margin1) if None not in (line.margin1, line.margin2) else None
                value1 = fmt(line.value1) if wire1_expected(row) else "row at wire 2"
                out.append(f"| {row.name}{' (stretch)' if row.stretch else ''} | {condition_text(line.where)} | "
                           f"{limit_text(low, high, row.unit)} | {value1} | {fmt_margin(line.margin1)} | "
                           f"{fmt(line.value2)} | {fmt_margin(line.margin2)} | {fmt_margin(change)} | {line.run2} |")
                if line.note and line.note not in notes and "row itself" not in line.note:
                    notes.append(line.note)
        out += [""]
        if notes:
            out += [f"Runs of {bench} that gave no figure: " + "; ".join(notes) + ".", ""]

    # DFE feedback path
    if "dfe_loop" in runs:
        table, gaps = sweep_table(runs["dfe_loop"], corners)
        missing += gaps
        out += ["## DFE feedback path", "",
                f"The dfe_loop bench runs the three slicers, dfe_sel and the clock buffer at wire = {wire:g}, and "
                "multiplies the wire loads of the feedback path by 1 to 4 on top of that. Each cell gives the loop "
                "margin and the race margin of the master-slave overlap, in ps. The first failing multiplier is "
                "the bench's own figure, 0 where none failed.", ""] + table + [""]
    elif not partial:
        out += ["## DFE feedback path", "", "The configuration holds no dfe_loop bench.", ""]
        missing += 1

    # transistor lane
    if "lane" in runs:
        table, gaps = lane_table(runs["lane"], corners)
        missing += gaps
        out += ["## Transistor lane", "",
                f"The lane bench at wire = {wire:g}, with its model, training and transistor transient at each "
                "corner. Errors, bits, eyes and energy come from the transient on the schematic.", ""] + table + [""]
    elif not partial:
        out += ["## Transistor lane", "", "The configuration holds no lane bench.", ""]
        missing += 1

    missing += sum(1 for run in runs.values() if run.error)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out).rstrip() + "\n")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/cieq.toml")
    parser.add_argument("--report", default="build/signoff/cieq/report.json", help="report.json of a signoff run")
    parser.add_argument("--out", default="doc/wire_loads.md")
    parser.add_argument("--runs", default="build/wirestudy/wire2", help="folder for the signoff sim runs")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="parallel simulations of signoff sim")
    parser.add_argument("--wire", type=float, default=2.0)
    parser.add_argument("--bench", help="only these benches, with commas (a partial study)")
    parser.add_argument("--corner", help="only these corners, with commas (a partial study)")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --runs, simulate nothing")
    args = parser.parse_args(argv)

    config_path = (ROOT / args.config).resolve()
    config = load_config(config_path)
    abouts = {}
    for row in config.rows:
        if row.about in abouts:
            raise StudyError(f"rows {abouts[row.about]} and {row.name} share one 'about', which table.md names them by")
        abouts[row.about] = row.name
    report = read_report(ROOT / args.report)
    if report.name != config.name:
        raise StudyError(f"{args.report} is a run of {report.name}, not of {config.name}")

    skipped = [(name, bench["no_corners"]) for name, bench in config.benches.items() if "no_corners" in bench]
    benches = [name for name, bench in config.benches.items() if "no_corners" not in bench]
    corners = config.corners
    partial = []
    if args.bench:
        wanted = args.bench.split(",")
        unknown = [b for b in wanted if b not in benches]
        if unknown:
            raise StudyError(f"no bench with corners named {', '.join(unknown)}")
        benches = [b for b in benches if b in wanted]
        partial.append(f"benches {', '.join(benches)}")
    if args.corner:
        wanted = args.corner.split(",")
        unknown = [c for c in wanted if c not in corners]
        if unknown:
            raise StudyError(f"no corner named {', '.join(unknown)}")
        corners = [c for c in corners if c in wanted]
        partial.append(f"corners {', '.join(corners)}")

    folder = ROOT / args.runs
    folder.mkdir(parents=True, exist_ok=True)
    runs = {}
    for bench in benches:
        if args.reuse:
            runs[bench] = read_bench_run(bench, [], folder / f"{bench}.log", folder / bench, args.wire)
        else:
            runs[bench] = run_bench(config_path, bench, corners, args.wire, args.jobs, folder)

    # the runs' times from their logs, so a reused run keeps its own
    stamps = [datetime.datetime.fromtimestamp(run.log.stat().st_mtime) for run in runs.values() if run.log.is_file()]
    started, finished = (min(stamps), max(stamps)) if stamps else (None, None)

    no_bench = [row.name for row in config.rows if row.bench not in config.benches]
    if no_bench:
        skipped.append(("rows with no bench in the configuration", ", ".join(no_bench)))
    missing = write_document(ROOT / args.out, config, report, runs, corners, args.wire, skipped,
                             " and ".join(partial), started, finished)
    if missing:
        print(f"wire_study: {missing} figures missing, see {args.out}", file=sys.stderr)
        return 1
    print(f"wire_study: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as err:
        print(f"wire_study: {err}", file=sys.stderr)
        sys.exit(2)
