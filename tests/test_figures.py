# Tests of the bench figures script

import contextlib
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "figures")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LN9 = math.log(9)
LN100 = math.log(100)


def load_script():
    spec = importlib.util.spec_from_file_location("figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FIGURES = load_script()


def run(*args):
    # Run in this process, because a fresh interpreter per case is slow on a busy machine
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            code = FIGURES.main(list(args))
        except SystemExit as stop:
            code = stop.code
    return subprocess.CompletedProcess(args, code, output.getvalue(), errors.getvalue())


def case(name):
    return os.path.join(CASES, name)


def enable(t, start, stop):
    # 1.2 V pulse with 1 ns edges centred on start and stop
    rising = (t - (start - 0.5e-9)) / 1e-9
    falling = ((stop + 0.5e-9) - t) / 1e-9
    return 1.2 * min(1.0, max(0.0, min(rising, falling)))


def samples(end, step):
    return [index * step for index in range(int(round(end / step)) + 1)]


class FiguresCase(unittest.TestCase):
    title = "figures"

    @classmethod
    def setUpClass(cls):
        sys.stderr.write(f"\nchecking {cls.title}\n")
        sys.stderr.flush()

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="figures_")
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def path(self, name):
        return os.path.join(self.folder, name)

    def write_table(self, name, columns, rows):
        with open(self.path(name), "w") as handle:
            handle.write(" " + "  ".join(f"{column:<14}" for column in columns) + "\n")
            for row in rows:
                handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")
        return self.path(name)

    def write_text(self, name, text):
        with open(self.path(name), "w") as handle:
            handle.write(text)
        return self.path(name)

    def figures(self, expected, *args):
        result = run(*args)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.assertNotIn(match.group(1), found, f"figure printed twice: {line}")
                found[match.group(1)] = float(match.group(2))
        self.assertEqual(sorted(found), sorted(expected), result.stdout)
        return found, result.stdout

    def assert_fails(self, says, *args):
        result = run(*args)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn(says, lines[0])
        self.assertFalse([line for line in result.stdout.splitlines() if FIGURE.match(line)], result.stdout)


# Linearity

def dac_rows(low_step, high_step, order=range(64)):
    # Straight 0.2 and 0.4 mA steps with 1 uA offset, plus one bad step in each range
    rows = []
    for code in order:
        low = 1e-6 + 0.2e-3 * (code + (0.63 if code >= 16 else 0.0) * low_step)
        high = 1e-6 + 0.4e-3 * (code - (0.63 if code >= 48 else 0.0) * high_step)
        rows.append((code, low, high))
    return rows


class LinearityTest(FiguresCase):
    title = "linearity"
    names = ["dnl_lo_lsb", "inl_lo_lsb", "dnl_hi_lsb", "inl_hi_lsb"]

    def test_known_bad_steps(self):
        # +0.63 LSB at code 16 (low) and -0.63 LSB at code 48 (high) tilt the end-point line by 1 %
        path = self.write_table("lin.txt", ["code", "ilo", "ihi"], dac_rows(1, 1))
        found, _ = self.figures(self.names, "linearity", path)
        self.assertAlmostEqual(found["dnl_lo_lsb"], 1.63 / 1.01 - 1, places=4)
        self.assertAlmostEqual(found["inl_lo_lsb"], 0.47 / 1.01, places=4)
        self.assertAlmostEqual(found["dnl_hi_lsb"], 1 - 0.37 / 0.99, places=4)
        self.assertAlmostEqual(found["inl_hi_lsb"], 47 * 0.01 / 0.99, places=4)

    def test_ideal_dac_is_zero(self):
        path = self.write_table("lin.txt", ["code", "ilo", "ihi"], dac_rows(0, 0))
        found, _ = self.figures(self.names, "linearity", path)
        for name in self.names:
            self.assertAlmostEqual(found[name], 0, places=5)

    def test_row_order_does_not_matter(self):
        sorted_path = self.write_table("sorted.txt", ["code", "ilo", "ihi"], dac_rows(1, 1))
        shuffled = [(code * 37) % 64 for code in range(64)]
        shuffled_path = self.write_table("shuffled.txt", ["code", "ilo", "ihi"], dac_rows(1, 1, shuffled))
        first, _ = self.figures(self.names, "linearity", sorted_path)
        second, _ = self.figures(self.names, "linearity", shuffled_path)
        self.assertEqual(first, second)

    def test_columns_found_by_name(self):
        rows = [(high, code, low) for code, low, high in dac_rows(1, 1)]
        path = self.write_table("lin.txt", ["ihi", "code", "ilo"], rows)
        found, _ = self.figures(self.names, "linearity", path)
        self.assertAlmostEqual(found["dnl_lo_lsb"], 1.63 / 1.01 - 1, places=4)

    def test_missing_code_fails(self):
        path = self.write_table("lin.txt", ["code", "ilo", "ihi"], dac_rows(1, 1)[:40] + dac_rows(1, 1)[41:])
        self.assert_fails("code 40 is missing", "linearity", path)

    def test_repeated_code_fails(self):
        rows = dac_rows(1, 1)
        rows[5] = rows[6]
        path = self.write_table("lin.txt", ["code", "ilo", "ihi"], rows)
        self.assert_fails("more than once", "linearity", path)

    def test_negative_lsb_fails(self):
        rows = [(code, -low, high) for code, low, high in dac_rows(1, 1)]
        path = self.write_table("lin.txt", ["code", "ilo", "ihi"], rows)
        self.assert_fails("must be positive", "linearity", path)

    def test_fractional_code_fails(self):
        rows = dac_rows(1, 1)
        rows[3] = (3.5, rows[3][1], rows[3][2])
        path = self.write_table("lin.txt", ["code", "ilo", "ihi"], rows)
        self.assert_fails("not an integer", "linearity", path)

    def test_missing_column_fails(self):
        rows = [(code, low) for code, low, _ in dac_rows(1, 1)]
        path = self.write_table("lin.txt", ["code", "ilo"], rows)
        self.assert_fails("no column ihi", "linearity", path)


