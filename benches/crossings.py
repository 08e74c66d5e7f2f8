#!/usr/bin/env python3
# Crossing runs and their report

import argparse
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

MAX_JOBS = 3
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf)$", re.IGNORECASE)
TROUBLE = re.compile(r'trouble with node "([^"]+)"', re.IGNORECASE)
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
POST_FAILURE = re.compile(r"^(Traceback|\S+\.py: )")


class CrossingError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    out: Path
    console: Path
    command: list
    started: bool = False
    log_missing: bool = False
    returncode: int = None
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    nodes: list = field(default_factory=list)
    deck_errors: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.bench} at {self.corner}"

    @property
    def stopped(self):
        return bool(self.stops or self.nodes)

    @property
    def missed_rows(self):
        return [row for row in self.rows if not row[1].startswith("met")]


def note(text):
    print(text, flush=True)


# Configuration

def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingError(f"{path}: no such configuration")
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not valid TOML ({error})")
    if "include" in config:
        raise CrossingError(f"{path}: an included file would bring corners of its own, so list every crossing here")
    corners = config.get("corner", [])
    benches = config.get("bench", [])
    if not corners:
        raise CrossingError(f"{path}: no [[corner]] entries")
    if not benches:
        raise CrossingError(f"{path}: no [[bench]] entries")
    for entry in corners + benches:
        if "name" not in entry:
            raise CrossingError(f"{path}: a [[corner]] or [[bench]] entry has no name")
    for bench in benches:
        if "deck" not in bench:
            raise CrossingError(f"{path}: bench {bench['name']} has no deck")
        if not Path(bench["deck"]).is_file():
            raise CrossingError(f"{path}: bench {bench['name']}: no deck {bench['deck']}")
    return config


def deck_title(deck):
    with open(deck, encoding="utf-8", errors="replace") as handle:
        return handle.readline().strip()


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    if row.get("corners"):
        text += " at " + " and ".join(row["corners"])
    return text


# Runs

def run_one(run):
    note(f"starting {run.label}")
    run.out.parent.mkdir(parents=True, exist_ok=True)
    begin = time.monotonic()
    try:
        with open(run.console, "w") as console:
            process = subprocess.run(run.command, stdout=console, stderr=subprocess.STDOUT)
    except OSError as error:
        run.problems.append(f"signoff could not start: {error}")
        note(f"{run.label}: could not start ({error})")
        return run
    run.started = True
    run.returncode = process.returncode
    run.seconds = time.monotonic() - begin
    collect(run)
    verdict = "stopped" if run.stopped else "ran"
    note(f"{run.label}: {verdict}, {len(run.figures)} figures, {len(run.missed_rows)} rows missed, "
         f"exit {run.returncode}, {run.seconds:.0f} s")
    return run


def collect(run):
    console = run.console.read_text(errors="replace").splitlines()
    for line in console:
        match = ROW.match(line.strip())
        if match:
            run.rows.append(match.groups())
    tail = " ".join(line.strip() for line in console[-3:])
    if run.returncode == 2:
        run.problems.append(f"signoff refused the run ({tail})")

    folder = run.out / "spec" / run.bench / run.corner
    log = folder / "run.log"
    if not log.is_file():
        run.log_missing = True
        run.problems.append(f"no ngspice log at {log}")
        return
    read_log(run, log, ngspice=True)
    post = folder / "post.log"
    if post.is_file():
        read_log(run, post, ngspice=False)

    # name an exit that nothing above explains
    if run.returncode != 0 and not (run.problems or run.stopped or run.deck_errors or run.missed_rows):
        run.problems.append(f"signoff exited {run.returncode} ({tail})")


def read_log(run, path, ngspice):
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        match = FIGURE.match(text)
        if match and NUMBER.match(match.group(2)):
            run.figures[match.group(1)] = float(match.group(2))
            continue
        for node in TROUBLE.findall(text):
            if node not in run.nodes:
                run.nodes.append(node)
        if text.startswith("error:"):
            run.deck_errors.append(text[len("error:"):].strip())
        elif ngspice and text.startswith("Error:") and text not in run.stops:
            run.stops.append(text)
        elif not ngspice and POST_FAILURE.match(text):
            run.problems.append(f"post script: {text}")


