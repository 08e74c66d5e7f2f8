#!/usr/bin/env python3
# Shares of the LED-current noise by device, from the noise bench's raw file

import argparse
import collections
import math
import sys

sys.path.insert(0, __import__("os").path.dirname(__file__))
import figures
import stress


class Parser(argparse.ArgumentParser):
    # Report usage errors on one line, as every other failure is
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def read_spectra(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise figures.FigureError(f"cannot read {path}: {error.strerror}")
    if not data.strip():
        raise figures.FigureError(f"{path}: empty file")

    # the first plot, one column a noise source
    try:
        name, variables, points, kind, position = stress.read_header(path, data, 0, 1)
        reader = stress.read_binary if kind == "Binary:" else stress.read_ascii
        values, _ = reader(path, data, position, len(variables), points, 1)
    except stress.StressError as error:
        raise figures.FigureError(str(error))
    names = [vector for vector, _ in variables]
    if names[0] != "frequency":
        raise figures.FigureError(f"{path}: first vector is {names[0]}, not frequency")
    if "onoise_spectrum" not in names:
        raise figures.FigureError(f"{path}: no onoise_spectrum, so this is not a noise plot")
    # a source name can appear twice, so the columns stay a list
    count = len(names)
    return [(vector, list(values[column::count])) for column, vector in enumerate(names)]


def device_powers(spectra, low, high):
    # Sources are named DEVICE_KIND; a device's own line is a sum that the OSDI models get wrong
    frequency = dict(spectra)["frequency"]
    sources = [(vector[len("onoise_"):], density) for vector, density in spectra
               if vector.startswith("onoise_") and vector != "onoise_spectrum"]
    names = {source for source, _ in sources}
    powers = collections.defaultdict(float)
    for source, density in sources:
        parts = source.split("_")
        device = next(("_".join(parts[:cut]) for cut in range(len(parts) - 1, 0, -1)
                       if "_".join(parts[:cut]) in names), None)
        if device is None or max(density) <= 0:
            continue
        powers[device] += figures.band_power(frequency, [max(value, 1e-30) for value in density], low, high)
    return powers


def shares(args):
    spectra = read_spectra(args.raw)
    columns = dict(spectra)
    total = figures.band_power(columns["frequency"], columns["onoise_spectrum"], args.low, args.high)
    powers = device_powers(spectra, args.low, args.high)
    if not powers:
        raise figures.FigureError(f"{args.raw}: no noise sources by device")
    summed = sum(powers.values())
    if abs(summed / total - 1) > 0.02:
        raise figures.FigureError(f"{args.raw}: the sources add up to {summed / total * 100:.1f} % of the total")
    print(f"{args.raw}: {math.sqrt(total):.4g} rms from {args.low:g} to {args.high:g} Hz")
    for device, power in sorted(powers.items(), key=lambda item: -item[1])[:args.top]:
        print(f"{power / total * 100:7.2f} %  {device}")
    return 0


def main(argv=None):
    parser = Parser(prog="noise_shares.py", description="Noise power by device over a band.")
    parser.add_argument("raw")
    parser.add_argument("--low", type=float, default=0.1)
    parser.add_argument("--high", type=float, default=10.0)
    parser.add_argument("--top", type=int, default=15)
    args = parser.parse_args(argv)
    try:
        return shares(args)
    except figures.FigureError as error:
        sys.stderr.write(f"noise_shares.py: {error}\n")
        return 1


if __name__ == "__main__":
    sys.exit(main())