# Loop gain

def two_pole(gain, first, second):
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def three_pole(gain, pole):
    return lambda f: gain / (1 + 1j * f / pole) ** 3


class LoopGainTest(FiguresCase):
    title = "loopgain"
    names = ["pm_lo_deg", "pm_hi_deg"]

    # Closed-form margins: |T| = 1 solved as a quadratic in f^2, and 180 - 3 atan(sqrt(27^(2/3) - 1))
    margin_lo_slow = 51.90019
    margin_lo_fast = 72.43574
    margin_hi_stable = 67.64164
    margin_hi_unstable = -31.58634

    def write_loop(self, name, gain, low=10.0, high=1e9, per_decade=200, scale=1.0):
        decades = math.log10(high / low)
        rows = []
        for index in range(int(round(decades * per_decade)) + 1):
            frequency = low * 10 ** (index / per_decade)
            value = scale * gain(frequency)
            rows.append((frequency, value.real, value.imag))
        return self.write_table(name, ["frequency", "tre", "tim"], rows)

    def loops(self):
        return {
            "lo_slow": self.write_loop("lo_slow.txt", two_pole(1000, 1e3, 1e6)),
            "lo_fast": self.write_loop("lo_fast.txt", two_pole(1000, 1e3, 3e6)),
            "hi_stable": self.write_loop("hi_stable.txt", two_pole(300, 3e3, 2e6)),
            "hi_unstable": self.write_loop("hi_unstable.txt", three_pole(27, 1e5)),
        }

    def test_two_pole_margins(self):
        files = self.loops()
        for key, expected in (("lo_slow", self.margin_lo_slow), ("lo_fast", self.margin_lo_fast)):
            found, _ = self.figures(self.names, "loopgain", "--lo", files[key], "--hi", files["hi_stable"])
            self.assertAlmostEqual(found["pm_lo_deg"], expected, delta=0.02)
            self.assertAlmostEqual(found["pm_hi_deg"], self.margin_hi_stable, delta=0.02)

    def test_worst_in_both_orders(self):
        files = self.loops()
        forward, _ = self.figures(self.names, "loopgain", "--lo", files["lo_slow"], files["lo_fast"],
                                  "--hi", files["hi_stable"], files["hi_unstable"])
        backward, _ = self.figures(self.names, "loopgain", "--lo", files["lo_fast"], files["lo_slow"],
                                   "--hi", files["hi_unstable"], files["hi_stable"])
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward["pm_lo_deg"], self.margin_lo_slow, delta=0.02)
        self.assertAlmostEqual(forward["pm_hi_deg"], self.margin_hi_unstable, delta=0.05)

    def test_lowest_of_several_crossings(self):
        # Piecewise straight in log-log, so the crossings are exact: PM 80, 45 and 20/3 deg
        corners = [(1e3, 100, -5), (1e4, 10, -90), (1e6, 0.1, -110), (1e7, 10, -160),
                   (1e8, 0.01, -200), (1e9, 0.001, -250)]
        rows = [(f, m * math.cos(math.radians(p)), m * math.sin(math.radians(p))) for f, m, p in corners]
        path = self.write_table("multi.txt", ["frequency", "tre", "tim"], rows)
        stable = self.loops()["hi_stable"]
        found, output = self.figures(self.names, "loopgain", "--lo", path, "--hi", stable)
        self.assertAlmostEqual(found["pm_lo_deg"], 20 / 3, places=3)
        self.assertIn("3 unity-gain crossing", output)

    def test_diagnostic_per_file(self):
        files = self.loops()
        _, output = self.figures(self.names, "loopgain", "--lo", files["lo_slow"], files["lo_fast"],
                                 "--hi", files["hi_stable"])
        self.assertEqual(output.count("phase margin"), 3)

    def test_wrong_sign_fails(self):
        path = self.write_loop("flipped.txt", two_pole(1000, 1e3, 1e6), scale=-1)
        stable = self.loops()["hi_stable"]
        self.assert_fails("wrong sign", "loopgain", "--lo", stable, "--hi", path)

    def test_low_gain_at_start_fails(self):
        path = self.write_loop("small.txt", two_pole(1000, 1e3, 1e6), scale=1e-4)
        stable = self.loops()["hi_stable"]
        self.assert_fails("below 1", "loopgain", "--lo", path, "--hi", stable)

    def test_gain_above_one_at_end_fails(self):
        path = self.write_loop("short.txt", two_pole(1000, 1e3, 1e6), high=1e5)
        stable = self.loops()["hi_stable"]
        self.assert_fails("above 1", "loopgain", "--lo", stable, "--hi", path)

    def test_missing_group_fails(self):
        stable = self.loops()["hi_stable"]
        self.assert_fails("--hi", "loopgain", "--lo", stable)

    def test_frequency_out_of_order_fails(self):
        rows = [(1e3, 100, 0), (1e2, 50, -1), (1e9, 0.001, -170)]
        path = self.write_table("order.txt", ["frequency", "tre", "tim"], rows)
        stable = self.loops()["hi_stable"]
        self.assert_fails("does not increase", "loopgain", "--lo", path, "--hi", stable)

    def test_missing_column_fails(self):
        path = self.write_table("nocol.txt", ["frequency", "tre"], [(1e3, 100), (1e9, 0.001)])
        stable = self.loops()["hi_stable"]
        self.assert_fails("no column tim", "loopgain", "--lo", path, "--hi", stable)


