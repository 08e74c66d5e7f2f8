#!/usr/bin/env python3
# Hubeam model fit against the transistors

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import note, number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model", "hubeam.sv")
BENCH = os.path.join(DECKS, "model_tb.sv")

V_REF = 0.6
V_TOP = 3.3
LN9 = math.log(9.0)
LN10_9 = math.log(10.0 / 9.0)
LN10 = math.log(10.0)
NS = 1e9

# edge fit
FINAL_WINDOW = 100e-9
SETTLED = 1e-4
TAIL_SLOWER = 1.05
RISE_ITERATIONS = 50
RISE_GRID = 200001

# knee fit
KNEE_ORDERS = np.arange(1.0, 40.25, 0.25)
KNEE_DEEP = 0.99
TOP_SCALES = np.geomspace(0.05, 2.0, 80)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOG_FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|doAnalyses|no such vector", re.IGNORECASE)


class ModelError(Exception):
    pass


# Records

def read_values(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")

    found = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ModelError(f"{path}: {name} is given more than once")
        value = number(text)
        if value is None:
            raise ModelError(f"{path}: {name} reads '{text}', not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {missing[0]}")
    return found


def read_columns(path, names, min_rows=3):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise ModelError(f"{path}: empty file")

    # check the header
    header = lines[0]
    if all(number(field) is not None for field in header):
        raise ModelError(f"{path}: first line holds numbers, not column names")
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {missing[0]} (columns: {' '.join(header)})")

    # read the rows
    rows = []
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"{path} line {index}: {len(fields)} fields where the header has {len(header)}")
        values = [number(field) for field in fields]
        if None in values:
            raise ModelError(f"{path} line {index}: field '{fields[values.index(None)]}' is not a finite number")
        rows.append(values)
    if len(rows) < min_rows:
        raise ModelError(f"{path}: {len(rows)} rows of data, at least {min_rows} needed")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def check_rising(path, values):
    if np.any(np.diff(values) < 0):
        raise ModelError(f"{path}: the sweep or time column runs backwards")


# Waveforms

def crossing(t, y, level, start, rising):
    # first time after start that y crosses level in the given direction
    after = t >= start
    below = y < level
    if rising:
        steps = np.nonzero(after[1:] & below[:-1] & ~below[1:])[0]
    else:
        steps = np.nonzero(after[1:] & ~below[:-1] & below[1:])[0]
    if len(steps) == 0:
        return None
    k = steps[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def window_mean(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two samples from {start * NS:.1f} to {stop * NS:.1f} ns")
    ts, ys = t[inside], y[inside]
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])), ys[0], ys[-1]


def settled_level(t, y, stop, what):
    # mean over the last FINAL_WINDOW before stop, which must be flat
    level, first, last = window_mean(t, y, stop - FINAL_WINDOW, stop)
    if level <= 0:
        raise ModelError(f"{what}: no current before {stop * NS:.1f} ns")
    drift = abs(last - first) / level
    if drift > SETTLED:
        raise ModelError(f"{what}: the current still moves by {drift * 100:.3g} % over the last "
                         f"{FINAL_WINDOW * NS:.0f} ns before {stop * NS:.1f} ns")
    return level


def enable_edges(t, en):
    # EN pin crossings of half its swing, the first rise and the fall after it
    half = 0.5 * (np.min(en) + np.max(en))
    if np.max(en) - np.min(en) < 0.5:
        raise ModelError("EN does not swing")
    on = crossing(t, en, half, t[0], True)
    if on is None:
        raise ModelError("EN never rises")
    off = crossing(t, en, half, on, False)
    if off is None:
        raise ModelError("EN never falls after it rises")
    return on, off


# DAC

def bit_currents(values):
    zero = values["code_0"]
    bits = []
    for bit in range(6):
        current = values[f"code_{2 ** bit}"] - zero
        if current <= 0:
            raise ModelError(f"bit {bit} adds no current to R ({current:.4g} A)")
        bits.append(current)
    return bits, values["code_63"] - zero


# Compliance

