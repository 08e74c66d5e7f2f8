#!/usr/bin/env python3
# Bench figures from wrdata records

import argparse
import bisect
import math
import re
import sys

NS = 1e9
FINAL_WINDOW = 50e-9
LSB = {"lo": 0.2e-3, "hi": 0.4e-3}
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class FigureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Report usage errors on one line, as every other failure is
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def note(text):
    print(text, flush=True)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# Records

def read_table(path, columns, scale=None, min_rows=2):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")

    # read the header
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise FigureError(f"{path}: empty file")
    header = numbered[0][1]
    if all(number(field) is not None for field in header):
        raise FigureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise FigureError(f"{path}: column {repeated[0]} appears more than once")
    missing = [name for name in columns if name not in header]
    if missing:
        raise FigureError(f"{path}: no column {missing[0]} (columns: {' '.join(header)})")

    # read the rows
    table = {name: [] for name in columns}
    for line_number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise FigureError(f"{path} line {line_number}: {len(fields)} fields where the header has {len(header)}")
        values = [number(field) for field in fields]
        for field, value in zip(fields, values):
            if value is None:
                raise FigureError(f"{path} line {line_number}: field '{field}' is not a finite number")
        for name in columns:
            table[name].append(values[header.index(name)])
    rows = len(numbered) - 1
    if rows < min_rows:
        raise FigureError(f"{path}: {rows} rows of data, at least {min_rows} needed")

    # check the scale order
    if scale == "time":
        for index in range(1, rows):
            if table["time"][index] < table["time"][index - 1]:
                raise FigureError(f"{path}: time goes backwards after {table['time'][index - 1]:g} s")
    if scale == "frequency":
        if table["frequency"][0] <= 0:
            raise FigureError(f"{path}: frequency must be positive")
        for index in range(1, rows):
            if table["frequency"][index] <= table["frequency"][index - 1]:
                raise FigureError(f"{path}: frequency does not increase after {table['frequency'][index - 1]:g} Hz")
    return table


# Waveforms

def value_at(times, values, when):
    index = bisect.bisect_left(times, when)
    if index < len(times) and times[index] == when:
        return values[index]
    if index == 0 or index == len(times):
        raise FigureError(f"{when * NS:.6g} ns lies outside the record")
    t0, t1 = times[index - 1], times[index]
    y0, y1 = values[index - 1], values[index]
    return y0 + (y1 - y0) * (when - t0) / (t1 - t0)


def window(times, values, start, stop):
    points = [(start, value_at(times, values, start))]
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points.extend(zip(times[first:last], values[first:last]))
    points.append((stop, value_at(times, values, stop)))
    return points


def mean_over(times, values, start, stop):
    points = window(times, values, start, stop)
    area = sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def crossing(t0, y0, t1, y1, level):
    if y1 == y0:
        return t0
    return t0 + (t1 - t0) * (level - y0) / (y1 - y0)


def first_rise(points, level):
    for (t0, y0), (t1, y1) in zip(points, points[1:]):
        if y0 < level <= y1:
            return crossing(t0, y0, t1, y1, level)
    return None


def first_fall(points, level):
    for (t0, y0), (t1, y1) in zip(points, points[1:]):
        if y0 > level >= y1:
            return crossing(t0, y0, t1, y1, level)
    return None


def last_outside(points, low, high):
    # Walk back to the last point out of the band, then to where the trace enters it
    for index in range(len(points) - 1, -1, -1):
        when, value = points[index]
        if low <= value <= high:
            continue
        if index == len(points) - 1:
            return when
        after_time, after_value = points[index + 1]
        edge = high if value > high else low
        return crossing(when, value, after_time, after_value, edge)
    return None


