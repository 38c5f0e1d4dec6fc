import hashlib
import importlib.util
import json
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("extraction", ROOT / "scripts" / "extraction.py")
extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extraction)


class StaleInputsTest(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        (self.root / "designs/kit").mkdir(parents=True)
        self.sizing = self.root / "designs/kit/sizing.toml"
        self.sizing.write_text("fingers = 4\n")
        self.report = self.root / "report.json"

    def tearDown(self):
        shutil.rmtree(self.root, ignore_errors=True)

    def write_report(self, inputs):
        self.report.write_text(json.dumps({"inputs": inputs}))

    def digest(self, text):
        return hashlib.sha256(text.encode()).hexdigest()

    def test_same_design_is_not_stale(self):
        self.write_report({"designs/kit/sizing.toml": self.digest("fingers = 4\n"), "benches/kit/ac.spice": "0"})
        self.assertEqual(extraction.stale_inputs(self.report, self.root), [])

    def test_changed_or_missing_design_file_is_stale(self):
        self.write_report({"designs/kit/sizing.toml": self.digest("fingers = 2\n"),
                           "build/netlist/kit/ota.spice": self.digest("x")})
        self.assertEqual(extraction.stale_inputs(self.report, self.root),
                         ["build/netlist/kit/ota.spice", "designs/kit/sizing.toml"])

    def test_garbled_report_or_no_design_input_fails(self):
        self.report.write_text("{not json")
        with self.assertRaisesRegex(extraction.ExtractionError, "cannot read the inputs"):
            extraction.stale_inputs(self.report, self.root)
        self.write_report({"benches/kit/ac.spice": "0"})
        with self.assertRaisesRegex(extraction.ExtractionError, "names no design file"):
            extraction.stale_inputs(self.report, self.root)
        with self.assertRaisesRegex(extraction.ExtractionError, "cannot read the inputs"):
            extraction.stale_inputs(self.root / "absent.json", self.root)


if __name__ == "__main__":
    unittest.main()
