import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "layout_picture.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    data = path.read_bytes()
    if data[:8] != PNG_SIGNATURE:
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


class LayoutPictureTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="test_layout_picture_"))

        # a 10 um x 5 um cell: a metal1 box, a metal2 track with its pin, and a tall cell beside
        layout = db.Layout()
        layout.dbu = 0.001
        probe = layout.create_cell("probe")
        probe.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 5000))
        probe.shapes(layout.layer(10, 0)).insert(db.Box(0, 2000, 10000, 2300))
        probe.shapes(layout.layer(10, 2)).insert(db.Box(0, 2000, 300, 2300))
        probe.shapes(layout.layer(10, 25)).insert(db.Text("t", db.Trans(150, 2150)))
        tall = layout.create_cell("tall")
        tall.shapes(layout.layer(30, 0)).insert(db.Box(0, 0, 300, 30000))
        layout.create_cell("empty")
        cls.gds = cls.folder / "probe.gds"
        layout.write(str(cls.gds))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def run_script(self, *arguments):
        result = subprocess.run(
            [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=120,
        )
        return result.returncode, result.stdout + result.stderr

    def assert_fails(self, phrase, *arguments):
        out = arguments[2]
        returncode, output = self.run_script(*arguments)
        self.assertEqual(returncode, 1, output)
        self.assertIn(phrase, output)
        self.assertFalse(Path(out).exists(), output)

    def test_writes_a_small_png(self):
        out = self.folder / "probe.png"
        returncode, output = self.run_script(self.gds, "probe", out, "--width", 400)
        self.assertEqual(returncode, 0, output)
        # 2 % margin on the longer side: (10.4 um x 5.4 um) at 400 pixels across
        self.assertEqual(png_size(out), (400, 208))
        self.assertLess(out.stat().st_size, 300_000)
        self.assertIn("probe at 400 x 208 pixels", output)

    def test_same_gds_gives_the_same_png(self):
        first, second = self.folder / "first.png", self.folder / "second.png"
        for out in (first, second):
            returncode, output = self.run_script(self.gds, "probe", out)
            self.assertEqual(returncode, 0, output)
        self.assertEqual(first.read_bytes(), second.read_bytes())

    def test_tall_cell_is_drawn_narrower(self):
        out = self.folder / "tall.png"
        returncode, output = self.run_script(self.gds, "tall", out)
        self.assertEqual(returncode, 0, output)
        # 1.5 um x 31.2 um with its margin
        self.assertEqual(png_size(out), (115, 2400))

    def test_missing_gds_fails(self):
        absent = self.folder / "absent.gds"
        self.assert_fails(f"GDS file {absent} not found", absent, "probe", self.folder / "absent.png")

    def test_missing_cell_fails(self):
        self.assert_fails("has no cell nocell (top cells: empty, probe, tall)", self.gds, "nocell", self.folder / "nocell.png")

    def test_empty_cell_fails(self):
        self.assert_fails("cell empty in", self.gds, "empty", self.folder / "empty.png")

    def test_text_file_fails(self):
        text = self.folder / "text.gds"
        text.write_text("CIF\n")
        self.assert_fails("is not a GDS stream", text, "probe", self.folder / "text.png")

    def test_width_just_past_each_limit_fails(self):
        for width in (99, 2401):
            self.assert_fails(f"width {width} is outside 100 to 2400 pixels", self.gds, "probe", self.folder / f"w{width}.png", "--width", width)
        for width in (100, 2400):
            returncode, output = self.run_script(self.gds, "probe", self.folder / f"w{width}.png", "--width", width)
            self.assertEqual(returncode, 0, output)

    def test_missing_layer_properties_fail(self):
        absent = self.folder / "absent.lyp"
        self.assert_fails(f"layer properties {absent} not found", self.gds, "probe", self.folder / "lyp.png", "--layer-props", absent)


if __name__ == "__main__":
    unittest.main()