def flat_shape(v, slope, rise_top, v_rise):
    return 1.0 + slope * (v - V_REF) + rise_top * np.exp((v - V_TOP) / v_rise)


def knee_shape(v, programmed, r_slice, slices, order):
    v = np.asarray(v, dtype=float)
    with np.errstate(over="ignore"):
        drop = programmed * r_slice / (slices * np.maximum(v, 1e-12))
        return np.where(v > 0, (1.0 + drop ** order) ** (-1.0 / order), 0.0)


def fit_flat(v, ratio):
    # ratio = a (1 + slope (v - V_REF) + rise_top exp((v - V_TOP)/v_rise)) from V_REF up
    above = v >= V_REF
    if np.count_nonzero(above) < 5:
        raise ModelError(f"fewer than five sweep points above {V_REF} V")
    va, ra = v[above], ratio[above]

    def solve(scale):
        basis = np.column_stack([np.ones_like(va), va - V_REF, np.exp((va - V_TOP) / scale)])
        coefficients, *_ = np.linalg.lstsq(basis, ra, rcond=None)
        return float(np.sum((basis @ coefficients - ra) ** 2)), coefficients

    # coarse grid of the rise's scale, then a golden-section search around the best
    errors = [solve(scale)[0] for scale in TOP_SCALES]
    best = int(np.argmin(errors))
    low, high = math.log(TOP_SCALES[max(best - 1, 0)]), math.log(TOP_SCALES[min(best + 1, len(TOP_SCALES) - 1)])
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    scale = math.exp(0.5 * (low + high))
    _, (a, b, c) = solve(scale)
    if c <= 0:
        # no rise at the top: a straight line
        basis = np.column_stack([np.ones_like(va), va - V_REF])
        (a, b), *_ = np.linalg.lstsq(basis, ra, rcond=None)
        return a, b / a, 0.0, TOP_SCALES[-1]
    return a, b / a, c / a, scale


def fit_knee(v, current, flat_current, slices):
    # smooth minimum of the flat current and the drop-out line v slices / r_slice
    below = (v > 0) & (v < V_REF)
    knee = current[below] / flat_current[below]
    deep = (knee < KNEE_DEEP) & (knee > 0.01)
    if np.count_nonzero(deep) < 3:
        raise ModelError(f"the sweep shows no drop-out knee: {np.count_nonzero(deep)} points below "
                         f"{KNEE_DEEP * 100:.0f} % of the flat current")
    vb, ib = v[below], flat_current[below]
    best = None
    for order in KNEE_ORDERS:
        resistances = slices * vb[deep] * (knee[deep] ** -order - 1.0) ** (1.0 / order) / ib[deep]
        r_slice = float(np.median(resistances))
        error = float(np.sum((knee_shape(vb, ib, r_slice, slices, order) - knee) ** 2))
        if best is None or error < best[0]:
            best = (error, r_slice, float(order))
    return best[1], best[2]


def compliance_fit(sweep_hi):
    v, current, reference = sweep_hi["vout"], sweep_hi["iout"], sweep_hi["ir"]
    if np.any(reference <= 0) or np.any(current < 0):
        raise ModelError("compliance sweep: negative or zero current")
    a, slope, rise_top, v_rise = fit_flat(v, current / reference)
    flat_current = reference * a * flat_shape(v, slope, rise_top, v_rise)
    r_slice, order = fit_knee(v, current, flat_current, 2.0)
    return {"SLOPE": slope, "RISE_TOP": rise_top, "V_RISE": v_rise, "R_SLICE": r_slice, "KNEE_ORDER": order}


def ratio_at_reference(sweep, shape, slices):
    # the ratio that makes the model meet the sweep at V_REF exactly
    v, current, reference = sweep["vout"], sweep["iout"], sweep["ir"]
    if not v[0] < V_REF < v[-1]:
        raise ModelError(f"the sweep does not span {V_REF} V")
    measured = np.interp(V_REF, v, current) / np.interp(V_REF, v, reference)
    flat = flat_shape(V_REF, shape["SLOPE"], shape["RISE_TOP"], shape["V_RISE"])
    programmed = np.interp(V_REF, v, current)
    for _ in range(3):
        knee = knee_shape(V_REF, programmed, shape["R_SLICE"], slices, shape["KNEE_ORDER"])
        programmed = np.interp(V_REF, v, current) / knee
    return float(measured / (flat * knee))


