import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "lvs_klayout.py"
CASES = ROOT / "tests" / "cases" / "lvs_klayout"
ROWS = ROOT / "tests" / "cases" / "rows"
TEMVC = ROOT / "target" / "release" / "temvc"
BUILD = ROOT / "build" / "test" / "lvs_klayout"

spec = importlib.util.spec_from_file_location("lvs_klayout", CHECK)
lvs_klayout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_klayout)
spec = importlib.util.spec_from_file_location("rows_spice", ROOT / "designs" / "rows_spice.py")
rows_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows_spice)


class ReadOutcomeTest(unittest.TestCase):
    def setUp(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(dir=BUILD))
        self.log = self.folder / "cell.log"

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_match(self):
        self.log.write_text(f"compare\n2026-12-25 10:58:14 +0000: {lvs_klayout.MATCH}\n")
        self.assertTrue(lvs_klayout.read_outcome(self.log))

    def test_mismatch(self):
        self.log.write_text(f"compare\n2026-12-25 10:58:14 +0000: Memory Usage (1K) : {lvs_klayout.MISMATCH}\n")
        self.assertFalse(lvs_klayout.read_outcome(self.log))

    def test_no_outcome_fails(self):
        self.log.write_text("compare\nNetlists ma\n")
        with self.assertRaisesRegex(lvs_klayout.InputError, "no outcome"):
            lvs_klayout.read_outcome(self.log)

    def test_both_outcomes_fail(self):
        self.log.write_text(f"{lvs_klayout.MATCH}\n{lvs_klayout.MISMATCH}\n")
        with self.assertRaisesRegex(lvs_klayout.InputError, "both outcomes"):
            lvs_klayout.read_outcome(self.log)

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(lvs_klayout.InputError, "not found"):
            lvs_klayout.read_outcome(self.log)


class SubcellTest(unittest.TestCase):
    def setUp(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(dir=BUILD))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_placed_cells_in_first_seen_order(self):
        text = ".SUBCKT top a b\nX1 a b / row2\nX2 b a / row1\nX3 a a / row2\n.ENDS\n"
        self.assertEqual(lvs_klayout.placed_cells(text), ["row2", "row1"])

    def test_subcells_come_first(self):
        self.write("row.cdl", ".SUBCKT row a\nM1 a a a a nmos w=1u l=1u\n.ENDS row\n")
        top = self.write("top.cdl", ".SUBCKT top a\nX1 a / row\n.ENDS\n")
        whole = lvs_klayout.with_subcells(top, self.folder)
        self.assertLess(whole.index(".SUBCKT row"), whole.index(".SUBCKT top"))
        self.assertIn("X1 a / row", lvs_klayout.expand_fingers(whole, "top.cdl"))

    def test_missing_subcell_fails(self):
        top = self.write("top.cdl", ".SUBCKT top a\nX1 a / absent\n.ENDS\n")
        with self.assertRaisesRegex(lvs_klayout.InputError, "absent.cdl is not found"):
            lvs_klayout.with_subcells(top, self.folder)

    def test_garbled_placement_fails(self):
        with self.assertRaisesRegex(lvs_klayout.InputError, "placed cell"):
            lvs_klayout.placed_cells("X1 a / row extra\n")


class CallSlashTest(unittest.TestCase):
    """SKY130's deck reads the "/" of a subcircuit call as a net, so it is taken out there."""

    def test_slash_taken_out_of_calls_only(self):
        text = "* a / b\nXp2_row t pbias vdd / p2_row\nMP2 t pbias vdd vdd pch w=1 l=1 nf=1\n"
        out = lvs_klayout.without_call_slash(text)
        self.assertIn("Xp2_row t pbias vdd p2_row\n", out)
        self.assertIn("* a / b\n", out)
        self.assertIn("MP2 t pbias vdd vdd pch", out)

    def test_kits_say_which_form_their_deck_reads(self):
        self.assertTrue(lvs_klayout.KITS["sg13g2"]["call_slash"])
        self.assertFalse(lvs_klayout.KITS["sky130"]["call_slash"])


