import hashlib
import importlib.util
import json
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("rows_ota", ROOT / "scripts" / "rows_ota.py")
rows_ota = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rows_ota)

CASES = ROOT / "tests" / "cases" / "rows_ota"
ROWS = {"pair_row": CASES / "pair_row.spice", "load_row": CASES / "load_row.spice"}
EXTRACTED = {"pair_row": CASES / "pair_row_extracted.spice", "load_row": CASES / "load_row_extracted.spice"}


def compose(extracted):
    return rows_ota.compose("nokit", "ota", CASES / "ota.spice", ROWS, extracted, "test amplifier")


class CompositionTest(unittest.TestCase):
    def test_ports_matched_by_name(self):
        found = rows_ota.subcircuits(compose(EXTRACTED), "composed")
        self.assertEqual(found["pair_row"][0], ["xa", "inp", "vdd"])
        self.assertEqual(found["pair_row"][1], ["xextracted vdd xa inp pair_row_extracted"])
        self.assertEqual(found["pair_row_extracted"][0], ["vdd", "xa", "inp"])
        self.assertEqual(found["load_row"][0], ["drain", "gate", "rail"])
        self.assertEqual(found["load_row"][1], ["xextracted gate rail drain load_row_extracted"])
        self.assertEqual(found["ota"][1], ["Xpair_row xa inp vdd pair_row", "Xload_row out xa vss load_row"])

    def test_one_row_extracted_keeps_the_other_on_its_schematic(self):
        found = rows_ota.subcircuits(compose({"load_row": EXTRACTED["load_row"]}), "composed")
        self.assertEqual(found["pair_row"][1], ["XP0 xa inp vdd vdd sg13_lv_pmos w=1u l=1u"])
        self.assertNotIn("pair_row_extracted", found)
        self.assertIn("load_row_extracted", found)

    def test_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(rows_ota.RowsError, r"no_subckt\.spice has no \.subckt load_row"):
            compose({**EXTRACTED, "load_row": CASES / "no_subckt.spice"})

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(rows_ota.RowsError, r"no extracted netlist of pair_row: .*absent\.spice is missing"):
            compose({**EXTRACTED, "pair_row": CASES / "absent.spice"})

    def test_schematic_port_missing_in_extracted_fails(self):
        with self.assertRaisesRegex(rows_ota.RowsError, "the extracted pair_row has no port vdd of its schematic"):
            compose({**EXTRACTED, "pair_row": CASES / "lacking_port.spice"})

    def test_extra_extracted_port_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        extra = folder / "pair_row.spice"
        extra.write_text(".subckt pair_row vdd xa inp well\nCw0 xa well 1f\n.ends pair_row\n")
        with self.assertRaisesRegex(rows_ota.RowsError, "has port well, which its schematic lacks"):
            compose({**EXTRACTED, "pair_row": extra})

    def test_config_copy_points_the_cell_at_the_composed_netlist(self):
        text = (ROOT / "signoff" / "ota_sg13g2.toml").read_text()
        copy = rows_ota.config_copy(text, "ota", "build/rows_ota/sg13g2/ota_rows.spice")
        self.assertEqual(copy.count('schematic = "build/rows_ota/sg13g2/ota_rows.spice"'), 1)
        self.assertEqual(copy.replace('"build/rows_ota/sg13g2/ota_rows.spice"', '"build/netlist/sg13g2/ota.spice"'), text)
        with self.assertRaisesRegex(rows_ota.RowsError, "0 schematic lines of cell top"):
            rows_ota.config_copy(text, "top", "x.spice")


