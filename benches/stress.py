#!/usr/bin/env python3
# Device stress from an ngspice raw file

import argparse
import array
import math
import operator
import os
import re
import sys
from collections import namedtuple

NS = 1e9
KIT_MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
KIT_PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim"}
GROUND = {"0", "gnd"}
FIELD = re.compile(rb"\S+")
TERMINALS = ("d", "g", "s", "b")
PAIRS = {
    "lv": [("d", "s"), ("g", "s"), ("g", "d"), ("g", "b"), ("d", "b"), ("s", "b")],
    "hv": [("d", "s"), ("g", "s"), ("g", "d")],
}
FIGURES = ["lv_vmax_v", "hv_vds_max_v", "hv_vgs_max_v", "hv_vgd_max_v"]
LABELS = {"lv_vmax_v": "lv largest", "hv_vds_max_v": "hv vds", "hv_vgs_max_v": "hv vgs", "hv_vgd_max_v": "hv vgd"}

Instance = namedtuple("Instance", "name nodes cell where")
Cell = namedtuple("Cell", "name ports instances where")
Device = namedtuple("Device", "name kind nodes where")
Plot = namedtuple("Plot", "name columns count points values timed")
Worst = namedtuple("Worst", "value device pair plot point")


class StressError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Report usage errors on one line, as every other failure is
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def note(text):
    print(text, flush=True)


# Netlist

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def split_fields(text):
    # Keep braced and quoted expressions whole, and join "w = 2u" into one field
    text = re.sub(r"\s*=\s*", "=", text)
    fields, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth = max(0, depth - 1)
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
            continue
        current += char
    if current:
        fields.append(current)
    return fields


def positional(fields):
    # Nodes and names end where the parameters begin
    names = []
    for field in fields:
        if "=" in field or field == "params:":
            break
        names.append(field)
    return names


def logical_lines(path, title):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")

    # drop comments and join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path} line {number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


class Netlist:
    def __init__(self):
        self.cells = {}
        self.top = []
        self.globals = set()
        self.open_cell = None

    def load(self, path, stack=(), title=False):
        skip_until = None
        for number, line in logical_lines(path, title):
            where = f"{path} line {number}"
            keyword = line.split()[0].lower()

            # skip control blocks and library sections
            if skip_until:
                if keyword == skip_until:
                    skip_until = None
                continue
            if keyword == ".control":
                skip_until = ".endc"
            elif keyword == ".lib" and len(line.split()) == 2:
                skip_until = ".endl"
            elif keyword == ".end":
                break

            # follow includes from the including file's folder
            elif keyword in (".include", ".inc"):
                target = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
                if not target:
                    raise StressError(f"{where}: {keyword} names no file")
                target = os.path.join(os.path.dirname(path), target)
                chain = stack + (os.path.abspath(path),)
                if os.path.abspath(target) in chain:
                    raise StressError(f"{where}: {target} includes itself")
                try:
                    self.load(target, chain)
                except StressError as error:
                    raise StressError(f"{error} (included from {where})")

            elif keyword == ".subckt":
                self.begin_cell(line, where)
            elif keyword == ".ends":
                if self.open_cell is None:
                    raise StressError(f"{where}: .ends with no open .subckt")
                self.cells[self.open_cell.name] = self.open_cell
                self.open_cell = None
            elif keyword == ".global":
                self.globals.update(node.lower() for node in line.split()[1:])
            elif keyword.startswith("x"):
                self.add_instance(line, where)
        if skip_until:
            raise StressError(f"{path}: no {skip_until} before the end of the file")

    def begin_cell(self, line, where):
        if self.open_cell is not None:
            raise StressError(f"{where}: .subckt inside .subckt {self.open_cell.name} ({self.open_cell.where})")
        names = positional(split_fields(line.lower()))
        if len(names) < 2:
            raise StressError(f"{where}: .subckt without a name")
        name = names[1]
        if name in self.cells:
            raise StressError(f"{where}: subcircuit {name} is defined twice (first at {self.cells[name].where})")
        self.open_cell = Cell(name, names[2:], [], where)

    def add_instance(self, line, where):
        names = positional(split_fields(line.lower()))
        if len(names) < 2:
            raise StressError(f"{where}: instance {names[0]} names no subcircuit")
        instance = Instance(names[0], names[1:-1], names[-1], where)
        (self.open_cell.instances if self.open_cell else self.top).append(instance)


def read_netlist(path):
    netlist = Netlist()
    netlist.load(path, title=True)
    if netlist.open_cell is not None:
        raise StressError(f"{path}: .subckt {netlist.open_cell.name} ({netlist.open_cell.where}) has no .ends")
    return netlist