# Enable edges

PULSE_A = {"final": 12.6e-3, "delay": 20e-9, "rise_tau": 40e-9, "fall_delay": 10e-9, "fall_tau": 20e-9}
PULSE_B = {"final": 0.4e-3, "delay": 10e-9, "rise_tau": 25e-9, "fall_delay": 5e-9, "fall_tau": 35e-9,
           "bump": 0.06, "bump_at": 400e-9, "bump_width": 40e-9}


def led_current(t, start, stop, shape):
    # First-order rise after a delay, optional Gaussian bump, first-order fall after a delay
    def on(x):
        value = 0.0
        if x > start + shape["delay"]:
            value = shape["final"] * (1 - math.exp(-(x - start - shape["delay"]) / shape["rise_tau"]))
        if "bump" in shape:
            offset = (x - start - shape["bump_at"]) / shape["bump_width"]
            value += shape["final"] * shape["bump"] * math.exp(-offset * offset)
        if "drift" in shape and x > stop - 200e-9:
            value += shape["final"] * shape["drift"] * (x - (stop - 200e-9)) / 50e-9
        return value

    knee = stop + shape["fall_delay"]
    if t <= knee:
        return on(t)
    return on(knee) * math.exp(-(t - knee) / shape["fall_tau"])


def edge_rows(shapes, end=4.5e-6, step=0.5e-9):
    starts = [200e-9, 2500e-9]
    width = 1500e-9
    rows = []
    for t in samples(end, step):
        en = sum(enable(t, start, start + width) for start in starts[:len(shapes)])
        iled = sum(led_current(t, start, start + width, shape) for start, shape in zip(starts, shapes))
        rows.append((t, iled, en))
    return rows