def static_current(parameters, code, high, v):
    # the model's own equation, for the fit and its check
    dac = sum(parameters[f"I_BIT{bit}"] for bit in range(6) if code >> bit & 1)
    ratio = parameters["RATIO_HI"] if high else parameters["RATIO_LO"]
    slices = 2.0 if high else 1.0
    flat = flat_shape(v, parameters["SLOPE"], parameters["RISE_TOP"], parameters["V_RISE"])
    programmed = ratio * dac * flat
    knee = knee_shape(v, programmed, parameters["R_SLICE"], slices, parameters["KNEE_ORDER"])
    return programmed * knee


def compliance_error(parameters, sweep, high, bottom=0.3, top=V_TOP):
    # largest model error against the sweep, in %
    v = sweep["vout"]
    inside = (v >= bottom) & (v <= top)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"fewer than two sweep points from {bottom} to {top} V")
    current = sweep["iout"][inside]
    scale = sweep["ir"][inside] / (parameters["I_BIT0"] + parameters["I_BIT1"] + parameters["I_BIT2"]
                                   + parameters["I_BIT3"] + parameters["I_BIT4"] + parameters["I_BIT5"])
    model = static_current(parameters, 63, high, v[inside]) * scale
    return float(np.max(np.abs(model / current - 1.0)) * 100)


# Enable edge

def envelope_on(since, t_on, tau_rise, tail, tau_tail):
    # the model's rise from zero, time from EN
    since = np.asarray(since, dtype=float) - t_on
    late = np.maximum(since, 0.0)
    rise = 1.0 - (1.0 - tail) * np.exp(-late / tau_rise) - tail * np.exp(-late / tau_tail)
    return np.where(since > 0, rise, 0.0)


def settling_time(t, error, level, start, stop):
    # time after which |error| stays within level, up to stop
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    outside = inside[np.abs(error[inside]) > level]
    if len(outside) == 0:
        return start
    k = outside[-1]
    if k + 1 >= len(t) or t[k + 1] > stop:
        raise ModelError(f"the current is not within {level * 100:.3g} % of its final value by "
                         f"{stop * NS:.1f} ns")
    side = math.copysign(level, error[k])
    return t[k] + (side - error[k]) * (t[k + 1] - t[k]) / (error[k + 1] - error[k])


def rise_times(t_on, tau_rise, tail, tau_tail):
    # 10 and 90 % crossings of the model's rise, ns from EN
    span = t_on + 20 * max(tau_rise, tau_tail)
    grid = np.linspace(0.0, span, RISE_GRID)
    shape = envelope_on(grid, t_on, tau_rise, tail, tau_tail)
    times = []
    for level in (0.1, 0.9):
        k = int(np.argmax(shape >= level))
        if shape[k] < level or k == 0:
            raise ModelError("the fitted rise never reaches 90 %")
        times.append(grid[k - 1] + (level - shape[k - 1]) * (grid[k] - grid[k - 1]) / (shape[k] - shape[k - 1]))
    return times


def fit_rise(t10, t90, t_1pct, t_01pct, sign):
    # first order through the 10 and 90 % times, plus a slower tail that meets the
    # decay from 1 to 0.1 % and the 0.1 % time (all in ns from EN)
    tau_rise = (t90 - t10) / LN9
    t_on = t10 - tau_rise * LN10_9
    tau_tail = (t_01pct - t_1pct) / LN10
    if tau_tail <= TAIL_SLOWER * tau_rise:
        return t_on, tau_rise, 0.0, tau_rise
    for _ in range(RISE_ITERATIONS):
        since = t_01pct - t_on
        fast, slow = math.exp(-since / tau_rise), math.exp(-since / tau_tail)
        tail = (sign * 1e-3 - fast) / (slow - fast)
        if sign * tail <= 0:
            return t_on, tau_rise, 0.0, tau_rise
        m10, m90 = rise_times(t_on, tau_rise, tail, tau_tail)
        tau_rise *= (t90 - t10) / (m90 - m10)
        t_on += t10 - m10
        if abs(m10 - t10) < 1e-6 and abs(m90 - t90) < 1e-6:
            return t_on, tau_rise, tail, tau_tail
    raise ModelError("the rise and its tail do not converge to the 10 and 90 % times")