def find_pulses(path, times, enable):
    top = max(enable)
    if top <= 0:
        raise FigureError(f"{path}: en never rises above 0 V")
    threshold = top / 2
    if enable[0] >= threshold:
        raise FigureError(f"{path}: en is already high at the start of the record")

    # find edges at half the largest en
    pulses = []
    rising = None
    for index in range(1, len(times)):
        before, after = enable[index - 1], enable[index]
        if before < threshold <= after:
            rising = crossing(times[index - 1], before, times[index], after, threshold)
        elif before >= threshold > after:
            falling = crossing(times[index - 1], before, times[index], after, threshold)
            pulses.append((rising, falling))
    if enable[-1] >= threshold:
        raise FigureError(f"{path}: en is still high at the end of the record")
    return pulses


# Linearity

def linearity(args):
    table = read_table(args.file, ["code", "ilo", "ihi"], min_rows=1)

    # index one row per code
    rows = {}
    for index, raw in enumerate(table["code"]):
        code = round(raw)
        if abs(raw - code) > 1e-6 or not 0 <= code <= 63:
            raise FigureError(f"{args.file}: code {raw:g} is not an integer from 0 to 63")
        if code in rows:
            raise FigureError(f"{args.file}: code {code} appears more than once")
        rows[code] = index
    missing = [code for code in range(64) if code not in rows]
    if missing:
        raise FigureError(f"{args.file}: code {missing[0]} is missing ({len(missing)} codes missing)")

    figures = []
    for column, label in (("ilo", "lo"), ("ihi", "hi")):
        current = [table[column][rows[code]] for code in range(64)]
        lsb = (current[63] - current[0]) / 63
        if lsb <= 0:
            raise FigureError(f"{args.file}: {column} gives an LSB of {lsb:g} A, which must be positive")

        # compare with the end-point line
        inl = [(current[code] - current[0] - code * lsb) / lsb for code in range(64)]
        dnl = [(current[code] - current[code - 1]) / lsb - 1 for code in range(1, 64)]
        worst_dnl = max(range(63), key=lambda index: abs(dnl[index]))
        worst_inl = max(range(64), key=lambda code: abs(inl[code]))
        note(f"range {label}: LSB {lsb * 1e3:.6g} mA, worst DNL {dnl[worst_dnl]:+.4f} LSB at code {worst_dnl + 1}, "
             f"worst INL {inl[worst_inl]:+.4f} LSB at code {worst_inl}")
        figures.append((f"dnl_{label}_lsb", abs(dnl[worst_dnl])))
        figures.append((f"inl_{label}_lsb", abs(inl[worst_inl])))
    return figures


# Loop gain

def file_margin(path):
    table = read_table(path, ["frequency", "tre", "tim"], scale="frequency")
    frequency = table["frequency"]
    magnitude = [math.hypot(re_part, im_part) for re_part, im_part in zip(table["tre"], table["tim"])]
    if 0 in magnitude:
        raise FigureError(f"{path}: |T| is zero at {frequency[magnitude.index(0)]:.4g} Hz")
    if magnitude[0] < 1:
        raise FigureError(f"{path}: |T| is {magnitude[0]:.4g} at the lowest frequency, below 1")
    if magnitude[-1] > 1:
        raise FigureError(f"{path}: |T| is {magnitude[-1]:.4g} at the highest frequency, above 1")

    # unwrap the phase
    phase = [math.degrees(math.atan2(im_part, re_part)) for re_part, im_part in zip(table["tre"], table["tim"])]
    if abs(phase[0]) > 45:
        raise FigureError(f"{path}: phase is {phase[0]:.1f} deg at the lowest frequency, so T has the wrong sign")
    for index in range(1, len(phase)):
        step = phase[index] - phase[index - 1]
        phase[index] -= 360 * round(step / 360)

    # interpolate unity-gain crossings in log frequency
    margins = []
    for index in range(1, len(frequency)):
        above_before = magnitude[index - 1] >= 1
        above_after = magnitude[index] >= 1
        if above_before == above_after:
            continue
        m0, m1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
        fraction = -m0 / (m1 - m0)
        x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
        at = 10 ** (x0 + fraction * (x1 - x0))
        margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        margins.append((margin, at))
    if not margins:
        raise FigureError(f"{path}: |T| never crosses 1")
    return min(margins), len(margins)


