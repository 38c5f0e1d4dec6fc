import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "designs" / "rows_spice.py"
FOUR_ODD = ROOT / "tests" / "cases" / "sizing" / "p1p0_four_odd_nets.toml"
BUILD = ROOT / "build" / "test" / "rows_spice"

spec = importlib.util.spec_from_file_location("rows_spice", SCRIPT)
rows_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows_spice)


def end_net(cell, halves):
    return rows_spice.end_net(cell, rows_spice.ROWS[cell], halves)


class EndNetTest(unittest.TestCase):
    def test_closed_trail_ends_on_the_rail(self):
        self.assertEqual(end_net("p1p0_row", [2, 6, 2, 6]), "vdd")
        self.assertEqual(end_net("n2_row", [4, 2, 2, 4]), "vss")
        self.assertEqual(end_net("n3_row", [2, 2]), "vss")
        self.assertEqual(end_net("p3_row", [2, 2]), "t")

    def test_closed_input_row_ends_on_its_first_preference(self):
        # vss is no diffusion net of the input row, so vdd, the first of its ends, is taken
        self.assertEqual(end_net("vc_row", [2, 2, 2, 2]), "vdd")

    def test_open_trail_ends_on_the_preferred_odd_net(self):
        self.assertEqual(end_net("p1p0_row", [3, 6, 3, 6]), "db")
        self.assertEqual(end_net("p1p0_row", [2, 3, 2, 3]), "out")
        self.assertEqual(end_net("n2_row", [3, 2, 2, 3]), "xb")
        self.assertEqual(end_net("n3_row", [1, 1]), "out")
        self.assertEqual(end_net("vc_row", [1, 1, 1, 1]), "da")
        self.assertEqual(end_net("vc_row", [4, 3, 3, 4]), "xa")

    def test_odd_rail_comes_first(self):
        self.assertEqual(end_net("p2_row", [3, 2]), "vdd")

    def test_four_odd_nets_are_refused_by_name(self):
        with self.assertRaisesRegex(rows_spice.RowError, "p1p0_row: the nets da, out, db, ob each meet an odd number"):
            end_net("p1p0_row", [3, 3, 3, 3])


class CommandTest(unittest.TestCase):
    def setUp(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(dir=BUILD))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_script(self, sizing, out):
        command = [sys.executable, str(SCRIPT), "sg13g2", str(out), str(sizing)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)

    def test_four_odd_nets_write_nothing(self):
        out = self.folder / "views"
        result = self.run_script(FOUR_ODD, out)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("p1p0_row: the nets da, out, db, ob", result.stderr)
        self.assertFalse(out.exists())

    def test_odd_count_a_side_writes_nothing(self):
        sizing = self.folder / "odd_side.toml"
        sizing.write_text(FOUR_ODD.read_text().replace("fingers = 6", "fingers = 5"))
        out = self.folder / "views"
        result = self.run_script(sizing, out)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("p1p0_row: P1 has 5 fingers a side", result.stderr)
        self.assertFalse(out.exists())



class KitDialectTest(unittest.TestCase):
    """Device lines from each kit's devices.toml, and shorted dummies in the CDL by kit."""

    def views(self, kit):
        sizing_path = ROOT / "designs" / kit / "sizing.toml"
        sizing = rows_spice.tomllib.loads(sizing_path.read_text())
        return rows_spice.views(kit, sizing, sizing_path, ROOT / "kits")

    def test_sg13g2_lines_in_um_with_ng_and_shorted_dummies_left_out(self):
        files = self.views("sg13g2")
        self.assertRegex(files["vc_row.spice"], r"XN0a da inp xa vss sg13_lv_nmos w=[0-9.]+u l=[0-9.]+u ng=\d+")
        self.assertIn("* Left out: dummy_left, dummy_right", files["p2_row.cdl"])
        self.assertNotIn("Mdummy", files["p2_row.cdl"])

    def test_sky130_lines_scaled_with_nf_and_every_dummy_listed(self):
        files = self.views("sky130")
        self.assertRegex(files["vc_row.spice"], r"XN0a da inp xa vss sky130_fd_pr__nfet_01v8_lvt w=[0-9.]+ l=[0-9.]+ nf=\d+\n")
        for cell in rows_spice.ROWS:
            self.assertEqual(files[f"{cell}.cdl"].count("Mdummy_"), 2, cell)
            self.assertNotIn("Left out", files[f"{cell}.cdl"])
        self.assertIn("Mdummy_left t t t t sky130_fd_pr__pfet_01v8_lvt", files["p3_row.cdl"])

    def test_unknown_kit_fails(self):
        sizing_path = ROOT / "designs" / "sky130" / "sizing.toml"
        sizing = rows_spice.tomllib.loads(sizing_path.read_text())
        with self.assertRaises(rows_spice.RowError):
            rows_spice.views("nokit", sizing, sizing_path, ROOT / "kits")


if __name__ == "__main__":
    unittest.main()
