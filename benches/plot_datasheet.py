#!/usr/bin/env python3
# Datasheet curves from a signoff run

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
FULL_SCALE = 25.2e-3
FEED_OHM = 1.0


def record(path, columns):
    try:
        return figures.read_table(path, columns)
    except figures.FigureError as error:
        sys.exit(f"plot_datasheet.py: {error}")


def knee(table):
    # lowest OUT from which the current stays within 1 % of its value at the end of the
    # hold at 3.3 V (2 us, as the compliance bench takes it), walking the ramp down
    times, vout, iout = table["time"], table["vout"], table["iout"]
    start = next((index for index, time in enumerate(times) if time >= 2e-6), None)
    if start is None or iout[start] <= 0:
        sys.exit("plot_datasheet.py: the compliance record holds no current at the end of its 3.3 V hold")
    reference = iout[start]
    lowest = vout[start]
    for volts, amps in zip(vout[start:], iout[start:]):
        if abs(amps / reference - 1) > 0.01:
            break
        lowest = volts
    return lowest, reference


def transfer(run, out):
    table = record(os.path.join(run, "linearity", "typ", "linearity.txt"), ["code", "ilo", "ihi"])
    codes = [round(value) for value in table["code"]]
    if sorted(codes) != list(range(64)):
        sys.exit("plot_datasheet.py: the linearity record does not hold each code once")
    order = sorted(range(64), key=lambda index: codes[index])

    # current and end-point errors
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5),
                                         gridspec_kw={"height_ratios": [3, 2]})
    for column, label in (("ilo", "low range"), ("ihi", "high range")):
        current = [table[column][index] for index in order]
        lsb = (current[63] - current[0]) / 63
        inl = [(current[code] - current[0] - code * lsb) / lsb for code in range(64)]
        dnl = [(current[code] - current[code - 1]) / lsb - 1 for code in range(1, 64)]
        top.plot(range(64), [value * 1e3 for value in current], marker=".", linewidth=0.8, label=label)
        bottom.plot(range(1, 64), dnl, linewidth=0.8, label=f"DNL, {label}")
        bottom.plot(range(64), inl, linewidth=0.8, linestyle="--", label=f"INL, {label}")
    top.set_ylabel("output current (mA)")
    top.legend()
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("code")
    bottom.legend(fontsize=7, ncol=2)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_transfer.png"), dpi=90)
    plt.close(figure)


def compliance(run, out):
    knees = {}
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner in CORNERS:
        table = record(os.path.join(run, "compliance", corner, "compliance.txt"), ["time", "vout", "iout"])
        knees[corner], reference = knee(table)
        ramp = [index for index, time in enumerate(table["time"]) if time >= 2e-6]
        axis.plot([table["vout"][index] for index in ramp],
                  [(table["iout"][index] / reference - 1) * 100 for index in ramp], linewidth=0.8, label=corner)
        print(f"{corner}: within 1 % from OUT = {knees[corner]:.3f} V, {reference * 1e3:.4g} mA at the 3.3 V hold")
    axis.axhspan(-1, 1, color="0.9")
    axis.set_ylim(-5, 1.5)
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("change from the 3.3 V hold (%)")
    axis.set_title("high range, code 63", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_compliance.png"), dpi=90)
    plt.close(figure)
    return knees


def headroom(knees, out):
    # VLED must cover the LED, its feed and the output's knee
    forward = [1.6 + 0.02 * step for step in range(41)]
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in CORNERS:
        axis.plot(forward, [volts + FULL_SCALE * FEED_OHM + knees[corner] for volts in forward],
                  linewidth=0.8, label=f"{corner} (OUT >= {knees[corner]:.2f} V)")
    axis.axhspan(2.7, 3.6, color="0.92")
    axis.set_xlabel("LED forward voltage at 25.2 mA (V)")
    axis.set_ylabel("least VLED (V)")
    axis.set_title("full scale within 1 %, 1 ohm feed", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_headroom.png"), dpi=90)
    plt.close(figure)


def enable(run, out):
    path = os.path.join(run, "enable", "typ", "enable.txt")
    table = record(path, ["time", "iled", "en"])
    times = table["time"]
    try:
        pulses = figures.find_pulses(path, times, table["en"])
    except figures.FigureError as error:
        sys.exit(f"plot_datasheet.py: {error}")
    labels = ["1 lo", "1 hi", "8 lo", "8 hi", "40 lo", "40 hi", "63 lo", "63 hi"]
    if len(pulses) != len(labels):
        sys.exit(f"plot_datasheet.py: {path}: {len(pulses)} EN pulses where {len(labels)} were expected")

    # each pulse against the time from EN rising, over its final value
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for (rising, falling), label in zip(pulses, labels):
        final = figures.mean_over(times, table["iled"], falling - 100e-9, falling)
        start, stop = rising - 100e-9, falling + 600e-9
        points = [(time, value) for time, value in zip(times, table["iled"]) if start <= time <= stop]
        axis.plot([(time - rising) * 1e6 for time, _ in points],
                  [value / final * 100 for _, value in points], linewidth=0.8, label=f"code {label}")
    axis.set_xlabel("time from EN rising (us)")
    axis.set_ylabel("LED current (% of final)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_enable.png"), dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("run", help="the run's spec folder, such as build/signoff/hubeam/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()

    print(f"reading {args.run}")
    transfer(args.run, args.out)
    knees = compliance(args.run, args.out)
    headroom(knees, args.out)
    enable(args.run, args.out)
    print(f"wrote datasheet_transfer, _compliance, _headroom and _enable PNG files in {args.out}")


main()
