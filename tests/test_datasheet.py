import importlib.util
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet.py"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def butterworth(corner, gain_dc=0.0):
    frequency = [100 * 10 ** (index / 100) for index in range(601)]
    return frequency, [gain_dc - 10 * math.log10(1 + (value / corner) ** 4) for value in frequency]


def decay(start, stop, step, tau, delay=2e-6, spacing=0.5e-6, level=0.95):
    """A step at START + DELAY, as the sequencer switches a few clocks after the code changes."""
    first = round((start + delay) / spacing)
    time = [spacing * index for index in range(round(stop / spacing) + 1)]
    value = [level + (step * math.exp(-(moment - start - delay) / tau) if index >= first else 0.0)
             for index, moment in enumerate(time)]
    return time, value


def minus_three_db(corner):
    return corner * (10 ** 0.3 - 1) ** 0.25


class ReadCurves(unittest.TestCase):
    def test_files_map_to_codes(self):
        frequency, gains = datasheet.read_curves(CASES / "response_two_points")
        self.assertEqual(frequency, [100.0, 1000.0])
        self.assertEqual(gains[0], [0.0, 0.0])
        self.assertAlmostEqual(gains[7][0], -0.7)
        self.assertAlmostEqual(gains[7][1], -7.0)
        self.assertAlmostEqual(gains[2][1], -2.0)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_curves(CASES / "response_garbled")

    def test_missing_code_fails(self):
        with self.assertRaises(OSError):
            datasheet.read_curves(CASES / "response_code_missing")

    def test_missing_name_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder, "noise_code0.dat")
            path.write_text("1e3 2e-7\n1e4 1e-7\n")
            with self.assertRaises(ValueError):
                datasheet.read_curve(path)

    def test_short_row_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_columns(CASES / "datasheet_garbled" / "settle_step.dat")


class ReadFigures(unittest.TestCase):
    def test_figure_lines(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
            handle.write("Note: Starting dynamic gmin stepping\n"
                         "gain_max0           =  -3.352635e-02 at=  7.413102e+03\n"
                         "fc_error_pct = 1.4603500000e+00\n"
                         "fc_error_pct = 3.29e-01\n"
                         "No. of Data Rows : 501\n")
        try:
            figures = datasheet.read_figures(handle.name)
        finally:
            os.unlink(handle.name)
        self.assertEqual(figures["gain_max0"], [-3.352635e-02])
        self.assertEqual(figures["fc_error_pct"], [1.46035, 0.329])
        self.assertEqual(len(figures), 2)


    def test_error_lines_fail(self):
        for line in ("ERROR: bias current is below half of its expected value\n",
                     "Error: measure  t50_after  when(WHEN) : out of interval\n"):
            with tempfile.TemporaryDirectory() as folder:
                log = pathlib.Path(folder, "run.log")
                log.write_text("fc_error_pct = 1.46\n" + line)
                with self.assertRaises(ValueError):
                    datasheet.read_figures(log)

    def test_post_figures_join_the_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            pathlib.Path(folder, "run.log").write_text("vdd_end = 1.8\n")
            pathlib.Path(folder, "post.log").write_text("step_0_7_mv = -44.9\n")
            figures = datasheet.read_run(folder)
        self.assertEqual(figures, {"vdd_end": [1.8], "step_0_7_mv": [-44.9]})


class CornerFromCurve(unittest.TestCase):
    def test_known_corner(self):
        self.assertAlmostEqual(datasheet.corner_from_curve(*butterworth(10e3)) / minus_three_db(10e3), 1, delta=2e-4)

    def test_relative_to_first_point(self):
        self.assertAlmostEqual(datasheet.corner_from_curve(*butterworth(5e3, gain_dc=-6.0)) / minus_three_db(5e3), 1, delta=2e-4)

    def test_first_fall_is_taken(self):
        frequency, gain = butterworth(10e3)
        bump = [level + (20.0 if 30e3 < value < 60e3 else 0.0) for value, level in zip(frequency, gain)]
        self.assertAlmostEqual(datasheet.corner_from_curve(frequency, bump) / minus_three_db(10e3), 1, delta=2e-4)

    def test_rising_curve_fails(self):
        frequency, gain = butterworth(10e3)
        with self.assertRaises(ValueError):
            datasheet.corner_from_curve(frequency, [-level for level in gain])


class Statistics(unittest.TestCase):
    def test_sample_sigma(self):
        self.assertAlmostEqual(datasheet.sigma([1.0, 2.0, 3.0, 4.0]), math.sqrt(5 / 3))

    def test_one_sample_fails(self):
        with self.assertRaises(ValueError):
            datasheet.sigma([1.0])

    def test_worst_in_both_orders(self):
        self.assertEqual(datasheet.worst([42.1, 39.8]), 39.8)
        self.assertEqual(datasheet.worst([39.8, 42.1]), 39.8)
        self.assertEqual(datasheet.worst([0.2, 0.5], lowest=False), 0.5)
        self.assertEqual(datasheet.worst([0.5, 0.2], lowest=False), 0.5)

    def test_no_values_fail(self):
        with self.assertRaises(ValueError):
            datasheet.worst([])


class StepResponse(unittest.TestCase):
    def test_falling_step(self):
        time, value = decay(100e-6, 500e-6, -0.04, 20e-6)
        step, recovery, final = datasheet.step_response(time, value, 100e-6, 500e-6)
        self.assertAlmostEqual(step, -0.04, delta=1e-5)
        self.assertAlmostEqual(recovery / (2e-6 + 20e-6 * math.log(40)), 1, delta=0.01)
        self.assertAlmostEqual(final, 0.95, delta=1e-6)

    def test_rising_step(self):
        time, value = decay(100e-6, 300e-6, 0.01, 5e-6)
        step, recovery, _ = datasheet.step_response(time, value, 100e-6, 300e-6)
        self.assertAlmostEqual(step, 0.01, delta=1e-5)
        self.assertAlmostEqual(recovery / (2e-6 + 5e-6 * math.log(10)), 1, delta=0.01)

    def test_band_sets_recovery(self):
        time, value = decay(100e-6, 500e-6, -0.04, 20e-6)
        _, recovery, _ = datasheet.step_response(time, value, 100e-6, 500e-6, band=2e-3)
        self.assertAlmostEqual(recovery / (2e-6 + 20e-6 * math.log(20)), 1, delta=0.01)

    def test_step_inside_band(self):
        time, value = decay(100e-6, 300e-6, 0.5e-3, 5e-6)
        step, recovery, _ = datasheet.step_response(time, value, 100e-6, 300e-6)
        self.assertAlmostEqual(step, 0.5e-3, delta=1e-6)
        self.assertEqual(recovery, 0.0)

    def test_unsettled_fails(self):
        time, value = decay(100e-6, 500e-6, -0.04, 200e-6)
        with self.assertRaises(ValueError):
            datasheet.step_response(time, value, 100e-6, 500e-6)

    def test_uneven_steps_weigh_by_time(self):
        self.assertAlmostEqual(datasheet.window_mean([0.0, 1.0, 10.0], [0.0, 1.0, 1.0], 0.0, 10.0), 0.95)

    def test_window_outside_waveform_fails(self):
        with self.assertRaises(ValueError):
            datasheet.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


class StepCommand(unittest.TestCase):
    def run_step(self, folder, *changes):
        arguments = [sys.executable, str(SCRIPT), "step", "settle_step.dat"]
        for change in changes:
            arguments += ["--change", change]
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run(arguments, capture_output=True, text=True, env=environment)

    def test_figures_of_both_changes(self):
        result = self.run_step(CASES / "datasheet_step", "0_7:100e-6:500e-6", "7_0:500e-6:650e-6")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["step_0_7_mv"]), -40, delta=0.05)
        self.assertAlmostEqual(float(figures["recovery_0_7_us"]), 4 + 20 * math.log(40), delta=1.0)
        self.assertAlmostEqual(float(figures["vmid_0_7_mv"]), 2, delta=0.01)
        self.assertAlmostEqual(float(figures["step_7_0_mv"]), 5, delta=0.01)
        self.assertAlmostEqual(float(figures["recovery_7_0_us"]), 4 + 5 * math.log(5), delta=0.3)
        self.assertAlmostEqual(float(figures["vmid_7_0_mv"]), -3, delta=0.01)

    def test_garbled_waveform_fails(self):
        result = self.run_step(CASES / "datasheet_garbled", "0_7:100e-6:500e-6")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_waveform_fails(self):
        result = self.run_step(CASES / "response_two_points", "0_7:100e-6:500e-6")
        self.assertNotEqual(result.returncode, 0)