class CapacitanceTest(unittest.TestCase):
    def placed(self):
        return {
            "pair_row": {"ports": ["xa", "inp", "vdd"], "nets": ["xa", "inp", "vdd"]},
            "load_row": {"ports": ["drain", "gate", "rail"], "nets": ["out", "xa", "vss"]},
        }

    def test_row_sums_against_hand_sums(self):
        # xa: 1.5 fF to vdd + 0.2 fF to inp; the 0.4 fF between two pieces of xa and the 1 fF on
        # xab count on neither
        # inp: 0.2 fF to xa + 0.25 fF to ground; vdd: 1.5 fF to xa + 3 fF on a continued line
        ports, body = rows_ota.row_subcircuit(EXTRACTED["pair_row"], "pair_row")
        totals = rows_ota.row_capacitance(ports, body, "pair_row")
        self.assertAlmostEqual(totals["xa"], 1.7e-15, delta=1e-24)
        self.assertAlmostEqual(totals["inp"], 0.45e-15, delta=1e-24)
        self.assertAlmostEqual(totals["vdd"], 4.5e-15, delta=1e-24)

    def test_nets_summed_over_rows_by_their_placement(self):
        # load_row's gate is xa: 1 fF to the rail and 0.5 fF to the drain (out)
        by_net = rows_ota.net_capacitance(self.placed(), EXTRACTED)
        self.assertAlmostEqual(by_net["xa"]["pair_row"], 1.7e-15, delta=1e-24)
        self.assertAlmostEqual(by_net["xa"]["load_row"], 1.5e-15, delta=1e-24)
        self.assertAlmostEqual(sum(by_net["xa"].values()), 3.2e-15, delta=1e-24)
        self.assertAlmostEqual(by_net["out"]["load_row"], 0.5e-15, delta=1e-24)
        self.assertAlmostEqual(by_net["vss"]["load_row"], 1.0e-15, delta=1e-24)
        self.assertNotIn("gate", by_net)

    def test_pieces_of_a_net(self):
        self.assertEqual(rows_ota.net_of("xa__label1xt3", ["xa", "xb"]), "xa")
        self.assertEqual(rows_ota.net_of("xa", ["xa"]), "xa")
        self.assertIsNone(rows_ota.net_of("xab", ["xa"]))
        self.assertIsNone(rows_ota.net_of("xa_1", ["xa"]))
        self.assertIsNone(rows_ota.net_of("untied_substrate", ["xa"]))

    def test_garbled_capacitor_fails(self):
        with self.assertRaisesRegex(rows_ota.RowsError, "value '2.5q' is not a number"):
            rows_ota.row_capacitance(["xa"], ["Cw0 xa 0 2.5q"], "row")
        with self.assertRaisesRegex(rows_ota.RowsError, "is not 'Cname node node value'"):
            rows_ota.row_capacitance(["xa"], ["Cw0 xa 1f"], "row")
        with self.assertRaisesRegex(rows_ota.RowsError, "no capacitor"):
            rows_ota.row_capacitance(["xa"], ["Rw0 xa xa__1 10"], "row")

    def test_spice_numbers(self):
        self.assertEqual(rows_ota.spice_number("1.58576e-15"), 1.58576e-15)
        self.assertAlmostEqual(rows_ota.spice_number("2.5fF"), 2.5e-15, delta=1e-27)
        self.assertAlmostEqual(rows_ota.spice_number("1Meg"), 1e6)
        self.assertAlmostEqual(rows_ota.spice_number(".5e-15"), 0.5e-15, delta=1e-27)
        for word in ["", "f", "1.2q", "1e", "1.2.3", "1fx", "nan", "-", "e5"]:
            self.assertIsNone(rows_ota.spice_number(word), word)


class ToleranceTest(unittest.TestCase):
    def test_phase_margin_just_inside_and_outside_in_both_directions(self):
        for sign in (1, -1):
            self.assertTrue(rows_ota.within(55.0 + sign * 1.49, 55.0, "phase_margin"))
            self.assertFalse(rows_ota.within(55.0 + sign * 1.51, 55.0, "phase_margin"))

    def test_gbw_just_inside_and_outside_in_both_directions(self):
        for sign in (1, -1):
            self.assertTrue(rows_ota.within(40.0 * (1 + sign * 0.0499), 40.0, "gbw"))
            self.assertFalse(rows_ota.within(40.0 * (1 + sign * 0.0501), 40.0, "gbw"))

    def test_misses_name_the_figures(self):
        model = {("phase_margin", "ff_cold"): 57.0, ("gbw", "ff_cold"): 40.0,
                 ("phase_margin", "ss_hot"): 60.0, ("gbw", "ss_hot"): 26.0}
        reference = {("phase_margin", "ff_cold"): 55.4, ("gbw", "ff_cold"): 40.0,
                     ("phase_margin", "ss_hot"): 60.0, ("gbw", "ss_hot"): 24.7}
        lines = rows_ota.misses(model, reference, ["ff_cold", "ss_hot"], "rows")
        self.assertEqual(lines, ["rows at ff_cold: phase_margin 57 in the model against 55.4",
                                 "rows at ss_hot: gbw 26 in the model against 24.7"])


class CheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.pending = self.folder / "pending"
        held = {("phase_margin", "ff_cold"): 55.0, ("gbw", "ff_cold"): 40.0}
        self.models = {"rows": dict(held), "top": dict(held)}
        self.composed, self.top = dict(held), dict(held)

    def run_check(self):
        return rows_ota.check(self.models, self.composed, self.top, ["ff_cold"], "nokit", self.pending)

    def test_no_miss_passes(self):
        self.assertEqual(self.run_check()[0], 0)

    def test_miss_fails_unless_listed(self):
        self.models["top"][("gbw", "ff_cold")] = 43.0
        self.pending.write_text("# temvc:miss:rows_ota_nokit  commented out\ntemvc:miss:rows_ota_other  42\n")
        status, lines = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("gbw 43 in the model against 40", lines[0])
        self.pending.write_text("temvc:miss:rows_ota_nokit   composed phase margin 52.9 deg at ff_cold\n")
        status, lines = self.run_check()
        self.assertEqual(status, 0)
        self.assertIn("listed", lines[-1])

    def test_miss_without_pending_file_fails(self):
        self.models["rows"][("phase_margin", "ff_cold")] = 53.4
        self.assertEqual(self.run_check()[0], 1)


VALUES = """row,where,value,unit,netlist
dc_gain,ff_cold cload=5e-12,43.2788,dB,schematic
gbw,ff_cold cload=5e-12,40.696,MHz,schematic
gbw,ff_cold cload=5e-12 dvcm=-0.05,39.9771,MHz,schematic
gbw_input_range,ff_cold cload=5e-12 dvcm=-0.05,39.9771,MHz,schematic
"""


class FiguresTest(unittest.TestCase):
    def test_nominal_figures_only(self):
        figures = rows_ota.nominal_figures(VALUES, "schematic", "values.csv")
        self.assertEqual(figures, {("dc_gain", "ff_cold"): 43.2788, ("gbw", "ff_cold"): 40.696})

    def test_runs_limited_to_the_corners_supply(self):
        # a run with --at vdd=1.2 --at dvcm=0 names both in each place
        text = (
            "row,where,value,unit,netlist\n"
            "gbw,ff_cold cload=5e-12 dvcm=0.0 vdd=1.2,37.705,MHz,schematic\n"
            "dc_gain,ff_cold cload=5e-12 dvcm=0.0 vdd=0.9,40.1,dB,schematic\n"
            "dc_gain,ff_cold cload=5e-12 dvcm=0.05 vdd=1.2,40.2,dB,schematic\n"
        )
        figures = rows_ota.nominal_figures(text, "schematic", "values.csv", {"ff_cold": 1.2})
        self.assertEqual(figures, {("gbw", "ff_cold"): 37.705})
        # without the corner's supply no place with a supply is nominal
        self.assertEqual(rows_ota.nominal_figures(text, "schematic", "values.csv"), {})

    def test_garbled_values_fail(self):
        for text, message in [
            (VALUES.replace("row,where", "row;where"), "header"),
            (VALUES.replace("40.696", "n/a"), "'n/a' is not a number"),
            (VALUES.replace("40.696", "nan"), "not a finite number"),
            (VALUES.replace("43.2788,dB,", "43.2788,"), "4 fields"),
            (VALUES + "gbw,ff_cold cload=5e-12,41,MHz,schematic\n", "a second gbw"),
            (VALUES, "not the layout"),
        ]:
            with self.assertRaisesRegex(rows_ota.RowsError, message):
                netlist = "layout" if message == "not the layout" else "schematic"
                rows_ota.nominal_figures(text, netlist, "values.csv")

    def test_model_csv(self):
        text = "row,corner,value\nphase_margin,ff_cold,58.1\ngbw,ff_cold,39.2\n"
        self.assertEqual(rows_ota.model_figures(text, "model"), {("phase_margin", "ff_cold"): 58.1, ("gbw", "ff_cold"): 39.2})
        for garbled, message in [
            ("row,corner\nphase_margin,ff_cold\n", "header"),
            ("row,corner,value\nphase_margin,ff_cold,58.1,1\n", "4 fields"),
            ("row,corner,value\nphase_margin,ff_cold,fast\n", "'fast' is not a number"),
            ("row,corner,value\n", "no figure"),
            ("", "header"),
        ]:
            with self.assertRaisesRegex(rows_ota.RowsError, message):
                rows_ota.model_figures(garbled, "model")

    def test_wiring_csv(self):
        text = "net,cell,cap_ff\nda,vc_row,10.1\nda,p1p0_row,12.7\nda,ota,8.0\n"
        self.assertEqual(rows_ota.wiring_estimate(text, ["vc_row", "p1p0_row"], "wiring"),
                         {"da": {"vc_row": 10.1, "p1p0_row": 12.7, "ota": 8.0}})
        for garbled, message in [
            ("net,cell,cap_ff\nda,nokit_row,1\n", "neither a row nor ota"),
            ("net,cell,cap_ff\nda,vc_row,-1\n", "negative"),
            ("net,cell,cap_ff\nda,vc_row,1\nda,vc_row,2\n", "a second da"),
            ("net,cell,cap\nda,vc_row,1\n", "header"),
        ]:
            with self.assertRaisesRegex(rows_ota.RowsError, message):
                rows_ota.wiring_estimate(garbled, ["vc_row", "p1p0_row"], "wiring")

    def test_size_page_figures(self):
        text = "\n".join([
            "| row | corner | model | schematic | model error |",
            "|---|---|---|---|---|",
            "| dc_gain | ff_cold | 41.14 | 43.24 | -4.9 % |",
            "| gbw | ff_cold | 38.15 | 42 | -9.2 % |",
            "| phase_margin | ff_cold | 60.43 | 62 | -2.5 % |",
            "| supply_current | ff_cold | 157 | 157.3 | -0.2 % |",
        ])
        self.assertEqual(rows_ota.size_page_figures(text, ["ff_cold"]),
                         {("dc_gain", "ff_cold"): 43.24, ("gbw", "ff_cold"): 42.0, ("phase_margin", "ff_cold"): 62.0})
        self.assertIsNone(rows_ota.size_page_figures(text, ["ff_cold", "tt"]))
        self.assertIsNone(rows_ota.size_page_figures(text.replace("| 42 |", "| 4x2 |"), ["ff_cold"]))
        self.assertIsNone(rows_ota.size_page_figures(text.replace("model error", "error"), ["ff_cold"]))