# Report

def fixed(value):
    return f"{value:.4g}"


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit} with uncommitted changes" if dirty else f"commit {commit}"


def status_cell(run):
    if not run.started:
        return "not started"
    if run.log_missing:
        return "no log"
    if run.stopped:
        return "stopped"
    if run.deck_errors:
        return "deck error"
    return "ran"


def miss_lines(run, rows):
    lines = []
    for problem in run.problems:
        lines.append(f"{run.label}: {problem}.")
    if run.stopped:
        nodes = ", ".join(f"`{node}`" for node in run.nodes) if run.nodes else "no node"
        first = run.stops[0] if run.stops else "ngspice reported trouble"
        lines.append(f"{run.label} stopped ({first}), and ngspice names {nodes}.")
    for message in run.deck_errors:
        lines.append(f"{run.label}: the deck reports \"{message}\".")
    for name, status, detail in run.missed_rows:
        row = rows.get(name, {})
        figure = row.get("figure", "").split(".", 1)[-1]
        verdict = status.split(" on ")[0]
        if figure in run.figures:
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append(f"{run.label}: {figure} is {fixed(run.figures[figure])}{unit} against {limit_text(row)} "
                         f"(row {name}, {verdict}).")
        elif run.stopped:
            lines.append(f"{run.label}: row {name} has no value.")
        else:
            lines.append(f"{run.label}: row {name} {verdict}, {detail}.")
    return lines


def write_report(path, config_path, config, runs, command, jobs, folder, tree):
    corners = [corner["name"] for corner in config["corner"]]
    rows = config.get("spec", [])
    rows_by_name = {row["name"]: row for row in rows if "name" in row}
    by_key = {(run.bench, run.corner): run for run in runs}
    out = []

    out.append("# Crossings\n")
    out.append(
        "In CI, Hubeam's corners move process, supplies and temperature together. The specification's ranges also "
        "allow them to cross, so each block's shortest testbench was run once more at the crossings below, outside CI. "
        "Every block is its schematic here, hb_core too (CI simulates its extraction), no mismatch sample was drawn, "
        "and no other testbench was run. The figures are those that the decks and their scripts print, and signoff "
        "judges every figure that a row of the configuration holds. The limits are the specification's rows, the "
        "project's device-stress rows and, for block figures, the row that the block feeds or the operating-point "
        f"range that the design holds. The results below are from {tree}.\n")
    out.append(
        f"You can repeat them with `{command}`, which runs each testbench at each crossing, {jobs} at a time, as\n")
    out.append(f"    signoff sim {config_path} BENCH --corner CROSSING --samples 0 -j 1 --out {folder}/BENCH/CROSSING\n")
    out.append(f"and keeps each run's console output in {folder}/BENCH/CROSSING.log.\n")

    out.append("## Crossings\n")
    out.append("| crossing | process | VDD (V) | VLED (V) | temperature (C) | res, cap and hbt |")
    out.append("|---|---|---|---|---|---|")
    for corner in config["corner"]:
        passives = "/".join(sorted({corner.get(kind, "typical") for kind in ("res", "cap", "hbt")}))
        vled = corner.get("params", {}).get("vled", "")
        out.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} | {vled} | "
                   f"{corner.get('temp', '')} | {passives} |")
    out.append("")

    out.append("## Results\n")
    out.append("The first line of each table says whether the run reached its end, and a figure that a run did not "
               "print is left empty. A figure followed by (missed) lies outside its limit.\n")
    for bench in config["bench"]:
        name = bench["name"]
        bench_runs = [by_key[(name, corner)] for corner in corners]
        held = {}
        for row in rows:
            figure = row.get("figure", "")
            if figure.startswith(name + "."):
                held.setdefault(figure.split(".", 1)[1], []).append(limit_text(row))
        figures = []
        for run in bench_runs:
            for figure in run.figures:
                if figure not in figures:
                    figures.append(figure)
        for figure in held:
            if figure not in figures:
                figures.append(figure)
        missed = {(run.corner, row_name) for run in bench_runs for row_name, _, _ in run.missed_rows}
        row_figure = {row["name"]: row.get("figure", "").split(".", 1)[-1] for row in rows}

        out.append(f"### {name}\n")
        out.append(f"{deck_title(bench['deck'])} ({bench['deck']}).\n")
        out.append("| figure | limit | " + " | ".join(corners) + " |")
        out.append("|---|---|" + "---|" * len(corners))
        out.append("| run | | " + " | ".join(status_cell(run) for run in bench_runs) + " |")
        for figure in figures:
            cells = []
            for run in bench_runs:
                if figure not in run.figures:
                    cells.append("")
                    continue
                text = fixed(run.figures[figure])
                if any(row_figure.get(row_name) == figure for corner, row_name in missed if corner == run.corner):
                    text += " (missed)"
                cells.append(text)
            limit = "; ".join(held.get(figure, []))
            out.append(f"| {figure} | {limit} | " + " | ".join(cells) + " |")
        out.append("")

    out.append("## Misses\n")
    misses = [line for run in runs for line in miss_lines(run, rows_by_name)]
    if misses:
        out.append("Every run that missed a row, stopped or could not be read is listed here.\n")
        out.extend(f"- {line}" for line in misses)
    else:
        out.append("No run missed a row, stopped or printed an error.")
    out.append("")

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out))


