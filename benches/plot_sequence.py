#!/usr/bin/env python3
# Plot of the sequence bench's LED current

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = lines[0]
    try:
        rows = [[float(field) for field in line] for line in lines[1:]]
    except ValueError:
        sys.exit(f"plot_sequence.py: {path}: a field is not a number")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        sys.exit(f"plot_sequence.py: {path}: short or ragged record")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sequence.py SEQUENCE_TXT PNG")
    record = read(sys.argv[1])
    for name in ("time", "iled", "en"):
        if name not in record:
            sys.exit(f"plot_sequence.py: {sys.argv[1]}: no column {name}")

    # LED current over EN
    time_us = [value * 1e6 for value in record["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(9, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_us, [value * 1e3 for value in record["iled"]], linewidth=0.8)
    top.set_ylabel("LED current (mA)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time_us, record["en"], linewidth=0.8, color="tab:gray")
    bottom.set_ylabel("EN (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)
    print(f"wrote {sys.argv[2]}")


main()
