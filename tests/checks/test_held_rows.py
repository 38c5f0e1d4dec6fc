import importlib.util
import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("held_rows", ROOT / "checks" / "held_rows.py")
held_rows = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(held_rows)

LIMITS = {"psrr": (60, None), "supply_current_low_supply": (None, 250)}


class Misses(unittest.TestCase):
    def test_least_limit_just_inside_and_outside(self):
        for value, missed in [(60.001, False), (60.0, False), (59.999, True)]:
            lines = held_rows.misses(["psrr"], LIMITS, {"spec.psrr": value})
            self.assertEqual(bool(lines), missed, f"{value}: {lines}")

    def test_greatest_limit_just_inside_and_outside(self):
        for value, missed in [(249.99, False), (250.0, False), (250.01, True)]:
            lines = held_rows.misses(["supply_current_low_supply"], LIMITS, {"spec.supply_current_low_supply": value})
            self.assertEqual(bool(lines), missed, f"{value}: {lines}")

    def test_every_miss_is_named_in_both_orders(self):
        figures = {"spec.psrr": 57.6, "spec.supply_current_low_supply": 260.0}
        for names in (["psrr", "supply_current_low_supply"], ["supply_current_low_supply", "psrr"]):
            lines = held_rows.misses(names, LIMITS, figures)
            self.assertEqual(len(lines), 2)
            self.assertTrue(any(line.startswith("psrr: 57.6 under") for line in lines), lines)

    def test_schematic_figures_by_suffix(self):
        self.assertEqual(held_rows.misses(["psrr"], LIMITS, {"spec.psrr.schematic": 61.6}, ".schematic"), [])
        with self.assertRaisesRegex(held_rows.HeldError, "no figure spec.psrr.schematic"):
            held_rows.misses(["psrr"], LIMITS, {"spec.psrr": 61.6}, ".schematic")

    def test_missing_and_garbled_inputs_fail(self):
        with self.assertRaisesRegex(held_rows.HeldError, "no figure spec.psrr"):
            held_rows.misses(["psrr"], LIMITS, {})
        with self.assertRaisesRegex(held_rows.HeldError, "has no limit"):
            held_rows.misses(["thd"], LIMITS, {"spec.thd": -90.0})
        with self.assertRaisesRegex(held_rows.HeldError, "not a number"):
            held_rows.misses(["psrr"], LIMITS, {"spec.psrr": "n/a"})
        with self.assertRaisesRegex(held_rows.HeldError, "not a number"):
            held_rows.misses(["psrr"], LIMITS, {"spec.psrr": float("nan")})
        with self.assertRaisesRegex(held_rows.HeldError, "list of row names"):
            held_rows.held_names({"rows": "psrr"}, "held.toml")
        with self.assertRaisesRegex(held_rows.HeldError, "list of row names"):
            held_rows.held_names({}, "held.toml")
        with self.assertRaisesRegex(held_rows.HeldError, "must be layout or schematic"):
            held_rows.netlist_of({"on": "extracted"}, "held.toml")

    def test_committed_lists_name_rows_with_limits(self):
        for kit in ("sg13g2", "sky130"):
            held = held_rows.read_toml(ROOT / "signoff" / f"held_rows_{kit}.toml")
            limits = held_rows.limits_of(held_rows.read_toml(ROOT / "signoff" / f"ota_{kit}.limits.toml"))
            for name in held_rows.held_names(held, kit):
                self.assertIn(name, limits, kit)


class Command(unittest.TestCase):
    def run_check(self, report_text):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "report.json"
            if report_text is not None:
                report.write_text(report_text)
            return subprocess.run([sys.executable, str(ROOT / "checks" / "held_rows.py"), "sg13g2", "--report", str(report)],
                                  cwd=ROOT, capture_output=True, text=True)

    def figures(self, **changes):
        names = held_rows.held_names(held_rows.read_toml(ROOT / "signoff" / "held_rows_sg13g2.toml"), "held")
        limits = held_rows.limits_of(held_rows.read_toml(ROOT / "signoff" / "ota_sg13g2.limits.toml"))
        figures = {f"spec.{name}": (limits[name][0] + 1 if limits[name][0] is not None else limits[name][1] - 1) for name in names}
        figures.update({f"spec.{name}": value for name, value in changes.items()})
        return json.dumps({"figures": figures})

    def test_met_report_passes(self):
        result = self.run_check(self.figures())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_lost_row_fails(self):
        result = self.run_check(self.figures(psrr=57.56))
        self.assertEqual(result.returncode, 1)
        self.assertIn("psrr: 57.56 under its limit 60", result.stdout)

    def test_missing_and_garbled_report_fail(self):
        for text in (None, "{", json.dumps({"verdict": "pass"})):
            result = self.run_check(text)
            self.assertEqual(result.returncode, 1, text)
            self.assertIn("cannot read the figures", result.stderr)


if __name__ == "__main__":
    unittest.main()