def edge_fit(record):
    t, current, en = record["time"], record["iout"], record["en"]
    on, off = enable_edges(t, en)
    final = settled_level(t, current, off, "enable edge")

    # rise: 10 and 90 % crossings, then the settling into 1 and 0.1 %
    t10 = crossing(t, current, 0.1 * final, on, True)
    t90 = crossing(t, current, 0.9 * final, on, True)
    if t10 is None or t90 is None or t90 > off:
        raise ModelError("the current never rises through 10 and 90 % while EN is high")
    error = 1.0 - current / final
    t_1pct = settling_time(t, error, 1e-2, t90, off - FINAL_WINDOW)
    t_01pct = settling_time(t, error, 1e-3, t90, off - FINAL_WINDOW)
    after = (t >= t_1pct) & (t <= t_01pct)
    sign = -1.0 if np.any(after) and np.mean(error[after]) < 0 else 1.0
    t_on, tau_rise, tail, tau_tail = fit_rise((t10 - on) * NS, (t90 - on) * NS, (t_1pct - on) * NS,
                                              (t_01pct - on) * NS, sign)
    if t_on < 0:
        raise ModelError(f"the fitted rise starts {-t_on:.1f} ns before EN")

    # fall: 90 and 10 % crossings after EN falls
    f90 = crossing(t, current, 0.9 * final, off, False)
    f10 = crossing(t, current, 0.1 * final, off, False)
    if f90 is None or f10 is None:
        raise ModelError("the current never falls through 90 and 10 % after EN falls")
    tau_fall = (f10 - f90) / LN9
    t_off = f90 - off - tau_fall * LN10_9
    if t_off < 0:
        raise ModelError(f"the current falls {-t_off * NS:.2f} ns before EN")

    return {
        "final": final,
        "rise_ns": (t90 - t10) * NS,
        "settle_ns": (t_1pct - on) * NS,
        "fall_ns": (f10 - f90) * NS,
        "T_ON": t_on,
        "TAU_RISE": tau_rise,
        "TAIL": tail,
        "TAU_TAIL": tau_tail,
        "T_OFF": t_off * NS,
        "TAU_FALL": tau_fall * NS,
    }


# Whole circuit

def full_scale(record):
    # each pulse's settled current, low range first
    t, current, en = record["time"], record["iout"], record["en"]
    levels = []
    start = t[0]
    for name in ("low range", "high range"):
        on, off = enable_edges(t[t >= start], en[t >= start])
        levels.append(settled_level(t, current, off, f"whole circuit, {name}"))
        start = off
    return levels


# Runs

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VLED"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{missing[0]} is not set; run this through signoff")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VLED"):
        if number(found[name]) is None:
            raise ModelError(f"{name} reads '{found[name]}', not a number")
    return found


