# Tests of the flow report parser

import contextlib
import importlib.util
import io
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "flow.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def load_script():
    spec = importlib.util.spec_from_file_location("flow", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FLOW = load_script()


def case(name):
    return os.path.join(CASES, name)


def summarise(route, drc, sta):
    with contextlib.redirect_stdout(io.StringIO()):
        return dict(FLOW.summarise(case(route), case(drc), {corner: case(name) for corner, name in sta}))


class RouteTest(unittest.TestCase):
    def test_last_pass_and_last_antenna_check(self):
        self.assertEqual(FLOW.route_violations(case("route.log")), (2, 1))
        self.assertEqual(FLOW.route_violations(case("route_clean.log")), (0, 0))

    def test_unfinished_routing_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "did not complete"):
            FLOW.route_violations(case("route_unfinished.log"))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "not a count"):
            FLOW.route_violations(case("route_garbled.log"))

    def test_missing_antenna_check_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "antenna"):
            FLOW.route_violations(case("route_no_antenna.log"))

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "cannot read"):
            FLOW.route_violations(case("absent.log"))


class DrcTest(unittest.TestCase):
    def test_items_by_rule(self):
        self.assertEqual(FLOW.drc_items(case("drc_items.xml")), ["M1.b", "V1.a"])
        self.assertEqual(FLOW.drc_items(case("drc_clean.xml")), [])

    def test_truncated_report_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "not a KLayout report database"):
            FLOW.drc_items(case("drc_truncated.xml"))

    def test_other_database_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "not a KLayout report database"):
            FLOW.drc_items(case("drc_not_report.xml"))

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "cannot read"):
            FLOW.drc_items(case("absent.xml"))


class SlackTest(unittest.TestCase):
    def test_setup_then_hold(self):
        self.assertEqual(FLOW.worst_slacks(case("sta_slow.log")), (13.354, 0.3816))
        self.assertEqual(FLOW.worst_slacks(case("sta_hold_miss.log")), (2.5, -0.21))

    def test_unconstrained_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "no path is constrained"):
            FLOW.worst_slacks(case("sta_unconstrained.log"))

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "no worst min slack"):
            FLOW.worst_slacks(case("sta_no_hold.log"))

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "not a number"):
            FLOW.worst_slacks(case("sta_garbled.log"))

    def test_repeated_slack_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "more than one"):
            FLOW.worst_slacks(case("sta_twice.log"))


class SummaryTest(unittest.TestCase):
    def test_sum_of_violations(self):
        figures = summarise("route.log", "drc_items.xml", [("slow", "sta_slow.log")])
        self.assertEqual(figures["violations"], 5)

    def test_worst_corner_in_both_orders(self):
        # setup is worst at the slow corner and hold at the fast one
        for order in ([("slow", "sta_slow.log"), ("fast", "sta_fast.log")],
                      [("fast", "sta_fast.log"), ("slow", "sta_slow.log")]):
            figures = summarise("route_clean.log", "drc_clean.xml", order)
            self.assertEqual(figures, {"violations": 0, "setup_slack_ns": 13.354, "hold_slack_ns": 0.1338})

    def test_negative_hold_in_both_orders(self):
        for order in ([("slow", "sta_slow.log"), ("fast", "sta_hold_miss.log")],
                      [("fast", "sta_hold_miss.log"), ("slow", "sta_slow.log")]):
            figures = summarise("route_clean.log", "drc_clean.xml", order)
            self.assertEqual(figures["setup_slack_ns"], 2.5)
            self.assertEqual(figures["hold_slack_ns"], -0.21)

    def test_missing_corner_report_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "cannot read"):
            summarise("route_clean.log", "drc_clean.xml", [("slow", "sta_slow.log"), ("fast", "absent.log")])

    def test_no_corner_fails(self):
        with self.assertRaisesRegex(FLOW.FlowError, "no corner"):
            summarise("route_clean.log", "drc_clean.xml", [])


class CommandTest(unittest.TestCase):
    def test_failed_flow_is_an_error(self):
        # a flow folder without the platform stops before any figure is printed
        output, errors = io.StringIO(), io.StringIO()
        with tempfile.TemporaryDirectory() as out, contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(errors):
            code = FLOW.main(["--out", out, "--flow-home", case("nokit")])
        self.assertEqual(code, 1)
        self.assertNotIn("=", output.getvalue())
        self.assertIn("no stock flow", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
