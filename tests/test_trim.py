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

import bench  # noqa: E402
import netlists  # noqa: E402
import trim  # noqa: E402
from olpf_model import (ResultError, corners_with_delay, delay_from_spread, string_resistance,  # noqa: E402
                        trim_law)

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

    def test_flat_law_fails(self):
        with self.assertRaises(ResultError):
            trim.pick_trim(40e3, [1.0] * 32)
        with self.assertRaises(ResultError):
            trim.pick_trim(40e3, [1.0 + 0.01 * code for code in range(32)])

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


def ideal_string(r_nominal=447e3):
    segments = [(0.70 * r_nominal, None)] + [(2 ** bit * 0.025 * r_nominal, bit) for bit in range(5)]
    return segments, {bit: 1e-3 for bit in range(5)}


class Law(unittest.TestCase):
    def test_ideal_string_follows_the_law(self):
        segments, switches = ideal_string()
        ohms = [string_resistance(segments, switches, code) for code in range(32)]
        self.assertAlmostEqual(ohms[12], 447e3, delta=0.1)
        law = trim_law(ohms, ohms, 0.3)
        for code in (0, 1, 2, 4, 8, 12, 16, 31):
            with self.subTest(code=code):
                self.assertAlmostEqual(law[code], 0.70 + 0.025 * code, delta=1e-6)

    def test_switch_in_parallel(self):
        segments = [(100e3, None), (10e3, 0)]
        self.assertAlmostEqual(string_resistance(segments, {0: 10e3}, 0), 105e3)
        self.assertAlmostEqual(string_resistance(segments, {0: 10e3}, 1), 110e3)
        self.assertAlmostEqual(string_resistance(segments, {0: 10e3}, 0, {0: 1}), 110e3)

    def test_rb_alone(self):
        segments, switches = ideal_string()
        rb = [string_resistance(segments, switches, code) for code in range(32)]
        law = trim_law([1e6] * 32, rb, 0.3)
        self.assertAlmostEqual(law[31], ((0.7 + 0.3 * 1.475) * 1.475) ** 0.5, delta=1e-6)
        self.assertAlmostEqual(law[0], ((0.7 + 0.3 * 0.70) * 0.70) ** 0.5, delta=1e-6)

    def test_bad_law_inputs_fail(self):
        segments, switches = ideal_string()
        ohms = [string_resistance(segments, switches, code) for code in range(32)]
        for r1, rb in ((ohms[:31], ohms), (ohms, ohms[:5] + [-1.0] + ohms[6:]), (ohms[:3] + [float("nan")] + ohms[4:], ohms)):
            with self.subTest(), self.assertRaises(ResultError):
                trim_law(r1, rb, 0.3)


class StringReading(unittest.TestCase):
    def read(self, name):
        bodies = netlists.subckt_bodies((CASES / "trim_string" / name).read_text())
        return bench.trim_string(bodies, "test_string", "A", "B")

    def test_known_string(self):
        segments, switches = self.read("string.spice")
        self.assertEqual([(name, bit) for name, _, _, bit in segments],
                         [("XR0", 0), ("XR1", 1), ("XR2A", 2), ("XR2B", 2), ("XF", None)])
        self.assertEqual(segments[4][2], "w=0.69 l=300")
        self.assertEqual(sorted(switches), [0, 1, 2])
        self.assertEqual(switches[0]["span"], ("a", "t1"))
        self.assertEqual(len(switches[0]["lines"]), 2)
        self.assertEqual([switches[bit]["closed_at"] for bit in range(3)], [0, 0, 1])

    def test_bad_strings_fail(self):
        for name in ("garbled_length.spice", "stray_gate.spice", "broken_chain.spice", "two_bits.spice"):
            with self.subTest(name=name), self.assertRaises(ResultError):
                self.read(name)

    def test_missing_cell_fails(self):
        with self.assertRaises(ResultError):
            bench.trim_string({}, "test_string", "A", "B")

    def test_deck_drives_every_switch_on(self):
        deck = bench.strings_deck({"s": self.read("string.spice")}, {"s": "0.45"})
        lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith(("x", "v"))}
        self.assertEqual(lines["xs_seg4"][1:6], ["a_s_seg4", "b_s_seg4", "0", "sky130_fd_pr__res_high_po_0p69", "w=0.69"])
        self.assertEqual(lines["va_s_seg0"][3], "{0.45+0.005}")
        # bit 0: the nfet on the inverted bit and the pfet on the bit, its well on the string
        self.assertEqual(lines["xs_switch0_0"][1:5], ["a_s_switch0", "vdd", "b_s_switch0", "0"])
        self.assertEqual(lines["xs_switch0_1"][1:5], ["b_s_switch0", "0", "a_s_switch0", "a_s_switch0"])
        # bit 2: an nfet straight on the bit
        self.assertEqual(lines["xs_switch2_0"][1:5], ["a_s_switch2", "vdd", "b_s_switch2", "0"])
        self.assertIn('echo "ohm_s_switch2 = $&ohm_s_switch2"', deck)

    def log(self, values):
        return "\n".join(f"ohm_s_{part} = {value}" for part, value in values.items()) + "\nstrings done\n"

    def test_ohms_from_the_log(self):
        strings = {"s": self.read("string.spice")}
        parts = {"seg0": 10e3, "seg1": 20e3, "seg2": 20e3, "seg3": 20e3, "seg4": 300e3,
                 "switch0": 1e3, "switch1": 1e3, "switch2": 1e3}
        ohms = bench.string_ohms(self.log(parts), strings)["s"]
        self.assertAlmostEqual(ohms[0b00111], 300e3 + 10e3 + 20e3 + 40e3 * 1e3 / 41e3, delta=1e-6)
        self.assertAlmostEqual(ohms[0b00000], 300e3 + 10e3 * 1e3 / 11e3 + 20e3 * 1e3 / 21e3 + 40e3, delta=1e-6)
        for part, value in (("seg2", "nan"), ("switch1", "-5")):
            with self.subTest(part=part), self.assertRaises(ResultError):
                bench.string_ohms(self.log({**parts, part: value}), strings)
        missing = dict(parts)
        del missing["seg3"]
        with self.assertRaises(ResultError):
            bench.string_ohms(self.log(missing), strings)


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
