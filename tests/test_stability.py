# Tests of the stability bench's operating-point handling

import importlib.util
import os
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "stability.py")
CASES = os.path.join(ROOT, "tests", "cases", "stability")


def load_script():
    spec = importlib.util.spec_from_file_location("stability", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load_script()


def case(name):
    return os.path.join(CASES, name)


class OperatingPoint(unittest.TestCase):
    def test_reads_node_voltages_only(self):
        voltages = BENCH.read_operating_point(case("op.rawtext"))
        self.assertEqual(voltages, {"v(vdd)": 1.32, "v(xopen.x)": 0.2350377, "v(xopen.xea.o1)": 0.751})

    def test_nan_fails(self):
        with self.assertRaisesRegex(BENCH.BenchError, r"v\(xopen.x\) reads nan"):
            BENCH.read_operating_point(case("op_nan.rawtext"))

    def test_missing_values_fail(self):
        with self.assertRaisesRegex(BENCH.BenchError, "not an ASCII raw file"):
            BENCH.read_operating_point(case("op_no_values.rawtext"))

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(BENCH.BenchError, "value 3 reads"):
            BENCH.read_operating_point(case("op_garbled.rawtext"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(BENCH.BenchError, "cannot read"):
            BENCH.read_operating_point(case("absent.rawtext"))


class Case(unittest.TestCase):
    def test_code_range_output_and_nodesets(self):
        with tempfile.TemporaryDirectory() as directory:
            BENCH.write_case(directory, 63, 1, 0.6, {"v(xopen.x)": 0.2350377}, 4e-6)
            with open(os.path.join(directory, "case.sp")) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines, [".param b5=1", ".param b4=1", ".param b3=1", ".param b2=1", ".param b1=1",
                                 ".param b0=1", ".param hi=1", ".param vo=0.6", ".csparam tpowerup=4e-06",
                                 ".nodeset v(xopen.x)=0.2350377"])

    def test_code_one(self):
        with tempfile.TemporaryDirectory() as directory:
            BENCH.write_case(directory, 1, 0, 3.3, {})
            with open(os.path.join(directory, "case.sp")) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[:6], [".param b5=0", ".param b4=0", ".param b3=0", ".param b2=0", ".param b1=0",
                                     ".param b0=1"])


class Runs(unittest.TestCase):
    def fake_ngspice(self, log):
        def run(command, cwd, stdout, stderr):
            with open(log) as handle:
                stdout.write(handle.read())
            return mock.Mock(returncode=0)
        return run

    def test_failed_newton_is_its_own_error(self):
        with tempfile.TemporaryDirectory() as directory:
            with mock.patch.object(BENCH.subprocess, "run", self.fake_ngspice(case("loop_newton_failed.log"))):
                with self.assertRaisesRegex(BENCH.NoConvergence, "Newton found no operating point"):
                    BENCH.run_deck(directory, "loop", "dcop.raw", "loop_1_63_3.3")

    def test_failed_power_up_is_not_a_newton_miss(self):
        with tempfile.TemporaryDirectory() as directory:
            with mock.patch.object(BENCH.subprocess, "run", self.fake_ngspice(case("loop_newton_failed.log"))):
                with self.assertRaisesRegex(BENCH.BenchError, "the power-up found no operating point") as caught:
                    BENCH.power_up(directory, 63, 1, 3.3, 2e-6)
        self.assertNotIsInstance(caught.exception, BENCH.NoConvergence)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            with open(os.path.join(directory, "quiet.log"), "w") as handle:
                handle.write("Circuit: stability bench\n")
            with mock.patch.object(BENCH.subprocess, "run", self.fake_ngspice(os.path.join(directory, "quiet.log"))):
                with self.assertRaisesRegex(BENCH.BenchError, "no dcop.raw written"):
                    BENCH.run_deck(directory, "loop", "dcop.raw", "loop_1_63_3.3")

    def test_longer_power_up_after_no_convergence(self):
        calls = []

        def power_up(directory, code, high, vout, length):
            calls.append(("power_up", length))
            return {"v(x)": 0.2}

        def loop_gain(directory, code, high, vout, start):
            calls.append(("loop_gain",))
            if len([call for call in calls if call[0] == "power_up"]) == 1:
                raise BENCH.NoConvergence("no convergence")
            return {"v(x)": 0.21}, "record"

        with mock.patch.object(BENCH, "power_up", power_up), mock.patch.object(BENCH, "loop_gain", loop_gain), \
                mock.patch.object(BENCH, "note"):
            solution, record = BENCH.solve_from_power_up("dir", 63, 1, 3.3)
        self.assertEqual(calls, [("power_up", 2e-6), ("loop_gain",), ("power_up", 4e-6), ("loop_gain",)])
        self.assertEqual(record, "record")

    def test_no_convergence_after_the_longest_power_up_fails(self):
        with mock.patch.object(BENCH, "power_up", return_value={"v(x)": 0.2}), \
                mock.patch.object(BENCH, "loop_gain", side_effect=BENCH.NoConvergence("no convergence")), \
                mock.patch.object(BENCH, "note"):
            with self.assertRaises(BENCH.NoConvergence):
                BENCH.solve_from_power_up("dir", 63, 1, 3.3)

    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaisesRegex(BENCH.BenchError, "SIGNOFF_DIR is not set"):
                BENCH.environment()


if __name__ == "__main__":
    unittest.main()