class DatasheetText(unittest.TestCase):
    def test_block_is_replaced(self):
        text = "a\n<!-- generated by scripts/datasheet.py: x -->\nold\n<!-- end of generated x -->\nb\n"
        self.assertEqual(datasheet.replace_block(text, "x", "new"),
                         "a\n<!-- generated by scripts/datasheet.py: x -->\nnew\n<!-- end of generated x -->\nb\n")

    def test_missing_marks_fail(self):
        with self.assertRaises(ValueError):
            datasheet.replace_block("a\n<!-- end of generated x -->\n", "x", "new")


class ModelRuns(unittest.TestCase):
    FIGURES = ("noise_code{code}_1k_model_nv_rthz = 1200\nnoise_code{code}_1k_transistors_nv_rthz = 1210\n"
               "noise_code{code}_rms_model_uv = 180\nnoise_code{code}_rms_transistors_uv = 181\n")

    def model_runs(self, folder, curve="frequency model_v_rthz transistors_v_rthz\n1e3 2e-7 2.1e-7\n1e4 1e-7 1.1e-7\n"):
        pathlib.Path(folder, "commit").write_text("0000000\n")
        pathlib.Path(folder, "model").mkdir()
        pathlib.Path(folder, "model", "command").write_text("signoff sim sweeps/datasheet.toml -j 3 model --corner tt\n")
        run = pathlib.Path(folder, "model", "spec", "model", "tt")
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text(self.FIGURES.format(code=0) + self.FIGURES.format(code=7))
        for code in (0, 7):
            run.joinpath(f"noise_code{code}.dat").write_text(curve)
        return run

    def test_noise_curves_and_table_are_drawn(self):
        with tempfile.TemporaryDirectory() as folder:
            self.model_runs(folder)
            sheet = datasheet.Datasheet(folder, folder)
            sheet.noise()
            self.assertTrue(pathlib.Path(folder, "noise.png").is_file())
            self.assertIn("plots/noise.png", sheet.blocks["noise plot"])
            self.assertIn("| 7 | 1200 | 1210 | 180 | 181 |", sheet.blocks["noise plot"])

    def test_missing_noise_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.model_runs(folder).joinpath("noise_code7.dat").unlink()
            with self.assertRaises(FileNotFoundError):
                datasheet.Datasheet(folder, folder).noise()

    def test_noise_curve_without_transistor_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.model_runs(folder, curve="frequency density\n1e3 2e-7\n1e4 1e-7\n")
            with self.assertRaises(ValueError):
                datasheet.Datasheet(folder, folder).noise()

    def test_missing_model_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            pathlib.Path(folder, "commit").write_text("0000000\n")
            with self.assertRaises(FileNotFoundError):
                datasheet.Datasheet(folder, folder).noise()


if __name__ == "__main__":
    unittest.main()
