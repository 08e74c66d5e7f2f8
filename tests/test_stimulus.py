# Tests of the sequence bench's slot timing

import contextlib
import importlib.util
import io
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "stimulus.py")


def load_script():
    spec = importlib.util.spec_from_file_location("stimulus", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STIMULUS = load_script()
CLOCK = STIMULUS.CLOCK


class SlotTest(unittest.TestCase):
    def test_en_one_clock_after_the_load(self):
        table, stop = STIMULUS.slots([(5, "lo", 100 * CLOCK, 100 * CLOCK)])
        slot = table[0]
        self.assertEqual(slot["load"], slot["rise"])
        self.assertEqual(slot["en_rise"], slot["rise"] + 1)
        self.assertEqual(slot["en_fall"], slot["rise"] + 100)
        self.assertEqual(stop, slot["rise"] + 200)
        self.assertLess(slot["write"], slot["rise"])

    def test_request_in_the_off_window_is_held(self):
        # the second request rises 10 clocks after EN falls and is served 26 clocks after it
        table, _ = STIMULUS.slots([(63, "lo", 100 * CLOCK, 10 * CLOCK), (8, "hi", 100 * CLOCK, 50 * CLOCK)])
        first, second = table
        self.assertEqual(second["rise"], first["en_fall"] + 10)
        self.assertEqual(second["load"], first["en_fall"] + 25)
        self.assertEqual(second["en_rise"], first["en_fall"] + 26)
        self.assertEqual(second["en_fall"], second["rise"] + 100)

    def test_request_after_the_off_window_is_not_delayed(self):
        table, _ = STIMULUS.slots([(63, "lo", 100 * CLOCK, 40 * CLOCK), (8, "hi", 100 * CLOCK, 50 * CLOCK)])
        self.assertEqual(table[1]["en_rise"], table[1]["rise"] + 1)

    def test_first_request_after_the_reset_window(self):
        # reset starts an off window whose first clock is the first edge after its release
        table, _ = STIMULUS.slots([(5, "lo", 100 * CLOCK, 100 * CLOCK)])
        self.assertGreaterEqual(table[0]["load"], STIMULUS.RESET_CLOCKS - 1 + STIMULUS.OFF_CLOCKS)
        self.assertEqual(table[0]["load"], table[0]["rise"])

    def test_edge_time_of_the_pin(self):
        # rising edge n lies half a clock after cycle n, and d_cosim adds its own delay
        self.assertAlmostEqual(STIMULUS.edge_time(100), 100.5 * CLOCK + STIMULUS.COSIM_DELAY, delta=1e-15)

    def test_request_that_ends_in_the_window_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as stop:
            STIMULUS.slots([(63, "lo", 100 * CLOCK, 10 * CLOCK), (8, "hi", 15 * CLOCK, 50 * CLOCK)])
        self.assertIn("falls before hubeam_ctrl serves it", str(stop.exception.code))

    def test_bad_code_fails(self):
        with self.assertRaises(SystemExit) as stop:
            STIMULUS.slots([(64, "lo", 100 * CLOCK, 100 * CLOCK)])
        self.assertIn("bad request", str(stop.exception.code))


if __name__ == "__main__":
    unittest.main()
