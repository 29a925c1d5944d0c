import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import trim  # noqa: E402
from olpf_model import ResultError, corners_with_delay, delay_from_spread  # noqa: E402

NOMINAL_LAW = [0.70 + 0.025 * code for code in range(32)]


def case_log(name):
    return (CASES / name / "trimmed.log").read_text()


class LogReading(unittest.TestCase):
    def test_known_log(self):
        results = trim.read_codes(case_log("trim_log_good"), trim.CODES)
        self.assertEqual(sorted(results), list(range(8)))
        self.assertAlmostEqual(results[0][0], 40.8e3)
        self.assertAlmostEqual(results[7][0], 5.0e3)
        self.assertAlmostEqual(results[3][1], 0.21)

    def test_pick_codes_only(self):
        results = trim.read_codes(case_log("trim_log_missing"), trim.PICK_CODES[:4])
        self.assertEqual(sorted(results), [1, 2, 3, 4])

    def test_bad_logs_fail(self):
        for name in ("trim_log_garbled", "trim_log_missing", "trim_log_failed_measure", "trim_log_error",
                     "trim_log_stopped"):
            with self.subTest(name=name), self.assertRaises(ResultError):
                trim.read_codes(case_log(name), trim.CODES)

    def test_repeated_figure_fails(self):
        text = case_log("trim_log_good").replace("trim ac done", "trim_fc2 = 1.3e4\ntrim ac done")
        with self.assertRaises(ResultError):
            trim.read_codes(text, trim.CODES)


class Measures(unittest.TestCase):
    def corners(self):
        return {code: fc for code, (fc, _) in trim.read_codes(case_log("trim_log_good"), trim.CODES).items()}

    def test_unit_corner(self):
        self.assertAlmostEqual(trim.unit_corner(self.corners()), 40e3 * 6.97 / 7, delta=0.5)

    def test_worst_error_in_both_orders(self):
        errors = trim.corner_errors(self.corners())
        self.assertAlmostEqual(max(errors.values()), 4.0, delta=1e-3)
        self.assertAlmostEqual(errors[2], 3.0, delta=1e-3)
        low_first = {0: 40e3 * 0.95, 7: 5e3 * 1.02}
        high_first = {0: 40e3 * 1.02, 7: 5e3 * 0.95}
        for corners in (low_first, high_first):
            self.assertAlmostEqual(max(trim.corner_errors(corners).values()), 5.0, delta=1e-6)

    def test_error_is_against_each_codes_own_corner(self):
        errors = trim.corner_errors({3: 20e3})
        self.assertAlmostEqual(errors[3], 100.0)

    def test_code0_spread(self):
        self.assertAlmostEqual(trim.code0_spread(self.corners()), 100 * (40.8e3 / (40e3 * 6.97 / 7) - 1), delta=1e-4)


class Pick(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(trim.pick_trim(40e3, NOMINAL_LAW)[0], 12)
        self.assertEqual(trim.pick_trim(44e3, NOMINAL_LAW)[0], 16)
        self.assertEqual(trim.pick_trim(36e3, NOMINAL_LAW)[0], 8)
        self.assertAlmostEqual(trim.pick_trim(44e3, NOMINAL_LAW)[1], 1.1)

    def test_nearest_in_both_orders(self):
        self.assertEqual(trim.pick_trim(40e3 * 1.011, NOMINAL_LAW)[0], 12)
        self.assertEqual(trim.pick_trim(40e3 * 1.014, NOMINAL_LAW)[0], 13)
        reversed_law = NOMINAL_LAW[::-1]
        reversed_law[12] = 1.0
        self.assertEqual(trim.pick_trim(40e3 * 1.2, reversed_law)[0], 11)
        self.assertEqual(trim.pick_trim(40e3 * 0.8, reversed_law)[0], 27)

    def test_tie_goes_low(self):
        law = list(NOMINAL_LAW)
        law[14] = law[16] = 1.1
        self.assertEqual(trim.pick_trim(44e3, law)[0], 14)

    def test_range_ends(self):
        self.assertEqual(trim.pick_trim(80e3, NOMINAL_LAW)[0], 31)
        self.assertEqual(trim.pick_trim(10e3, NOMINAL_LAW)[0], 0)

    def test_bad_law_fails(self):
        for law in (NOMINAL_LAW[:31], NOMINAL_LAW[:5] + [0.0] + NOMINAL_LAW[6:], NOMINAL_LAW[:5] + [float("nan")] + NOMINAL_LAW[6:]):
            with self.subTest(law=law[:6]), self.assertRaises(ResultError):
                trim.pick_trim(40e3, law)


class Residual(unittest.TestCase):
    def spread_of(self, delay):
        return trim.code0_spread(corners_with_delay(delay, 40e3))

    def test_known_delay_back(self):
        for delay in (0.3e-6, -0.15e-6):
            with self.subTest(delay=delay):
                self.assertAlmostEqual(delay_from_spread(self.spread_of(delay), 40e3) / delay, 1, delta=0.01)

    def test_sign_and_size(self):
        self.assertGreater(self.spread_of(0.2e-6), 2.0)
        self.assertLess(self.spread_of(0.2e-6), 4.0)
        self.assertLess(self.spread_of(-0.2e-6), -2.0)
        self.assertAlmostEqual(self.spread_of(0.0), 0.0, delta=0.01)

    def test_beyond_limit(self):
        self.assertIsNone(delay_from_spread(80.0, 40e3))
        self.assertIsNone(delay_from_spread(-40.0, 40e3))


class Header(unittest.TestCase):
    def test_replaced(self):
        text = trim.corner_header((CASES / "trim_header" / "header.spice").read_text(), 27, 1.8)
        self.assertIn("\n.temp 27\n", text)
        self.assertIn("\n.param vdd=1.8\n", text)
        self.assertNotIn("-40", text)
        self.assertNotIn("1.62", text)
        self.assertIn("sky130.lib.spice ss", text)

    def test_bad_headers_fail(self):
        for name in ("header_two_temps.spice", "header_no_vdd.spice"):
            with self.subTest(name=name), self.assertRaises(ResultError):
                trim.corner_header((CASES / "trim_header" / name).read_text(), 27, 1.8)


class Command(unittest.TestCase):
    def test_outside_signoff_exits_nonzero(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        with tempfile.TemporaryDirectory() as directory:
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], env=env, cwd=directory,
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ERROR", result.stderr)


if __name__ == "__main__":
    unittest.main()