class EdgesTest(FiguresCase):
    title = "edges"
    names = ["rise_ns", "fall_ns", "settle_ns", "peak_pct", "dip_pct", "ton_ns"]

    def write_edges(self, name, shapes, **options):
        return self.write_table(name, ["time", "iled", "en"], edge_rows(shapes, **options))

    def test_first_order_pulse(self):
        path = self.write_edges("one.txt", [PULSE_A])
        found, _ = self.figures(self.names, "edges", path, "--pulses", "1")
        self.assertAlmostEqual(found["rise_ns"], 40 * LN9, delta=0.05)
        self.assertAlmostEqual(found["fall_ns"], 20 * LN9, delta=0.05)
        self.assertAlmostEqual(found["settle_ns"], 20 + 40 * LN100, delta=0.05)
        self.assertAlmostEqual(found["peak_pct"], 0, delta=0.01)
        self.assertAlmostEqual(found["dip_pct"], 0, delta=0.001)
        self.assertAlmostEqual(found["ton_ns"], 20 + 40 * math.log(2), delta=0.05)

    def test_dip_after_passing_90(self):
        # A 30 % notch at 400 ns, long after the rise has passed 90 %
        path = self.write_edges("notch.txt", [dict(PULSE_A, bump=-0.3, bump_at=400e-9, bump_width=20e-9)])
        found, _ = self.figures(self.names, "edges", path, "--pulses", "1")
        self.assertAlmostEqual(found["dip_pct"], 30, delta=0.05)
        self.assertAlmostEqual(found["peak_pct"], 0, delta=0.01)

    def test_dip_in_both_orders(self):
        # C dips 30 % and turns on later; A has no dip
        shape = dict(PULSE_A, delay=60e-9, bump=-0.3, bump_at=400e-9, bump_width=20e-9)
        forward, _ = self.figures(self.names, "edges", self.write_edges("ac.txt", [PULSE_A, shape]), "--pulses", "2")
        backward, _ = self.figures(self.names, "edges", self.write_edges("ca.txt", [shape, PULSE_A]), "--pulses", "2")
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward["dip_pct"], 30, delta=0.05)
        self.assertAlmostEqual(forward["ton_ns"], 60 + 40 * math.log(2), delta=0.05)

    def test_final_from_last_50_ns(self):
        # A drift of 0.4 % per 50 ns over the last 200 ns puts the final value 1.4 % above the plateau
        path = self.write_edges("drift.txt", [dict(PULSE_A, drift=0.004)])
        found, _ = self.figures(self.names, "edges", path, "--pulses", "1")
        final = 1.014
        self.assertAlmostEqual(found["rise_ns"], 40 * math.log((1 - 0.1 * final) / (1 - 0.9 * final)), delta=0.05)
        self.assertAlmostEqual(found["fall_ns"], 20 * LN9, delta=0.05)
        self.assertAlmostEqual(found["settle_ns"], 1500 - 200 + (0.99 * final - 1) / 0.004 * 50, delta=0.05)
        self.assertAlmostEqual(found["peak_pct"], (1.016 / final - 1) * 100, delta=0.001)

    def test_worst_in_both_orders(self):
        # A has the slower rise, B the slower fall, the later settling and the 6 % peak
        forward, output = self.figures(self.names, "edges", self.write_edges("ab.txt", [PULSE_A, PULSE_B]),
                                       "--pulses", "2")
        backward, _ = self.figures(self.names, "edges", self.write_edges("ba.txt", [PULSE_B, PULSE_A]),
                                   "--pulses", "2")
        for name in self.names:
            self.assertAlmostEqual(forward[name], backward[name], delta=1e-6, msg=name)
        self.assertAlmostEqual(forward["rise_ns"], 40 * LN9, delta=0.05)
        self.assertAlmostEqual(forward["fall_ns"], 35 * LN9, delta=0.05)
        self.assertAlmostEqual(forward["settle_ns"], 400 + 40 * math.sqrt(math.log(6)), delta=0.05)
        self.assertAlmostEqual(forward["peak_pct"], 6, delta=0.01)
        self.assertAlmostEqual(forward["dip_pct"], 0, delta=0.001)
        self.assertAlmostEqual(forward["ton_ns"], 20 + 40 * math.log(2), delta=0.05)
        self.assertIn("pulse 1:", output)
        self.assertIn("pulse 2:", output)

    def test_wrong_pulse_count_fails(self):
        path = self.write_edges("two.txt", [PULSE_A, PULSE_B])
        self.assert_fails("2 en pulses where 3", "edges", path, "--pulses", "3")

    def test_record_ending_during_fall_fails(self):
        path = self.write_edges("cut.txt", [PULSE_A, PULSE_B], end=4.03e-6)
        self.assert_fails("does not fall below 10 %", "edges", path, "--pulses", "2")

    def test_zero_final_fails(self):
        path = self.write_edges("dark.txt", [dict(PULSE_A, final=0.0)])
        self.assert_fails("not positive", "edges", path, "--pulses", "1")

    def test_enable_high_at_start_fails(self):
        rows = [(t, iled, 1.2) if t < 100e-9 else (t, iled, en) for t, iled, en in edge_rows([PULSE_A])]
        path = self.write_table("early.txt", ["time", "iled", "en"], rows)
        self.assert_fails("already high at the start", "edges", path, "--pulses", "1")

    def test_missing_column_fails(self):
        rows = [(t, iled) for t, iled, _ in edge_rows([PULSE_A], end=2e-6, step=2e-9)]
        path = self.write_table("noen.txt", ["time", "iled"], rows)
        self.assert_fails("no column en", "edges", path, "--pulses", "1")

    def test_bad_pulse_count_argument_fails(self):
        path = self.write_edges("one.txt", [PULSE_A], end=2e-6, step=2e-9)
        self.assert_fails("at least 1", "edges", path, "--pulses", "0")
        self.assert_fails("invalid int value", "edges", path, "--pulses", "two")


# Start-up

IDEAL = 25.2e-3


def ramp(t, start, stop, level):
    return level * min(1.0, max(0.0, (t - start) / (stop - start)))


def startup_rows(vdd_ramp, vled_ramp, current_start, tau, final=IDEAL, end=2e-6, step=1e-9):
    rows = []
    for t in samples(end, step):
        iled = 0.0 if t <= current_start else final * (1 - math.exp(-(t - current_start) / tau))
        rows.append((t, iled, ramp(t, *vdd_ramp, 1.2), ramp(t, *vled_ramp, 3.3)))
    return rows


