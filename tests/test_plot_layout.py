import importlib.util
import os
import pathlib
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_layout.py"

# A metal1 box and a metal2 box in cell "demo", written by klayout itself
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("demo")
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000))
cell.shapes(layout.layer(69, 20)).insert(db.Box(5000, 2000, 15000, 30000))
layout.write(sys.argv[1])
"""


def klayout_python():
    """The interpreter that has the klayout module: this one, or $PYTHON_EXE."""
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    candidate = os.environ.get("PYTHON_EXE")
    if candidate and shutil.which(candidate):
        return candidate
    raise AssertionError("the klayout module is missing under python3 and $PYTHON_EXE is not set")


def png_size(path):
    data = pathlib.Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


class PlotLayout(unittest.TestCase):
    def setUp(self):
        self.python = klayout_python()
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="plot_layout_"))
        self.gds = self.folder / "demo.gds"
        subprocess.run([self.python, "-c", MAKE_GDS, str(self.gds)], check=True)
        self.png = self.folder / "demo.png"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def plot(self, gds):
        return subprocess.run(
            [self.python, str(SCRIPT), str(gds), str(self.png), "--title", "unit test", "--width", "300"],
            capture_output=True, text=True)

    def test_small_png_of_the_cell(self):
        result = self.plot(self.gds)
        self.assertEqual(result.returncode, 0, result.stderr)
        width, height = png_size(self.png)
        self.assertEqual(width, 300)
        self.assertGreater(height, width)  # the demo cell is taller than wide
        self.assertLess(self.png.stat().st_size, 200_000)

    def test_missing_gds_fails(self):
        result = self.plot(self.folder / "absent.gds")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stderr)
        self.assertFalse(self.png.exists())

    def test_garbled_gds_fails(self):
        garbled = self.folder / "garbled.gds"
        garbled.write_bytes(b"this is no GDS stream\n" * 10)
        result = self.plot(garbled)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a readable layout", result.stderr)
        self.assertFalse(self.png.exists())

    def test_truncated_gds_fails(self):
        truncated = self.folder / "truncated.gds"
        truncated.write_bytes(self.gds.read_bytes()[:60])
        result = self.plot(truncated)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(self.png.exists())

    def test_title_is_required(self):
        result = subprocess.run([self.python, str(SCRIPT), str(self.gds), str(self.png)],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(self.png.exists())


if __name__ == "__main__":
    unittest.main()