def loopgain(args):
    figures = []
    for label, paths in (("lo", args.lo), ("hi", args.hi)):
        worst = None
        for path in paths:
            (margin, at), count = file_margin(path)
            note(f"{label} {path}: phase margin {margin:.2f} deg at {at:.4g} Hz, {count} unity-gain crossing(s)")
            worst = margin if worst is None else min(worst, margin)
        figures.append((f"pm_{label}_deg", worst))
    return figures


# Enable edges

def deepest_fall(points, start, final):
    # A dip counts only where the current has come down from a higher value
    dip = 0.0
    highest = None
    for when, value in points:
        if when < start:
            continue
        if highest is not None and value < highest:
            dip = max(dip, (final - value) / final * 100)
        highest = value if highest is None else max(highest, value)
    return dip


def pulse_edges(path, times, current, rise_time, fall_time, next_rise, position):
    label = f"{path} pulse {position}"
    if fall_time - FINAL_WINDOW < rise_time:
        raise FigureError(f"{label}: en is high for less than {FINAL_WINDOW * NS:g} ns")
    final = mean_over(times, current, fall_time - FINAL_WINDOW, fall_time)
    if final <= 0:
        raise FigureError(f"{label}: final LED current {final:.4g} A is not positive")

    # measure rise and settling while en is high
    on = window(times, current, rise_time, fall_time)
    if on[0][1] >= 0.1 * final:
        raise FigureError(f"{label}: LED current is already above 10 % of final when en rises")
    low, high = first_rise(on, 0.1 * final), first_rise(on, 0.9 * final)
    if high is None:
        raise FigureError(f"{label}: LED current never reaches 90 % of final before en falls")
    outside = last_outside(on, 0.99 * final, 1.01 * final)
    settle = 0.0 if outside is None else outside - rise_time
    peak = (max(value for _, value in on) - final) / final * 100
    half = first_rise(on, 0.5 * final)
    dip = deepest_fall(on, high, final)

    # measure the fall after en drops
    stop = times[-1] if next_rise is None else next_rise
    off = window(times, current, fall_time, stop)
    if off[0][1] <= 0.9 * final:
        raise FigureError(f"{label}: LED current is already below 90 % of final when en falls")
    start_fall, end_fall = first_fall(off, 0.9 * final), first_fall(off, 0.1 * final)
    if end_fall is None:
        where = "the record ends" if next_rise is None else "en rises again"
        raise FigureError(f"{label}: LED current does not fall below 10 % of final before {where}")

    values = {"rise": high - low, "fall": end_fall - start_fall, "settle": settle, "peak": peak,
              "dip": dip, "ton": half - rise_time}
    note(f"pulse {position}: final {final * 1e3:.5g} mA, rise {values['rise'] * NS:.4g} ns, "
         f"fall {values['fall'] * NS:.4g} ns, settle {settle * NS:.4g} ns, peak {peak:+.3f} %, "
         f"dip {dip:.3f} %, on {values['ton'] * NS:.4g} ns")
    return values


def edges(args):
    if args.pulses < 1:
        raise FigureError(f"--pulses must be at least 1, not {args.pulses}")
    table = read_table(args.file, ["time", "iled", "en"], scale="time")
    times, current = table["time"], table["iled"]
    pulses = find_pulses(args.file, times, table["en"])
    if len(pulses) != args.pulses:
        raise FigureError(f"{args.file}: {len(pulses)} en pulses where {args.pulses} were expected")

    results = []
    for index, (rise_time, fall_time) in enumerate(pulses):
        next_rise = pulses[index + 1][0] if index + 1 < len(pulses) else None
        results.append(pulse_edges(args.file, times, current, rise_time, fall_time, next_rise, index + 1))
    return [
        ("rise_ns", max(result["rise"] for result in results) * NS),
        ("fall_ns", max(result["fall"] for result in results) * NS),
        ("settle_ns", max(result["settle"] for result in results) * NS),
        ("peak_pct", max(result["peak"] for result in results)),
        ("dip_pct", max(result["dip"] for result in results)),
        ("ton_ns", max(result["ton"] for result in results) * NS),
    ]


# Start-up