class StartupTest(FiguresCase):
    title = "startup"
    columns = ["time", "iled", "vdd", "vled"]

    def vdd_last(self, **options):
        # vled valid at 98 ns, vdd at 396 ns, current starts 24 ns later
        return self.write_table("vdd_last.txt", self.columns,
                                startup_rows((200e-9, 400e-9), (0, 100e-9), 420e-9, 30e-9, **options))

    def vled_last(self):
        # vdd valid at 98 ns, vled at 590 ns, current starts 10 ns later
        return self.write_table("vled_last.txt", self.columns,
                                startup_rows((0, 100e-9), (100e-9, 600e-9), 600e-9, 50e-9))

    def test_settle_after_later_supply(self):
        found, _ = self.figures(["settle_ns"], "startup", "--ideal", str(IDEAL), self.vdd_last())
        self.assertAlmostEqual(found["settle_ns"], 24 + 30 * LN100, delta=0.05)

    def test_worst_in_both_orders(self):
        first, second = self.vdd_last(), self.vled_last()
        forward, _ = self.figures(["settle_ns"], "startup", "--ideal", str(IDEAL), first, second)
        backward, _ = self.figures(["settle_ns"], "startup", "--ideal", str(IDEAL), second, first)
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward["settle_ns"], 10 + 50 * LN100, delta=0.05)

    def test_wrong_final_takes_record_length(self):
        low = self.vdd_last(final=0.9 * IDEAL)
        found, output = self.figures(["settle_ns"], "startup", "--ideal", str(IDEAL), self.vled_last(), low)
        self.assertAlmostEqual(found["settle_ns"], 2000 - 396, delta=0.05)
        self.assertIn("never reached", output)

    def test_bad_ideal_fails(self):
        path = self.vdd_last()
        self.assert_fails("positive", "startup", "--ideal", "0", path)
        self.assert_fails("positive", "startup", "--ideal=-25e-3", path)
        self.assert_fails("invalid float value", "startup", "--ideal", "25mA", path)

    def test_missing_column_fails(self):
        rows = [row[:3] for row in startup_rows((0, 100e-9), (0, 100e-9), 120e-9, 30e-9, step=5e-9)]
        path = self.write_table("novled.txt", ["time", "iled", "vdd"], rows)
        self.assert_fails("no column vled", "startup", "--ideal", str(IDEAL), path)

    def test_record_ending_at_valid_fails(self):
        path = self.write_table("cut.txt", self.columns,
                                startup_rows((0, 100e-9), (100e-9, 600e-9), 600e-9, 50e-9, end=620e-9))
        self.assert_fails("less than 50 ns", "startup", "--ideal", str(IDEAL), path)

    def test_dead_supply_fails(self):
        rows = [(t, iled, 0.0, vled) for t, iled, _, vled in
                startup_rows((0, 100e-9), (0, 100e-9), 120e-9, 30e-9, step=5e-9)]
        path = self.write_table("novdd.txt", self.columns, rows)
        self.assert_fails("never becomes valid", "startup", "--ideal", str(IDEAL), path)


# Restart

def restart_rows(windows, level=25.2e-3, end=6e-6, step=1e-9):
    # Each window: code 0 from start for its length, the current off during it and back
    # with a first-order tail of tau after it
    rows = []
    for t in samples(end, step):
        zero = sum(enable(t, start, start + length) for start, length, _ in windows)
        iled = level
        for start, length, tau in windows:
            stop = start + length
            if start < t <= stop:
                iled = 0.0
            elif t > stop and all(t <= other or other <= start for other, _, _ in windows):
                iled = level * (1 - math.exp(-(t - stop) / tau))
        rows.append((t, iled, zero))
    return rows


class RestartTest(FiguresCase):
    title = "restart"
    columns = ["time", "iled", "zero"]

    def test_first_order_tail(self):
        path = self.write_table("one.txt", self.columns, restart_rows([(1e-6, 40e-9, 60e-9)]))
        found, _ = self.figures(["restart_settle_ns"], "restart", path)
        self.assertAlmostEqual(found["restart_settle_ns"], 60 * LN100, delta=0.5)

    def test_worst_in_both_orders(self):
        for taus in ((30e-9, 90e-9), (90e-9, 30e-9)):
            windows = [(1e-6, 20e-9, taus[0]), (3e-6, 80e-9, taus[1])]
            path = self.write_table("two.txt", self.columns, restart_rows(windows))
            found, output = self.figures(["restart_settle_ns"], "restart", path)
            with self.subTest(taus=taus):
                self.assertAlmostEqual(found["restart_settle_ns"], 90 * LN100, delta=0.5)
                self.assertEqual(output.count("window "), 2)

    def test_no_window_fails(self):
        rows = [(t, 25.2e-3, 0.0) for t in samples(2e-6, 5e-9)]
        path = self.write_table("none.txt", self.columns, rows)
        self.assert_fails("never rises", "restart", path)

    def test_dead_output_fails(self):
        rows = [(t, 0.0, zero) for t, _, zero in restart_rows([(1e-6, 40e-9, 60e-9)], step=5e-9)]
        path = self.write_table("dead.txt", self.columns, rows)
        self.assert_fails("not positive", "restart", path)

    def test_record_ending_in_window_fails(self):
        path = self.write_table("cut.txt", self.columns, restart_rows([(1e-6, 40e-9, 60e-9)], end=1.06e-6))
        self.assert_fails("less than 50 ns", "restart", path)

    def test_missing_column_fails(self):
        rows = [(t, iled) for t, iled, _ in restart_rows([(1e-6, 40e-9, 60e-9)], step=5e-9)]
        path = self.write_table("nozero.txt", ["time", "iled"], rows)
        self.assert_fails("no column zero", "restart", path)


# Sequence