def flatten(netlist):
    devices = []

    def resolve(node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in netlist.globals:
            return node
        return prefix + node

    def expand(instances, prefix, ports, stack):
        for instance in instances:
            name = prefix + instance.name
            nodes = [resolve(node, prefix, ports) for node in instance.nodes]

            # keep kit MOS devices as leaves
            if instance.cell in KIT_MOS:
                if len(nodes) != len(TERMINALS):
                    raise StressError(f"{instance.where}: {name} has {len(nodes)} nodes, "
                                      f"but {instance.cell} has 4 terminals (d g s b)")
                devices.append(Device(name, KIT_MOS[instance.cell], dict(zip(TERMINALS, nodes)), instance.where))

            # descend into project subcircuits
            elif instance.cell in netlist.cells:
                cell = netlist.cells[instance.cell]
                if len(nodes) != len(cell.ports):
                    raise StressError(f"{instance.where}: {name} has {len(nodes)} nodes, "
                                      f"but {cell.name} has {len(cell.ports)} ports ({cell.where})")
                if cell.name in stack:
                    raise StressError(f"{instance.where}: {cell.name} instantiates itself")
                expand(cell.instances, name + ".", dict(zip(cell.ports, nodes)), stack + (cell.name,))

            elif instance.cell not in KIT_PASSIVES:
                raise StressError(f"{instance.where}: {name} uses unknown subcircuit {instance.cell}")

    expand(netlist.top, "", {}, ())
    if not devices:
        raise StressError("the netlist holds no kit MOS device (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)")
    return devices


# Raw file

def next_line(path, data, position, index):
    end = data.find(b"\n", position)
    if end < 0:
        raise StressError(f"{path}: truncated in the header of plot {index}")
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise StressError(f"{path}: garbled header in plot {index}, not an ngspice raw file")
    return text, end + 1


def header_number(path, fields, key, smallest):
    text = fields.get(key)
    if text is None:
        raise StressError(f"{path}: header has no '{key}' line")
    try:
        value = int(text)
    except ValueError:
        raise StressError(f"{path}: '{key}: {text}' is not a whole number")
    if value < smallest:
        raise StressError(f"{path}: '{key}: {text}' must be at least {smallest}")
    return value


def read_header(path, data, position, index):
    if not data[position:position + 4096].lstrip().startswith(b"Title:"):
        raise StressError(f"{path}: plot {index} does not begin with 'Title:', so this is not an ngspice raw file")
    line = ""
    while not line.strip():
        line, position = next_line(path, data, position, index)

    # read fields up to the variables
    fields = {}
    while True:
        line, position = next_line(path, data, position, index)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise StressError(f"{path}: garbled header line '{line[:60]}' in plot {index}")
        fields[key.strip()] = value.strip()
    flags = fields.get("Flags", "").lower().split()
    if "complex" in flags:
        raise StressError(f"{path}: plot {index} holds complex data, but a transient or operating point is needed")
    if "real" not in flags:
        raise StressError(f"{path}: plot {index} has flags '{fields.get('Flags', '')}', not real data")
    count = header_number(path, fields, "No. Variables", 1)
    points = header_number(path, fields, "No. Points", 1)

    # read one line per variable
    variables = []
    for number in range(count):
        line, position = next_line(path, data, position, index)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(number):
            raise StressError(f"{path}: garbled variable line '{line[:60]}' in plot {index}, expected variable {number}")
        variables.append((parts[1].lower(), parts[2].lower()))
    line, position = next_line(path, data, position, index)
    if line.strip() not in ("Binary:", "Values:"):
        raise StressError(f"{path}: expected 'Binary:' or 'Values:' after {count} variables in plot {index}, "
                          f"got '{line[:60]}'")
    return fields.get("Plotname", f"plot {index}"), variables, points, line.strip(), position


def read_binary(path, data, position, count, points, index):
    size = count * points * 8
    if len(data) - position < size:
        have = (len(data) - position) // (count * 8)
        raise StressError(f"{path}: truncated, plot {index} holds {have} of {points} points")
    values = array.array("d")
    values.frombytes(memoryview(data)[position:position + size])
    if sys.byteorder == "big":
        values.byteswap()
    return values, position + size


def read_ascii(path, data, position, count, points, index):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    fields = (match.group() for match in FIELD.finditer(data, position, end))

    # check the point numbers and read the values
    values = array.array("d")
    for point in range(points):
        label = next(fields, None)
        if label is None:
            raise StressError(f"{path}: truncated, plot {index} holds {point} of {points} points")
        if label != str(point).encode():
            raise StressError(f"{path}: garbled, plot {index} has '{label[:20].decode(errors='replace')}' "
                              f"where point {point} should begin")
        for _ in range(count):
            field = next(fields, None)
            if field is None:
                raise StressError(f"{path}: truncated, plot {index} holds {point} of {points} points")
            try:
                values.append(float(field))
            except ValueError:
                raise StressError(f"{path}: garbled, value '{field[:20].decode(errors='replace')}' "
                                  f"at point {point} of plot {index}")
    if next(fields, None) is not None:
        raise StressError(f"{path}: garbled, plot {index} holds more values than its {points} points")
    return values, end


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    if not data.strip():
        raise StressError(f"{path}: empty file")

    plots = []
    position = 0
    while FIELD.search(data, position):
        index = len(plots) + 1
        name, variables, points, kind, position = read_header(path, data, position, index)
        reader = read_binary if kind == "Binary:" else read_ascii
        values, position = reader(path, data, position, len(variables), points, index)

        # map node voltages to columns
        columns = {}
        for column, (vector, unit) in enumerate(variables):
            match = re.fullmatch(r"v\((.+)\)", vector)
            node = match.group(1) if match else vector if unit == "voltage" else None
            if node is None:
                continue
            if node in columns:
                raise StressError(f"{path}: node {node} appears twice in plot {index}")
            columns[node] = column
        timed = variables[0] == ("time", "time")
        plots.append(Plot(name, columns, len(variables), points, values, timed))
    return plots


# Stress

def pair_maximum(first, second):
    # Earliest point of the largest difference, so equal peaks report their first time
    if first is None and second is None:
        return 0.0, 0
    if first is None:
        differences = list(map(abs, second))
    elif second is None:
        differences = list(map(abs, first))
    else:
        differences = list(map(abs, map(operator.sub, first, second)))
    largest = max(differences)
    return largest, differences.index(largest)


def plot_worst(path, plot, index, devices):
    # check every node before the first figure
    for device in devices:
        for terminal in TERMINALS:
            node = device.nodes[terminal]
            if node != "0" and node not in plot.columns:
                raise StressError(f"{path}: plot {index} has no v({node}), terminal {terminal} of {device.name} "
                                  f"({device.where})")

    traces = {"0": None}
    maxima = {}
    candidates = []
    for device in devices:
        for rank, (first, second) in enumerate(PAIRS[device.kind]):
            nodes = (device.nodes[first], device.nodes[second])
            for node in nodes:
                if node not in traces:
                    trace = plot.values[plot.columns[node]::plot.count]
                    if not all(map(math.isfinite, trace)):
                        raise StressError(f"{path}: v({node}) in plot {index} is not finite everywhere")
                    traces[node] = trace
            key = tuple(sorted(nodes))
            if key not in maxima:
                maxima[key] = pair_maximum(traces[key[0]], traces[key[1]])
            value, point = maxima[key]
            figure = "lv_vmax_v" if device.kind == "lv" else f"hv_v{first}{second}_max_v"
            candidates.append((figure, Worst(value, device, (rank, first, second), index, point)))
    return candidates, traces


def describe(worst, plots, traces, many_plots):
    plot = plots[worst.plot - 1]
    _, first, second = worst.pair
    if plot.timed:
        when = f"{plot.values[worst.point * plot.count] * NS:.6g} ns"
    else:
        when = "the operating point" if plot.points == 1 else f"point {worst.point}"
    if many_plots:
        when += f" of plot {worst.plot} ({plot.name})"
    ends = []
    for terminal in (first, second):
        node = worst.device.nodes[terminal]
        trace = traces[worst.plot][node]
        level = 0.0 if trace is None else trace[worst.point]
        ends.append(f"{terminal} on {'ground' if node == '0' else node} at {level:.4f} V")
    return f"|v{first}{second}| {worst.value:.4f} V on {worst.device.name} at {when} ({', '.join(ends)})"


def stress(args):
    devices = flatten(read_netlist(args.netlist))
    counts = {kind: sum(device.kind == kind for device in devices) for kind in ("lv", "hv")}
    note(f"devices: {counts['lv']} lv, {counts['hv']} hv")
    plots = read_raw(args.raw)
    note(f"raw: {len(plots)} plot(s), {sum(plot.points for plot in plots)} points")

    # take the worst of every figure over devices, pairs and points
    best = {}
    traces = {}
    for index, plot in enumerate(plots, start=1):
        candidates, traces[index] = plot_worst(args.raw, plot, index, devices)
        for figure, worst in candidates:
            # Break ties by name and position, so the netlist order never changes the report
            order = (-worst.value, worst.device.name, worst.pair[0], worst.plot, worst.point)
            if figure not in best or order < best[figure][0]:
                best[figure] = (order, worst)

    figures = []
    for figure in FIGURES:
        if figure in best:
            worst = best[figure][1]
            note(f"{LABELS[figure]}: {describe(worst, plots, traces, len(plots) > 1)}")
            figures.append((figure, worst.value))
    for kind in ("lv", "hv"):
        if not counts[kind]:
            note(f"no {kind} devices, so no {kind} figures")
    return figures


# Command line

def build_parser():
    parser = Parser(prog="stress.py", description="Largest lv and hv device voltages from an ngspice raw file.")
    parser.add_argument("netlist", help="the deck that ngspice ran")
    parser.add_argument("raw", help="raw file written by 'write' after tran or op")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = stress(args)
    except StressError as error:
        sys.stderr.write(f"stress.py: {error}\n")
        return 1

    # Print figures only once all of them are known, so a failure leaves none behind
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
