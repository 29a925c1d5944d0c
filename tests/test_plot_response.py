import importlib.util
import pathlib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plot_response", ROOT / "scripts" / "plot_response.py")
plot_response = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_response)


class ReadCurves(unittest.TestCase):
    def test_files_map_to_codes(self):
        frequency, gains = plot_response.read_curves(CASES / "response_two_points")
        self.assertEqual(frequency, [100.0, 1000.0])
        self.assertEqual(gains[0], [0.0, 0.0])
        self.assertAlmostEqual(gains[7][0], -0.7)
        self.assertAlmostEqual(gains[7][1], -7.0)
        self.assertAlmostEqual(gains[2][1], -2.0)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            plot_response.read_curves(CASES / "response_garbled")

    def test_missing_code_fails(self):
        with self.assertRaises(OSError):
            plot_response.read_curves(CASES / "response_code_missing")


if __name__ == "__main__":
    unittest.main()
