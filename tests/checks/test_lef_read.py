import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "lef_read.py"
CASES = ROOT / "tests" / "cases" / "lef"
TEMVC = ROOT / "target" / "release" / "temvc"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TECH_SKY130 = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
FLOORPLAN = ROOT / "designs" / "sg13g2" / "floorplan.toml"
CELLS = ("n2_row", "n3_row", "ota", "p1p0_row", "p2_row", "p3_row", "vc_row")


class LefReadTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="test_lef_read_"))
        result = subprocess.run(
            [str(TEMVC), "tile", "--kit", "sg13g2", "--out", str(cls.folder / "gds"), "--lef-out", str(cls.folder / "lef"),
             "--floorplan", str(FLOORPLAN)],
            cwd=ROOT, capture_output=True, text=True, timeout=300,
        )
        if result.returncode != 0:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise RuntimeError(f"temvc tile failed:\n{result.stderr}")
        cls.tiled = cls.folder / "lef"
        result = subprocess.run(
            [str(TEMVC), "tile", "--kit", "sky130", "--out", str(cls.folder / "gds_sky130"), "--lef-out", str(cls.folder / "lef_sky130")],
            cwd=ROOT, capture_output=True, text=True, timeout=300,
        )
        if result.returncode != 0:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise RuntimeError(f"temvc tile --kit sky130 failed:\n{result.stderr}")
        cls.tiled_sky130 = cls.folder / "lef_sky130"

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def run_check(self, *paths, tech=TECH, environment=None):
        result = subprocess.run(
            [sys.executable, str(CHECK), "--tech", str(tech), *map(str, paths)],
            capture_output=True, text=True, timeout=600, env=environment,
        )
        return result.returncode, result.stdout + result.stderr

    def assert_fails(self, phrases, *paths, **options):
        returncode, output = self.run_check(*paths, **options)
        self.assertEqual(returncode, 1, output)
        for phrase in phrases:
            self.assertIn(phrase, output)
        self.assertNotIn("lef_read: pass", output)
        return output

    def write(self, name, text):
        path = self.folder / "cases" / name
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
        return path

    # files that OpenROAD reads

    def test_tiled_cells_pass(self):
        returncode, output = self.run_check(self.tiled)
        self.assertEqual(returncode, 0, output)
        for cell in CELLS:
            self.assertIn(f"{self.tiled / cell}.lef: pass, macro {cell}\n", output)
        self.assertIn("lef_read: pass, 7 files", output)

    def test_sky130_rows_pass_beside_the_kits_technology_lef(self):
        returncode, output = self.run_check(self.tiled_sky130, tech=TECH_SKY130)
        self.assertEqual(returncode, 0, output)
        for cell in CELLS:
            if cell != "ota":
                self.assertIn(f"{self.tiled_sky130 / cell}.lef: pass, macro {cell}\n", output)
        self.assertIn("lef_read: pass, 6 files", output)

    def test_sky130_rows_fail_beside_the_other_kits_technology_lef(self):
        # li1 and met1 are no layers of SG13G2's technology LEF
        self.assert_fails([], self.tiled_sky130 / "vc_row.lef", tech=TECH)

    def test_hand_lef_passes(self):
        returncode, output = self.run_check(CASES / "good.lef")
        self.assertEqual(returncode, 0, output)
        self.assertIn("good.lef: pass, macro probe", output)

    # files that it refuses

    def test_macro_line_with_semicolon_fails(self):
        text = (self.tiled / "p2_row.lef").read_text()
        self.assertIn("\nMACRO p2_row\n", text)
        lef = self.write("p2_row.lef", text.replace("\nMACRO p2_row\n", "\nMACRO p2_row ;\n"))
        output = self.assert_fails(["ODB-0292", f"{lef}: FAIL", "lef_read: FAIL, 1 of 1 file"], lef)
        self.assertIn("line 2, on token ;", output)

    def test_garbled_lef_fails(self):
        self.assert_fails(["garbled.lef: FAIL", "on token DIRECTON", "ODB-0292"], CASES / "garbled.lef")

    def test_unknown_layer_fails(self):
        self.assert_fails(["unknown_layer.lef: FAIL, [WARNING ODB-0176]", "Metal9"], CASES / "unknown_layer.lef")

    def test_lef_without_macro_fails(self):
        self.assert_fails(["no_macro.lef: FAIL, OpenROAD read no macro"], CASES / "no_macro.lef")

    def test_one_bad_file_fails_in_either_order(self):
        good, bad = CASES / "good.lef", CASES / "garbled.lef"
        for paths in ((good, bad), (bad, good)):
            output = self.assert_fails(["good.lef: pass", "garbled.lef: FAIL", "lef_read: FAIL, 1 of 2 files"], *paths)
            self.assertEqual(len([line for line in output.splitlines() if ".lef: " in line]), 2, output)

    # runs that cannot read anything

    def test_missing_file_fails(self):
        self.assert_fails(["cannot run", f"LEF file {CASES / 'absent.lef'} not found"], CASES / "absent.lef")

    def test_missing_file_after_a_good_one_fails(self):
        self.assert_fails(["absent.lef not found"], CASES / "good.lef", CASES / "absent.lef")

    def test_empty_folder_fails(self):
        empty = self.folder / "empty"
        empty.mkdir(exist_ok=True)
        self.assert_fails([f"folder {empty} holds no *.lef file"], empty)

    def test_missing_technology_lef_fails(self):
        self.assert_fails(["technology LEF", "absent_tech.lef not found"], CASES / "good.lef", tech=CASES / "absent_tech.lef")

    def test_garbled_technology_lef_fails(self):
        self.assert_fails(["did not read the technology LEF", "ODB-0219"], CASES / "good.lef", tech=CASES / "garbled.lef")

    def test_openroad_crash_fails(self):
        tools = self.folder / "crashing_tools"
        tools.mkdir(exist_ok=True)
        fake = tools / "openroad"
        fake.write_text("#!/bin/sh\necho 'lef_read: technology read'\nexit 139\n")
        fake.chmod(0o755)
        environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
        self.assert_fails(["good.lef: FAIL, OpenROAD exited with 139"], CASES / "good.lef", environment=environment)

    def test_missing_openroad_fails(self):
        environment = dict(os.environ, PATH=str(self.folder / "no_tools"))
        self.assert_fails(["openroad is not on the PATH"], CASES / "good.lef", environment=environment)


if __name__ == "__main__":
    unittest.main()
