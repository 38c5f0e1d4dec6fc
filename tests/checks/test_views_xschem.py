import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import kit_spice  # noqa: E402

SCRIPT = ROOT / "scripts" / "views_xschem.py"
BUILD = ROOT / "build" / "test" / "views_xschem"
KITS = ["sg13g2", "sky130"]
OUTPUTS = ["ota.sym", "ota_tb.sch", "xschemrc"]
PINS = "vdd vss inp inn out ibias"
TOLERANCE = 0.01
REFERENCE_AT = "tt cload=5e-12"
# only stops a hung tool; every run here takes seconds
TOOL_TIMEOUT_S = 600


def generate(kit, out_dir, root=None):
    command = [sys.executable, str(SCRIPT), kit, str(out_dir)] + (["--root", str(root)] if root else [])
    return subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT_S)


def copy_inputs(kit, root):
    """The files that the script reads, in a repository of their own."""
    for pattern in [f"designs/{kit}/*.spice", f"benches/{kit}/ac.spice", "kits/*/devices.toml"]:
        for source in ROOT.glob(pattern):
            target = root / source.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)


def xschem(arguments, cwd):
    command = ["xschem", "-q", "-x"] + arguments
    env = dict(os.environ, PDK_ROOT=str(kit_spice.pdk_root()))
    return subprocess.run(command, capture_output=True, text=True, cwd=cwd, env=env, stdin=subprocess.DEVNULL, timeout=TOOL_TIMEOUT_S)