class RefusalTest(unittest.TestCase):
    """main refuses a run folder that cannot be composed before it simulates anything."""

    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.root)
        previous = Path.cwd()
        os.chdir(self.root)
        self.addCleanup(os.chdir, previous)
        (self.root / "signoff").mkdir()
        (self.root / "signoff/ota_nokit.toml").write_text(
            'include = "signoff/ota_nokit.limits.toml"\n[library]\ncells = ["pair_row", "load_row"]\n'
            '[[cell]]\nname = "ota"\nschematic = "build/netlist/nokit/ota.spice"\n')
        rows = "".join(f'[[spec]]\nname = "{row}"\nfigure = "{bench}.{figure}"\n'
                       for row, (bench, figure) in rows_ota.FIGURES.items())
        (self.root / "signoff/ota_nokit.limits.toml").write_text(f'[[corner]]\nname = "ff_cold"\n{rows}')
        self.run_dir = self.root / "build/signoff/ota_nokit"
        (self.run_dir / "netlists").mkdir(parents=True)
        (self.run_dir / "spec").mkdir()
        (self.run_dir / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
        shutil.copy(EXTRACTED["pair_row"], self.run_dir / "netlists/pair_row.spice")
        (self.root / "designs/nokit").mkdir(parents=True)
        (self.root / "designs/nokit/sizing.toml").write_text("fingers = 4\n")
        self.write_report(hashlib.sha256(b"fingers = 4\n").hexdigest())

    def write_report(self, digest):
        (self.run_dir / "report.json").write_text(json.dumps({"inputs": {"designs/nokit/sizing.toml": digest}}))

    def test_missing_row_netlist(self):
        with self.assertRaisesRegex(rows_ota.RowsError, "no extracted netlist of load_row: .*load_row.spice is missing"):
            rows_ota.main(["rows_ota.py", "nokit"])

    def test_row_netlist_without_its_subcircuit(self):
        shutil.copy(CASES / "no_subckt.spice", self.run_dir / "netlists/load_row.spice")
        with self.assertRaisesRegex(rows_ota.RowsError, r"netlists/load_row\.spice has no \.subckt load_row"):
            rows_ota.main(["rows_ota.py", "nokit"])

    def test_design_changed_since_the_run(self):
        shutil.copy(EXTRACTED["load_row"], self.run_dir / "netlists/load_row.spice")
        self.write_report(hashlib.sha256(b"fingers = 2\n").hexdigest())
        with self.assertRaisesRegex(rows_ota.RowsError, "read other versions of designs/nokit/sizing.toml"):
            rows_ota.main(["rows_ota.py", "nokit"])
        self.assertFalse((self.root / "build/rows_ota").exists())

    def test_unknown_corner(self):
        with self.assertRaisesRegex(rows_ota.RowsError, "corner tt is not one of"):
            rows_ota.main(["rows_ota.py", "nokit", "--corners", "ff_cold,tt"])


if __name__ == "__main__":
    unittest.main()


class NetChecks(unittest.TestCase):
    ROWS = ["vc_row", "p1p0_row"]

    def extracted(self, values):
        # fF a net, split over two rows, in farads as net_capacitance gives them
        return {net: {"vc_row": value * 0.6e-15, "p1p0_row": value * 0.4e-15} for net, value in values.items()}

    def estimate(self, values):
        return {net: {"vc_row": value * 0.5, "p1p0_row": value * 0.5, "ota": 100.0} for net, value in values.items()}

    def base(self):
        return {net: 50.0 for net in rows_ota.SIGNAL_NETS}

    def test_estimate_just_inside_and_outside_in_both_directions(self):
        for factor, misses in [(1.099, 0), (0.901, 0), (1.101, 1), (0.899, 1)]:
            estimated = self.base()
            estimated["ob"] = 50.0 * factor
            lines = rows_ota.net_misses(self.estimate(estimated), self.extracted(self.base()), self.ROWS)
            self.assertEqual(len(lines), misses, f"{factor}: {lines}")
            if misses:
                self.assertIn("net ob", lines[0])

    def test_columns_are_left_out_of_the_rows(self):
        # the estimate's top-cell share (ota) would put every net far over its extraction
        self.assertEqual(rows_ota.net_misses(self.estimate(self.base()), self.extracted(self.base()), self.ROWS), [])

    def test_pair_just_inside_and_outside_in_both_orders(self):
        for first, second, misses in [(51.2, 48.8, 0), (48.8, 51.2, 0), (51.3, 48.7, 1), (48.7, 51.3, 1)]:
            values = self.base()
            values["xa"], values["xb"] = first, second
            lines = rows_ota.net_misses(self.estimate(values), self.extracted(values), self.ROWS)
            self.assertEqual(len(lines), misses, f"{first}/{second}: {lines}")
            if misses:
                self.assertIn("pair xa/xb", lines[0])

    def test_missing_net_is_a_miss(self):
        values = self.base()
        extracted = self.extracted(values)
        del extracted["t"]
        lines = rows_ota.net_misses(self.estimate(values), extracted, self.ROWS)
        self.assertEqual(lines, ["net t: no extracted capacitance in the rows"])
        estimate = self.estimate(values)
        del estimate["inp"]
        lines = rows_ota.net_misses(estimate, self.extracted(values), self.ROWS)
        self.assertEqual(lines, ["net inp: no estimate in the rows"])

    def test_net_miss_fails_the_check_unless_listed(self):
        lines = ["net ob: 60.00 fF estimated against 50.00 fF extracted in the rows"]
        figures = {("phase_margin", "ff_cold"): 60.0, ("gbw", "ff_cold"): 30.0}
        models = {"rows": figures, "top": figures}
        with tempfile.TemporaryDirectory() as folder:
            pending = Path(folder) / "pending"
            status, _ = rows_ota.check(models, figures, figures, ["ff_cold"], "nokit", pending, lines)
            self.assertEqual(status, 1)
            pending.write_text("temvc:miss:rows_ota_nokit  listed\n")
            status, out = rows_ota.check(models, figures, figures, ["ff_cold"], "nokit", pending, lines)
            self.assertEqual(status, 0)
            self.assertIn("listed", out[-1])
