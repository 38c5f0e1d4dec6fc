import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "views_va.py"
FOLDER = ROOT / "build" / "test" / "views_va"
sys.path.insert(0, str(ROOT / "scripts"))
import figures  # noqa: E402
WHERE = "tt cload=5e-12"
SUPPLY = {"sg13g2": 1.2, "sky130": 1.8}
TOLERANCE = 0.10
# each run takes under a second alone; the bound only stops a hung one, on a loaded CI machine too
RUN_TIMEOUT_S = 300

# the schematic's tt figures of both kits, with a corner row and a sigma row that the model must pass over or note
FIGURES = {
    "sg13g2": {"dc_gain": (41.9357, "dB"), "gbw": (30.8718, "MHz"), "phase_margin": (68.0968, "deg"),
               "supply_current": (143.168, "uA"), "output_range": (0.699315, "VDD"), "rise_time": (9.283, "ns"),
               "fall_time": (8.589, "ns")},
    "sky130": {"dc_gain": (45.3564, "dB"), "gbw": (45.5785, "MHz"), "phase_margin": (66.8695, "deg"),
               "supply_current": (175.279, "uA"), "output_range": (0.696862, "VDD"), "rise_time": (6.505, "ns"),
               "fall_time": (6.343, "ns")},
}
EXTRA = {
    "sg13g2": ['gbw,ss_hot cload=5e-12,21.5,MHz,schematic',
               'offset_sigma,"tt cload=5e-12, sigma of 30 samples",0.838,mV,schematic'],
    "sky130": ['gbw,ss_hot cload=5e-12,33.1,MHz,schematic'],
}

WRAPPER = """.subckt ota vdd vss inp inn out ibias
nmacro vdd vss inp inn out ibias ota_va
.model ota_va ota
.ends ota"""

# The range bench's servo saturates where the model's clamp holds out, and its gain reading is
# then 0 / 0, so the span is read open loop here with the differential input swept.
RANGE_BODY = """vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vinn inn 0 {vdd/2}
vdiff inp inn 0
xota vdd vss inp inn out ibias ota
cload out 0 {cload}
.control
op
let supply = v(vdd)
dc vdiff -20m 20m 0.01m
let gain = abs(deriv(v(out)) / deriv(v(inp) - v(inn)))
let floor = vecmax(gain) / sqrt(2)
meas dc first find v(out) when gain=floor rise=1
meas dc last find v(out) when gain=floor fall=last
let out_range_vdd = (last - first) / op1.supply
echo "out_range_vdd = $&out_range_vdd"
.endc
.end"""


def figures_text(kit, change=None, drop=None):
    lines = [f"# Figures of signoff run signoff/ota_{kit}.toml, the schematic at tt", "row,where,value,unit,netlist"]
    for row, (value, unit) in FIGURES[kit].items():
        if row == drop:
            continue
        if change and row in change:
            value, unit = change[row] if isinstance(change[row], tuple) else (change[row], unit)
        lines.append(f"{row},{WHERE},{value},{unit},schematic")
    return "\n".join(lines + EXTRA[kit]) + "\n"


