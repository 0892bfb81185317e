#!/usr/bin/env python3
"""Wire-load study: every row's margin with all wire loads doubled, against a sign-off run at wire = 1."""

import argparse
import ast
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8
LANE_FIGURES = (("errors", "PRBS7 errors", ""), ("bits", "bits compared", ""),
                ("eye_plus_mv", "eye at +h1", "mV"),
                ("eye_minus_mv", "eye at -h1", "mV"),
                ("energy_pj", "energy", "pJ/bit"))
DECK_SUFFIXES = (".sp", ".cir", ".spice", ".net")
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
MORE = re.compile(r"\s+and (\d+) more$")

# ngspice processes that one run of a bench starts at once (block runs, the code-step decks)
RUN_CORES = {"lane": 3, "model": 3, "fe_ctle": 3, "code_step": 2}
# inputs of a command bench beyond its cells, the configuration and the Python that its script imports
COMMAND_TREES = ("benches", "model", "rtl")
COMMAND_FILES = ("requirements.txt",)
IMPORT_BASES = ("", "benches")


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
    settings: list = field(default_factory=list)
    specs: list = field(default_factory=list)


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
    folder: Path = None
    run: str = ""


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
    wheres: dict = field(default_factory=dict)
    more: dict = field(default_factory=dict)
    corners: list | None = None
    error: str = ""

    def fail(self, message):
        self.error = f"{self.error}; {message}" if self.error else message


# configuration

