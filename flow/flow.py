#!/usr/bin/env python3
# hubeam_ctrl through the stock OpenROAD flow

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "hubeam_ctrl"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DRC_DECK = "drc/sg13g2_minimal.lydrc"

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def note(text):
    print(text, flush=True)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def count(text, path, what):
    if not re.fullmatch(r"[0-9]+", text):
        raise FlowError(f"{path}: {what} '{text}' is not a count")
    return int(text)


# Reports

def route_violations(path):
    # The router prints a count after each pass; the last one stands once routing is complete.
    text = read(path)
    counts = [match.group(1) for match in map(VIOLATIONS.search, text.splitlines()) if match]
    if not ROUTED.search(text):
        raise FlowError(f"{path}: detailed routing did not complete")
    if not counts:
        raise FlowError(f"{path}: no violation count from the detailed router")
    routing = count(counts[-1], path, "violation count")

    # check the antennas after routing
    antennas = [match.group(1) for match in map(ANTENNAS.search, text.splitlines()) if match]
    if not antennas:
        raise FlowError(f"{path}: no antenna check after routing")
    return routing, count(antennas[-1], path, "antenna count")


def drc_items(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a KLayout report database ({error})")
    root = tree.getroot()
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    found = items.findall("item")
    for item in found:
        if item.find("category") is None:
            raise FlowError(f"{path}: a DRC item without a rule")
    return [item.find("category").text.strip("'") for item in found]


def worst_slacks(path):
    slacks = {}
    for line in read(path).splitlines():
        match = SLACK.match(line)
        if not match:
            continue
        kind, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: worst {kind} slack '{text}' is not a number")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: worst {kind} slack is {text}, so no path is constrained")
        if kind in slacks:
            raise FlowError(f"{path}: more than one worst {kind} slack")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{path}: no worst {kind} slack")
    return slacks["max"], slacks["min"]


def summarise(route_log, drc_report, sta_logs):
    routing, antennas = route_violations(route_log)
    rules = drc_items(drc_report)
    note(f"detailed routing: {routing} violations, {antennas} antenna nets")
    note(f"DRC: {len(rules)} items" + (f" ({', '.join(sorted(set(rules)))})" if rules else ""))

    # take the worst of the corners
    if not sta_logs:
        raise FlowError("no corner timed")
    setup, hold = [], []
    for corner, path in sta_logs.items():
        corner_setup, corner_hold = worst_slacks(path)
        note(f"corner {corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)
    return [("violations", routing + antennas + len(rules)),
            ("setup_slack_ns", min(setup)), ("hold_slack_ns", min(hold))]


# Runs

def run(command, log, env=None, cwd=None):
    start = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}; see {log}")
    return time.time() - start


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def flow(out, flow_home, cores):
    platform = os.path.join(flow_home, "platforms", PLATFORM)
    if not os.path.isfile(os.path.join(flow_home, "Makefile")) or not os.path.isdir(platform):
        raise FlowError(f"no stock flow with the {PLATFORM} platform under {flow_home}")
    for name in ("make", "yosys", "openroad", "klayout"):
        tool(name)
    work = os.path.join(out, "orfs")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    # synthesis to the routed block
    note(f"flow: {DESIGN} from synthesis to the final report in {work}")
    seconds = run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
                   f"NUM_CORES={cores}", "finish"], os.path.join(out, "flow.log"))
    note(f"flow: done in {seconds:.0f} s")

    # The kit's deck runs without its density rules: they hold the whole chip's density after
    # chip-level fill, in windows larger than this block, and no block passes them alone.
    drc_report = os.path.join(out, "drc.lyrdb")
    note("flow: KLayout DRC of 6_final.gds")
    seconds = run(["klayout", "-zz", "-rd", f"in_gds={os.path.join(results, '6_final.gds')}",
                   "-rd", f"report_file={drc_report}", "-rd", "densityRules=false", "-rd", "threads=1",
                   "-r", os.path.join(platform, DRC_DECK)], os.path.join(out, "drc.log"))
    note(f"flow: DRC done in {seconds:.0f} s")

    # time each corner with its own Liberty alone
    sta_logs = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, HUBEAM_LIBERTY=os.path.join(platform, "lib", liberty),
                   HUBEAM_ODB=os.path.join(results, "6_final.odb"),
                   HUBEAM_SPEF=os.path.join(results, "6_final.spef"),
                   HUBEAM_SDC=os.path.join(FLOW, "hubeam_ctrl.sdc"))
        sta_logs[corner] = os.path.join(out, f"sta_{corner}.log")
        note(f"flow: OpenSTA at the {corner} corner")
        run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(FLOW, "corner_sta.tcl")],
            sta_logs[corner], env=env)

    return summarise(os.path.join(logs, "5_2_route.log"), drc_report, sta_logs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow.py", description="hubeam_ctrl through the stock OpenROAD flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("give --out or set SIGNOFF_DIR")
    try:
        os.makedirs(args.out, exist_ok=True)
        figures = flow(os.path.abspath(args.out), args.flow_home, args.cores)
    except FlowError as error:
        sys.stderr.write(f"flow.py: {error}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