# Main

def main():
    parser = argparse.ArgumentParser(description="Run every bench of a crossing configuration at each of its corners.")
    parser.add_argument("config", help="configuration with the crossing corners and the benches")
    parser.add_argument("report", help="Markdown report to write")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    parser.add_argument("--jobs", type=int, default=2, help=f"runs side by side, 1 to {MAX_JOBS}")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--command", default="make crossings", help="command named in the report")
    args = parser.parse_args()

    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")
    try:
        config = load_config(args.config)
    except CrossingError as error:
        sys.stderr.write(f"crossings: {error}\n")
        return 2

    # check the configuration with signoff first
    signoff = shlex.split(args.signoff)
    note(f"validating {args.config}")
    try:
        check = subprocess.run(signoff + ["validate", args.config], capture_output=True, text=True)
    except OSError as error:
        sys.stderr.write(f"crossings: {args.signoff} could not start: {error}\n")
        return 1
    if check.returncode != 0:
        sys.stderr.write(f"crossings: signoff validate refused {args.config}:\n{check.stdout}{check.stderr}")
        return 1

    # note the tree that the runs see
    tree = git_state()

    # queue every bench at every crossing
    out = Path(args.out)
    runs = []
    for bench in config["bench"]:
        for corner in config["corner"]:
            folder = out / bench["name"] / corner["name"]
            command = signoff + ["sim", args.config, bench["name"], "--corner", corner["name"],
                                 "--samples", "0", "-j", "1", "--out", str(folder)]
            runs.append(Run(bench["name"], corner["name"], folder, folder.with_suffix(".log"), command))
    note(f"{len(runs)} runs, {args.jobs} at a time")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(run_one, runs))

    # write the report whatever the runs gave
    write_report(args.report, args.config, config, runs, args.command, args.jobs, args.out, tree)
    note(f"wrote {args.report}")

    broken = [run for run in runs if not run.started or run.log_missing or run.returncode == 2]
    rows_by_name = {row["name"]: row for row in config.get("spec", []) if "name" in row}
    misses = sum(len(miss_lines(run, rows_by_name)) for run in runs)
    note(f"{misses} misses listed, {len(broken)} runs that could not start or left no log")
    for run in broken:
        note(f"  {run.label}: {'; '.join(run.problems)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