def generate(kit, figures_path, out_dir):
    return subprocess.run([sys.executable, str(SCRIPT), kit, str(out_dir), "--figures", str(figures_path)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def compile_model(source, osdi):
    if shutil.which("openvaf") is None:
        raise AssertionError("openvaf is not on PATH")
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or not osdi.is_file():
        raise AssertionError(f"openvaf could not compile {source}:\n{result.stdout}{result.stderr}")


def simulate(deck, folder, names):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    # one thread a run, as every other ngspice run here
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        partial = (error.stdout or b"")[-2000:]
        raise AssertionError(f"ngspice ran over {RUN_TIMEOUT_S} s on {deck.name}:\n{partial!r}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise AssertionError(f"ngspice failed on {deck.name}:\n{output}")
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", result.stdout, re.MULTILINE)
        if match is None:
            raise AssertionError(f"{deck.name} printed no {name}:\n{output}")
        found[name] = float(match.group(1))
    return found


def deck(kit, name, osdi, folder, cload="5e-12"):
    head = [f"* ota macro-model in the {name} bench, {kit}", ".control", f"pre_osdi {osdi}", ".endc",
            f".param vdd={SUPPLY[kit]}", f".param cload={cload}", WRAPPER]
    if name == "range":
        body = RANGE_BODY.splitlines()
    else:
        body = (ROOT / "benches" / kit / f"{name}.spice").read_text().splitlines()[1:]
    path = folder / f"{name}_{cload}.sp"
    path.write_text("\n".join(head + body) + "\n")
    return path


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([^ ;]+)", text)}


class ViewsVaTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        FOLDER.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=FOLDER))
        cls.addClassCleanup(shutil.rmtree, cls.folder)
        cls.text, cls.figures, cls.measured = {}, {}, {}
        for kit in FIGURES:
            kit_folder = cls.folder / kit
            kit_folder.mkdir()
            cls.figures[kit] = kit_folder / "figures.csv"
            cls.figures[kit].write_text(figures_text(kit))
            result = generate(kit, cls.figures[kit], kit_folder / "model")
            if result.returncode != 0:
                raise AssertionError(f"views_va.py {kit} failed:\n{result.stderr}")
            source = kit_folder / "model" / "ota.va"
            cls.text[kit] = source.read_text()
            osdi = kit_folder / "model" / "ota.osdi"
            compile_model(source, osdi)
            measured = {}
            for name, printed in (("ac", ["gain_db", "gbw_mhz", "idd_ua"]), ("loop", ["pm_deg"]),
                                  ("step", ["rise_ns", "fall_ns"]), ("range", ["out_range_vdd"])):
                measured.update(simulate(deck(kit, name, osdi, kit_folder), kit_folder, printed))
            doubled = simulate(deck(kit, "ac", osdi, kit_folder, "10e-12"), kit_folder, ["gbw_mhz"])
            measured["gbw_mhz_10pf"] = doubled["gbw_mhz"]
            cls.measured[kit] = measured

    def run_bad(self, kit, text=None, data=None, figures_path=None):
        folder = Path(tempfile.mkdtemp(dir=self.folder))
        if figures_path is None:
            figures_path = folder / "figures.csv"
            if data is not None:
                figures_path.write_bytes(data)
            else:
                figures_path.write_text(text)
        out_dir = folder / "model"
        result = generate(kit, figures_path, out_dir)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertFalse(out_dir.exists(), "a failed run left an output folder")
        return result.stderr

    def test_benches_hold_the_figures(self):
        for kit in FIGURES:
            measured = self.measured[kit]
            pairs = {"gain_db": "dc_gain", "gbw_mhz": "gbw", "pm_deg": "phase_margin", "rise_ns": "rise_time",
                     "fall_ns": "fall_time", "idd_ua": "supply_current", "out_range_vdd": "output_range"}
            print(f"\n{kit}: " + ", ".join(f"{name} {measured[name]:.5g} ({FIGURES[kit][row][0]:.5g})" for name, row in pairs.items()))
            for name, row in pairs.items():
                with self.subTest(kit=kit, figure=row):
                    figure = FIGURES[kit][row][0]
                    self.assertLess(abs(measured[name] - figure), TOLERANCE * abs(figure), f"{name} {measured[name]} against {figure}")
            # both are exact by construction, so they are held closer
            self.assertAlmostEqual(measured["idd_ua"], FIGURES[kit]["supply_current"][0], delta=0.01)
            self.assertAlmostEqual(measured["out_range_vdd"], FIGURES[kit]["output_range"][0], delta=0.01)

    def test_gbw_scales_with_the_load(self):
        for kit in FIGURES:
            with self.subTest(kit=kit):
                half = FIGURES[kit]["gbw"][0] / 2
                self.assertLess(abs(self.measured[kit]["gbw_mhz_10pf"] - half), TOLERANCE * half)

    def test_hand_check_of_the_parameters(self):
        for kit in FIGURES:
            with self.subTest(kit=kit):
                values = parameters(self.text[kit])
                figure = {row: value for row, (value, _) in FIGURES[kit].items()}
                gain = 10 ** (figure["dc_gain"] / 20)
                self.assertAlmostEqual(values["gm"] * values["rout"] / gain, 1, delta=1e-4)

                # gm into 5 pF gives the gbw, above it only by the second pole's share
                ratio = values["gm"] / (2 * math.pi * figure["gbw"] * 1e6 * 5e-12)
                self.assertGreater(ratio, 1.0)
                self.assertLess(ratio, 1.2)

                # the loop gain at the figure's gbw: unity, with the figure's margin
                s = 2j * math.pi * figure["gbw"] * 1e6
                loop = values["gm"] * values["rout"] / (1 + s * values["rout"] * 5e-12) / (1 + s * values["tau"])
                self.assertAlmostEqual(abs(loop), 1, delta=1e-4)
                self.assertAlmostEqual(180 + math.degrees(cmath.phase(loop)), figure["phase_margin"], delta=0.01)

                self.assertAlmostEqual(values["headroom"], (1 - figure["output_range"]) * SUPPLY[kit] / 2, delta=1e-6)
                self.assertAlmostEqual(values["iquiescent"], (figure["supply_current"] - 10) * 1e-6, delta=1e-11)
                self.assertEqual(values["offset"], 0)

    def test_head_and_offset_sigma(self):
        for kit in FIGURES:
            lines = self.text[kit].splitlines()
            self.assertIn("generated by scripts/views_va.py from", lines[0])
            self.assertEqual(lines[1], f"// Figures of signoff run signoff/ota_{kit}.toml, the schematic at tt")
            self.assertIn('`include "disciplines.vams"', lines)
            self.assertIn("module ota(vdd, vss, inp, inn, out, ibias);", lines)
        self.assertEqual(parameters(self.text["sg13g2"])["offset_sigma"], 0.838e-3)
        self.assertIn("no offset_sigma in the figures", self.text["sky130"])

    def test_second_run_is_byte_identical(self):
        for kit in FIGURES:
            with self.subTest(kit=kit):
                again = self.folder / kit / "again"
                result = generate(kit, self.figures[kit], again)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual((again / "ota.va").read_bytes(), (self.folder / kit / "model" / "ota.va").read_bytes())

    def test_edge_no_slower_than_linear_leaves_its_limit_loose(self):
        # a rise of 5 ns is faster than the linear model, so isource stays loose while isink is fitted, and the other way round
        for change, loose, fitted in (({"rise_time": 5}, "isource", "isink"), ({"fall_time": 5}, "isink", "isource")):
            with self.subTest(change=change):
                folder = Path(tempfile.mkdtemp(dir=self.folder))
                (folder / "figures.csv").write_text(figures_text("sg13g2", change))
                result = generate("sg13g2", folder / "figures.csv", folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = parameters((folder / "ota.va").read_text())
                self.assertAlmostEqual(values[loose] / (5 * values["gm"] * 0.1), 1, delta=1e-5)
                self.assertLess(values[fitted], 0.5 * values[loose])
                words = " ".join(word for word in (folder / "ota.va").read_text().split() if word != "//")
                self.assertIn(f"so that step is taken as linear and {loose} is 5 gm times the step", words)

    def test_bad_inputs_fail_and_write_nothing(self):
        cases = [
            ("sg13g2", {"figures_path": self.folder / "absent.csv"}, "absent.csv not found"),
            ("sg13g2", {"text": "hello\nworld\n"}, "does not start with the line that names its signoff run"),
            ("sg13g2", {"data": b"\x89PNG\r\n\xff\xfe\x00"}, "is not text"),
            ("sg13g2", {"text": figures_text("sg13g2", {"dc_gain": "41.9.3"})}, "value '41.9.3' is not a number"),
            ("sg13g2", {"text": figures_text("sg13g2", drop="gbw")}, "0 figures of gbw at tt cload=5e-12"),
            ("sg13g2", {"text": figures_text("sg13g2") + f"dc_gain,{WHERE},40,dB,schematic\n"}, "2 figures of dc_gain"),
            ("sg13g2", {"text": figures_text("sg13g2", {"gbw": (30.8718e6, "Hz")})}, "is in 'Hz', expected MHz"),
            ("nokit", {"text": figures_text("sg13g2")}, "unknown kit 'nokit'"),
        ]
        for kit, source, message in cases:
            with self.subTest(message=message):
                self.assertIn(message, self.run_bad(kit, **source))

    def test_limits(self):
        margin = 180 - 2 * math.degrees(math.acos(1 / math.sqrt(10 ** (FIGURES["sg13g2"]["dc_gain"][0] / 20))))
        cases = [
            ({"phase_margin": 90}, "cannot give a phase margin of 90 deg"),
            ({"phase_margin": 0}, "cannot give a phase margin of 0 deg"),
            ({"output_range": 1}, "expected between 0 and 1"),
            ({"supply_current": 10}, "not above the 10 uA reference"),
            ({"dc_gain": 0}, "expected above 0 dB"),
            ({"rise_time": 0}, "rise_time at tt cload=5e-12 is 0, expected above 0"),
            ({"phase_margin": margin - 0.01}, "two poles cannot give a phase margin under"),
        ]
        for change, message in cases:
            with self.subTest(change=change):
                self.assertIn(message, self.run_bad("sg13g2", text=figures_text("sg13g2", change)))
        for change in ({"phase_margin": 89.9}, {"output_range": 0.999}, {"supply_current": 10.01}, {"phase_margin": margin + 0.01}):
            with self.subTest(change=change):
                folder = Path(tempfile.mkdtemp(dir=self.folder))
                (folder / "figures.csv").write_text(figures_text("sg13g2", change))
                result = generate("sg13g2", folder / "figures.csv", folder / "model")
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertTrue((folder / "model" / "ota.va").is_file())

    def test_failed_run_keeps_the_previous_model(self):
        folder = Path(tempfile.mkdtemp(dir=self.folder))
        (folder / "ota.va").write_text("// previous\n")
        (folder / "figures.csv").write_text(figures_text("sg13g2", drop="rise_time"))
        result = generate("sg13g2", folder / "figures.csv", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual((folder / "ota.va").read_text(), "// previous\n")
        self.assertEqual(sorted(path.name for path in folder.iterdir()), ["figures.csv", "ota.va"])

    def test_compile_error_fails(self):
        folder = Path(tempfile.mkdtemp(dir=self.folder))
        source = folder / "ota.va"
        source.write_text(self.text["sg13g2"].replace("I(out) <+ -current;", "I(out) <+ -current"))
        with self.assertRaisesRegex(AssertionError, "openvaf could not compile"):
            compile_model(source, folder / "ota.osdi")


class CommittedViewTest(unittest.TestCase):
    """views/KIT/ota.va as committed, compiled and run in the ac, loop and step benches, against
    the transistor-level figures of designs/KIT/figures.csv at tt that it was made from."""

    def test_committed_model_holds_the_committed_figures(self):
        FOLDER.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(dir=FOLDER))
        self.addCleanup(shutil.rmtree, folder)
        pairs = {"gain_db": "dc_gain", "gbw_mhz": "gbw", "pm_deg": "phase_margin", "rise_ns": "rise_time",
                 "fall_ns": "fall_time"}
        for kit in FIGURES:
            with self.subTest(kit=kit):
                _, rows = figures.read(kit, ROOT / "designs" / kit / "figures.csv")
                kit_folder = folder / kit
                kit_folder.mkdir()
                osdi = kit_folder / "ota.osdi"
                compile_model(ROOT / "views" / kit / "ota.va", osdi)
                measured = {}
                for name, printed in (("ac", ["gain_db", "gbw_mhz"]), ("loop", ["pm_deg"]), ("step", ["rise_ns", "fall_ns"])):
                    measured.update(simulate(deck(kit, name, osdi, kit_folder), kit_folder, printed))
                for name, row in pairs.items():
                    figure = figures.figure(rows, row, WHERE)
                    self.assertLess(abs(measured[name] - figure), TOLERANCE * abs(figure), f"{kit} {name} {measured[name]} against {figure}")


if __name__ == "__main__":
    unittest.main()
