# Tests of the logic bench script

import contextlib
import importlib.util
import io
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "logic.py")
CASES = os.path.join(ROOT, "tests", "cases", "logic")


def load_script():
    spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOGIC = load_script()


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class RecordTest(unittest.TestCase):

    def test_passing_bench(self):
        print("logic: passing bench record")
        self.assertEqual(LOGIC.parse_record("hubeam_ctrl_tb", read("bench_pass.log")), (6937, 0))

    def test_failing_bench(self):
        print("logic: failing bench record")
        self.assertEqual(LOGIC.parse_record("hubeam_ctrl_tb", read("bench_fail.log")), (6734, 3))

    def test_reset_records(self):
        print("logic: reset test records")
        self.assertEqual(LOGIC.parse_record("hubeam_ctrl_reset_tb", read("reset_pass.log")), (2451, 0))
        self.assertEqual(LOGIC.parse_record("hubeam_ctrl_reset_tb", read("reset_fail.log")), (2452, 2))

    def test_bad_records(self):
        print("logic: missing, garbled and inconsistent records fail")
        for name in ["bench_unfinished.log", "bench_garbled.log", "bench_truncated.log",
                     "bench_miscount.log", "bench_no_checks.log", "bench_twice.log", "reset_pass.log"]:
            with self.subTest(case=name):
                with self.assertRaises(LOGIC.LogicError):
                    LOGIC.parse_record("hubeam_ctrl_tb", read(name))

    def test_record_of_the_other_bench(self):
        print("logic: the reset test does not read the bench record")
        with self.assertRaises(LOGIC.LogicError):
            LOGIC.parse_record("hubeam_ctrl_reset_tb", read("bench_pass.log"))

    def test_empty_output(self):
        print("logic: empty output fails")
        with self.assertRaises(LOGIC.LogicError):
            LOGIC.parse_record("hubeam_ctrl_tb", "")


class MainTest(unittest.TestCase):

    def run_main(self, *args):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = LOGIC.main(list(args))
        return code, output.getvalue(), errors.getvalue()

    def test_missing_model(self):
        print("logic: a missing model fails and prints no bench figure")
        with tempfile.TemporaryDirectory() as out:
            code, output, errors = self.run_main("--out", out, "--model", os.path.join(CASES, "nomodel.sv"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures =", output)
        self.assertIn("missing source", errors)

    def test_no_output_folder(self):
        print("logic: no output folder fails")
        code, output, errors = self.run_main("--out", "")
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