def write_setup(directory, header, netlist, parameters):
    lines = [f".include {header}", f".include {netlist}", f".include {os.path.join(ROOT, 'spice', 'hubeam.sp')}"]
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    with open(os.path.join(directory, "setup.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(directory, name, records):
    # copy the deck beside its setup, run it there and check its log
    deck = os.path.join(directory, f"{name}.sp")
    shutil.copyfile(os.path.join(DECKS, f"{name}.sp"), deck)
    for record in records:
        path = os.path.join(directory, record)
        if os.path.exists(path):
            os.remove(path)
    log = os.path.join(directory, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        for line in handle:
            if LOG_FAILURE.search(line):
                raise ModelError(f"{name}.sp failed: {line.strip()} (see {log})")
    if status != 0:
        raise ModelError(f"{name}.sp: ngspice exited with {status} (see {log})")
    for record in records:
        if not os.path.exists(os.path.join(directory, record)):
            raise ModelError(f"{name}.sp wrote no {record} (see {log})")
    return log


def write_wrapper(directory, corner, parameters):
    overrides = ",\n".join(f"    .{name}({value:.9e})" for name, value in parameters.items())
    text = f"""// Hubeam model fitted at {corner}

`timescale 1ns/1ps

module hubeam_fitted (
  input  logic       en,
  input  logic       rng,
  input  logic [5:0] d,
  input  real        v_out,
  output real        i_out
);

  hubeam #(
{overrides}
  ) model (.en(en), .rng(rng), .d(d), .v_out(v_out), .i_out(i_out));

endmodule
"""
    path = os.path.join(directory, "hubeam_fitted.sv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_icarus(directory, wrapper):
    binary = os.path.join(directory, "model_tb.vvp")
    log = os.path.join(directory, "icarus.log")
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, wrapper, BENCH],
                                  stdout=handle, stderr=subprocess.STDOUT).returncode
        if compiled != 0:
            raise ModelError(f"iverilog failed with {compiled} (see {log})")
        status = subprocess.run(["vvp", "-n", binary], cwd=directory, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        for line in handle:
            if line.lower().startswith("error"):
                raise ModelError(f"model bench: {line.strip()} (see {log})")
    if status != 0:
        raise ModelError(f"vvp exited with {status} (see {log})")
    return read_values(log, ["i_lo", "v_lo", "i_hi", "v_hi"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the Hubeam model at one corner and compare it with the transistors")
    parser.parse_args(argv)
    setting = environment()
    directory = setting["SIGNOFF_DIR"]
    corner = setting["SIGNOFF_CORNER"]
    header, netlist = setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"]
    note(f"model fit at {corner}, VDD {setting['SIGNOFF_VDD']} V, VLED {setting['SIGNOFF_VLED']} V")
    shutil.copyfile(os.path.join(ROOT, "benches", "pins.sp"), os.path.join(directory, "pins.sp"))

    # simulate the output core alone: ratio in each range and the compliance curve
    note("simulating hb_core alone: ratio and compliance in both ranges")
    write_setup(directory, header, netlist, {})
    log = run_deck(directory, "core", ["compliance_lo.txt", "compliance_hi.txt"])
    core = read_values(log, ["vr_lo", "vr_hi", "vg_hi"])
    sweeps = {}
    for name in ("lo", "hi"):
        path = os.path.join(directory, f"compliance_{name}.txt")
        sweeps[name] = read_columns(path, ["vout", "iout", "ir"])
        check_rising(path, sweeps[name]["vout"])
    shape = compliance_fit(sweeps["hi"])
    ratio_lo = ratio_at_reference(sweeps["lo"], shape, 1.0)
    ratio_hi = ratio_at_reference(sweeps["hi"], shape, 2.0)
    note(f"  ratio {ratio_lo:.5g} and {ratio_hi:.5g} at {V_REF} V, knee of one slice {shape['R_SLICE']:.4g} ohm, "
         f"order {shape['KNEE_ORDER']:.3g}")

    # simulate the DAC with its bias, R at the core's level
    r_level = 0.5 * (core["vr_lo"] + core["vr_hi"])
    note(f"simulating hb_dac with hb_bias: bit currents with R at {r_level:.4g} V")
    write_setup(directory, header, netlist, {"r_level": r_level})
    log = run_deck(directory, "dac", [])
    codes = read_values(log, [f"code_{code}" for code in (0, 1, 2, 4, 8, 16, 32, 63)])
    bits, code_63 = bit_currents(codes)
    dac_fs = sum(bits)
    note(f"  full scale {dac_fs * 1e6:.6g} uA from the bits, {code_63 * 1e6:.6g} uA at code 63")

    # simulate the enable edge of the cascode gates, G held at the core's level
    note(f"simulating hb_drv, hb_bias, hb_cgsw and hb_core with G held at {core['vg_hi']:.4g} V: enable edge, high range")
    write_setup(directory, header, netlist, {"g_level": core["vg_hi"]})
    log = run_deck(directory, "edge", ["edge.txt"])
    i_off = read_values(log, ["i_off"])["i_off"]
    path = os.path.join(directory, "edge.txt")
    record = read_columns(path, ["time", "iout", "en"])
    check_rising(path, record["time"])
    edge = edge_fit(record)
    note(f"  start {edge['T_ON']:.4g} ns after EN, rise {edge['rise_ns']:.4g} ns, tail {edge['TAIL'] * 100:.3g} % "
         f"over {edge['TAU_TAIL']:.4g} ns, fall {edge['fall_ns']:.3g} ns")

    # write the parameters and the wrapper that applies them
    parameters = {f"I_BIT{bit}": bits[bit] for bit in range(6)}
    parameters.update({"RATIO_LO": ratio_lo, "RATIO_HI": ratio_hi, "V_REF": V_REF, "SLOPE": shape["SLOPE"],
                       "V_TOP": V_TOP, "RISE_TOP": shape["RISE_TOP"], "V_RISE": shape["V_RISE"],
                       "R_SLICE": shape["R_SLICE"], "KNEE_ORDER": shape["KNEE_ORDER"]})
    parameters.update({name: edge[name] for name in ("T_ON", "TAU_RISE", "TAIL", "TAU_TAIL", "T_OFF", "TAU_FALL")})
    parameters["I_OFF"] = i_off
    with open(os.path.join(directory, "hubeam_params.json"), "w") as handle:
        json.dump({"corner": corner, "vdd": float(setting["SIGNOFF_VDD"]), "vled": float(setting["SIGNOFF_VLED"]),
                   "parameters": parameters}, handle, indent=2)
        handle.write("\n")
    wrapper = write_wrapper(directory, corner, parameters)

    # run the model in Icarus and check it against its equation
    note("running the model in Icarus: code 63 in both ranges")
    model = run_icarus(directory, wrapper)
    for name, high in (("lo", False), ("hi", True)):
        expected = static_current(parameters, 63, high, model[f"v_{name}"])
        if abs(model[f"i_{name}"] / expected - 1.0) > 1e-6:
            raise ModelError(f"the model in Icarus gives {model[f'i_{name}']:.6g} A, its equation {expected:.6g} A")

    # simulate the whole circuit
    note("simulating the whole circuit: code 63 in both ranges")
    write_setup(directory, header, netlist, {})
    run_deck(directory, "whole", ["whole.txt"])
    path = os.path.join(directory, "whole.txt")
    record = read_columns(path, ["time", "iout", "en"])
    check_rising(path, record["time"])
    circuit_lo, circuit_hi = full_scale(record)

    # print the figures
    figures = {
        "err_lo_pct": (model["i_lo"] / circuit_lo - 1.0) * 100,
        "err_hi_pct": (model["i_hi"] / circuit_hi - 1.0) * 100,
        "model_lo_ma": model["i_lo"] * 1e3,
        "model_hi_ma": model["i_hi"] * 1e3,
        "circuit_lo_ma": circuit_lo * 1e3,
        "circuit_hi_ma": circuit_hi * 1e3,
        "dac_fs_ua": dac_fs * 1e6,
        "ratio_lo": ratio_lo,
        "ratio_hi": ratio_hi,
        "knee_hi_v": model["i_hi"] * shape["R_SLICE"] / 2.0,
        "fit_lo_pct": compliance_error(parameters, sweeps["lo"], False),
        "fit_hi_pct": compliance_error(parameters, sweeps["hi"], True),
        "t_on_ns": edge["T_ON"],
        "out_rise_ns": edge["rise_ns"],
        "tail_pct": edge["TAIL"] * 100,
        "tau_tail_ns": edge["TAU_TAIL"],
        "t_off_ns": edge["T_OFF"],
        "out_fall_ns": edge["fall_ns"],
        "i_off_na": i_off * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.stderr.write(f"model: error: {error}\n")
        sys.exit(1)