def netlist(views, out_dir, extra=()):
    out_dir.mkdir(parents=True, exist_ok=True)
    result = xschem(["-n", "-s", "-o", str(out_dir), "--rcfile", str(views / "xschemrc"), *extra, str(views / "ota_tb.sch")], views)
    deck = out_dir / "ota_tb.spice"
    if result.returncode != 0 or not deck.is_file():
        raise AssertionError(f"xschem did not netlist {views / 'ota_tb.sch'} (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    return deck.read_text(), result


def include_lines(deck):
    return [line for line in deck.splitlines() if line.startswith(".include ")]


def rows_of(kit):
    """The subcircuits that designs/KIT/ota.spice places, in order."""
    cells = []
    for line in (ROOT / "designs" / kit / "ota.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] not in cells:
            cells.append(words[-1])
    return cells


def figures(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if match is None:
            raise AssertionError(f"ngspice printed no {name}:\n{text}")
        values[name] = float(match.group(1))
    return values


def reference(kit, folder):
    """dc_gain and gbw of signoff's ac bench at tt on the schematic. The config's deck and top
    schematic are pointed at the committed copies, because build/netlist/ is not there when the
    tests run in CI; signoff's [[rebuilt]] holds the two to be the same."""
    text = (ROOT / "signoff" / f"ota_{kit}.toml").read_text()
    for built, committed in [(f"build/netlist/{kit}/benches/", f"benches/{kit}/"), (f"build/netlist/{kit}/ota.spice", f"designs/{kit}/ota.spice")]:
        if built not in text:
            raise AssertionError(f"signoff/ota_{kit}.toml names no {built}")
        text = text.replace(built, committed)
    config = folder / f"ota_{kit}.toml"
    config.write_text(text)
    out = folder / "reference"
    command = ["signoff", "sim", str(config), "ac", "--corner", "tt", "--schematic", "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=TOOL_TIMEOUT_S)
    values_csv = out / "spec" / "values.csv"
    if result.returncode != 0 or not values_csv.is_file():
        raise AssertionError(f"signoff sim failed (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    with values_csv.open() as stream:
        rows = {row["row"]: float(row["value"]) for row in csv.DictReader(stream) if row["where"] == REFERENCE_AT}
    if {"dc_gain", "gbw"} - set(rows):
        raise AssertionError(f"{values_csv} has no dc_gain or gbw at '{REFERENCE_AT}'")
    return {"gain_db": rows["dc_gain"], "gbw_mhz": rows["gbw"]}


class GeneratedViewsTest(unittest.TestCase):
    """Both kits' views generated from a copy of the inputs, netlisted by xschem and run by ngspice."""

    @classmethod
    def setUpClass(cls):
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        cls.kits = {}
        try:
            for kit in KITS:
                work = cls.folder / kit
                copy = work / "repository"
                copy_inputs(kit, copy)
                views = copy / "views" / kit
                result = generate(kit, views, copy)
                if result.returncode != 0:
                    raise AssertionError(f"views_xschem.py {kit} failed:\n{result.stderr}")
                deck, printed = netlist(views, work / "netlist")

                # the deck in a run folder with the kit's start-up file
                run = work / "run"
                run.mkdir()
                env = kit_spice.prepare(kit, run)
                (run / "ota_tb.spice").write_text(deck)
                simulation = subprocess.run(["ngspice", "-b", "ota_tb.spice"], capture_output=True, text=True, cwd=run, env=env, timeout=TOOL_TIMEOUT_S)
                cls.kits[kit] = {
                    "copy": copy,
                    "views": views,
                    "deck": deck,
                    "xschem": printed,
                    "figures": figures(simulation.stdout, ["gain_db", "gbw_mhz"]),
                    "reference": reference(kit, work),
                }
        except BaseException:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_netlist_places_the_ota_on_the_bench_nodes(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertIn(f"x1 {PINS} ota\n", self.kits[kit]["deck"])

    def test_netlist_includes_the_subcircuit_files_of_the_copy(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                copy = self.kits[kit]["copy"].resolve()
                expected = [f".include {copy}/designs/{kit}/{cell}.spice" for cell in ["ota"] + rows_of(kit)]
                self.assertEqual(include_lines(self.kits[kit]["deck"]), expected)

    def test_netlist_has_the_kit_models_at_tt_and_the_bench_control_section(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                deck = self.kits[kit]["deck"]
                self.assertIn(kit_spice.lib_line(kit, "tt") + "\n", deck)
                bench = (ROOT / "benches" / kit / "ac.spice").read_text()
                control = bench[bench.index(".control") : bench.index(".endc") + len(".endc")]
                self.assertIn(control, deck)
                self.assertIn('echo "gain_db = $&gain_db"', deck)

    def test_gain_and_gbw_equal_the_signoff_ac_bench(self):
        for kit in KITS:
            for name in ["gain_db", "gbw_mhz"]:
                with self.subTest(kit=kit, figure=name):
                    value = self.kits[kit]["figures"][name]
                    expected = self.kits[kit]["reference"][name]
                    self.assertLessEqual(abs(value - expected), TOLERANCE * abs(expected), f"{value} against {expected}")

    def test_tcl_variable_sets_the_repository(self):
        kit = "sky130"
        views = self.kits[kit]["views"]
        deck, _ = netlist(views, self.folder / "preinit", ["--preinit", "set TEMVC_ROOT /elsewhere/temvc"])
        self.assertEqual(include_lines(deck)[0], f".include /elsewhere/temvc/designs/{kit}/ota.spice")

    def test_symbol_alone_finds_the_repository_two_levels_up(self):
        kit = "sg13g2"
        views = self.kits[kit]["views"]
        rcfile = self.folder / "library_only.rc"
        rcfile.write_text(f"set XSCHEM_LIBRARY_PATH {{}}\nappend XSCHEM_LIBRARY_PATH :${{XSCHEM_SHAREDIR}}/xschem_library:{views}\n")
        out = self.folder / "library_only"
        out.mkdir()
        result = xschem(["-n", "-s", "-o", str(out), "--rcfile", str(rcfile), str(views / "ota_tb.sch")], views)
        self.assertEqual(result.returncode, 0, result.stderr)
        copy = self.kits[kit]["copy"].resolve()
        self.assertEqual(include_lines((out / "ota_tb.spice").read_text())[0], f".include {copy}/designs/{kit}/ota.spice")

    def test_xschem_saves_the_files_unchanged(self):
        for kit in KITS:
            views = self.kits[kit]["views"]
            for name, kind in [("ota.sym", "symbol"), ("ota_tb.sch", "schematic")]:
                with self.subTest(kit=kit, file=name):
                    saved = self.folder / f"saved_{kit}_{name}"
                    script = self.folder / f"save_{kit}_{name}.tcl"
                    script.write_text(f"xschem saveas {saved} {kind}\n")
                    result = xschem(["--rcfile", str(views / "xschemrc"), "--script", str(script), str(views / name)], views)
                    self.assertEqual(result.returncode, 0, result.stderr)
                    self.assertEqual(saved.read_bytes(), (views / name).read_bytes())

    def test_files_begin_with_the_generator_note(self):
        for kit in KITS:
            views = self.kits[kit]["views"]
            for name in ["ota.sym", "ota_tb.sch"]:
                with self.subTest(kit=kit, file=name):
                    lines = (views / name).read_text().splitlines()
                    self.assertTrue(lines[0].startswith("v {xschem version="))
                    self.assertTrue(lines[1].startswith("* Generated by scripts/views_xschem.py"))
            self.assertTrue((views / "xschemrc").read_text().startswith("# Generated by scripts/views_xschem.py"))

    def test_symbol_pins_are_the_subcircuit_order(self):
        text = (self.kits["sky130"]["views"] / "ota.sym").read_text()
        pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)
        self.assertEqual(pins, [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out"), ("ibias", "in")])
        for attribute in ["type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "spice_sym_def="]:
            self.assertIn(attribute, text)


class RepeatTest(unittest.TestCase):
    def test_same_bytes_on_a_second_run_and_from_a_copy(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=BUILD) as folder:
            folder = Path(folder)
            for kit in KITS:
                with self.subTest(kit=kit):
                    copy = folder / "repository"
                    copy_inputs(kit, copy)
                    runs = [generate(kit, folder / "first" / kit), generate(kit, folder / "second" / kit), generate(kit, folder / "copy" / kit, copy)]
                    for result in runs:
                        self.assertEqual(result.returncode, 0, result.stderr)
                    for name in OUTPUTS:
                        first = (folder / "first" / kit / name).read_bytes()
                        self.assertEqual((folder / "second" / kit / name).read_bytes(), first, name)
                        self.assertEqual((folder / "copy" / kit / name).read_bytes(), first, name)
                    self.assertEqual(sorted(path.name for path in (folder / "first" / kit).iterdir()), sorted(OUTPUTS))


class BadInputTest(unittest.TestCase):
    """Each refused input leaves the output folder as it was."""

    def setUp(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(dir=BUILD))
        self.copy = self.folder / "repository"
        copy_inputs("sky130", self.copy)
        self.out = self.folder / "views"
        self.out.mkdir()
        (self.out / "ota.sym").write_text("old\n")

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def edit(self, relative, old, new):
        path = self.copy / relative
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def assert_refused(self, message, kit="sky130"):
        result = generate(kit, self.out, self.copy)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual([path.name for path in self.out.iterdir()], ["ota.sym"])
        self.assertEqual((self.out / "ota.sym").read_text(), "old\n")

    def test_copy_as_it_is_is_taken(self):
        result = generate("sky130", self.out, self.copy)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sorted(path.name for path in self.out.iterdir()), sorted(OUTPUTS))

    def test_upper_case_subckt_line_is_taken(self):
        self.edit("designs/sky130/ota.spice", f".subckt ota {PINS}", f".SUBCKT OTA {PINS.upper()}")
        self.assertEqual(generate("sky130", self.out, self.copy).returncode, 0)

    def test_unknown_kit(self):
        self.assert_refused("unknown kit 'nokit'; known kits: sg13g2, sky130", kit="nokit")

    def test_missing_subcircuit_file(self):
        (self.copy / "designs" / "sky130" / "ota.spice").unlink()
        self.assert_refused("designs/sky130/ota.spice not found")

    def test_file_without_subckt_ota(self):
        self.edit("designs/sky130/ota.spice", ".subckt ota ", ".subckt amplifier ")
        self.assert_refused("designs/sky130/ota.spice: no .subckt ota")

    def test_one_pin_short(self):
        self.edit("designs/sky130/ota.spice", f".subckt ota {PINS}", ".subckt ota vdd vss inp inn out")
        self.assert_refused(".subckt ota has pins 'vdd vss inp inn out', not 'vdd vss inp inn out ibias'")

    def test_one_pin_more(self):
        self.edit("designs/sky130/ota.spice", f".subckt ota {PINS}", f".subckt ota {PINS} vbn")
        self.assert_refused(".subckt ota has pins 'vdd vss inp inn out ibias vbn'")

    def test_inputs_swapped(self):
        self.edit("designs/sky130/ota.spice", f".subckt ota {PINS}", ".subckt ota vdd vss inn inp out ibias")
        self.assert_refused(".subckt ota has pins 'vdd vss inn inp out ibias'")

    def test_missing_row_file(self):
        (self.copy / "designs" / "sky130" / "p2_row.spice").unlink()
        self.assert_refused("designs/sky130/p2_row.spice not found")

    def test_bench_line_that_is_not_drawn(self):
        self.edit("benches/sky130/ac.spice", "\n.control\n", "\n.option gmin=1e-15\n.control\n")
        self.assert_refused("benches/sky130/ac.spice: line not drawn: .option gmin=1e-15")

    def test_bench_element_without_a_place(self):
        self.edit("benches/sky130/ac.spice", "\n.control\n", "\ncextra out 0 1p\n.control\n")
        self.assert_refused("element cextra has no place in the testbench")

    def test_bench_without_the_load(self):
        self.edit("benches/sky130/ac.spice", "cload out 0 {cload}\n", "")
        self.assert_refused("benches/sky130/ac.spice: no element cload")

    def test_bench_without_endc(self):
        self.edit("benches/sky130/ac.spice", ".endc\n", "")
        self.assert_refused("benches/sky130/ac.spice: no complete .control section")


if __name__ == "__main__":
    unittest.main()