def sequence_rows(pulses, end=13e-6, step=1e-9):
    # Each pulse: en from start for 2 us, LED current ramping to its level over 1 us,
    # and triangles of OUT current at given delays after en falls
    width = 2e-6
    rows = []
    for t in samples(end, step):
        en = iled = iout = 0.0
        for start, level, spikes in pulses:
            stop = start + width
            en += enable(t, start, stop)
            if start < t <= stop:
                iled += level * min(1.0, (t - start) / 1e-6)
            elif t > stop:
                iled += level * math.exp(-(t - stop) / 20e-9)
            for delay, height in spikes:
                iout += height * max(0.0, 1 - abs(t - stop - delay) / 40e-9)
        rows.append((t, iled, iled + iout, en))
    return rows


class SequenceTest(FiguresCase):
    title = "sequence"
    columns = ["time", "iled", "iout", "en"]

    def standard(self, **options):
        pulses = [
            (0.5e-6, 12.6e-3 * 1.03, [(200e-9, 50e-6)]),
            (3.5e-6, 12.8e-3, [(600e-9, 4e-6)]),
            (6.5e-6, 6.2e-3 + 0.46e-3, [(500e-9, -8e-6)]),
            (9.5e-6, 0.3e-3, [(1e-6, -6e-6)]),
        ]
        return self.write_table("sequence.txt", self.columns, sequence_rows(pulses, **options))

    def test_known_bad_steps(self):
        # Pulse 3 misses by 0.46 mA against 0.448 mA and leaks, pulse 4 leaks, each counts once
        found, output = self.figures(["bad_steps"], "sequence", self.standard(), "--steps", case("steps.txt"))
        self.assertEqual(found["bad_steps"], 2)
        verdicts = [line.rsplit(", ", 1)[-1] for line in output.splitlines() if line.startswith("pulse ")]
        self.assertEqual(len(verdicts), 4)
        self.assertEqual(verdicts[0], "ok")
        self.assertEqual(verdicts[1], "ok")
        self.assertIn("current, off-state current", output.splitlines()[2])
        self.assertIn("off-state current", verdicts[3])

    def test_tolerance_edges(self):
        # 50 lo allows 0.6 mA either side, 25 hi allows 0.8 mA
        pulses = [(0.5e-6, 10.59e-3, []), (3.5e-6, 9.39e-3, []), (6.5e-6, 10.7e-3, []), (9.5e-6, 9.41e-3, [])]
        path = self.write_table("edges.txt", self.columns, sequence_rows(pulses))
        steps = self.write_text("steps.txt", "50 lo\n50 lo\n25 hi\n50 lo\n")
        found, output = self.figures(["bad_steps"], "sequence", path, "--steps", steps)
        self.assertEqual(found["bad_steps"], 1)
        self.assertIn("bad (current)", output.splitlines()[1])

    def test_dead_code_one(self):
        # A dead code 1 lies within 4 % + 1 LSB of its ideal, so only the code-0 bound catches it
        pulses = [(0.5e-6, 0.0, []), (3.5e-6, 0.0, []), (6.5e-6, 0.4e-3, []), (9.5e-6, 0.0, [])]
        path = self.write_table("dead.txt", self.columns, sequence_rows(pulses))
        steps = self.write_text("dead_steps.txt", "0 lo\n1 lo\n1 hi\n0 hi\n")
        found, output = self.figures(["bad_steps"], "sequence", path, "--steps", steps)
        self.assertEqual(found["bad_steps"], 1)
        lines = [line for line in output.splitlines() if line.startswith("pulse ")]
        self.assertIn("bad (code 1 within half an LSB of code 0)", lines[1])
        self.assertTrue(lines[2].endswith("ok"))

    def test_code_one_floor_in_both_orders(self):
        # Code 1 at 0.19 mA stands 0.45 LSB above a 0.1 mA code 0 and 0.55 LSB above a 0.08 mA one;
        # the higher code 0 sets the floor, whichever pulse comes first
        for order in ((0.1e-3, 0.08e-3), (0.08e-3, 0.1e-3)):
            pulses = [(0.5e-6, order[0], []), (3.5e-6, 0.19e-3, []), (6.5e-6, order[1], []), (9.5e-6, 0.4e-3, [])]
            path = self.write_table("floor.txt", self.columns, sequence_rows(pulses))
            steps = self.write_text("floor_steps.txt", "0 lo\n1 lo\n0 lo\n1 hi\n")
            with self.subTest(order=order):
                self.assert_fails("code-1 pulse in the hi range", "sequence", path, "--steps", steps)
            steps = self.write_text("floor_steps.txt", "0 lo\n1 lo\n0 lo\n2 lo\n")
            found, output = self.figures(["bad_steps"], "sequence", path, "--steps", steps)
            with self.subTest(order=order):
                self.assertEqual(found["bad_steps"], 1)
                self.assertIn("code 1 within half an LSB", output)

    def test_step_count_mismatch_fails(self):
        steps = self.write_text("three.txt", "63 lo\n32 hi\n31 lo\n")
        self.assert_fails("4 en pulses where", "sequence", self.standard(), "--steps", steps)

    def test_garbled_steps_fail(self):
        path = self.standard()
        self.assert_fails("line 2", "sequence", path, "--steps", case("steps_garbled.txt"))
        for text in ("64 lo\n", "lo 63\n", "3.5 hi\n", "# nothing\n"):
            steps = self.write_text("bad.txt", text)
            self.assert_fails("bad.txt", "sequence", path, "--steps", steps)

    def test_missing_steps_file_fails(self):
        self.assert_fails("cannot read", "sequence", self.standard(), "--steps", self.path("none.txt"))

    def test_record_ending_early_fails(self):
        pulses = [(0.5e-6, 12.6e-3, []), (3.5e-6, 12.8e-3, [])]
        path = self.write_table("cut.txt", self.columns, sequence_rows(pulses, end=4.2e-6))
        steps = self.write_text("two.txt", "63 lo\n32 hi\n")
        self.assert_fails("en is still high", "sequence", path, "--steps", steps)
        path = self.write_table("cut.txt", self.columns, sequence_rows(pulses, end=5.6e-6))
        self.assert_fails("within 300 ns", "sequence", path, "--steps", steps)

    def test_missing_column_fails(self):
        rows = [(t, iled, en) for t, iled, _, en in sequence_rows([(0.5e-6, 1e-3, [])], end=3e-6, step=5e-9)]
        path = self.write_table("noout.txt", ["time", "iled", "en"], rows)
        steps = self.write_text("one.txt", "5 lo\n")
        self.assert_fails("no column iout", "sequence", path, "--steps", steps)


