import contextlib
import importlib.util
import io
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def figures(*paths):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        flow_figures.main([str(path) for path in paths])
    return dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)


class FlowFigures(unittest.TestCase):
    case = CASES / "flow_two_corners"

    def test_last_counts_are_kept(self):
        self.assertEqual(flow_figures.route_violations(self.case / "5_2_route.log"), (3, 1))

    def test_worst_of_either_corner_in_both_orders(self):
        slow, fast = self.case / "timing_slow.log", self.case / "timing_fast.log"
        for order in ((slow, fast), (fast, slow)):
            values = figures(self.case / "5_2_route.log", self.case / "power.log", *order)
            self.assertEqual(values["setup_slack_ns"], "2.500")
            self.assertEqual(values["hold_slack_ns"], "-0.050")
            self.assertEqual(values["route_violations"], "4")
            self.assertEqual(values["idd_logic_ua"], "0.882")

    def test_garbled_or_infinite_slack_fails(self):
        for name in ("timing_slow.log", "timing_infinite.log", "timing_no_hold.log"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                flow_figures.slacks(CASES / "flow_garbled" / name)

    def test_missing_antenna_count_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.route_violations(CASES / "flow_no_antenna" / "5_2_route.log")

    def test_missing_log_fails(self):
        with self.assertRaises(OSError):
            flow_figures.slacks(CASES / "flow_two_corners" / "timing_typical.log")


if __name__ == "__main__":
    unittest.main()