def supply_valid(path, name, times, voltage):
    last = voltage[-1]
    if last <= 0:
        raise FigureError(f"{path}: {name} ends at {last:.4g} V, so it never becomes valid")
    level = 0.98 * last
    if voltage[0] >= level:
        return times[0]
    return first_rise(list(zip(times, voltage)), level)


def startup(args):
    if not args.ideal > 0 or not math.isfinite(args.ideal):
        raise FigureError(f"--ideal must be a positive current in A, not {args.ideal:g}")
    worst = None
    for path in args.files:
        table = read_table(path, ["time", "iled", "vdd", "vled"], scale="time")
        times, current = table["time"], table["iled"]

        # find when both supplies are valid
        valid = max(supply_valid(path, "vdd", times, table["vdd"]),
                    supply_valid(path, "vled", times, table["vled"]))
        end = times[-1]
        if end - FINAL_WINDOW < valid:
            raise FigureError(f"{path}: record ends less than {FINAL_WINDOW * NS:g} ns after both supplies are valid")
        final = mean_over(times, current, end - FINAL_WINDOW, end)

        # measure settling from there
        if abs(final / args.ideal - 1) > 0.04:
            settle = end - valid
            note(f"{path}: LED current ends at {final * 1e3:.5g} mA against {args.ideal * 1e3:.5g} mA ideal, "
                 f"never reached, settle taken as the {settle * NS:.4g} ns left in the record")
        else:
            outside = last_outside(window(times, current, valid, end), 0.99 * final, 1.01 * final)
            settle = 0.0 if outside is None else outside - valid
            note(f"{path}: supplies valid at {valid * NS:.4g} ns, final {final * 1e3:.5g} mA, "
                 f"settle {settle * NS:.4g} ns")
        worst = settle if worst is None else max(worst, settle)
    return [("settle_ns", worst * NS)]


# Restart after a short code-0 window

def restart(args):
    table = read_table(args.file, ["time", "iled", "zero"], scale="time")
    times, current = table["time"], table["iled"]
    windows = find_pulses(args.file, times, table["zero"])
    if not windows:
        raise FigureError(f"{args.file}: no code-0 window")

    worst = None
    for index, (start, end) in enumerate(windows):
        label = f"{args.file} window {index + 1}"
        stop = times[-1] if index + 1 == len(windows) else windows[index + 1][0]
        if stop - FINAL_WINDOW < end:
            raise FigureError(f"{label}: less than {FINAL_WINDOW * NS:g} ns after the window to take the final current")
        final = mean_over(times, current, stop - FINAL_WINDOW, stop)
        if final <= 0:
            raise FigureError(f"{label}: final LED current {final:.4g} A is not positive")

        # settling from the end of the window
        outside = last_outside(window(times, current, end, stop), 0.99 * final, 1.01 * final)
        settle = 0.0 if outside is None else outside - end
        note(f"window {index + 1}: {(end - start) * NS:.4g} ns of code 0, final {final * 1e3:.5g} mA, "
             f"settle {settle * NS:.4g} ns")
        worst = settle if worst is None else max(worst, settle)
    return [("restart_settle_ns", worst * NS)]


# Sequence