# Noise

def noise_rows(white, corner, low=0.1, high=10e6, per_decade=20):
    # 1/f noise with its corner frequency over a white floor, in A/rtHz
    rows = []
    decades = round(math.log10(high / low) * per_decade)
    for index in range(decades + 1):
        frequency = low * 10 ** (index / per_decade)
        rows.append((frequency, white * math.sqrt(1 + corner / frequency)))
    return rows


class NoiseTest(FiguresCase):
    title = "noise"
    names = ["noise_fs_db", "noise_fs_1hz_na", "noise_c1_db", "noise_c1_1hz_na"]

    def write_case(self, label, current, white, corner, **options):
        record = self.write_table(f"{label}.txt", ["frequency", "density"], noise_rows(white, corner, **options))
        dc = self.write_text(f"{label}_dc.txt", f"dc {current:.6e}\n")
        return record, dc

    def arguments(self, fs, c1, fs_setting="25.2e-3", c1_setting="0.4e-3"):
        return ["noise", "--fs", fs[0], "--fs-dc", fs[1], "--fs-setting", fs_setting,
                "--c1", c1[0], "--c1-dc", c1[1], "--c1-setting", c1_setting]

    def test_known_band_power(self):
        # 1/f with a 1 MHz corner: power in 0.1 to 10 Hz is white^2 (9.9 + 1e6 ln 100)
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6)
        c1 = self.write_case("c1", 0.4e-3, 0.1e-9, 1e6)
        found, _ = self.figures(self.names, *self.arguments(fs, c1))
        rms_fs = 2e-9 * math.sqrt(9.9 + 1e6 * math.log(100))
        rms_c1 = 0.1e-9 * math.sqrt(9.9 + 1e6 * math.log(100))
        self.assertAlmostEqual(found["noise_fs_db"], 20 * math.log10(25.2e-3 / rms_fs), delta=0.001)
        self.assertAlmostEqual(found["noise_c1_db"], 20 * math.log10(0.4e-3 / rms_c1), delta=0.001)
        self.assertAlmostEqual(found["noise_fs_1hz_na"], 2 * math.sqrt(1 + 1e6), delta=0.01)
        self.assertAlmostEqual(found["noise_c1_1hz_na"], 0.1 * math.sqrt(1 + 1e6), delta=0.001)

    def test_white_noise_and_coarse_points(self):
        # White noise over 9.9 Hz, on 5 points a decade with 1 Hz between points
        fs = self.write_case("fs", 25.2e-3, 1e-6, 0.0, per_decade=5)
        c1 = self.write_case("c1", 0.4e-3, 1e-8, 0.0, per_decade=7)
        found, _ = self.figures(self.names, *self.arguments(fs, c1))
        self.assertAlmostEqual(found["noise_fs_db"], 20 * math.log10(25.2e-3 / (1e-6 * math.sqrt(9.9))), delta=0.001)
        self.assertAlmostEqual(found["noise_c1_db"], 20 * math.log10(0.4e-3 / (1e-8 * math.sqrt(9.9))), delta=0.001)
        self.assertAlmostEqual(found["noise_c1_1hz_na"], 10, delta=0.001)

    def test_codes_not_swapped(self):
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6)
        c1 = self.write_case("c1", 0.4e-3, 0.5e-9, 1e6)
        found, _ = self.figures(self.names, *self.arguments(fs, c1))
        self.assertGreater(found["noise_fs_1hz_na"], found["noise_c1_1hz_na"])
        self.assertAlmostEqual(found["noise_fs_db"] - found["noise_c1_db"],
                               20 * math.log10(25.2 / 0.4) - 20 * math.log10(4), delta=0.001)

    def test_current_off_its_setting_fails(self):
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6)
        c1 = self.write_case("c1", 0.2e-3, 0.1e-9, 1e6)
        self.assert_fails("not within 10 % of the setting", *self.arguments(fs, c1))

    def test_record_short_of_band_fails(self):
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6, low=1.0)
        c1 = self.write_case("c1", 0.4e-3, 0.1e-9, 1e6)
        self.assert_fails("not 0.1 to 10 Hz", *self.arguments(fs, c1))

    def test_garbled_current_fails(self):
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6)
        c1 = self.write_case("c1", 0.4e-3, 0.1e-9, 1e6)
        self.write_text("c1_dc.txt", "dc nan\n")
        self.assert_fails("expected 'dc CURRENT'", *self.arguments(fs, c1))

    def test_missing_record_fails(self):
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6)
        c1 = (self.path("none.txt"), self.write_text("c1_dc.txt", "dc 4e-4\n"))
        self.assert_fails("cannot read", *self.arguments(fs, c1))

    def test_zero_density_fails(self):
        rows = [(f, 0.0) for f, _ in noise_rows(1e-9, 0.0)]
        record = self.write_table("zero.txt", ["frequency", "density"], rows)
        fs = self.write_case("fs", 25.2e-3, 2e-9, 1e6)
        c1 = (record, self.write_text("zero_dc.txt", "dc 4e-4\n"))
        self.assert_fails("not positive", *self.arguments(fs, c1))


