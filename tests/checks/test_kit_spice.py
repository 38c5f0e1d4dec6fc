import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import kit_spice  # noqa: E402


class KitSpiceTest(unittest.TestCase):
    def test_nokit_lists_the_known_kits(self):
        with self.assertRaisesRegex(ValueError, "unknown kit 'nokit'; known kits: sg13g2, sky130"):
            kit_spice.supply_v("nokit")

    def test_supply_and_lib_line_of_each_kit(self):
        self.assertEqual(kit_spice.supply_v("sg13g2"), 1.2)
        self.assertEqual(kit_spice.supply_v("sky130"), 1.8)
        self.assertEqual(kit_spice.lib_line("sg13g2", "ss"), ".lib cornerMOSlv.lib mos_ss")
        self.assertTrue(kit_spice.lib_line("sky130", "tt").endswith("/sky130A/libs.tech/combined/sky130.lib.spice tt"))

    def test_run_folder_gets_the_kit_start_up_file_on_one_thread(self):
        with tempfile.TemporaryDirectory() as folder:
            env = kit_spice.prepare("sg13g2", folder)
            init = (Path(folder) / ".spiceinit").read_text()
        self.assertIn("osdi", init)
        self.assertTrue(init.endswith("set num_threads=1\n"))
        self.assertEqual((env["PDK"], env["OMP_NUM_THREADS"]), ("ihp-sg13g2", "1"))


if __name__ == "__main__":
    unittest.main()
