# Tests of layout/merge_parallel.py

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_parallel.py")
CASE = os.path.join(ROOT, "tests", "cases", "merge", "parallel.spice")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


def devices(path):
    with open(path) as handle:
        return {line.split()[0]: line.split() for line in handle if line.startswith("X")}


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.target = os.path.join(self.folder.name, "merged.spice")

    def tearDown(self):
        self.folder.cleanup()

    def test_parallel_devices_in_both_orientations(self):
        # X1, X2 (flipped) and X3 share A, G, VSS and size; X4 and X5 differ in drain or width
        print("checking merged groups")
        result = run(CASE, self.target)
        self.assertEqual(result.returncode, 0, result.stderr)
        merged = devices(self.target)
        self.assertEqual(sorted(merged), ["X1", "X4", "X5", "X6"])
        params = dict(field.split("=") for field in merged["X1"][6:])
        self.assertEqual(params["m"], "3")
        self.assertEqual(merged["X1"][1:5], ["A", "G", "VSS", "VSS"])

        # drain junctions of X1 and X3 with the source junction of the flipped X2, as means
        self.assertAlmostEqual(float(params["ad"]), 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(float(params["as"]), (1.0 + 1.0 + 0.3) / 3 * 1e-12, delta=1e-18)
        self.assertAlmostEqual(float(params["ps"]), (4 + 4 + 2) / 3 * 1e-6, delta=1e-12)

    def test_other_lines_kept(self):
        print("checking other lines")
        self.assertEqual(run(CASE, self.target).returncode, 0)
        with open(self.target) as handle:
            text = handle.read()
        self.assertIn("X6 A B cap_cmim l=10u w=10u", text)
        self.assertIn("C0 A VSS 1.5f", text)
        self.assertNotIn("X0 ", text)

    def test_garbled_input_fails(self):
        print("checking bad input")
        for body, message in (("X1 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p w=2u l=0.5u\n", "no ps"),
                              ("X1 A G VSS VSS sg13_lv_nmos ad=0.5q pd=3u as=1p ps=1u w=2u l=0.5u\n", "not a number"),
                              ("X1 A G VSS VSS sg13_lv_nmos ad pd=3u as=1p ps=1u w=2u l=0.5u\n", "has no value")):
            source = os.path.join(self.folder.name, "bad.spice")
            with open(source, "w") as handle:
                handle.write(".subckt core A G VSS\n" + body + ".ends\n")
            result = run(source, self.target)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(message, result.stderr)

    def test_missing_file_fails(self):
        print("checking a missing file")
        result = run(os.path.join(self.folder.name, "none.spice"), self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)


if __name__ == "__main__":
    unittest.main()