# Worst of a list

class WorstTest(FiguresCase):
    title = "worst"

    def test_max_and_min(self):
        found, output = self.figures(["pm_lo_deg"], "worst", "pm_lo_deg", "min", case("margins.txt"))
        self.assertEqual(found["pm_lo_deg"], 55.1)
        self.assertIn("code63_out0v6", output)
        found, output = self.figures(["pm_lo_deg"], "worst", "pm_lo_deg", "max", case("margins.txt"))
        self.assertEqual(found["pm_lo_deg"], 71.0)
        self.assertIn("code1_out3v3", output)

    def test_both_orders(self):
        with open(case("margins.txt")) as handle:
            lines = handle.read().splitlines()
        reverse = self.write_text("reverse.txt", "\n".join(reversed(lines)) + "\n")
        for mode in ("max", "min"):
            forward, _ = self.figures(["x"], "worst", "x", mode, case("margins.txt"))
            backward, _ = self.figures(["x"], "worst", "x", mode, reverse)
            self.assertEqual(forward, backward)

    def test_negative_values(self):
        path = self.write_text("signed.txt", "a -3.5\nb 2.0\nc -7.25\n")
        found, _ = self.figures(["err_pct"], "worst", "err_pct", "min", path)
        self.assertEqual(found["err_pct"], -7.25)

    def test_bad_input_fails(self):
        self.assert_fails("line 2", "worst", "x", "max", case("margins_garbled.txt"))
        self.assert_fails("no entries", "worst", "x", "max", self.write_text("empty.txt", "\n"))
        self.assert_fails("line 1", "worst", "x", "max", self.write_text("one.txt", "lonely\n"))
        self.assert_fails("cannot read", "worst", "x", "max", self.path("none.txt"))
        self.assert_fails("invalid choice", "worst", "x", "mean", case("margins.txt"))
        self.assert_fails("figure name", "worst", "bad name", "max", case("margins.txt"))


# Records

class RecordTest(FiguresCase):
    title = "records"

    def test_garbled_records_fail(self):
        for name, says in (("no_header.txt", "not column names"), ("garbled_field.txt", "line 3"),
                           ("short_row.txt", "line 3"), ("header_only.txt", "0 rows")):
            with self.subTest(name=name):
                self.assert_fails(says, "edges", case(name), "--pulses", "1")

    def test_empty_and_missing_files_fail(self):
        self.assert_fails("empty file", "edges", self.write_text("empty.txt", ""), "--pulses", "1")
        self.assert_fails("cannot read", "edges", self.path("none.txt"), "--pulses", "1")

    def test_non_finite_field_fails(self):
        path = self.write_text("nan.txt", " time iled en\n 0 0 0\n 1e-9 nan 1.2\n")
        self.assert_fails("not a finite number", "edges", path, "--pulses", "1")

    def test_repeated_column_fails(self):
        path = self.write_text("twice.txt", " time iled iled en\n 0 0 0 0\n 1e-9 0 0 0\n")
        self.assert_fails("more than once", "edges", path, "--pulses", "1")

    def test_time_going_back_fails(self):
        path = self.write_text("back.txt", " time iled en\n 0 0 0\n 2e-9 0 0\n 1e-9 0 0\n")
        self.assert_fails("backwards", "edges", path, "--pulses", "1")

    def test_unknown_subcommand_fails(self):
        self.assert_fails("invalid choice", "spectrum", case("margins.txt"))


class CommandLineTest(FiguresCase):
    title = "command line"

    def test_script_runs_alone(self):
        result = subprocess.run([sys.executable, SCRIPT, "worst", "pm_hi_deg", "min", case("margins.txt")],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("pm_hi_deg = 55.1", result.stdout.splitlines())

    def test_script_fails_alone(self):
        result = subprocess.run([sys.executable, SCRIPT, "worst", "x", "max", case("margins_garbled.txt")],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
