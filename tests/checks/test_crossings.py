import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

DECK = """* run at ss, 1.2 V, 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.2
.include cells.spice
.control
ac dec 10 1 1e9
.endc
.param vdd=1.2
.end
"""


class DeckTest(unittest.TestCase):
    def test_temperature_and_every_supply_line_replaced(self):
        deck = crossings.crossing_deck(DECK, -40, 1.08)
        self.assertIn("\n.temp -40\n", deck)
        self.assertEqual(deck.count(".param vdd=1.08"), 2)
        self.assertNotIn("vdd=1.2", deck)
        self.assertNotIn(".temp 125", deck)
        self.assertIn(".lib cornerMOSlv.lib mos_ss", deck)

    def test_deck_without_or_with_two_temperatures_fails(self):
        with self.assertRaisesRegex(crossings.StudyError, "0 .temp lines"):
            crossings.crossing_deck(DECK.replace(".temp 125\n", ""), -40, 1.08)
        with self.assertRaisesRegex(crossings.StudyError, "2 .temp lines"):
            crossings.crossing_deck(DECK.replace(".temp 125\n", ".temp 125\n.temp 27\n"), -40, 1.08)
        with self.assertRaisesRegex(crossings.StudyError, "0 .param vdd lines"):
            crossings.crossing_deck(DECK.replace(".param vdd=1.2\n", ""), -40, 1.08)


class FiguresTest(unittest.TestCase):
    def test_echoed_figures(self):
        log = "Circuit: x\ngain_db = 43.5648\nNote: y\n  pm_deg = 61.8887  \n"
        self.assertEqual(crossings.figures(log), {"gain_db": 43.5648, "pm_deg": 61.8887})

    def test_figure_that_is_not_a_number_fails(self):
        with self.assertRaisesRegex(crossings.StudyError, "gain_db = 'abc' is not a number"):
            crossings.figures("gain_db = abc\n")

    def test_verdict_just_past_each_limit(self):
        self.assertEqual(crossings.verdict(38.0, 38.0, None), "met")
        self.assertEqual(crossings.verdict(37.999, 38.0, None), "missed")
        self.assertEqual(crossings.verdict(250.0, None, 250.0), "met")
        self.assertEqual(crossings.verdict(250.001, None, 250.0), "missed")
        self.assertEqual(crossings.verdict(float("nan"), 38.0, None), "missed")


class RowsTest(unittest.TestCase):
    def test_binding_rows_of_the_locked_sg13g2_limits(self):
        rows = crossings.binding_rows((ROOT / "signoff" / "ota_sg13g2.limits.toml").read_text())
        self.assertEqual([row[0] for row in rows], ["dc_gain", "gbw", "phase_margin", "supply_current", "output_range"])
        self.assertEqual(rows[3], ("supply_current", "ac", "idd_ua", None, 250))

    def test_limits_without_such_a_row_fail(self):
        text = '[[spec]]\nname = "offset_sigma"\nfigure = "offset.vos_mv"\nmax = 3\nsamples = 30\n'
        with self.assertRaisesRegex(crossings.StudyError, "no binding row"):
            crossings.binding_rows(text)


class NetlistKindTest(unittest.TestCase):
    EXTRACTED = "* The cells of bench ac\n* ota, extracted by Magic\n.subckt ota vdd vss\n.ends\n"
    SCHEMATIC = "* The cells of bench ac\n* ota\n.subckt ota vdd vss\n.ends\n"
    NEITHER = "* The cells of bench ac\n* p2_row, extracted by Magic\n.subckt ota vdd vss\n.ends\n"

    def test_extracted_and_schematic(self):
        self.assertEqual(crossings.netlist_kind([self.EXTRACTED, self.EXTRACTED]), "extracted")
        self.assertEqual(crossings.netlist_kind([self.SCHEMATIC]), "schematic")

    def test_deck_that_names_neither_fails(self):
        with self.assertRaisesRegex(crossings.StudyError, "names neither"):
            crossings.netlist_kind([self.NEITHER])

    def test_decks_that_disagree_fail_in_both_orders(self):
        for texts in ([self.EXTRACTED, self.SCHEMATIC], [self.SCHEMATIC, self.EXTRACTED]):
            with self.assertRaisesRegex(crossings.StudyError, "different netlists"):
                crossings.netlist_kind(texts)


class TableTest(unittest.TestCase):
    ROWS = [("dc_gain", "ac", "gain_db", 38.0, None), ("supply_current", "ac", "idd_ua", None, 250.0)]

    def results(self, schematic, extracted):
        found = {}
        for netlist, values in (("schematic", schematic), ("extracted", extracted)):
            for crossing in crossings.CROSSINGS:
                for fraction in crossings.SUPPLY_FRACTIONS:
                    found[(netlist, "ac", crossing, fraction)] = dict(values)
        return found

    def test_both_netlists_beside_each_other(self):
        results = self.results({"gain_db": 40.0, "idd_ua": 150.0}, {"gain_db": 39.5, "idd_ua": 151.0})
        lines, misses = crossings.table_lines(self.ROWS, results, ["schematic", "extracted"])
        self.assertEqual(lines[2], "| dc_gain | >= 38 | schematic | 40 | 40 | 40 | 40 |")
        self.assertEqual(lines[3], "| dc_gain | >= 38 | extracted | 39.5 | 39.5 | 39.5 | 39.5 |")
        self.assertEqual(misses, [])

    def test_a_miss_on_one_netlist_is_named_with_it(self):
        results = self.results({"gain_db": 40.0, "idd_ua": 150.0}, {"gain_db": 37.99, "idd_ua": 250.01})
        results[("extracted", "ac", "ss_cold", 0.9)]["gain_db"] = 38.0
        lines, misses = crossings.table_lines(self.ROWS, results, ["schematic", "extracted"])
        self.assertIn("37.99 (missed)", lines[3])
        self.assertEqual(len(misses), 7)
        self.assertIn("dc_gain at ss_cold, 100 % supply, extracted: 37.99", misses)
        self.assertNotIn("dc_gain at ss_cold, 90 % supply, extracted: 38", misses)
        self.assertTrue(all("schematic" not in miss for miss in misses))

    def test_a_figure_missing_from_a_log_fails(self):
        results = self.results({"gain_db": 40.0}, {"gain_db": 40.0, "idd_ua": 150.0})
        with self.assertRaisesRegex(crossings.StudyError, "on the schematic printed no idd_ua"):
            crossings.table_lines(self.ROWS, results, ["schematic", "extracted"])


if __name__ == "__main__":
    unittest.main()
