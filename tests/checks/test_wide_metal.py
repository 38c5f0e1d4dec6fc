import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "wide_metal.py"
RULES = ROOT / "checks" / "rules_sg13g2.toml"
LAYER_MAP = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
BUILD = ROOT / "build" / "test" / "wide_metal"

sys.path.insert(0, str(ROOT / "checks"))
import layout_rules  # noqa: E402

GRID = 0.005
TIGHTEST = re.compile(
    r"tightest space beside .* um: ([0-9.]+) um at \(([-0-9.]+), ([-0-9.]+)\) um, limit [0-9.]+ um: (met|VIOLATED at \d+ places?)$"
)
VIOLATION = re.compile(r"violation at \(([-0-9.]+), ([-0-9.]+)\) um: space ([0-9.]+) um, run ([0-9.]+) um$")


# A wide line, a narrow neighbour and the lengths for each rule: the width, run and space limits,
# a wide line's width, the neighbour's width and run, a space under the limit but above the
# normal minimum space, and the wide line's length
CASES = {
    "M1.e": dict(layer="Metal1.drawing", width=0.3, run=1.0, space=0.22,
                 wide=0.5, narrow=0.2, along=2.0, under=0.2, length=4.0),
    "M2.e": dict(layer="Metal2.drawing", width=0.39, run=1.0, space=0.24,
                 wide=0.6, narrow=0.2, along=2.0, under=0.22, length=4.0),
    "M1.f": dict(layer="Metal1.drawing", width=10.0, run=10.0, space=0.6,
                 wide=12.0, narrow=0.2, along=20.0, under=0.5, length=30.0),
    "TM2.bR": dict(layer="TopMetal2.drawing", width=5.0, run=50.0, space=5.0,
                   wide=8.0, narrow=2.0, along=60.0, under=4.0, length=80.0),
}


def dbu(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))


def cell_name(rule, case):
    return f"{rule.replace('.', '').lower()}_{case}"


def pair_boxes(wide, gap, narrow, along, length, order="below"):
    """Wide line and neighbour in the wide line's order, with the gap's midpoint."""
    start = round((length - along) / 2 / GRID) * GRID
    if order in ("below", "left"):
        boxes = [(0, 0, length, wide), (start, wide + gap, start + along, wide + gap + narrow)]
        middle = (start + along / 2, wide + gap / 2)
    else:
        boxes = [(0, narrow + gap, length, narrow + gap + wide), (start, 0, start + along, narrow)]
        middle = (start + along / 2, narrow + gap / 2)
    if order in ("left", "right"):
        boxes = [(bottom, left, top, right) for left, bottom, right, top in boxes]
        middle = middle[::-1]
    return [box(*corners) for corners in boxes], middle


class WideMetalTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        cls.layer_map = layout_rules.read_layer_map(LAYER_MAP)
        cls.expected = {}
        cls.gds = cls.folder / "cases.gds"
        cls.draw(cls.gds)

        result = cls.run_check(cls.gds)
        if result.returncode != 1:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise RuntimeError(f"wide_metal.py on the drawn cases ended with {result.returncode}:\n{result.stderr}")
        cls.lines = {}
        for line in result.stdout.splitlines():
            match = re.match(r"(\w+): (\S+) (.*)$", line)
            if match and not line.startswith(("wide_metal:", str(cls.folder))):
                cls.lines.setdefault((match.group(1), match.group(2)), []).append(match.group(3))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def draw(cls, path):
        layout = db.Layout()
        layout.dbu = 0.001

        def add(name, layer_name, boxes, middle=None):
            cell = layout.create_cell(name)
            index = layout.layer(*cls.layer_map[layer_name])
            for shape in boxes:
                cell.shapes(index).insert(shape)
            cls.expected[name] = middle

        # limits just inside and just outside, per rule
        for rule, case in CASES.items():
            wide, gap, narrow, along, length = (case[key] for key in ("wide", "under", "narrow", "along", "length"))
            layer = case["layer"]
            add(cell_name(rule, "width_in"), layer, *pair_boxes(case["width"], gap, narrow, along, length))
            add(cell_name(rule, "width_out"), layer, *pair_boxes(case["width"] + GRID, gap, narrow, along, length))
            add(cell_name(rule, "run_in"), layer, *pair_boxes(wide, gap, narrow, case["run"], length))
            add(cell_name(rule, "run_out"), layer, *pair_boxes(wide, gap, narrow, case["run"] + GRID, length))
            add(cell_name(rule, "space_in"), layer, *pair_boxes(wide, case["space"], narrow, along, length))
            add(cell_name(rule, "space_out"), layer, *pair_boxes(wide, case["space"] - GRID, narrow, along, length))

        # wide line on each side of its neighbour, neighbour drawn first for the second two
        for order in ("below", "left", "above", "right"):
            boxes, middle = pair_boxes(0.5, 0.215, 0.2, 2.0, 4.0, order)
            add(f"order_{order}", "Metal1.drawing", boxes if order in ("below", "left") else boxes[::-1], middle)

        # notch between the arms of one wide U
        for name, notch in (("notch_in", 0.22), ("notch_out", 0.2)):
            arms = [box(0, 0, 0.5, 3.0), box(0.5 + notch, 0, 1.0 + notch, 3.0), box(0, 0, 1.0 + notch, 0.5)]
            add(name, "Metal1.drawing", arms, (0.5 + notch / 2, 1.75))

        # neighbours above and below at unequal spaces, in both orders
        for prefix, (near, far) in (("two_pass", (0.25, 0.3)), ("two_fail", (0.2, 0.215))):
            for name, below, above in ((f"{prefix}_below", near, far), (f"{prefix}_above", far, near)):
                boxes = [box(0.5, -below - 0.2, 3.5, -below), box(0, 0, 4.0, 0.5), box(0.5, 0.5 + above, 3.5, 0.7 + above)]
                middle = (2.0, -near / 2) if below == near else (2.0, 0.5 + near / 2)
                add(name, "Metal1.drawing", boxes if below == near else boxes[::-1], middle)

        # a line exactly at the width joined to a wide pad stays narrow
        for name, width in (("joined_in", 0.3), ("joined_out", 0.305)):
            line = box(2.0, 0.85, 6.0, 0.85 + width)
            neighbour = box(3.0, 1.05 + width, 5.0, 1.25 + width)
            add(name, "Metal1.drawing", [box(0, 0, 2.0, 2.0), line, neighbour], (4.0, 0.95 + width))

        # narrow lines only
        add("narrow", "Metal1.drawing", [box(0, 0.4 * row, 4.0, 0.4 * row + 0.2) for row in range(3)])

        slanted = layout.create_cell("slanted")
        points = [db.Point(0, 0), db.Point(0, 2000), db.Point(1000, 3000), db.Point(2000, 3000), db.Point(2000, 0)]
        slanted.shapes(layout.layer(*cls.layer_map["Metal2.drawing"])).insert(db.Polygon(points))

        layout.write(str(path))

    @classmethod
    def run_check(cls, gds, layer_map=LAYER_MAP, rules=RULES, cells=()):
        command = [sys.executable, str(CHECK), "--layer-map", str(layer_map), "--rules", str(rules), "--gds", str(gds)]
        for cell in cells:
            command += ["--cell", cell]
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    def lines_of(self, cell, rule):
        lines = self.lines.get((cell, rule))
        self.assertTrue(lines, f"no line for {cell} {rule}")
        return lines

    def tightest(self, cell, rule):
        lines = self.lines_of(cell, rule)
        match = TIGHTEST.search(lines[0])
        self.assertIsNotNone(match, lines[0])
        violations = [VIOLATION.search(line) for line in lines[1:]]
        self.assertTrue(all(violations), lines)
        return float(match.group(1)), (float(match.group(2)), float(match.group(3))), match.group(4), violations

    def assert_met(self, cell, rule, figure):
        gap, _, verdict, violations = self.tightest(cell, rule)
        self.assertAlmostEqual(gap, figure, places=6)
        self.assertEqual(verdict, "met")
        self.assertEqual(violations, [])

    def assert_violated(self, cell, rule, figure, places=1):
        gap, middle, verdict, violations = self.tightest(cell, rule)
        self.assertAlmostEqual(gap, figure, places=6)
        self.assertEqual(verdict, f"VIOLATED at {places} place{'s' if places > 1 else ''}")
        self.assertEqual(len(violations), places)
        expected = self.expected.get(cell)
        if expected is not None:
            self.assertAlmostEqual(middle[0], expected[0], places=6)
            self.assertAlmostEqual(middle[1], expected[1], places=6)
        return violations

    def assert_cell_passes(self, cell):
        for (name, rule), lines in self.lines.items():
            if name == cell:
                self.assertFalse(any("VIOLATED" in line or "FAIL" in line for line in lines), lines)

    # limits per rule

    def test_width_exactly_at_limit_is_not_wide(self):
        for rule, case in CASES.items():
            with self.subTest(rule=rule):
                cell = cell_name(rule, "width_in")
                self.assertEqual(self.lines_of(cell, rule), [f"no line wider than {case['width']:g} um"])
                self.assert_cell_passes(cell)

    def test_width_one_grid_over_fails(self):
        for rule, case in CASES.items():
            with self.subTest(rule=rule):
                violations = self.assert_violated(cell_name(rule, "width_out"), rule, case["under"])
                self.assertAlmostEqual(float(violations[0].group(4)), case["along"], places=6)

    def test_run_exactly_at_limit_passes(self):
        for rule, case in CASES.items():
            with self.subTest(rule=rule):
                cell = cell_name(rule, "run_in")
                self.assertEqual(self.lines_of(cell, rule), [f"no facing edge with a run over {case['run']:g} um"])
                self.assert_cell_passes(cell)

    def test_run_one_grid_over_fails(self):
        for rule, case in CASES.items():
            with self.subTest(rule=rule):
                violations = self.assert_violated(cell_name(rule, "run_out"), rule, case["under"])
                self.assertAlmostEqual(float(violations[0].group(4)), case["run"] + GRID, places=6)

    def test_space_exactly_at_limit_passes(self):
        for rule, case in CASES.items():
            with self.subTest(rule=rule):
                cell = cell_name(rule, "space_in")
                self.assert_met(cell, rule, case["space"])
                self.assert_cell_passes(cell)

    def test_space_one_grid_under_fails(self):
        for rule, case in CASES.items():
            with self.subTest(rule=rule):
                violations = self.assert_violated(cell_name(rule, "space_out"), rule, case["space"] - GRID)
                self.assertAlmostEqual(float(violations[0].group(3)), case["space"] - GRID, places=6)

    # geometry

    def test_wide_line_on_either_side_gives_one_figure(self):
        for order in ("below", "left", "above", "right"):
            with self.subTest(order=order):
                violations = self.assert_violated(f"order_{order}", "M1.e", 0.215)
                self.assertAlmostEqual(float(violations[0].group(4)), 2.0, places=6)

    def test_notch_inside_one_shape_counts(self):
        self.assert_met("notch_in", "M1.e", 0.22)
        violations = self.assert_violated("notch_out", "M1.e", 0.2)
        self.assertAlmostEqual(float(violations[0].group(4)), 2.5, places=6)

    def test_tighter_of_two_neighbours_is_printed(self):
        for name in ("two_pass_below", "two_pass_above"):
            with self.subTest(cell=name):
                self.assert_met(name, "M1.e", 0.25)
                _, middle, _, _ = self.tightest(name, "M1.e")
                for value, expected in zip(middle, self.expected[name]):
                    self.assertAlmostEqual(value, expected, places=6)
        for name in ("two_fail_below", "two_fail_above"):
            with self.subTest(cell=name):
                violations = self.assert_violated(name, "M1.e", 0.2, places=2)
                self.assertEqual(sorted(float(match.group(3)) for match in violations), [0.2, 0.215])

    def test_line_at_width_joined_to_pad_stays_narrow(self):
        self.assertEqual(self.lines_of("joined_in", "M1.e"), ["no facing edge with a run over 1 um"])
        self.assert_violated("joined_out", "M1.e", 0.2)

    def test_cell_without_wide_line_passes(self):
        self.assertEqual(self.lines_of("narrow", "M1.e"), ["no line wider than 0.3 um"])
        self.assertEqual(self.lines_of("narrow", "M2.e"), ["no Metal2 shapes"])
        result = self.run_check(self.gds, cells=["narrow"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("wide_metal: pass, 1 cells, 11 rules", result.stdout)

    def test_non_manhattan_edge_fails(self):
        self.assertIn("non-Manhattan edge", self.lines_of("slanted", "M2.e")[0])
        result = self.run_check(self.gds, cells=["slanted"])
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)

    def test_exit_status_follows_the_verdict(self):
        passed = self.run_check(self.gds, cells=["m2e_space_in", "m1f_run_in"])
        self.assertEqual(passed.returncode, 0, passed.stdout + passed.stderr)
        failed = self.run_check(self.gds, cells=["m2e_space_in", "m2e_space_out"])
        self.assertEqual(failed.returncode, 1, failed.stdout + failed.stderr)
        self.assertIn("wide_metal: FAIL, 1 failing place in 1 of 2 cells", failed.stdout)

    # second method

    def test_tightest_space_matches_klayout_separation(self):
        layout = db.Layout()
        layout.read(str(self.gds))
        for name in ("two_pass_below", "two_pass_above", "notch_out", "m2e_space_in"):
            with self.subTest(cell=name):
                rule = "M2.e" if name.startswith("m2e") else "M1.e"
                case = CASES[rule]
                cell = layout.cell(name)
                metal = db.Region(cell.begin_shapes_rec(layout.layer(*self.layer_map[case["layer"]])))
                half = dbu(case["width"]) // 2
                wide = metal.sized(-half).sized(half)
                # the notch faces its own shape, so it is measured as the wide part's own space
                if name.startswith("notch"):
                    pairs = wide.space_check(dbu(1.0), False, db.Metrics.Projection, None, dbu(case["run"]) + 1)
                else:
                    pairs = wide.separation_check(metal - wide, dbu(1.0), False, db.Metrics.Projection, None,
                                                  dbu(case["run"]) + 1)
                measured = min(pair.distance() for pair in pairs.each()) * layout.dbu
                gap, _, _, _ = self.tightest(name, rule)
                self.assertLessEqual(abs(gap - measured), 0.001, f"{gap} against {measured}")

    # inputs that stop the check

    def assert_input_error(self, phrase, **options):
        options.setdefault("gds", self.gds)
        result = self.run_check(**options)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("wide_metal: ", result.stderr)
        self.assertIn(phrase, result.stderr)
        self.assertNotIn("wide_metal: pass", result.stdout)

    def rule_copy(self, name, old, new):
        text = RULES.read_text()
        self.assertIn(old, text)
        path = self.folder / name
        path.write_text(text.replace(old, new, 1))
        return path

    def test_missing_gds_fails(self):
        self.assert_input_error("not found", gds=self.folder / "absent.gds")

    def test_text_file_named_gds_fails(self):
        text = self.folder / "text.gds"
        text.write_text("not a stream\n")
        self.assert_input_error("is not a GDS stream", gds=text)

    def test_unknown_layer_fails(self):
        rules = self.rule_copy("unknown_layer.toml", '"Metal2.drawing"', '"Metal9.drawing"')
        self.assert_input_error("M2.e: layer 'Metal9.drawing' is not in the layer map", rules=rules)

    def test_garbled_layer_map_fails(self):
        broken = self.folder / "broken.lyp"
        broken.write_text(LAYER_MAP.read_text()[:500])
        self.assert_input_error("is not valid XML", layer_map=broken)

    def test_missing_layer_map_fails(self):
        self.assert_input_error("not found", layer_map=self.folder / "absent.lyp")

    def test_missing_space_fails(self):
        rules = self.rule_copy("no_space.toml", "space_um = 0.22\n", "")
        self.assert_input_error("M1.e: space_um must be a positive number in um, not None", rules=rules)

    def test_zero_width_fails(self):
        rules = self.rule_copy("zero_width.toml", "width_over_um = 0.39", "width_over_um = 0")
        self.assert_input_error("M2.e: width_over_um must be a positive number in um, not 0", rules=rules)

    def test_garbled_rule_file_fails(self):
        rules = self.folder / "garbled.toml"
        rules.write_text("[[wide_metal]\nrule = M1.e\n")
        self.assert_input_error("is not valid TOML", rules=rules)

    def test_rule_file_without_entries_fails(self):
        rules = self.folder / "latchup_only.toml"
        rules.write_text(RULES.read_text().split("[[wide_metal]]")[0])
        self.assert_input_error("has no [wide_metal]", rules=rules)

    def test_empty_entry_list_fails(self):
        rules = self.folder / "empty_list.toml"
        rules.write_text("wide_metal = []\n" + RULES.read_text().split("[[wide_metal]]")[0])
        self.assert_input_error("has no [[wide_metal]] entries", rules=rules)

    def test_absent_cell_fails(self):
        self.assert_input_error("has no cell absent_row", cells=["absent_row"])


if __name__ == "__main__":
    unittest.main()
