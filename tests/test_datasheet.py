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


class SecondOrder(unittest.TestCase):
    def test_three_db_at_the_corner(self):
        for quality in (0.5, 0.707, 2.0):
            self.assertAlmostEqual(datasheet.second_order_db([12e3], 12e3, quality)[0], -3.0, delta=1e-9)

    def test_damped_pair_at_its_natural_frequency(self):
        # Q = 0.5 is two real poles at the natural frequency, where the gain is 1/2.
        natural = 12e3 / math.sqrt(10 ** 0.15 - 1)
        self.assertAlmostEqual(datasheet.second_order_db([natural], 12e3, 0.5)[0], -20 * math.log10(2), delta=1e-9)

    def test_butterworth_at_twenty_times_the_corner(self):
        low, high = datasheet.second_order_db([100e3, 1e6], 5e3, 1 / math.sqrt(2))
        self.assertAlmostEqual(low, -10 * math.log10(1 + (20 * minus_three_db(1)) ** 4), delta=1e-9)
        self.assertAlmostEqual(low - high, 40, delta=0.01)


class StopbandFromCurve(unittest.TestCase):
    def test_monotonic_curve_is_least_at_twenty_times_the_corner(self):
        frequency, gain = butterworth(10e3, gain_dc=-1.0)
        attenuation, at = datasheet.stopband_from_curve(frequency, gain, 10e3)
        first = min(value for value in frequency if value >= 200e3)
        self.assertEqual(at, first)
        self.assertAlmostEqual(attenuation, 10 * math.log10(1 + (first / 10e3) ** 4), delta=1e-6)

    def test_bump_sets_the_floor(self):
        frequency, gain = butterworth(10e3)
        bumped = [level + (60.0 if 300e3 <= value <= 400e3 else 0.0) for value, level in zip(frequency, gain)]
        attenuation, at = datasheet.stopband_from_curve(frequency, bumped, 10e3)
        self.assertAlmostEqual(attenuation, 10 * math.log10(1 + (at / 10e3) ** 4) - 60, delta=1e-6)
        self.assertAlmostEqual(at / 300e3, 1, delta=0.025)

    def test_curve_short_of_the_stopband_fails(self):
        frequency, gain = butterworth(10e6)
        with self.assertRaises(ValueError):
            datasheet.stopband_from_curve(frequency, gain, 10e6)


RESPONSE = CASES / "datasheet_response"
TRIM_LOG = CASES / "datasheet_trim" / "command.log"


def edited(source, folder, old, new, name=None):
    """A copy of SOURCE in FOLDER with one line changed, or dropped when NEW is None."""
    lines = pathlib.Path(source).read_text().splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if line.startswith(old)]
    if len(matches) != 1:
        raise AssertionError(f"{source}: {len(matches)} lines start with {old}")
    if new is None:
        del lines[matches[0]]
    else:
        lines[matches[0]] = new + "\n"
    path = pathlib.Path(folder, name or pathlib.Path(source).name)
    path.write_text("".join(lines))
    return path


def copy_response(folder, **changes):
    for name in ("run.log", "run.sp"):
        text = (RESPONSE / name).read_text()
        pathlib.Path(folder, name).write_text(text)
    for name, (old, new) in changes.items():
        edited(pathlib.Path(folder, name), folder, old, new)
    return pathlib.Path(folder)


