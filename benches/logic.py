#!/usr/bin/env python3
# Logic bench of the slot control

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "hubeam_ctrl.sv")
MODEL = os.path.join(ROOT, "model", "hubeam.sv")
BENCH = os.path.join(ROOT, "benches", "logic", "hubeam_ctrl_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "hubeam_ctrl_reset_tb.sv")
FAIL_LINE = re.compile(r"^FAIL\b")


class LogicError(Exception):
    pass


# Each bench ends on one record line: its top name, then two counts. The first count
# (checks, samples) must be above zero, and the second must equal the FAIL lines printed.
RECORDS = {
    "hubeam_ctrl_tb": ("checks", "failures"),
    "hubeam_ctrl_reset_tb": ("samples", "unknown"),
}


def note(text):
    print(text, flush=True)


def parse_record(top, text):
    total_name, count_name = RECORDS[top]
    prefix = f"{top} done:"
    pattern = re.compile(rf"^{re.escape(prefix)} {total_name} = (\d+), {count_name} = (\d+)$")

    # find the record
    lines = text.splitlines()
    records = [line.strip() for line in lines if line.strip().startswith(prefix)]
    if not records:
        raise LogicError(f"{top}: no final record ('{prefix} ...'), so the bench did not finish")
    if len(records) > 1:
        raise LogicError(f"{top}: {len(records)} final records where one is expected")
    match = pattern.match(records[0])
    if not match:
        raise LogicError(f"{top}: cannot read the final record '{records[0]}'")
    total, count = int(match.group(1)), int(match.group(2))

    # cross-check the counts
    if total == 0:
        raise LogicError(f"{top}: {total_name} = 0, so nothing was checked")
    printed = sum(1 for line in lines if FAIL_LINE.match(line))
    if printed != count:
        raise LogicError(f"{top}: the record gives {count_name} = {count} but {printed} FAIL lines were printed")
    return total, count


def run(command, log_path):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error.strerror}")
    with open(log_path, "w") as log:
        log.write(result.stdout)
    return result.returncode, result.stdout


def simulate(top, sources, out):
    # check the sources
    for path in sources:
        if not os.path.isfile(path):
            raise LogicError(f"{top}: missing source {os.path.relpath(path, ROOT)}")

    # compile the bench
    note(f"compiling {top}")
    image = os.path.join(out, f"{top}.vvp")
    code, text = run(["iverilog", "-g2012", "-s", top, "-o", image] + sources,
                     os.path.join(out, f"{top}.compile.log"))
    if code != 0:
        raise LogicError(f"{top}: iverilog stopped with exit code {code}:\n{text.strip()}")

    # run it and echo its failures
    note(f"running {top}")
    code, text = run(["vvp", "-n", image], os.path.join(out, f"{top}.log"))
    for line in text.splitlines():
        if FAIL_LINE.match(line):
            note(f"  {line}")
    if code != 0:
        raise LogicError(f"{top}: vvp stopped with exit code {code}")
    return parse_record(top, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the slot control bench and reset test in Icarus.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches and logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--model", default=MODEL, help="real-number model of Hubeam")
    options = parser.parse_args(argv)
    if not options.out:
        sys.stderr.write("logic.py: no output folder (set SIGNOFF_DIR or give --out)\n")
        return 2
    os.makedirs(options.out, exist_ok=True)

    # run both benches, printing a figure only from a sound run
    status = 0
    try:
        checks, failures = simulate("hubeam_ctrl_tb", [BENCH, RTL, os.path.abspath(options.model)], options.out)
        note(f"hubeam_ctrl_tb: {failures} of {checks} checks failed")
        note(f"failures = {failures}")
    except LogicError as error:
        sys.stderr.write(f"logic.py: {error}\n")
        status = 1
    try:
        samples, unknown = simulate("hubeam_ctrl_reset_tb", [RESET_BENCH, RTL], options.out)
        note(f"hubeam_ctrl_reset_tb: {unknown} output bits unknown in {samples} samples")
        note(f"reset_unknown = {unknown}")
    except LogicError as error:
        sys.stderr.write(f"logic.py: {error}\n")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
