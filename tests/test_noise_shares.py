# Tests of the noise share script

import contextlib
import importlib.util
import io
import math
import os
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise_shares.py")


def load_script():
    spec = importlib.util.spec_from_file_location("noise_shares", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SHARES = load_script()


def run(*args):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            code = SHARES.main(list(args))
        except SystemExit as stop:
            code = stop.code
    return subprocess.CompletedProcess(args, code, output.getvalue(), errors.getvalue())


def frequencies():
    return [0.1 * 10 ** (index / 20) for index in range(41)]


def raw_text(columns, binary=True):
    # An ngspice noise plot: frequency first, then one column a vector
    names = [name for name, _ in columns]
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0][1])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    head = ("\n".join(lines) + "\n" + ("Binary:" if binary else "Values:") + "\n").encode()
    points = len(columns[0][1])
    if binary:
        body = b"".join(struct.pack("<d", values[point]) for point in range(points) for _, values in columns)
    else:
        rows = []
        for point in range(points):
            rows.append(f" {point}\t" + "\n\t".join(f"{values[point]:.12e}" for _, values in columns))
        body = ("\n".join(rows) + "\n").encode()
    return head + body


class SharesTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        sys.stderr.write("\nchecking noise shares\n")

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="shares_")
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write(self, name, data):
        path = os.path.join(self.folder, name)
        with open(path, "wb") as handle:
            handle.write(data)
        return path

    def spectra(self, flicker_a, flicker_b, thermal_b, duplicate=False):
        # device a: 1/f; device b: 1/f and white; the total is their power sum
        f = frequencies()
        a = [flicker_a / math.sqrt(x) for x in f]
        b1 = [flicker_b / math.sqrt(x) for x in f]
        b2 = [thermal_b for _ in f]
        total = [math.sqrt(x * x + y * y + z * z + (y * y if duplicate else 0)) for x, y, z in zip(a, b1, b2)]
        columns = [("frequency", f), ("onoise_spectrum", total),
                   ("onoise_n.xa.nsg13_lv_nmos", total), ("onoise_n.xa.nsg13_lv_nmos_flicker", a),
                   ("onoise_n.xb.nsg13_lv_pmos", total), ("onoise_n.xb.nsg13_lv_pmos_flicker", b1),
                   ("onoise_n.xb.nsg13_lv_pmos_idid", b2)]
        if duplicate:
            columns.append(("onoise_n.xb.nsg13_lv_pmos_flicker", b1))
        return columns

    def shares(self, output):
        found = {}
        for line in output.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[1] == "%":
                found[fields[2]] = float(fields[0])
        return found

    def test_known_shares(self):
        # 1/f power over 0.1 to 10 Hz is a^2 ln 100; white is b^2 9.9
        path = self.write("noise.raw", raw_text(self.spectra(3e-9, 1e-9, 1e-9)))
        result = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        power_a = 9e-18 * math.log(100)
        power_b = 1e-18 * math.log(100) + 1e-18 * 9.9
        found = self.shares(result.stdout)
        self.assertAlmostEqual(found["n.xa.nsg13_lv_nmos"], power_a / (power_a + power_b) * 100, delta=0.01)
        self.assertAlmostEqual(found["n.xb.nsg13_lv_pmos"], power_b / (power_a + power_b) * 100, delta=0.01)
        self.assertEqual(list(found), ["n.xa.nsg13_lv_nmos", "n.xb.nsg13_lv_pmos"])

    def test_order_follows_power(self):
        path = self.write("noise.raw", raw_text(self.spectra(1e-9, 3e-9, 1e-9)))
        found = self.shares(run(path).stdout)
        self.assertEqual(list(found), ["n.xb.nsg13_lv_pmos", "n.xa.nsg13_lv_nmos"])

    def test_repeated_source_counts_twice(self):
        path = self.write("noise.raw", raw_text(self.spectra(1e-9, 1e-9, 0.0, duplicate=True)))
        result = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = self.shares(result.stdout)
        self.assertAlmostEqual(found["n.xb.nsg13_lv_pmos"], 200 / 3, delta=0.01)

    def test_ascii_raw(self):
        path = self.write("noise.raw", raw_text(self.spectra(3e-9, 1e-9, 1e-9), binary=False))
        self.assertEqual(run(path).returncode, 0)

    def test_sources_short_of_total_fail(self):
        columns = self.spectra(3e-9, 1e-9, 1e-9)
        columns[1] = ("onoise_spectrum", [2 * value for value in columns[1][1]])
        result = run(self.write("noise.raw", raw_text(columns)))
        self.assertEqual(result.returncode, 1)
        self.assertIn("add up to", result.stderr)

    def test_not_a_noise_plot_fails(self):
        columns = [("time", [0.0, 1.0]), ("v(a)", [0.0, 1.0])]
        result = run(self.write("tran.raw", raw_text(columns)))
        self.assertEqual(result.returncode, 1)
        self.assertIn("not frequency", result.stderr)

    def test_truncated_and_missing_files_fail(self):
        data = raw_text(self.spectra(3e-9, 1e-9, 1e-9))
        self.assertEqual(run(self.write("cut.raw", data[:-100])).returncode, 1)
        self.assertEqual(run(self.write("empty.raw", b"")).returncode, 1)
        self.assertEqual(run(os.path.join(self.folder, "none.raw")).returncode, 1)


if __name__ == "__main__":
    unittest.main()