class ReadStopband(unittest.TestCase):
    def test_known_figures(self):
        figures = datasheet.read_stopband(RESPONSE)
        self.assertEqual(len(figures), 8)
        self.assertAlmostEqual(figures[0][0], 50.8)
        self.assertAlmostEqual(figures[0][1], 794.3e3)
        self.assertAlmostEqual(figures[1][0], 42.3)
        self.assertAlmostEqual(figures[7][0], 49.8)
        self.assertAlmostEqual(figures[7][1], 245.5e3)

    def test_sign_of_the_attenuation_is_checked(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_response(folder, **{"run.log": ("stopband_db = 4.23", "stopband_db = -4.2300000000e+01")})
            with self.assertRaises(ValueError):
                datasheet.read_stopband(folder)

    def test_missing_frequency_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_response(folder, **{"run.log": ("stop_max3 ", "stop_max3           =  -4.532000e+01")})
            with self.assertRaises(ValueError):
                datasheet.read_stopband(folder)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_response(folder, **{"run.log": ("stopband_db = 4.98", None)})
            with self.assertRaises(ValueError):
                datasheet.read_stopband(folder)


class ReadUntrimmed(unittest.TestCase):
    def test_known_corners(self):
        result = datasheet.read_untrimmed(RESPONSE)
        self.assertEqual(result["trim"], 12)
        self.assertEqual(result["corners"], [39000, 19800, 13200, 10100, 8000, 6600, 5600, 4900])
        for value, expected in zip(result["errors"], [2.5, 1, 1, 1, 0, 1, 2, 2]):
            self.assertAlmostEqual(value, expected, delta=1e-9)
        self.assertAlmostEqual(result["error"], 2.5, delta=1e-9)
        self.assertAlmostEqual(result["peaking"], 0.06)

    def test_other_error_than_the_corner_gives_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_response(folder, **{"run.log": ("fc_error_pct = 2.5", "fc_error_pct = 5.0000000000e+00")})
            with self.assertRaises(ValueError):
                datasheet.read_untrimmed(folder)

    def test_deck_at_another_trim_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            copy_response(folder, **{"run.sp": (".param vdd=1.8 vin_ofs=0 code=0 trim=12",
                                                ".param vdd=1.8 vin_ofs=0 code=0 trim=20")})
            self.assertEqual(datasheet.read_untrimmed(folder)["trim"], 20)

    def test_deck_without_one_trim_fails(self):
        for line in (".param vdd=1.8 vin_ofs=0 code=0", ".param vdd=1.8 vin_ofs=0 code=0 trim=12 trim=13",
                     ".param vdd=1.8 vin_ofs=0 code=0 trim=40"):
            with tempfile.TemporaryDirectory() as folder:
                copy_response(folder, **{"run.sp": (".param vdd=1.8 vin_ofs=0 code=0 trim=12", line)})
                with self.assertRaises(ValueError):
                    datasheet.deck_trim(pathlib.Path(folder, "run.sp"))


class ReadTrimmed(unittest.TestCase):
    def test_known_figures(self):
        result = datasheet.read_trimmed(TRIM_LOG)
        self.assertEqual(result["trim"], 4)
        self.assertAlmostEqual(result["t"], 0.8009)
        self.assertAlmostEqual(result["wanted_t"], 0.8111)
        self.assertEqual(result["range_t"], (0.7017, 1.4725))
        self.assertEqual(result["corners"][0], 39200.0)
        self.assertEqual(result["corners"][7], 5040.0)
        self.assertAlmostEqual(result["errors"][6], 0.625, delta=1e-9)
        self.assertAlmostEqual(result["error"], 2.0)
        self.assertAlmostEqual(result["peaking"], 0.258)

    def failing(self, old, new):
        with tempfile.TemporaryDirectory() as folder:
            log = edited(TRIM_LOG, folder, old, new)
            with self.assertRaises(ValueError):
                datasheet.read_trimmed(log)

    def test_doubled_error_fails(self):
        self.failing("trimmed_error_code3_pct", "trimmed_error_code3_pct = 1.000")

    def test_worst_error_that_is_no_code_fails(self):
        self.failing("trimmed_corner_error_pct", "trimmed_corner_error_pct = 0.800")

    def test_worst_peaking_that_is_no_code_fails(self):
        self.failing("trimmed_peaking_db", "trimmed_peaking_db = 0.1000")

    def test_missing_code_fails(self):
        self.failing("trimmed_fc5_hz", None)

    def test_fractional_trim_fails(self):
        self.failing("trim_code", "trim_code = 4.5")

    def test_error_line_fails(self):
        self.failing("trimmed_residual_us", "ERROR: trim bench: trimmed: the deck stopped before its end")

    def test_repeated_figure_fails(self):
        self.failing("pick_predicted_unit_corner_hz", "trim_t = 0.8009")


class DrawnBlocks(unittest.TestCase):
    STOPBAND = [50.0, 42.0, 44.0, 45.0, 46.0, 47.0, 48.0, 49.0]

    def runs(self, folder):
        root = pathlib.Path(folder)
        root.joinpath("commit").write_text("0000000\n")
        for group, bench in (("ac", "response psr"), ("trim", "trim")):
            root.joinpath(group).mkdir()
            root.joinpath(group, "command").write_text(f"signoff sim sweeps/datasheet.toml -j 3 {bench} --corner tt\n")
        for corner in datasheet.CORNERS:
            run = root / "ac" / "spec" / "response" / f"{corner}_vin_ofs_0.0"
            run.mkdir(parents=True)
            copy_response(run)
            trim = root / "trim" / "spec" / "trim" / corner
            trim.mkdir(parents=True)
            trim.joinpath("command.log").write_text(TRIM_LOG.read_text())
        return root

    def curves(self, run, lifts=(0.0,) * 8):
        """Second-order curves of the case's corners, each held up to the case's stopband (plus its
        lift) from 300 kHz to 2 MHz."""
        lines = (run / "run.log").read_text().splitlines()
        for code, corner in enumerate([39000, 19800, 13200, 10100, 8000, 6600, 5600, 4900]):
            frequency = [100 * 10 ** (index / 100) for index in range(601)]
            gain = [-0.02 + level for level in datasheet.second_order_db(frequency, corner)]
            floor = -0.02 - self.STOPBAND[code] + lifts[code]
            gain = [max(level, floor) if 300e3 <= value <= 2e6 else level for value, level in zip(frequency, gain)]
            at = next(value for value, level in zip(frequency, gain) if level == floor and value >= 20 * corner)
            with open(run / f"response_code{code}.dat", "w") as handle:
                handle.write(" frequency vdb(vout)\n")
                handle.writelines(f" {value:.10e} {level:.10e}\n" for value, level in zip(frequency, gain))
            lines = [f"stop_max{code}           =  {floor - lifts[code]:e} at=  {at:e}" if line.startswith(f"stop_max{code} ")
                     else line for line in lines]
        stops = iter(self.STOPBAND)
        lines = [f"stopband_db = {next(stops):.10e}" if line.startswith("stopband_db") else line for line in lines]
        (run / "run.log").write_text("\n".join(lines) + "\n")

    def test_trim_table(self):
        with tempfile.TemporaryDirectory() as folder:
            sheet = datasheet.Datasheet(self.runs(folder), folder)
            sheet.trim()
            block = sheet.blocks["trim table"]
            self.assertIn("| tt | before | 12 | 1 | 39.00 | 19.80 | 13.20 | 10.10 | 8.00 | 6.60 | 5.60 | 4.90 | 2.50 | 0.060 |",
                          block)
            self.assertIn("| fast | after | 4 | 0.8009 | 39.20 | 19.70 | 13.20 | 9.95 | 8.04 | 6.70 | 5.75 | 5.04 | 2.00 | 0.258 |",
                          block)
            self.assertNotIn("outside the trim range", block)
            self.assertTrue(pathlib.Path(folder, "trim.png").is_file())

    def test_wanted_t_outside_the_range_is_said(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.runs(folder)
            log = root / "trim" / "spec" / "trim" / "slow" / "command.log"
            edited(TRIM_LOG, log.parent, "pick_wanted_t", "pick_wanted_t = 0.6900")
            sheet = datasheet.Datasheet(root, folder)
            sheet.trim()
            self.assertIn("At slow the wanted t lies outside the trim range.", sheet.blocks["trim table"])

    def test_response_at_another_trim_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.runs(folder)
            run = root / "ac" / "spec" / "response" / "fast_vin_ofs_0.0"
            edited(RESPONSE / "run.sp", run, ".param vdd=1.8 vin_ofs=0 code=0 trim=12",
                   ".param vdd=1.8 vin_ofs=0 code=0 trim=4")
            with self.assertRaises(ValueError):
                datasheet.Datasheet(root, folder).trim()

    def test_missing_trim_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.runs(folder)
            (root / "trim" / "spec" / "trim" / "slow" / "command.log").unlink()
            with self.assertRaises(FileNotFoundError):
                datasheet.Datasheet(root, folder).trim()

    def test_stopband_table(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.runs(folder)
            for corner in datasheet.CORNERS:
                self.curves(root / "ac" / "spec" / "response" / f"{corner}_vin_ofs_0.0")
            sheet = datasheet.Datasheet(root, folder)
            sheet.stopband()
            block = sheet.blocks["stopband table"]
            self.assertIn("| slow | least attenuation (dB) | 50.0 | 42.0 | 44.0 | 45.0 | 46.0 | 47.0 | 48.0 | 49.0 | 42.0 |",
                          block)
            self.assertIn("| tt | at (kHz) | 794 | 398 | 302 | 302 | 302 | 302 | 302 | 302 |  |", block)
            self.assertTrue(pathlib.Path(folder, "stopband_tt.png").is_file())

    def test_stopband_that_the_curve_does_not_show_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = self.runs(folder)
            for corner in datasheet.CORNERS:
                lifts = (0.0,) * 7 + ((0.5,) if corner == "fast" else (0.0,))
                self.curves(root / "ac" / "spec" / "response" / f"{corner}_vin_ofs_0.0", lifts)
            with self.assertRaises(ValueError):
                datasheet.Datasheet(root, folder).stopband()


if __name__ == "__main__":
    unittest.main()