def load_config(path, root=ROOT):
    """Corners, benches and rows of a configuration and the files it includes."""
    path = Path(path)
    data = _read_toml(path)
    corners, benches, rows = [], {}, []
    settings = [{key: value for key, value in data.items() if key not in ("bench", "spec", "fault", "include")}]
    specs = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(root / include, root)
        corners += part.corners
        benches.update(part.benches)
        rows += part.rows
        settings += part.settings
        specs += part.specs
    corners += [corner["name"] for corner in data.get("corner", [])]
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    for spec in data.get("spec", []):
        rows.append(_row(spec))
    for row in rows:
        if not row.corners:
            row.corners = corners
    return Config(path, data.get("name", path.stem), corners, benches, rows, settings, specs)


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
                  read_values(folder / "values.csv"), read_table(folder / "table.md"), sorted(changed), folder)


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
    """Figures of each run, failed runs, row lines, and for each run the 'where' that signoff printed and
    the count of figures that it left off its line."""
    figures, failures, rows, wheres, more = {}, {}, {}, {}, {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), ([^:]+): (.*)$", line)
        if match:
            rows[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
            continue
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, payload = line[len(bench) + 1:].split(": ", 1)
        key, wire = condition(where)
        wheres[(key, wire)] = where.strip()

        # signoff sim cuts a long line short with "and N more"; the rest is in the run's command.log
        payload = payload.strip()
        cut = MORE.search(payload)
        if cut:
            payload = payload[:cut.start()]
        pairs = [re.fullmatch(rf"(\w+)=({NUMBER})", piece.strip()) for piece in payload.split(",")]
        if all(pairs):
            # a nan is kept out, so it shows as missing
            figures[(key, wire)] = {pair.group(1): float(pair.group(2)) for pair in pairs
                                    if not math.isnan(float(pair.group(2)))}
            if cut:
                more[(key, wire)] = (int(cut.group(1)), len(pairs))
        else:
            failures[(key, wire)] = payload
    return figures, failures, rows, wheres, more


def read_command_log(path):
    """Figures that a command bench printed as 'name = number' in its command.log, and its last other line.

    A name printed twice with two values is refused, because no single figure can stand for it."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise StudyError(f"{path}: {err}") from None
    figures, last = {}, ""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            if line.strip():
                last = line.strip()
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures and not (figures[name] == value or math.isnan(value) and math.isnan(figures[name])):
            raise StudyError(f"{path}: {name} printed as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures, last


def run_folders(folder, corners):
    """Run folders of one bench under spec/, by condition: 'ff_cold_temp_105_vdd_0.665_wire_2.0' is ff_cold
    with temp 105, vdd 0.665 and wire 2."""
    found = {}
    folder = Path(folder)
    if not folder.is_dir():
        return found
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        for corner in sorted(corners, key=len, reverse=True):
            if path.name != corner and not path.name.startswith(corner + "_"):
                continue
            rest = path.name[len(corner):]
            pairs = re.findall(rf"_([A-Za-z]\w*?)_({NUMBER})(?=_|$)", rest)
            if "".join(f"_{name}_{value}" for name, value in pairs) != rest:
                continue
            params = {name: float(value) for name, value in pairs}
            key = (corner, tuple(sorted((k, v) for k, v in params.items() if k != "wire")))
            found[(key, params.get("wire", 1.0))] = path
            break
    return found


def complete_figures(run, corners):
    """Fill in each line that signoff sim cut short from the run's own command.log, which must agree with
    every figure on the line and hold exactly the count that the line gives."""
    folders = run_folders(run.folder / "spec" / run.bench, corners) if run.more else {}
    for condition_key, (extra, count) in sorted(run.more.items()):
        where = condition_text(condition_key[0])
        path = folders.get(condition_key)
        if path is None or not (path / "command.log").is_file():
            run.fail(f"the line of {where} is cut short and its run has no command.log")
            continue
        try:
            logged, _ = read_command_log(path / "command.log")
        except StudyError as err:
            run.fail(str(err))
            continue
        printed = run.figures[condition_key]
        wrong = [name for name, value in printed.items()
                 if name not in logged or not math.isclose(value, logged[name], rel_tol=1e-4, abs_tol=1e-12)]
        if wrong:
            run.fail(f"{shown(path / 'command.log')} disagrees with the printed line on {', '.join(wrong)}")
        elif len(logged) != count + extra:
            run.fail(f"{shown(path / 'command.log')} holds {len(logged)} figures, the line {count} and "
                     f"{extra} more")
        else:
            run.figures[condition_key] = {name: value for name, value in logged.items() if not math.isnan(value)}


def logged_runs(spec_folder, bench, corners):
    """Figures of each run of a command bench from its command.log, or the run's last line where it printed
    none; empty for a deck bench."""
    runs = {}
    for condition_key, path in run_folders(Path(spec_folder) / bench, corners).items():
        if not (path / "command.log").is_file():
            continue
        try:
            figures, last = read_command_log(path / "command.log")
        except StudyError as err:
            runs[condition_key] = str(err)
            continue
        runs[condition_key] = {k: v for k, v in figures.items() if not math.isnan(v)} if figures else last
    return runs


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

def run_bench(config_path, bench, corners, wire, jobs, folder, all_corners=None):
    out = Path(folder) / bench
    command = ["signoff", "sim", str(config_path), bench, "--corner", ",".join(corners), "--at", f"wire={wire:g}",
               "-j", str(jobs), "--out", str(out)]
    log = Path(folder) / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
        code = process.wait()
        handle.write(f"exit {code}\n")
    return read_bench_run(bench, command, log, out, wire, all_corners or corners)


def log_complete(text):
    """signoff sim ran to its end: its closing line, then the exit line that run_bench writes."""
    lines = text.rstrip("\n").splitlines()
    return "Not a sign-off." in text and bool(lines) and re.fullmatch(r"exit -?\d+", lines[-1]) is not None


def logged_corners(text):
    """Corners of the signoff sim command on a log's first line, None where it names none."""
    first = text.splitlines()[0] if text else ""
    match = re.search(r"\s--corner\s+(\S+)", first) if first.startswith("$ ") else None
    return match.group(1).split(",") if match else None


def read_bench_run(bench, command, log, out, wire, corners=()):
    run = BenchRun(bench, command, log, out)
    try:
        text = log.read_text()
    except OSError as err:
        run.error = str(err)
        return run
    if "Not a sign-off." not in text:
        run.error = f"signoff sim did not finish, see {log}"
        return run
    run.corners = logged_corners(text)
    run.figures, run.failures, run.rows, run.wheres, run.more = parse_sim_output(text, bench)
    complete_figures(run, corners)
    try:
        run.values = read_values(out / "spec" / "values.csv")
        run.limits = read_table(out / "spec" / "table.md")
    except StudyError as err:
        run.fail(str(err))
    run.wrong_wire = decks_off_wire(out / "spec" / bench, wire)
    return run


# resuming

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def bench_inputs(config, bench, root=ROOT):
    """Files whose change can move a bench's figures, by path from the root, with their digests.

    Every cell counts for each bench, and so does the configuration apart from other benches, their rows
    and the faults. A deck bench adds its deck and the files it includes from the project. A command bench
    adds its script, the project's Python that the script imports, every other file of the bench, model and
    RTL folders (data and decks that it may read) and the requirements."""
    own = {"settings": config.settings, "bench": config.benches[bench],
           "rows": [spec for spec in config.specs if str(spec.get("figure", "")).split(".", 1)[0] == bench]}
    files = set((root / "cells").glob("*.sp"))
    entry = config.benches[bench]
    if "deck" in entry:
        deck = root / entry["deck"]
        files.add(deck)
        if deck.is_file():
            for line in deck.read_text(errors="replace").splitlines():
                match = re.match(r"\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
                if match and not match.group(1).startswith(("$", "/")):
                    files.add((deck.parent / match.group(1)).resolve())
    commands = [entry[key] for key in ("command", "post") if key in entry]
    if commands:
        scripts = [root / word for command in commands for word in command.split()
                   if not word.startswith("-") and (root / word).is_file()]
        files.update(scripts)
        files.update(python_closure([script for script in scripts if script.suffix == ".py"], root))
        for tree in COMMAND_TREES:
            files.update(path for path in (root / tree).rglob("*")
                         if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".py")
        files.update(root / name for name in COMMAND_FILES)
    inputs = {"configuration": hashlib.sha256(json.dumps(own, sort_keys=True, default=str).encode()).hexdigest()}
    for path in sorted(Path(f).resolve() for f in files):
        name = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
        inputs[name] = digest(path) if path.is_file() else "absent"
    return inputs


def module_files(name, bases):
    """Project files of a dotted module name: each package's __init__.py on the way and the module itself."""
    parts = name.split(".")
    for base in bases:
        found = []
        for depth in range(1, len(parts) + 1):
            stem = base.joinpath(*parts[:depth])
            if (stem / "__init__.py").is_file():
                found.append(stem / "__init__.py")
            elif stem.with_suffix(".py").is_file() and depth == len(parts):
                found.append(stem.with_suffix(".py"))
            else:
                break
        else:
            return found
        if found and depth > 1:
            return found
    return []


def python_closure(scripts, root=ROOT):
    """Every project Python file that the scripts import, at any depth and from inside functions as well."""
    bases = [root / base for base in IMPORT_BASES]
    seen, todo = set(), [Path(script).resolve() for script in scripts]
    while todo:
        path = todo.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        try:
            tree = ast.parse(path.read_text(errors="replace"), str(path))
        except SyntaxError as err:
            raise StudyError(f"{path}: {err}") from None
        here = [path.parent] + bases
        for node in ast.walk(tree):
            names = []
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                package = node.module or ""
                if node.level:
                    anchor = path.parent
                    for _ in range(node.level - 1):
                        anchor = anchor.parent
                    package = ".".join(anchor.relative_to(root).parts + ((package,) if package else ()))
                names = [package] + [f"{package}.{alias.name}" if package else alias.name for alias in node.names]
            for name in names:
                if name:
                    todo += [found.resolve() for found in module_files(name, here)]
    return seen


def tool_versions():
    versions = {"PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    for tool in (["signoff", "--version"], ["ngspice", "--version"]):
        try:
            result = subprocess.run(tool, capture_output=True, text=True, timeout=60)
            # ngspice opens its banner with a row of stars, so take the first line that names a version
            versions[tool[0]] = next((line.strip("* ") for line in result.stdout.splitlines()
                                      if re.search(r"\d", line)), "")
        except (OSError, subprocess.SubprocessError) as err:
            raise StudyError(f"{tool[0]} does not answer --version: {err}") from None
    return versions


def stamp_path(folder, bench):
    return Path(folder) / f"{bench}.inputs.json"


def stamp(bench, corners, wire, inputs, tools):
    return {"bench": bench, "corners": list(corners), "wire": wire, "tools": tools, "inputs": inputs}


def reuse_reason(folder, bench, wanted):
    """Why the bench's last run can't stand, or '' when its log is complete and its inputs are unchanged."""
    log = Path(folder) / f"{bench}.log"
    if not log.is_file():
        return "no log"
    if not log_complete(log.read_text(errors="replace")):
        return "its log is incomplete"
    try:
        kept = json.loads(stamp_path(folder, bench).read_text())
    except (OSError, json.JSONDecodeError):
        return "no record of its inputs"
    if not isinstance(kept, dict):
        return "its record of inputs is unreadable"
    for name in ("bench", "corners", "wire", "tools"):
        if kept.get(name) != wanted[name]:
            return f"its {name} changed"
    old, new = kept.get("inputs", {}), wanted["inputs"]
    changed = sorted(name for name in set(old) | set(new) if old.get(name) != new.get(name))
    if changed:
        more = f" and {len(changed) - 5} more" if len(changed) > 5 else ""
        return "inputs changed: " + ", ".join(changed[:5]) + more
    return ""


@dataclass
class Plan:
    bench: str
    sim_jobs: int
    cores: int
    minutes: float
    stamp: dict


def plan_bench(config, bench, corners, wire, jobs, tools):
    per_run = RUN_CORES.get(bench, 1)
    sim_jobs = max(1, min(len(corners), jobs // per_run))
    return Plan(bench, sim_jobs, min(jobs, sim_jobs * per_run), float(config.benches[bench].get("minutes", 10)),
                stamp(bench, corners, wire, bench_inputs(config, bench), tools))


def run_plans(config_path, plans, corners, all_corners, wire, jobs, folder, say=print):
    """Runs the benches with at most jobs cores busy, the longest first, and records each one's inputs
    once its log is complete."""
    runs, pending, running, free = {}, sorted(plans, key=lambda plan: -plan.minutes), {}, jobs
    with ThreadPoolExecutor(max(1, len(plans))) as pool:
        while pending or running:
            # longest first; a shorter bench takes the cores that the next in turn can't use yet
            for plan in list(pending):
                if plan.cores > free:
                    continue
                pending.remove(plan)
                free -= plan.cores
                stamp_path(folder, plan.bench).unlink(missing_ok=True)
                say(f"wire_study: run {plan.bench} at {','.join(corners)}, signoff sim -j {plan.sim_jobs}, "
                    f"{plan.cores} core{'s' if plan.cores != 1 else ''}")
                started = time.monotonic()
                future = pool.submit(run_bench, config_path, plan.bench, corners, wire, plan.sim_jobs, folder,
                                     all_corners)
                running[future] = (plan, started)
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in done:
                plan, started = running.pop(future)
                free += plan.cores
                try:
                    run = future.result()
                except (OSError, subprocess.SubprocessError) as err:
                    run = BenchRun(plan.bench, [], Path(folder) / f"{plan.bench}.log", Path(folder) / plan.bench,
                                   error=f"signoff sim did not start: {err}")
                runs[plan.bench] = run
                complete = run.log.is_file() and log_complete(run.log.read_text(errors="replace"))
                if complete:
                    stamp_path(folder, plan.bench).write_text(json.dumps(plan.stamp, indent=1) + "\n")
                say(f"wire_study: {plan.bench} done in {time.monotonic() - started:.0f} s"
                    + ("" if complete else ", its log is incomplete"))
    return runs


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
    logged1: bool = False
    logged2: bool = False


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


def at_matches(row, params):
    """A run's parameters other than wire are one of the row's 'at' points."""
    at = {name: value if isinstance(value, list) else [value] for name, value in row.at.items() if name != "wire"}
    params = dict(params)
    if set(params) != set(at):
        return False
    try:
        return all(any(math.isclose(params[name], float(value)) for value in at[name]) for name in at)
    except (TypeError, ValueError):
        return False


def study_lines(row, report, runs, corners, wire, logged1=None):
    """One line for each corner (and 'at' point) of the row, with both figures and margins.

    signoff leaves a row out of values.csv once any of its runs gave no value, so for a row that is not in
    the file at all the figure is taken from its run's own printed figures, marked as logged."""
    low, high = row_limit(row, report, runs)
    run = runs.get(row.bench)
    logged1 = logged1 or {}
    row_wire = float(row.at.get("wire", 1))
    wanted = [c for c in row.corners if c in corners]
    keys1 = {key for key, w in report.values.get(row.name, {}) if key[0] in wanted}
    keys2 = {key for key, w in (run.values.get(row.name, {}) if run else {}) if key[0] in wanted}
    printed = {key for key, w in list(logged1) + list(run.figures if run else {})
               if key[0] in wanted and at_matches(row, key[1])}
    known = keys1 | keys2 | printed
    keys = sorted(known | {(c, ()) for c in wanted if not any(k[0] == c for k in known)},
                  key=lambda k: (corners.index(k[0]), k[1]))
    signed = report_figure(report, row)
    lines = []
    for key in keys:
        entry1 = report.values.get(row.name, {}).get((key, row_wire))
        value1 = entry1[0] if entry1 and signed is not None and math.isclose(row_wire, 1.0) else None
        from_log1 = logged1.get((key, row_wire))
        logged_value1 = from_log1.get(row.figure) if isinstance(from_log1, dict) else None
        if row.name not in report.values and logged_value1 is not None and math.isclose(row_wire, 1.0):
            value1 = logged_value1
        entry2 = run.values.get(row.name, {}).get((key, wire)) if run else None
        value2 = entry2[0] if entry2 else None
        logged_value2 = run.figures.get((key, wire), {}).get(row.figure) if run else None
        if run and row.name not in run.values and logged_value2 is not None:
            value2 = logged_value2
        note = ""
        if not math.isclose(row_wire, 1.0):
            note = f"the row itself runs at wire = {row_wire:g}"
        if run and run.wrong_wire:
            value2 = None
            note = "its decks end at another wire value"
        elif run and (key, wire) in run.failures:
            note = run.failures[(key, wire)]
        elif run and run.corners is not None and key[0] not in run.corners:
            note = "not run at this corner"
        run2 = f"{row.bench} {condition_text(key)}" + (f", {entry2[2]}" if entry2 else "") if run else ""
        lines.append(Line(row, key, value1, value2, margin(value1, low, high), margin(value2, low, high),
                          run2, note, logged1=value1 is not None and entry1 is None,
                          logged2=value2 is not None and entry2 is None))
    return (low, high), lines


def missing_count(lines, wire1_expected):
    count = 0
    for line in lines:
        if line.value2 is None:
            count += 1
        if line.value1 is None and wire1_expected(line.row):
            count += 1
    return count


def signoff_where(text):
    """The condition at which signoff's row line puts the worst value: '... (at least 11) at tt wire=2.0; ...'."""
    found = re.findall(rf"\bat ([A-Za-z]\w*(?: \w+={NUMBER})*)(?=;|$)", text)
    if not found:
        return None
    try:
        return condition(found[-1])
    except StudyError:
        return None


def missed_rows(rows, report, runs, corners, wire, logged1):
    """Rows missed at wire = 2 at their own corners, each with its figure, and rows that gave no figure there.

    A row that signoff itself calls missed at one of the row's own conditions is listed as well, even where
    the margin here holds, so that no miss of signoff's is dropped."""
    missed, blank = [], []
    for row in rows:
        run = runs[row.bench]
        (low, high), lines = study_lines(row, report, runs, corners, wire, logged1.get(row.bench))
        unit = f" {row.unit}" if row.unit else ""
        stretch = " (stretch)" if row.stretch else ""
        signed = report.items.get(row.name, {}).get("status", "not in the report")
        own = {(line.where, wire) for line in lines}
        listed = False
        for line in lines:
            if line.margin2 is not None and line.margin2 < 0:
                before = (f"at wire = 1 {fmt(line.value1)}{unit}{' (log)' if line.logged1 else ''}, "
                          f"margin {fmt_margin(line.margin1)}" if line.value1 is not None
                          else f"sign-off run: {signed}")
                missed.append(f"- {row.name}{stretch} at {condition_text(line.where)}: {fmt(line.value2)}{unit}"
                              f"{' (log)' if line.logged2 else ''} "
                              f"({limit_text(low, high, row.unit)}), margin {fmt_margin(line.margin2)}; {before}")
                listed = True
            elif line.value2 is None:
                blank.append(f"- {row.name} at {condition_text(line.where)}"
                             + (f": {line.note}" if line.note else ""))
        status, text = run.rows.get(row.name, ("not printed", ""))
        if status.startswith("missed") and not listed:
            where = signoff_where(text)
            if where is None or where in own:
                missed.append(f"- {row.name}{stretch}: {status} at wire = {wire:g}, {text}")
        elif not status.startswith(("met", "missed", "measured")) and not any(line.value2 is None for line in lines):
            blank.append(f"- {row.name}: {status} at wire = {wire:g}" + (f", {text}" if text else ""))
    return missed, blank


def at_study_wire(run):
    """Figures of each corner's run, none where a deck of the bench ended at another wire value."""
    if run.wrong_wire:
        return {}
    return {key[0]: figures for (key, _), figures in run.figures.items() if not key[1]}


def sweep_table(run, corners):
    """dfe_loop's loop and race margins at each feedback multiplier, a line for each corner, with the first
    multiplier at which the loop fails. The bench's own first_fail_multiplier must agree with its margins."""
    by_corner = at_study_wire(run)
    multipliers = sorted({float(m) for figures in by_corner.values()
                          for name in figures for m in re.findall(r"^loop_margin_x([\d.]+)_ps$", name)})
    lines = ["| Corner | " + " | ".join(f"x{m:g}" for m in multipliers) + " | Loop first fails at |",
             "|---|" + "---|" * (len(multipliers) + 1)]
    missing = 0 if multipliers else 1
    problems = []
    for corner in corners:
        figures = by_corner.get(corner, {})
        cells, failed_at, complete = [], None, True
        for multiplier in multipliers:
            loop = figures.get(f"loop_margin_x{multiplier:g}_ps")
            race = figures.get(f"race_margin_x{multiplier:g}_ps")
            errors = figures.get(f"errors_x{multiplier:g}")
            missing += (loop is None) + (race is None)
            complete = complete and None not in (loop, race)
            cell = f"{fmt(loop)} / {fmt(race)}"
            if errors:
                cell += f", {errors:g} errors"
            cells.append(cell)
            fails = (loop is not None and loop < 0) or (race is not None and race < 0) or bool(errors)
            if fails and failed_at is None:
                failed_at = multiplier
        first = figures.get("first_fail_multiplier")
        if first is None:
            missing += 1
            verdict = "missing"
        else:
            verdict = f"x{first:g}" if first else f"none up to x{max(multipliers, default=0):g}"
            if complete and (failed_at or 0) != first:
                missing += 1
                problems.append(f"at {corner} the bench gives {first:g} as its first failing multiplier, "
                                f"its margins {failed_at or 0:g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {verdict} |")
    return lines, missing, problems


def lane_table(run, corners, logged1, wire):
    """The transistor lane's errors, bits, eyes and energy at each corner, at wire = 1 above wire = 2."""
    by_corner = at_study_wire(run)
    header = [f"{label} ({unit})" if unit else label for _, label, unit in LANE_FIGURES]
    lines = ["| Corner | Wire | " + " | ".join(header) + " |", "|---|---|" + "---|" * len(LANE_FIGURES)]
    missing, notes = 0, []
    for corner in corners:
        first = logged1.get(((corner, ()), 1.0))
        second = by_corner.get(corner)
        for label, figures in (("1", first), (f"{wire:g}", second)):
            if isinstance(figures, str):
                notes.append(f"wire = {label} at {corner}: {figures}")
                figures = {}
            values = [(figures or {}).get(name) for name, _, _ in LANE_FIGURES]
            missing += sum(v is None for v in values)
            lines.append(f"| {corner} | {label} | " + " | ".join(fmt(v) for v in values) + " |")
    return lines, missing, notes


def write_document(path, config, report, runs, corners, wire, skipped, partial, started, finished, jobs=None):
    out = []
    missing = 0
    wire1_expected = lambda row: math.isclose(float(row.at.get("wire", 1)), 1.0)  # noqa: E731
    logged1 = {bench: logged_runs(report.folder, bench, config.corners) for bench in runs} if report.folder else {}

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
            f"of configuration {report.name}, verdict {report.verdict}"
            + (f", made by {report.run}" if report.run else "") + ". The report holds no date, so the time given "
            f"is the file's own, {report.written:%Y-%m-%d %H:%M}. Its per-corner values are those of "
            "spec/values.csv beside it, and where signoff left a row out of that file because one of its runs "
            "gave no value, the figures that each run of a command bench printed in its own command.log.", ""]
    if report.changed_inputs:
        out += ["These inputs of that run have changed since, so their rows compare two different designs: "
                + ", ".join(f"`{name}`" for name in report.changed_inputs) + ".", ""]
    else:
        out += ["Every input that the report lists is unchanged since that run.", ""]
    example = next(iter(runs.values()), None)
    out += [f"The wire = {wire:g} figures come from `signoff sim {shown(config.path)} "
            f"BENCH --corner {','.join(corners)} --at wire={wire:g}`"
            + (f", run side by side on up to {jobs} cores" if jobs else "")
            + (f", finished between {started:%Y-%m-%d %H:%M} and {finished:%Y-%m-%d %H:%M}." if started else ".")
            + (f" Each bench's log is `{shown(example.log.parent)}/BENCH.log`, "
               "and each run's deck and log sit in `BENCH/spec/BENCH/CORNER_wire_N` beside it." if example else ""),
            ""]
    fewer = [f"{run.bench} at {', '.join(run.corners)}" for run in runs.values()
             if run.corners is not None and set(corners) - set(run.corners)]
    if fewer:
        out += ["These benches were run at fewer corners: " + "; ".join(fewer) + ".", ""]
    if skipped:
        out += ["Benches with no corners are not run, because they simulate no wire load:", ""]
        out += [f"- {name}: {reason}" for name, reason in skipped]
        out += [""]

    # failures and gaps at wire = 2
    rows = [row for row in config.rows if row.bench in runs]
    failing, blank = missed_rows(rows, report, runs, corners, wire, logged1)
    broken = [f"- {run.bench}: {run.error}" for run in runs.values() if run.error]
    for run in runs.values():
        for deck, value in run.wrong_wire:
            broken.append(f"- {run.bench}: `{shown(deck)}` sets wire = {value:g} after signoff's header, "
                          "so its figures are not at the study's wire and are left out")
        for (key, _), message in sorted(run.failures.items()):
            broken.append(f"- {run.bench} at {condition_text(key)}: {message}")
    out += [f"## Rows missed at wire = {wire:g}", "",
            f"Each row is judged here at its own corners only, with its figure and margin at wire = {wire:g} and "
            "at wire = 1. signoff sim judges a row at every corner that it is given, so its own verdict on a row "
            "with fewer corners, such as a channel row, does not count here. A row that signoff calls missed at "
            "one of the row's own corners is listed in signoff's words.", ""]
    out += failing or ["No row is missed at its own corners."]
    out += [""]
    if blank:
        out += [f"These rows gave no figure at wire = {wire:g} at one of their own corners:", ""] + blank + [""]
    if broken:
        out += ["These runs gave no figure or a figure at the wrong wire value:", ""] + broken + [""]

    # margins by bench
    out += ["## Margins", "",
            f"Figures and margins at wire = 1 and wire = {wire:g}. A row that runs at wire = 2 in the sign-off run "
            "has no wire = 1 figure here. The last column names the bench, corner and netlist of the run at "
            f"wire = {wire:g}. Figures of the model bench come from the statistical model, built from block runs on "
            "that netlist. A figure marked (log) is the one that its run printed in its command.log, because "
            "signoff left the row out of values.csv.", ""]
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
            (low, high), lines = study_lines(row, report, runs, corners, wire, logged1.get(bench))
            missing += missing_count(lines, wire1_expected)
            for line in lines:
                change = (line.margin2 - line.margin1) if None not in (line.margin1, line.margin2) else None
                value1 = (fmt(line.value1) + (" (log)" if line.logged1 else "")) if wire1_expected(row) \
                    else f"row at wire {float(row.at['wire']):g}"
                value2 = fmt(line.value2) + (" (log)" if line.logged2 else "")
                out.append(f"| {row.name}{' (stretch)' if row.stretch else ''} | {condition_text(line.where)} | "
                           f"{limit_text(low, high, row.unit)} | {value1} | {fmt_margin(line.margin1)} | "
                           f"{value2} | {fmt_margin(line.margin2)} | {fmt_margin(change)} | {line.run2} |")
                if line.note and line.note not in notes and "row itself" not in line.note:
                    notes.append(line.note)
        out += [""]
        if notes:
            out += [f"Runs of {bench} that gave no figure: " + "; ".join(notes) + ".", ""]

    # DFE feedback path
    if "dfe_loop" in runs:
        table, gaps, problems = sweep_table(runs["dfe_loop"], corners)
        missing += gaps
        out += ["## DFE feedback path", "",
                f"The dfe_loop bench runs the three slicers, dfe_sel and the clock buffer at wire = {wire:g}, and "
                "multiplies the wire loads of the feedback path (qp, qm and the select wire in dfe_sel) by 1 to 4 "
                "on top of that, so x2 is four times the sign-off load. Each cell gives the loop margin and the "
                "race margin of the master-slave overlap in ps, and the bit errors where there are any. A loop "
                "margin of -125 ps (one UI) means that the select did not settle within two UI. The last column "
                "is the first multiplier at which the loop margin, the race margin or the bits fail, from the "
                "bench's own first_fail_multiplier, which agrees with the margins beside it.", ""] + table + [""]
        if problems:
            out += ["The bench's first failing multiplier disagrees with its margins: " + "; ".join(problems) + ".",
                    ""]
    elif not partial:
        out += ["## DFE feedback path", "", "The configuration holds no dfe_loop bench.", ""]
        missing += 1

    # transistor lane
    if "lane" in runs:
        table, gaps, notes = lane_table(runs["lane"], corners, logged1.get("lane", {}), wire)
        missing += gaps
        out += ["## Transistor lane", "",
                f"The lane bench at wire = 1 in the sign-off run and at wire = {wire:g} here, each with its own model, "
                "training and transistor transient at each corner. Errors, bits, eyes (the conditional eye height "
                "at each DFE slicer input, differential) and energy per bit come from the transient on the "
                "schematic. The wire = 1 figures are those that each run printed in its command.log.", ""]
        out += table + [""]
        if notes:
            out += ["Runs of the lane that gave no figure:", ""] + [f"- {note}" for note in notes] + [""]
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
    parser.add_argument("--report-run", default="",
                        help="words naming the run that made the report, for the page")
    parser.add_argument("--out", default="doc/wire_loads.md")
    parser.add_argument("--runs", default="build/wirestudy/wire2", help="folder for the signoff sim runs")
    parser.add_argument("-j", "--jobs", type=int, default=4,
                        help="cores to fill: benches run side by side, each with signoff sim -j to suit")
    parser.add_argument("--wire", type=float, default=2.0)
    parser.add_argument("--bench", help="only these benches, with commas (a partial study)")
    parser.add_argument("--corner", help="only these corners, with commas (a partial study)")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --runs, simulate nothing")
    parser.add_argument("--fresh", action="store_true", help="run every bench again, complete or not")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise StudyError("-j must be 1 or more")

    config_path = (ROOT / args.config).resolve()
    config = load_config(config_path)
    abouts = {}
    for row in config.rows:
        if row.about in abouts:
            raise StudyError(f"rows {abouts[row.about]} and {row.name} share one 'about', which table.md names them by")
        abouts[row.about] = row.name
    report = read_report(ROOT / args.report)
    report.run = args.report_run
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
    runs, plans = {}, []
    tools = None if args.reuse else tool_versions()
    for bench in benches:
        if args.reuse:
            print(f"wire_study: reuse {bench} as it stands, inputs not compared")
        else:
            plan = plan_bench(config, bench, corners, args.wire, args.jobs, tools)
            reason = "--fresh" if args.fresh else reuse_reason(folder, bench, plan.stamp)
            if reason:
                print(f"wire_study: will run {bench} ({reason})")
                plans.append(plan)
                continue
            print(f"wire_study: reuse {bench} (log complete, inputs unchanged)")
        runs[bench] = read_bench_run(bench, [], folder / f"{bench}.log", folder / bench, args.wire, config.corners)
    sys.stdout.flush()
    if plans:
        runs.update(run_plans(config_path, plans, corners, config.corners, args.wire, args.jobs, folder,
                              say=lambda text: print(text, flush=True)))

    # the runs' times from their logs, so a reused run keeps its own
    stamps = [datetime.datetime.fromtimestamp(run.log.stat().st_mtime) for run in runs.values() if run.log.is_file()]
    started, finished = (min(stamps), max(stamps)) if stamps else (None, None)

    no_bench = [row.name for row in config.rows if row.bench not in config.benches]
    if no_bench:
        skipped.append(("rows with no bench in the configuration", ", ".join(no_bench)))
    missing = write_document(ROOT / args.out, config, report, runs, corners, args.wire, skipped,
                             " and ".join(partial), started, finished, None if args.reuse else args.jobs)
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