def read_steps(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")
    steps = []
    for line_number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or not re.fullmatch(r"[0-9]+", fields[0]) or int(fields[0]) > 63 or fields[1] not in LSB:
            raise FigureError(f"{path} line {line_number}: expected 'CODE lo|hi' with CODE 0 to 63, got '{line.strip()}'")
        steps.append((int(fields[0]), fields[1]))
    if not steps:
        raise FigureError(f"{path}: no steps")
    return steps


def sequence(args):
    steps = read_steps(args.steps)
    table = read_table(args.file, ["time", "iled", "iout", "en"], scale="time")
    times, current, into_out = table["time"], table["iled"], table["iout"]
    pulses = find_pulses(args.file, times, table["en"])
    if len(pulses) != len(steps):
        raise FigureError(f"{args.file}: {len(pulses)} en pulses where {args.steps} lists {len(steps)} steps")

    # read the LED current 1 us after each en edge
    measured = []
    for index, (rise_time, fall_time) in enumerate(pulses):
        label = f"{args.file} pulse {index + 1}"
        sample = rise_time + 1e-6
        if sample > times[-1]:
            raise FigureError(f"{label}: record ends before 1 us after en rises")
        if sample > fall_time:
            raise FigureError(f"{label}: en falls before the 1 us sample")
        measured.append(value_at(times, current, sample))

    # A dead code 1 would pass 4 % + 1 LSB, so it must also stand half an LSB above code 0.
    floors = {}
    for span in {span for code, span in steps if code == 1}:
        zeros = [value for (code, other), value in zip(steps, measured) if code == 0 and other == span]
        if not zeros:
            raise FigureError(f"{args.steps}: a code-1 pulse in the {span} range needs a code-0 pulse in the same range")
        floors[span] = max(zeros) + 0.5 * LSB[span]

    bad = 0
    for index, ((code, span), (rise_time, fall_time)) in enumerate(zip(steps, pulses)):
        label = f"{args.file} pulse {index + 1}"

        # check the LED current against its code
        ideal = code * LSB[span]
        tolerance = 0.04 * ideal + LSB[span]
        reasons = []
        if abs(measured[index] - ideal) > tolerance:
            reasons.append("current")
        if code == 1 and measured[index] < floors[span]:
            reasons.append("code 1 within half an LSB of code 0")

        # check the OUT current while off
        start = fall_time + 300e-9
        stop = times[-1] if index + 1 == len(pulses) else pulses[index + 1][0]
        if start >= stop:
            where = "the record ends" if index + 1 == len(pulses) else "en rises again"
            raise FigureError(f"{label}: {where} within 300 ns of en falling, so the off state cannot be judged")
        leak = max(abs(value) for _, value in window(times, into_out, start, stop))
        if leak > 5e-6:
            reasons.append("off-state current")

        verdict = "bad (" + ", ".join(reasons) + ")" if reasons else "ok"
        bad += 1 if reasons else 0
        note(f"pulse {index + 1}: code {code} {span}, {measured[index] * 1e3:.5g} mA at 1 us, "
             f"ideal {ideal * 1e3:.5g} mA +/- {tolerance * 1e3:.4g} mA, off-state peak {leak * 1e6:.4g} uA, {verdict}")
    return [("bad_steps", bad)]


# Noise of the LED current

def band_power(frequency, density, low, high):
    # Each segment is taken as a power law, which 1/f and white noise both are
    if frequency[0] > low or frequency[-1] < high:
        raise FigureError(f"the record spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    power = 0.0
    for f0, f1, d0, d1 in zip(frequency, frequency[1:], density, density[1:]):
        lo, hi = max(f0, low), min(f1, high)
        if hi <= lo:
            continue
        if d0 <= 0 or d1 <= 0:
            raise FigureError(f"density not positive between {f0:g} and {f1:g} Hz")
        slope = 2 * math.log(d1 / d0) / math.log(f1 / f0)
        start = d0 * d0 * (lo / f0) ** slope
        if abs(slope + 1) < 1e-9:
            power += start * lo * math.log(hi / lo)
        else:
            power += start * lo / (slope + 1) * ((hi / lo) ** (slope + 1) - 1)
    return power


def density_at(frequency, density, when):
    index = bisect.bisect_left(frequency, when)
    if index < len(frequency) and frequency[index] == when:
        return density[index]
    if index == 0 or index == len(frequency):
        raise FigureError(f"{when:g} Hz lies outside the record")
    f0, f1, d0, d1 = frequency[index - 1], frequency[index], density[index - 1], density[index]
    return d0 * (d1 / d0) ** (math.log(when / f0) / math.log(f1 / f0))


def read_current(path):
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")
    value = number(fields[1]) if len(fields) == 2 and fields[0] == "dc" else None
    if value is None:
        raise FigureError(f"{path}: expected 'dc CURRENT'")
    return value


def noise(args):
    figures = []
    for label, setting, record, current in (("fs", args.fs_setting, args.fs, args.fs_dc),
                                            ("c1", args.c1_setting, args.c1, args.c1_dc)):
        # the circuit must sit at its setting, or the noise belongs to another state
        dc = read_current(current)
        if abs(dc / setting - 1) > 0.1:
            raise FigureError(f"{current}: OUT carries {dc:g} A, not within 10 % of the setting {setting:g} A")
        table = read_table(record, ["frequency", "density"], scale="frequency")
        rms = math.sqrt(band_power(table["frequency"], table["density"], 0.1, 10))
        if rms <= 0:
            raise FigureError(f"{record}: no noise from 0.1 to 10 Hz")
        at_1hz = density_at(table["frequency"], table["density"], 1.0)
        note(f"{label}: {rms * 1e9:.4g} nA rms from 0.1 to 10 Hz, {rms / setting * 1e6:.4g} ppm of {setting:g} A")
        figures += [(f"noise_{label}_db", 20 * math.log10(setting / rms)),
                    (f"noise_{label}_1hz_na", at_1hz * 1e9)]
    return figures


# Worst of a list

def worst(args):
    if not FIGURE_NAME.match(args.name):
        raise FigureError(f"'{args.name}' is not a usable figure name")
    try:
        with open(args.file) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {args.file}: {error.strerror}")

    entries = []
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        value = number(fields[1]) if len(fields) == 2 else None
        if value is None:
            raise FigureError(f"{args.file} line {line_number}: expected 'LABEL VALUE', got '{line.strip()}'")
        entries.append((fields[0], value))
    if not entries:
        raise FigureError(f"{args.file}: no entries")

    pick = max if args.mode == "max" else min
    label, value = pick(entries, key=lambda entry: entry[1])
    note(f"{args.name} {args.mode} of {len(entries)}: from {label}")
    return [(args.name, value)]


# Command line

def build_parser():
    parser = Parser(prog="figures.py", description="Figures from ngspice wrdata records.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("linearity", help="DNL and INL over 64 codes")
    command.add_argument("file")
    command.set_defaults(handler=linearity)

    command = commands.add_parser("loopgain", help="phase margin of loop-gain records")
    command.add_argument("--lo", nargs="+", required=True, metavar="FILE")
    command.add_argument("--hi", nargs="+", required=True, metavar="FILE")
    command.set_defaults(handler=loopgain)

    command = commands.add_parser("edges", help="enable edges of the LED current")
    command.add_argument("file")
    command.add_argument("--pulses", type=int, required=True)
    command.set_defaults(handler=edges)

    command = commands.add_parser("startup", help="settling after both supplies are valid")
    command.add_argument("--ideal", type=float, required=True, metavar="AMPS")
    command.add_argument("files", nargs="+", metavar="FILE")
    command.set_defaults(handler=startup)

    command = commands.add_parser("restart", help="settling after short code-0 windows")
    command.add_argument("file")
    command.set_defaults(handler=restart)

    command = commands.add_parser("sequence", help="bad pulses of a code sequence")
    command.add_argument("file")
    command.add_argument("--steps", required=True)
    command.set_defaults(handler=sequence)

    command = commands.add_parser("noise", help="LED-current noise from 0.1 to 10 Hz")
    command.add_argument("--fs", required=True, metavar="FILE", help="density at full scale")
    command.add_argument("--fs-dc", required=True, metavar="FILE")
    command.add_argument("--fs-setting", type=float, required=True, metavar="AMPS")
    command.add_argument("--c1", required=True, metavar="FILE", help="density at code 1")
    command.add_argument("--c1-dc", required=True, metavar="FILE")
    command.add_argument("--c1-setting", type=float, required=True, metavar="AMPS")
    command.set_defaults(handler=noise)

    command = commands.add_parser("worst", help="largest or smallest of a labelled list")
    command.add_argument("name")
    command.add_argument("mode", choices=["max", "min"])
    command.add_argument("file")
    command.set_defaults(handler=worst)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.handler(args)
    except FigureError as error:
        sys.stderr.write(f"figures.py {args.command}: {error}\n")
        return 1

    # Print figures only once all of them are known, so a failure leaves none behind
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
