#!/usr/bin/env python3
# Hubeam stability bench: phase margin of the main loop at its DC operating point
#
# For each code (1, 63) and range, powerup.sp powers the whole circuit up from zero with OUT at
# 3.3 V, and loop.sp then solves the DC operating point by Newton from the power-up's last node
# voltages (as .nodeset) and takes the loop gain there by Middlebrook's double injection. The
# power-up lasts 2 us, and 4 us where Newton does not converge from the 2 us end (a 1 us
# power-up left Newton without a solution at ff and -40 C). OUT at 0.6 V starts from the 3.3 V
# case's DC solution, and from a power-up of its own only if Newton does not converge from there.
# Every record is judged by figures.py's loop-gain reading.

import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, file_margin, note  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "stability")
CODES = (1, 63)
RANGES = (0, 1)
VOUT_FIRST = 3.3
VOUT_NEXT = 0.6
POWER_UPS = (2e-6, 4e-6)

# checked after NEWTON_FAILURE, which run_deck reports as its own error
LOG_FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector|doAnalyses",
                         re.IGNORECASE)
NEWTON_FAILURE = re.compile(r"DC solution failed|could not be simulated", re.IGNORECASE)


class BenchError(Exception):
    pass


class NoConvergence(BenchError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{missing[0]} is not set; run this through signoff")
    return {name: os.environ[name] for name in names}


def read_operating_point(path):
    """Node voltages of an ngspice ASCII raw file of one operating point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    counts = [line for line in lines if line.startswith("No. Variables:")]
    if not counts or "Variables:" not in lines or "Values:" not in lines:
        raise BenchError(f"{path}: not an ASCII raw file of an operating point")
    count = int(counts[0].split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    start = lines.index("Values:") + 1
    values = []
    for index in range(count):
        fields = lines[start + index].split()
        try:
            values.append(float(fields[-1]))
        except (IndexError, ValueError):
            raise BenchError(f"{path}: value {index} reads '{lines[start + index]}'")
    voltages = {name: value for name, value in zip(names, values) if name.startswith("v(") and "#" not in name}
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    bad = [name for name, value in voltages.items() if value != value or abs(value) > 100]
    if bad:
        raise BenchError(f"{path}: {bad[0]} reads {voltages[bad[0]]}")
    return voltages


def write_case(directory, code, high, vout, nodesets, power_up_time=POWER_UPS[0]):
    bits = [1 if code >> bit & 1 else 0 for bit in range(5, -1, -1)]
    lines = [f".param b{5 - index}={bit}" for index, bit in enumerate(bits)]
    lines += [f".param hi={high}", f".param vo={vout}", f".csparam tpowerup={power_up_time:.6g}"]
    lines += [f".nodeset {name}={value:.12g}" for name, value in sorted(nodesets.items())]
    with open(os.path.join(directory, "case.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(directory, name, record, label):
    path = os.path.join(directory, record)
    if os.path.exists(path):
        os.remove(path)
    log = os.path.join(directory, f"{label}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if NEWTON_FAILURE.search(text):
        raise NoConvergence(f"{label}: Newton found no operating point (see {log})")
    for line in text.splitlines():
        if LOG_FAILURE.search(line):
            raise BenchError(f"{label}: {line.strip()} (see {log})")
    if status != 0:
        raise BenchError(f"{label}: ngspice exited with {status} (see {log})")
    if not os.path.exists(path):
        raise BenchError(f"{label}: no {record} written (see {log})")
    return path


def power_up(directory, code, high, vout, length):
    # a longer power-up repeats this one's first part, so a failed power-up is not retried
    label = f"powerup_{high}_{code}_{vout}_{length * 1e6:g}us"
    write_case(directory, code, high, vout, {}, length)
    try:
        record = run_deck(directory, "powerup", "powerup.raw", label)
    except NoConvergence:
        raise BenchError(f"{label}: the power-up found no operating point (see {os.path.join(directory, label)}.log)")
    return read_operating_point(record)


def solve_from_power_up(directory, code, high, vout):
    # the shorter power-up first, the longer one where Newton does not converge from its end
    for length in POWER_UPS:
        start = power_up(directory, code, high, vout, length)
        try:
            solution, record = loop_gain(directory, code, high, vout, start)
        except NoConvergence as error:
            if length == POWER_UPS[-1]:
                raise
            note(f"{error} after a {length * 1e6:g} us power-up; powering up for longer")
            continue
        node, change = largest_change(start, solution)
        note(f"code {code}, range {high}, OUT {vout} V: the DC solution differs from the end of the "
             f"{length * 1e6:g} us power-up by up to {change * 1e3:.3g} mV ({node})")
        return solution, record


def loop_gain(directory, code, high, vout, start):
    label = f"loop_{high}_{code}_{vout}"
    write_case(directory, code, high, vout, start)
    solution = read_operating_point(run_deck(directory, "loop", "dcop.raw", label))
    record = os.path.join(directory, f"{label}.txt")
    shutil.move(os.path.join(directory, "loop.txt"), record)
    return solution, record


def largest_change(before, after):
    common = [name for name in after if name in before]
    if not common:
        raise BenchError("the power-up and the DC solution share no node")
    name = max(common, key=lambda node: abs(after[node] - before[node]))
    return name, after[name] - before[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the Hubeam main loop at its DC operating point")
    parser.parse_args(argv)
    setting = environment()
    directory = setting["SIGNOFF_DIR"]
    for name in ("circuit.sp", "powerup.sp", "loop.sp"):
        shutil.copyfile(os.path.join(DECKS, name), os.path.join(directory, name))
    shutil.copyfile(os.path.join(ROOT, "benches", "pins.sp"), os.path.join(directory, "pins.sp"))
    with open(os.path.join(directory, "setup.sp"), "w") as handle:
        handle.write(f".include {setting['SIGNOFF_HEADER']}\n.include {setting['SIGNOFF_NETLIST']}\n"
                     f".include {os.path.join(ROOT, 'spice', 'hubeam.sp')}\n")
    note(f"stability at {setting['SIGNOFF_CORNER']}")

    records = {0: [], 1: []}
    for code in CODES:
        for high in RANGES:
            solution, record = solve_from_power_up(directory, code, high, VOUT_FIRST)
            records[high].append(record)
            try:
                _, record = loop_gain(directory, code, high, VOUT_NEXT, solution)
            except NoConvergence as error:
                note(f"{error} from OUT {VOUT_FIRST} V; starting from a power-up of its own")
                _, record = solve_from_power_up(directory, code, high, VOUT_NEXT)
            records[high].append(record)

    figures = []
    for high, label in ((0, "lo"), (1, "hi")):
        worst = None
        for path in records[high]:
            (margin, at), count = file_margin(path)
            note(f"{label} {os.path.basename(path)}: phase margin {margin:.2f} deg at {at:.4g} Hz, "
                 f"{count} unity-gain crossing(s)")
            worst = margin if worst is None else min(worst, margin)
        figures.append((f"pm_{label}_deg", worst))
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FigureError) as error:
        sys.stderr.write(f"stability.py: {error}\n")
        sys.exit(1)
