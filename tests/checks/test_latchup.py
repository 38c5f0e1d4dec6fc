import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "latchup.py"
RULES = ROOT / "checks" / "rules_sg13g2.toml"
LAYER_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
BUILD = ROOT / "build" / "test" / "latchup"

# SG13G2 layers as sg13g2.lyp numbers them
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)

FIGURE = re.compile(r"farthest N\+ point from a tie (\d+\.\d{3}) um at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um")


# drawing, in um

def rectangle(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def nplus(cell, *box):
    rectangle(cell, ACTIV, *box)


def tie(cell, x0, y0, x1, y1, contact=True):
    rectangle(cell, ACTIV, x0, y0, x1, y1)
    rectangle(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if contact:
        x, y = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
        rectangle(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw_cases(path):
    layout = db.Layout()
    layout.dbu = 0.001

    def case(name):
        return layout.create_cell(name)

    # far corner of the N+ box 3-4-5 away from the tie corner
    cell = case("inside_limit")
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 4, 5, 12.94, 16.92)
    cell = case("past_limit")
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 4, 5, 13.06, 17.08)

    cell = case("in_nwell")
    rectangle(cell, NWELL, 0, 0, 10, 10)
    nplus(cell, 2, 2, 8, 8)

    # n-tap and a contacted p+ area inside the strip, neither of them a substrate tie
    cell = case("across_well")
    tie(cell, 0, 0, 1, 10)
    rectangle(cell, NWELL, 3, -5, 10, 15)
    rectangle(cell, ACTIV, 4, 0, 5, 10)
    tie(cell, 7, 0, 8, 10)
    nplus(cell, 12, 0, 20.9, 10)

    for name, order in (("near_tie_first", (0, 1)), ("far_tie_first", (1, 0))):
        cell = case(name)
        ties = ((0, 0, 1, 2), (25, 0, 26, 2))
        for index in order:
            tie(cell, *ties[index])
        nplus(cell, 10, 3, 12, 5)

    for name, order in (("near_nplus_first", (0, 1)), ("far_nplus_first", (1, 0))):
        cell = case(name)
        tie(cell, 0, 0, 1, 2)
        areas = ((4, 3, 9, 5), (11, 3, 14, 5))
        for index in order:
            nplus(cell, *areas[index])

    cell = case("two_violations")
    tie(cell, 0, 0, 1, 2)
    nplus(cell, -5, 0, -3, 2)
    nplus(cell, 4, 0, 22, 2)
    nplus(cell, 24, 0, 25.5, 2)

    cell = case("island_nearer")
    tie(cell, 0, 0, 1, 2)
    tie(cell, 12, 0, 13, 2, contact=False)
    nplus(cell, 15, 3, 16, 5)

    cell = case("no_tie")
    nplus(cell, 0, 0, 5, 2)
    nplus(cell, 10, 0, 12, 3)

    cell = case("no_nplus")
    tie(cell, 0, 0, 1, 2)

    cell = case("diagonal")
    tie(cell, 0, 0, 2, 3)
    nplus(cell, 5, 6, 9.5, 13.25)

    # a ridge of equal distance runs up the middle of the N+ area
    cell = case("between_ties")
    tie(cell, 0, 0, 1, 20)
    tie(cell, 31.4, 0, 32.4, 20)
    nplus(cell, 3, 2, 29.4, 18)

    cell = case("slanted")
    tie(cell, 0, 0, 1, 2)
    cell.shapes(layout.layer(*ACTIV)).insert(
        db.DPolygon([db.DPoint(4, 0), db.DPoint(8, 0), db.DPoint(6, 2)])
    )

    layout.write(str(path))


# second method

def circle(radius, points=256):
    # Vertices on the radius over cos(pi/points), so that every edge touches the true circle
    # from outside and the sum covers the disk: the bisection lands at or just below the
    # farthest distance, by at most radius * (1 / cos(pi/points) - 1), 0.0015 um at 20 um.
    outer = radius / math.cos(math.pi / points)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * k / points)), round(outer * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def covering_distance(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)

    def layer(pair):
        index = layout.find_layer(*pair)
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    area = ((layer(ACTIV) - layer(PSD)) - layer(NSD_BLOCK)) - layer(NWELL)
    ties = ((layer(ACTIV) & layer(PSD)) - layer(NWELL)).merged().overlapping(layer(CONT))
    low, high = 0, round(100 / layout.dbu)
    while high - low > 1:
        middle = (low + high) // 2
        if (area - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


class LatchupTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        cls.gds = cls.folder / "cases.gds"
        draw_cases(cls.gds)

        # every case in one run, apart from the slanted one that stops the check
        names = [cell for cell in cls.cell_names() if cell != "slanted"]
        cls.returncode, cls.output = cls.run_check(cells=names)
        cls.lines = {name: [line for line in cls.output.splitlines() if line.startswith(f"{name}: ")] for name in names}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def cell_names(cls):
        layout = db.Layout()
        layout.read(str(cls.gds))
        return [layout.cell(index).name for index in layout.each_top_cell()]

    @classmethod
    def run_process(cls, gds=None, cells=(), layer_map=LAYER_MAP, rules=RULES):
        command = [sys.executable, str(CHECK), "--layer-map", str(layer_map), "--rules", str(rules)]
        for path in gds or [cls.gds]:
            command += ["--gds", str(path)]
        for name in cells:
            command += ["--cell", name]
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    @classmethod
    def run_check(cls, **options):
        result = cls.run_process(**options)
        return result.returncode, result.stdout + result.stderr

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def cell_text(self, name):
        lines = self.lines[name]
        self.assertTrue(lines, f"no line for {name} in:\n{self.output}")
        return "\n".join(lines)

    def figure(self, name):
        match = FIGURE.search(self.cell_text(name))
        self.assertIsNotNone(match, self.cell_text(name))
        return float(match.group(1)), (float(match.group(2)), float(match.group(3)))

    def assert_input_error(self, phrase, **options):
        result = self.run_process(**options)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 2, output)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("latchup: "), output)
        self.assertIn(phrase, result.stderr)

    # limit

    def test_just_inside_limit_passes(self):
        text = self.cell_text("inside_limit")
        self.assertIn("19.900 um at (12.940, 16.920) um, limit 20 um: met", text)
        returncode, output = self.run_check(cells=["inside_limit"])
        self.assertEqual(returncode, 0, output)
        self.assertIn("latchup: pass, LU.b (section 7.2) met in 1 cell", output)

    def test_just_past_limit_fails(self):
        text = self.cell_text("past_limit")
        self.assertIn("20.100 um at (13.060, 17.080) um, limit 20 um: VIOLATED by 1 of 1 N+ polygon", text)
        self.assertIn(
            "past_limit: LU.b violation, N+ at (4.000, 5.000)-(13.060, 17.080) um has its point "
            "(13.060, 17.080) um 20.100 um from the nearest tie", text,
        )
        returncode, output = self.run_check(cells=["inside_limit", "past_limit"])
        self.assertEqual(returncode, 1, output)
        self.assertIn("latchup: FAIL, LU.b (section 7.2) violated in 1 of 2 cells", output)

    def test_all_cases_run_fails_overall(self):
        self.assertEqual(self.returncode, 1, self.output)
        self.assertIn("latchup: FAIL", self.output)

    # what is N+ and what is a tie

    def test_nplus_in_nwell_is_not_judged(self):
        self.assertEqual(
            self.cell_text("in_nwell"),
            "in_nwell: LU.b has nothing to judge, no N+ diffusion outside an n-well: met",
        )

    def test_tie_across_nwell_counts_straight(self):
        distance, place = self.figure("across_well")
        self.assertEqual(distance, 19.9)
        self.assertEqual(place[0], 20.9)
        self.assertIn(": met", self.cell_text("across_well"))

    def test_uncontacted_island_is_not_a_tie(self):
        self.assertIn("15.297 um at (16.000, 5.000) um", self.cell_text("island_nearer"))

    def test_no_tie_fails_with_boxes(self):
        text = self.cell_text("no_tie")
        self.assertIn("no_tie: LU.b N+ outside an n-well but no substrate tie, limit 20 um: VIOLATED", text)
        self.assertIn("N+ without a tie at (0.000, 0.000)-(5.000, 2.000) um", text)
        self.assertIn("N+ without a tie at (10.000, 0.000)-(12.000, 3.000) um", text)

    def test_cell_without_nplus_passes(self):
        self.assertEqual(
            self.cell_text("no_nplus"),
            "no_nplus: LU.b has nothing to judge, no N+ diffusion outside an n-well: met",
        )

    # least and greatest, both orders

    def test_nearer_tie_decides_in_either_order(self):
        for name in ("near_tie_first", "far_tie_first"):
            with self.subTest(name=name):
                self.assertIn("11.402 um at (12.000, 5.000) um, limit 20 um: met", self.cell_text(name))

    def test_farther_nplus_is_the_figure_in_either_order(self):
        for name in ("near_nplus_first", "far_nplus_first"):
            with self.subTest(name=name):
                self.assertIn("13.342 um at (14.000, 5.000) um, limit 20 um: met", self.cell_text(name))

    def test_every_violation_is_listed_worst_first(self):
        text = self.cell_text("two_violations")
        self.assertIn("24.500 um at (25.500, ", text)
        self.assertIn("VIOLATED by 2 of 3 N+ polygons", text)
        violations = [line for line in self.lines["two_violations"] if "LU.b violation" in line]
        self.assertEqual(len(violations), 2, text)
        self.assertIn("N+ at (24.000, 0.000)-(25.500, 2.000) um", violations[0])
        self.assertIn("24.500 um from the nearest tie", violations[0])
        self.assertIn("N+ at (4.000, 0.000)-(22.000, 2.000) um", violations[1])
        self.assertIn("21.000 um from the nearest tie", violations[1])

    # second method

    def test_diagonal_figure_matches_hand_value_and_region_covering(self):
        distance, place = self.figure("diagonal")
        self.assertEqual(place, (9.5, 13.25))
        self.assertAlmostEqual(distance, math.hypot(9.5 - 2, 13.25 - 3), delta=0.001)
        self.assertAlmostEqual(distance, covering_distance(self.gds, "diagonal"), delta=0.01)

    def test_ridge_between_ties_matches_region_covering(self):
        distance, place = self.figure("between_ties")
        self.assertEqual(distance, 15.2)
        self.assertEqual(place[0], 16.2)
        self.assertAlmostEqual(distance, covering_distance(self.gds, "between_ties"), delta=0.01)

    # inputs

    def test_slanted_nplus_is_refused(self):
        self.assert_input_error("is not Manhattan", cells=["slanted"])

    def test_missing_gds(self):
        self.assert_input_error("not found", gds=[self.folder / "absent.gds"])

    def test_text_file_named_gds(self):
        text = self.write("text.gds", "CELL inside_limit\n")
        self.assert_input_error("is not a GDS stream", gds=[text])

    def test_absent_cell(self):
        self.assert_input_error("no cell absent_cell", cells=["inside_limit", "absent_cell"])

    def test_unknown_layer_name(self):
        rules = self.write("unknown_layer.toml", RULES.read_text().replace('"Cont.drawing"', '"Cont.drawn"'))
        self.assert_input_error("layer 'Cont.drawn' is not in the layer map", rules=rules)

    def test_garbled_layer_map(self):
        text = LAYER_MAP.read_text()
        layer_map = self.write("garbled.lyp", text[: len(text) // 2])
        self.assert_input_error("is not valid XML", layer_map=layer_map)

    def test_layer_map_source_not_layer_datatype(self):
        text = LAYER_MAP.read_text()
        self.assertIn("<source>1/0</source>", text)
        layer_map = self.write("named_source.lyp", text.replace("<source>1/0</source>", "<source>Activ</source>", 1))
        self.assert_input_error("not LAYER/DATATYPE", layer_map=layer_map)

    def test_missing_layer_map(self):
        self.assert_input_error("not found", layer_map=self.folder / "absent.lyp")

    def test_rule_file_without_distance(self):
        text = RULES.read_text()
        self.assertIn("distance_um = 20.0\n", text)
        rules = self.write("no_distance.toml", text.replace("distance_um = 20.0\n", "", 1))
        self.assert_input_error("distance_um must be a positive number", rules=rules)

    def test_rule_file_with_zero_distance(self):
        rules = self.write("zero_distance.toml", RULES.read_text().replace("distance_um = 20.0", "distance_um = 0.0", 1))
        self.assert_input_error("distance_um must be a positive number", rules=rules)

    def test_garbled_rule_file(self):
        rules = self.write("garbled.toml", "[latchup\nrule = \"LU.b\"\n")
        self.assert_input_error("is not valid TOML", rules=rules)

    def test_missing_rule_file(self):
        self.assert_input_error("not found", rules=self.folder / "absent.toml")


if __name__ == "__main__":
    unittest.main()
