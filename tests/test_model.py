# Tests of the model fit

import importlib.util
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "model.py")
CASES = os.path.join(ROOT, "tests", "cases", "model")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# shape of the compliance cases
SHAPE = {"SLOPE": -2e-4, "RISE_TOP": 5e-3, "V_RISE": 0.3, "R_SLICE": 11.0, "KNEE_ORDER": 8.0}
BITS = {f"I_BIT{bit}": 2e-6 * 2 ** bit for bit in range(6)}


def load_script():
    spec = importlib.util.spec_from_file_location("model", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL = load_script()


def case(name):
    return os.path.join(CASES, name)


def parameters(ratio_lo=100.0, ratio_hi=200.0):
    found = dict(BITS)
    found.update(SHAPE)
    found.update({"RATIO_LO": ratio_lo, "RATIO_HI": ratio_hi})
    return found


def sweep(high, ratio, start=0.02, reference=126e-6):
    # sweep record of the model's own equation, at a bench current into R
    volts = [start + 0.01 * k for k in range(int(round((3.3 - start) / 0.01)) + 1)]
    model = parameters(ratio, ratio) if high else parameters(ratio, 2 * ratio)
    scale = reference / sum(BITS.values())
    currents = [float(MODEL.static_current(model, 63, high, v)) * scale for v in volts]
    return {"vout": MODEL.np.array(volts), "iout": MODEL.np.array(currents),
            "ir": MODEL.np.full(len(volts), reference)}


def edge_record(on=100e-9, off=1400e-9, stop=1500e-9, final=25e-3, t_on=300e-9, tau_rise=40e-9,
                tail=0.0, tau_tail=400e-9, t_off=2e-9, tau_fall=0.5e-9, step=0.25e-9):
    # EN pulse with 1 ns edges and the model's rise and fall behind it
    times, currents, levels = [], [], []
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        rising = (t - (on - 0.5e-9)) / 1e-9
        falling = ((off + 0.5e-9) - t) / 1e-9
        levels.append(1.2 * min(1.0, max(0.0, min(rising, falling))))
        since = t - on - t_on
        share = 0.0
        if since > 0:
            share = 1.0 - (1.0 - tail) * math.exp(-since / tau_rise) - tail * math.exp(-since / tau_tail)
        late = t - off - t_off
        if late > 0:
            share *= math.exp(-late / tau_fall)
        times.append(t)
        currents.append(final * share)
    return {"time": MODEL.np.array(times), "iout": MODEL.np.array(currents), "en": MODEL.np.array(levels)}


def pulses(first, second, step=1e-9):
    # two settled EN pulses, as the whole-circuit deck makes them
    times, currents, levels = [], [], []
    for k in range(int(round(3.45e-6 / step)) + 1):
        t = k * step
        on = 0.1e-6 < t < 1.5e-6 or 2.0e-6 < t < 3.4e-6
        level = first if t < 1.75e-6 else second
        times.append(t)
        levels.append(1.2 if on else 0.0)
        currents.append(level * (1.0 - math.exp(-(t % 1.9e-6) / 50e-9)) if on else 0.0)
    return {"time": MODEL.np.array(times), "iout": MODEL.np.array(currents), "en": MODEL.np.array(levels)}


class RecordsCase(unittest.TestCase):
    names = [f"code_{code}" for code in (0, 1, 2, 4, 8, 16, 32, 63)]

    def test_values_known(self):
        print("\nvalues: a DAC log with known codes")
        values = MODEL.read_values(case("dac.log"), self.names)
        self.assertEqual(values["code_1"], 2.0113621456e-06)
        self.assertEqual(values["code_63"], 1.2671337205e-04)

    def test_values_missing(self):
        print("\nvalues: a log without code 32 must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "no value for code_32"):
            MODEL.read_values(case("dac_missing.log"), self.names)

    def test_values_garbled(self):
        print("\nvalues: a garbled number must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "code_8 reads"):
            MODEL.read_values(case("dac_garbled.log"), self.names)

    def test_values_repeated(self):
        print("\nvalues: a value given twice must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "code_16 is given more than once"):
            MODEL.read_values(case("dac_repeated.log"), self.names)

    def test_values_no_file(self):
        print("\nvalues: a missing log must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "cannot read"):
            MODEL.read_values(case("no_such.log"), self.names)

    def test_columns_garbled(self):
        print("\ncolumns: short row, text field, no header, no EN column")
        for name, message in (("edge_short_row.txt", "2 fields where the header has 3"),
                              ("edge_text_field.txt", "not a finite number"),
                              ("edge_no_header.txt", "not column names"),
                              ("edge_no_en.txt", "no column en")):
            with self.subTest(name=name), self.assertRaisesRegex(MODEL.ModelError, message):
                MODEL.read_columns(case(name), ["time", "iout", "en"])


class EnvironmentCase(unittest.TestCase):
    setting = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
               "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_VLED": "3.3"}

    def test_complete(self):
        print("\nenvironment: every setting present")
        with mock.patch.dict(os.environ, self.setting, clear=True):
            self.assertEqual(MODEL.environment()["SIGNOFF_VLED"], "3.3")

    def test_missing(self):
        print("\nenvironment: a run without SIGNOFF_HEADER must fail")
        setting = {name: value for name, value in self.setting.items() if name != "SIGNOFF_HEADER"}
        with mock.patch.dict(os.environ, setting, clear=True), \
                self.assertRaisesRegex(MODEL.ModelError, "SIGNOFF_HEADER is not set"):
            MODEL.environment()

    def test_garbled(self):
        print("\nenvironment: a supply that is not a number must fail")
        setting = dict(self.setting, SIGNOFF_VDD="1.2V")
        with mock.patch.dict(os.environ, setting, clear=True), \
                self.assertRaisesRegex(MODEL.ModelError, "SIGNOFF_VDD reads"):
            MODEL.environment()


class DacCase(unittest.TestCase):

    def test_bits_known(self):
        print("\nDAC: bit currents from the known log")
        values = MODEL.read_values(case("dac.log"), RecordsCase.names)
        bits, code_63 = MODEL.bit_currents(values)
        self.assertAlmostEqual(bits[0], 2.0113621456e-06 - 3.9404942329e-11, delta=1e-16)
        self.assertAlmostEqual(bits[5], 6.4362367583e-05 - 3.9404942329e-11, delta=1e-16)
        self.assertAlmostEqual(sum(bits) / code_63, 1.0, delta=1e-5)

    def test_offset_subtracted(self):
        print("\nDAC: the code-0 current comes off every bit")
        values = {f"code_{2 ** bit}": 1e-6 + 2e-6 * 2 ** bit for bit in range(6)}
        values.update({"code_0": 1e-6, "code_63": 1e-6 + 126e-6})
        bits, code_63 = MODEL.bit_currents(values)
        for bit in range(6):
            self.assertAlmostEqual(bits[bit], 2e-6 * 2 ** bit, delta=1e-15)
        self.assertAlmostEqual(code_63, 126e-6, delta=1e-15)

    def test_dead_bit(self):
        print("\nDAC: a bit that adds nothing must fail")
        values = MODEL.read_values(case("dac_dead_bit.log"), RecordsCase.names)
        with self.assertRaisesRegex(MODEL.ModelError, "bit 1 adds no current"):
            MODEL.bit_currents(values)


class ComplianceCase(unittest.TestCase):

    def test_shape_recovered(self):
        print("\ncompliance: the shape of a known sweep comes back")
        fitted = MODEL.compliance_fit(sweep(True, 200.0))
        self.assertAlmostEqual(fitted["SLOPE"], SHAPE["SLOPE"], delta=1e-6)
        self.assertAlmostEqual(fitted["RISE_TOP"], SHAPE["RISE_TOP"], delta=2e-5)
        self.assertAlmostEqual(fitted["V_RISE"], SHAPE["V_RISE"], delta=0.002)
        self.assertAlmostEqual(fitted["R_SLICE"], SHAPE["R_SLICE"], delta=0.05)
        self.assertAlmostEqual(fitted["KNEE_ORDER"], SHAPE["KNEE_ORDER"], delta=0.3)

    def test_ratio_each_range(self):
        print("\ncompliance: ratios of one and two slices at 0.6 V")
        fitted = MODEL.compliance_fit(sweep(True, 200.0))
        self.assertAlmostEqual(MODEL.ratio_at_reference(sweep(True, 200.0), fitted, 2.0), 200.0, delta=0.01)
        self.assertAlmostEqual(MODEL.ratio_at_reference(sweep(False, 100.0), fitted, 1.0), 100.0, delta=0.005)

    def test_fit_error_small(self):
        print("\ncompliance: the fitted model meets its own sweep")
        model = parameters()
        model.update(MODEL.compliance_fit(sweep(True, 200.0)))
        self.assertLess(MODEL.compliance_error(model, sweep(True, 200.0), True), 0.01)
        self.assertLess(MODEL.compliance_error(model, sweep(False, 100.0), False), 0.01)

    def test_no_knee(self):
        print("\ncompliance: a sweep that starts above the knee must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "no drop-out knee"):
            MODEL.compliance_fit(sweep(True, 200.0, start=0.3))

    def test_reference_outside(self):
        print("\ncompliance: a sweep that misses 0.6 V must fail")
        record = sweep(True, 200.0)
        short = {name: values[:40] for name, values in record.items()}
        with self.assertRaisesRegex(MODEL.ModelError, "does not span"):
            MODEL.ratio_at_reference(short, SHAPE, 2.0)


class EquationCase(unittest.TestCase):

    def test_ranges_and_codes(self):
        print("\nequation: high range twice the low range, code 1 a 63rd of code 63")
        model = parameters()
        low = MODEL.static_current(model, 63, False, 0.6)
        high = MODEL.static_current(model, 63, True, 0.6)
        self.assertAlmostEqual(high / low, 2.0, delta=1e-6)
        self.assertAlmostEqual(low, 12.6e-3, delta=12.6e-3 * 1e-4)
        self.assertAlmostEqual(MODEL.static_current(model, 1, True, 0.6) * 63 / high, 1.0, delta=1e-5)

    def test_knee(self):
        print("\nequation: the drop-out line below the knee, zero at 0 V")
        model = parameters()
        self.assertAlmostEqual(MODEL.static_current(model, 63, True, 0.02), 0.02 * 2 / 11.0, delta=1e-6)
        self.assertEqual(MODEL.static_current(model, 63, True, 0.0), 0.0)


class EdgeCase(unittest.TestCase):

    def test_first_order(self):
        print("\nedge: a first-order rise and fall with known times")
        edge = MODEL.edge_fit(edge_record())
        self.assertAlmostEqual(edge["T_ON"], 300.0, delta=0.2)
        self.assertAlmostEqual(edge["TAU_RISE"], 40.0, delta=0.1)
        self.assertEqual(edge["TAIL"], 0.0)
        self.assertAlmostEqual(edge["rise_ns"], 40.0 * math.log(9), delta=0.2)
        self.assertAlmostEqual(edge["T_OFF"], 2.0, delta=0.05)
        self.assertAlmostEqual(edge["TAU_FALL"], 0.5, delta=0.02)
        self.assertAlmostEqual(edge["final"], 25e-3, delta=25e-3 * 1e-6)

    def test_delay_and_time_constant_apart(self):
        print("\nedge: a short delay with a slow rise")
        edge = MODEL.edge_fit(edge_record(t_on=40e-9, tau_rise=150e-9, stop=2500e-9, off=2400e-9))
        self.assertAlmostEqual(edge["T_ON"], 40.0, delta=0.5)
        self.assertAlmostEqual(edge["TAU_RISE"], 150.0, delta=0.3)

    def test_tail(self):
        print("\nedge: a slow tail of 5 % over 400 ns")
        edge = MODEL.edge_fit(edge_record(tail=0.05, tau_tail=400e-9, off=4900e-9, stop=5000e-9, step=0.5e-9))
        self.assertAlmostEqual(edge["TAIL"], 0.05, delta=0.002)
        self.assertAlmostEqual(edge["TAU_TAIL"], 400.0, delta=5.0)
        self.assertAlmostEqual(edge["TAU_RISE"], 40.0, delta=1.0)
        self.assertAlmostEqual(edge["T_ON"], 300.0, delta=1.0)

    def test_not_settled(self):
        print("\nedge: EN falling before the current settles must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "still moves"):
            MODEL.edge_fit(edge_record(tau_rise=300e-9))

    def test_never_rises(self):
        print("\nedge: a current that never starts must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "no current"):
            MODEL.edge_fit(edge_record(final=0.0))

    def test_never_falls(self):
        print("\nedge: EN that never falls must fail")
        with self.assertRaisesRegex(MODEL.ModelError, "never falls"):
            MODEL.edge_fit(edge_record(off=1600e-9))


class WaveformCase(unittest.TestCase):

    def test_first_crossing(self):
        print("\nwaveform: the first of two rising crossings, and the falling one between")
        t = MODEL.np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
        y = MODEL.np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
        self.assertAlmostEqual(MODEL.crossing(t, y, 0.5, 0.0, True), 0.5)
        self.assertAlmostEqual(MODEL.crossing(t, y, 0.5, 0.0, False), 1.5)
        self.assertAlmostEqual(MODEL.crossing(t, y, 0.5, 2.0, True), 3.5)

    def test_last_excursion(self):
        print("\nwaveform: settling counts the last excursion, on either side")
        t = MODEL.np.arange(8.0)
        error = MODEL.np.array([0.5, 0.0, 0.0, -0.2, 0.0, 0.0, 0.0, 0.0])
        self.assertAlmostEqual(MODEL.settling_time(t, error, 0.1, 0.0, 7.0), 3.5)
        self.assertAlmostEqual(MODEL.settling_time(t, -error, 0.1, 0.0, 7.0), 3.5)
        self.assertAlmostEqual(MODEL.settling_time(t, error, 0.3, 0.0, 7.0), 0.4)

    def test_pulses_in_order(self):
        print("\nwaveform: the low-range pulse first, in both orders of level")
        low, high = MODEL.full_scale(pulses(12.6e-3, 25.2e-3))
        self.assertAlmostEqual(low, 12.6e-3, delta=1e-9)
        self.assertAlmostEqual(high, 25.2e-3, delta=1e-9)
        low, high = MODEL.full_scale(pulses(25.2e-3, 12.6e-3))
        self.assertAlmostEqual(low, 25.2e-3, delta=1e-9)
        self.assertAlmostEqual(high, 12.6e-3, delta=1e-9)

    def test_one_pulse(self):
        print("\nwaveform: a record with one pulse must fail")
        record = edge_record()
        with self.assertRaisesRegex(MODEL.ModelError, "EN never rises"):
            MODEL.full_scale(record)


class IcarusCase(unittest.TestCase):

    def test_model_edges(self):
        print("\nmodel: hubeam.sv in Icarus against its own equations")
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is not installed")
        with tempfile.TemporaryDirectory() as directory:
            binary = os.path.join(directory, "edge_tb.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "hubeam.sv"),
                            case("edge_tb.sv")], check=True)
            output = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout
        figures = {match.group(1): float(match.group(2))
                   for match in map(FIGURE.match, output.splitlines()) if match}

        # first-order times, each within one update step
        model = parameters()
        expected = {"rise10_ns": 300 + 40 * math.log(10 / 9), "rise90_ns": 300 + 40 * math.log(10),
                    "fall90_ns": 2 + 0.5 * math.log(10 / 9), "fall10_ns": 2 + 0.5 * math.log(10)}
        for name, value in expected.items():
            step = 1.0 if name.startswith("rise") else 0.05
            self.assertGreaterEqual(figures[name], value - 0.1, name)
            self.assertLessEqual(figures[name], value + step + 0.1, name)

        # full scale, and off at EN low and at code 0
        model.update({"SLOPE": 0.0, "RISE_TOP": 0.0, "R_SLICE": 10.0})
        self.assertAlmostEqual(figures["full_a"] / MODEL.static_current(model, 63, True, 0.6), 1.0, delta=1e-8)
        self.assertEqual(figures["off_a"], 1e-9)
        self.assertEqual(figures["zero_a"], 1e-9)


if __name__ == "__main__":
    unittest.main()