class ExpandFingersTest(unittest.TestCase):
    def expand(self, line):
        return lvs_klayout.expand_fingers(f".SUBCKT c a b g s\n{line}\n.ENDS c\n", "case.cdl")

    def device_lines(self, line):
        return [row for row in self.expand(line).splitlines() if row.startswith("M")]

    def test_three_fingers(self):
        self.assertEqual(self.device_lines("MP3a xa inp t t sg13_lv_pmos w=20u l=0.5u ng=3"), [
            f"MP3a_f{n} xa inp t t sg13_lv_pmos w=6.66667u l=0.5u ng=1" for n in range(3)])

    def test_width_a_finger_of_committed_p3(self):
        # 199.4 um over 20 fingers is the drawn finger of designs/sg13g2/sizing.toml
        lines = self.device_lines("MP3a xa inp t t sg13_lv_pmos w=199.4u l=0.13u ng=20")
        self.assertEqual(len(lines), 20)
        self.assertTrue(all(" w=9.97u " in row for row in lines), lines)

    def test_no_ng_is_one_finger(self):
        self.assertEqual(self.device_lines("Md a g s b sg13_lv_nmos w=3u l=0.23u"),
                         ["Md_f0 a g s b sg13_lv_nmos w=3u l=0.23u ng=1"])

    def test_width_in_metres_and_nanometres(self):
        self.assertIn(" w=1.5u ", self.expand("Md a g s b sg13_lv_nmos w=3e-6 l=0.23u ng=2"))
        self.assertIn(" w=1.5u ", self.expand("Md a g s b sg13_lv_nmos w=3000n l=0.23u ng=2"))

    def test_comments_and_subckt_kept(self):
        text = lvs_klayout.expand_fingers("* note\n.SUBCKT c a\n\n.ENDS c\n", "case.cdl")
        self.assertEqual(text, "* note\n.SUBCKT c a\n\n.ENDS c\n")

    def test_garbled_lines_fail(self):
        for line, message in (
            ("XP3a xa inp t t sg13_lv_pmos w=20u l=0.5u ng=3", "unparsed line"),
            ("+ w=20u", "unparsed line"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u", "parameters must be"),
            ("MP3a xa inp t t sg13_lv_pmos l=0.5u ng=3", "parameters must be"),
            ("MP3a xa inp t sg13_lv_pmos w=20u l=0.5u", "needs 4 nets"),
            ("MP3a xa inp t t sg13_lv_pmos w20u l=0.5u", "can't read the parameter"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u l=0.5u m=2", "parameters must be"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u w=20u l=0.5u", "can't read the parameter"),
            ("MP3a xa inp t t sg13_lv_pmos w=20x l=0.5u", "can't read the length"),
            ("MP3a xa inp t t sg13_lv_pmos w=nan l=0.5u", "can't read the length"),
            ("MP3a xa inp t t sg13_lv_pmos w=0u l=0.5u", "must be positive"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u l=0.5u ng=0", "at least 1"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u l=0.5u ng=2.5", "whole count"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u l=0.5x ng=3", "can't read the length"),
            ("MP3a xa inp t t sg13_lv_pmos w=20u l=0u ng=3", "must be positive"),
            ("MP3a xa inp t t", "needs 4 nets"),
        ):
            with self.subTest(line=line):
                with self.assertRaisesRegex(lvs_klayout.InputError, message) as raised:
                    self.expand(line)
                self.assertIn("case.cdl:2", str(raised.exception))


class Sky130FingersTest(unittest.TestCase):
    def device_lines(self, line):
        text = lvs_klayout.expand_fingers(f".SUBCKT c a b g s\n{line}\n.ENDS c\n", "case.cdl", "sky130")
        return [row for row in text.splitlines() if row.startswith("M")]

    def test_three_fingers_in_bare_um(self):
        self.assertEqual(self.device_lines("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=3"), [
            f"MP3a_f{n} xa inp t t sky130_fd_pr__pfet_01v8_lvt w=6.66667 l=0.5 nf=1" for n in range(3)])

    def test_width_a_finger_of_committed_p3(self):
        # 279.16 um over 28 fingers is the drawn finger of designs/sky130/sizing.toml
        lines = self.device_lines("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=279.16 l=0.35 nf=28")
        self.assertEqual(len(lines), 28)
        self.assertTrue(all(" w=9.97 " in row for row in lines), lines)

    def test_garbled_lines_fail(self):
        for line, message in (
            ("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ng=3", "optional nf"),
            ("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20u l=0.5 nf=3", "can't read the length"),
            ("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5n nf=3", "can't read the length"),
            ("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0 nf=3", "must be positive"),
            ("MP3a xa inp t t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=0", "nf must be a whole count"),
        ):
            with self.subTest(line=line):
                with self.assertRaisesRegex(lvs_klayout.InputError, message) as raised:
                    self.device_lines(line)
                self.assertIn("case.cdl:2", str(raised.exception))


class RowsFixture(unittest.TestCase):
    """The rows of tests/cases/rows/KIT/even.toml, drawn and typed out once for the class."""

    KIT = None

    @classmethod
    def setUpClass(cls):
        if not TEMVC.is_file():
            raise RuntimeError(f"{TEMVC} not built; run cargo build --release first")
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        cls.gds = cls.folder / "gds"
        cls.views = cls.folder / "views"
        sizing = ROWS / cls.KIT / "even.toml"
        for command in (
            [str(TEMVC), "tile", "--kit", cls.KIT, "--sizing", str(sizing),
             "--out", str(cls.gds), "--lef-out", str(cls.folder / "lef")],
            [sys.executable, str(ROOT / "designs" / "rows_spice.py"), cls.KIT, str(cls.views), str(sizing)],
        ):
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
            if result.returncode != 0:
                shutil.rmtree(cls.folder, ignore_errors=True)
                raise RuntimeError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def run_check(self, cdl_dir, cells, gds_dir=None, deck=None, kit=None):
        command = [sys.executable, str(CHECK), "--gds-dir", str(gds_dir or self.gds),
                   "--cdl-dir", str(cdl_dir), "--run-dir", str(self.folder / "runs" / cdl_dir.name)]
        if kit != "":
            command += ["--kit", kit or self.KIT]
        if deck:
            command += ["--deck", str(deck)]
        result = subprocess.run(command + cells, capture_output=True, text=True, timeout=1200)
        return result.returncode, result.stdout + result.stderr

    def case(self, name, cell):
        folder = self.folder / Path(name).name
        folder.mkdir()
        shutil.copy(CASES / f"{name}.cdl", folder / f"{cell}.cdl")
        return folder


class DeckTest(RowsFixture):
    """Runs the kit's deck on the rows of tests/cases/rows/sg13g2/even.toml."""

    KIT = "sg13g2"

    def test_no_kit_is_sg13g2(self):
        # scripts/row_variants.sh gives no --kit
        code, output = self.run_check(self.views, ["vc_row"], kit="")
        self.assertEqual(code, 0, output)
        self.assertIn("vc_row: match, devices and fingers", output)

    def test_generated_views_match(self):
        cells = list(rows_spice.ROWS)
        self.assertEqual(len(cells), 6)
        code, output = self.run_check(self.views, cells)
        self.assertEqual(code, 0, output)
        for cell in cells:
            self.assertIn(f"{cell}: match, devices and fingers", output)

    def test_swapped_gates_fail(self):
        code, output = self.run_check(self.case("vc_row_gates_swapped", "vc_row"), ["vc_row"])
        self.assertEqual(code, 1, output)
        self.assertIn("vc_row: MISMATCH of devices", output)

    def test_removed_finger_fails(self):
        code, output = self.run_check(self.case("p3_row_finger_removed", "p3_row"), ["p3_row"])
        self.assertEqual(code, 1, output)
        self.assertIn("p3_row: MISMATCH of devices", output)

    def test_finger_count_at_same_width_fails(self):
        # the deck's default pass matches this case (total W and L agree); the finger pass must not
        code, output = self.run_check(self.case("p3_row_fingers_same_width", "p3_row"), ["p3_row"])
        self.assertEqual(code, 1, output)
        self.assertIn("p3_row: MISMATCH of fingers", output)

    def test_garbled_cdl_fails(self):
        folder = self.folder / "garbled"
        folder.mkdir()
        text = (self.views / "p3_row.cdl").read_text().replace("ng=", "ng=x", 1)
        (folder / "p3_row.cdl").write_text(text)
        code, output = self.run_check(folder, ["p3_row"])
        self.assertEqual(code, 2, output)
        self.assertIn("whole count", output)

    def test_missing_cdl_fails(self):
        empty = self.folder / "no_cdl"
        empty.mkdir()
        code, output = self.run_check(empty, ["vc_row"])
        self.assertEqual(code, 2, output)
        self.assertIn("CDL file", output)
        self.assertIn("not found", output)

    def test_missing_gds_fails(self):
        code, output = self.run_check(self.views, ["vc_row"], gds_dir=self.folder / "no_gds")
        self.assertEqual(code, 2, output)
        self.assertIn("GDS file", output)

    def test_missing_deck_fails(self):
        code, output = self.run_check(self.views, ["vc_row"], deck=self.folder / "nokit" / "run_lvs.py")
        self.assertEqual(code, 2, output)
        self.assertIn("not found", output)

    def test_unknown_cell_fails(self):
        code, output = self.run_check(self.views, ["nokit_row"])
        self.assertEqual(code, 2, output)

    def test_unknown_kit_fails(self):
        code, output = self.run_check(self.views, ["vc_row"], kit="nokit")
        self.assertEqual(code, 2, output)
        self.assertIn("no deck is known for the kit 'nokit'", output)


class Sky130DeckTest(RowsFixture):
    """Runs the kit's deck on the rows of tests/cases/rows/sky130/even.toml.

    Only vc_row of the generated views is held to match: the CDL of every other row leaves out
    its end dummies, whose terminals are all on one net, and the SKY130 deck keeps them.
    """

    KIT = "sky130"

    def fake_deck(self, name, text, code):
        deck = self.folder / "decks" / name / "run_lvs.py"
        deck.parent.mkdir(parents=True)
        deck.write_text(f"import sys\nprint({text!r})\nsys.exit({code})\n")
        return deck

    def test_vc_row_matches(self):
        code, output = self.run_check(self.views, ["vc_row"])
        self.assertEqual(code, 0, output)
        self.assertIn("vc_row: match, devices and fingers", output)

    def test_p3_row_with_its_dummies_matches(self):
        code, output = self.run_check(self.case("sky130/p3_row_dummies_listed", "p3_row"), ["p3_row"])
        self.assertEqual(code, 0, output)
        self.assertIn("p3_row: match, devices and fingers", output)

    def test_finger_count_at_same_width_fails(self):
        # the deck's default pass matches this case (total W and L agree); the finger pass must not
        code, output = self.run_check(self.case("sky130/p3_row_fingers_same_width", "p3_row"), ["p3_row"])
        self.assertEqual(code, 1, output)
        self.assertIn("p3_row: MISMATCH of fingers", output)

    def test_garbled_cdl_fails(self):
        for name, old, new, message in (
            ("bad_count", "nf=", "nf=x", "whole count"),
            ("suffix", " w=4 ", " w=4u ", "can't read the length"),
        ):
            with self.subTest(name=name):
                folder = self.folder / name
                folder.mkdir()
                text = (self.views / "vc_row.cdl").read_text()
                self.assertIn(old, text)
                (folder / "vc_row.cdl").write_text(text.replace(old, new, 1))
                code, output = self.run_check(folder, ["vc_row"])
                self.assertEqual(code, 2, output)
                self.assertIn(message, output)

    def test_missing_cdl_fails(self):
        empty = self.folder / "no_cdl"
        empty.mkdir()
        code, output = self.run_check(empty, ["vc_row"])
        self.assertEqual(code, 2, output)
        self.assertIn("CDL file", output)

    def test_missing_gds_fails(self):
        code, output = self.run_check(self.views, ["vc_row"], gds_dir=self.folder / "no_gds")
        self.assertEqual(code, 2, output)
        self.assertIn("GDS file", output)

    def test_missing_deck_fails(self):
        code, output = self.run_check(self.views, ["vc_row"], deck=self.folder / "nokit" / "run_lvs.py")
        self.assertEqual(code, 2, output)
        self.assertIn("not found", output)

    def test_path_the_deck_cannot_take_fails(self):
        spaced = self.folder / "gds with space"
        shutil.copytree(self.gds, spaced)
        code, output = self.run_check(self.views, ["vc_row"], gds_dir=spaced)
        self.assertEqual(code, 2, output)
        self.assertIn("can't take", output)

    def test_outcome_and_exit_code_must_agree(self):
        for name, text, exit_code in (
            ("match_exit_1", lvs_klayout.MATCH, 1),
            ("mismatch_exit_0", lvs_klayout.MISMATCH, 0),
            ("crash", "Traceback (most recent call last):", 1),
            ("exit_2", lvs_klayout.MISMATCH, 2),
        ):
            with self.subTest(name=name):
                code, output = self.run_check(self.views, ["vc_row"], deck=self.fake_deck(name, text, exit_code))
                self.assertEqual(code, 2, output)
                self.assertIn("CANNOT CHECK", output)

    def test_mismatch_exit_of_the_deck_is_a_mismatch(self):
        code, output = self.run_check(self.views, ["vc_row"], deck=self.fake_deck("mismatch", lvs_klayout.MISMATCH, 1))
        self.assertEqual(code, 1, output)
        self.assertIn("vc_row: MISMATCH of devices", output)


if __name__ == "__main__":
    unittest.main()
