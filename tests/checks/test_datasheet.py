import contextlib
import importlib.util
import io
import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import figures  # noqa: E402
import thd  # noqa: E402

# the cubic of the thd bench's own test, y = x + a x^3
SPEC = importlib.util.spec_from_file_location("test_thd_cases", ROOT / "tests" / "checks" / "test_thd.py")
thd_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(thd_cases)

KIT = "sg13g2"
RUN_LINE = "# Figures of signoff run signoff/ota_sg13g2.toml of 2026-01-02 03:04 UTC, SIGNOFF PASS"
BROKEN_DECK = "* broken deck\nxota a b c nosuchcell\n.control\nac dec 10 1 1e3\n.endc\n.end\n"


def setUpModule():
    global previous
    previous = os.getcwd()
    os.chdir(ROOT)


def tearDownModule():
    os.chdir(previous)


def entry(value, where="tt cload=5e-12"):
    return {"row": "dc_gain", "where": where, "value": value, "unit": "dB", "netlist": "schematic"}


def figure_lines(drop=(), change=None):
    """A figure of every spec row of the kit at tt, inside each limit; change is (row, value)."""
    lines = []
    for row in datasheet.spec_rows(KIT):
        if row["name"] in drop:
            continue
        value = row["min"] * 1.1 if row["min"] is not None else row["max"] * 0.5 if row["max"] is not None else 1.5
        if change and change[0] == row["name"]:
            value = change[1]
        lines.append(f"{row['name']},tt cload=5e-12,{value:.6g},{row.get('unit', '')},schematic")
    return lines


def figures_text(drop=(), change=None):
    return "\n".join([RUN_LINE, "row,where,value,unit,netlist", *figure_lines(drop, change)]) + "\n"


def run_main(arguments):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        status = datasheet.main(["datasheet.py", *map(str, arguments)])
    return status, errors.getvalue()


class Folder(unittest.TestCase):
    def setUp(self):
        (ROOT / "build" / "test").mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(prefix="datasheet_", dir=ROOT / "build" / "test"))
        self.figures = self.folder / "figures.csv"
        self.figures.write_text(figures_text())
        self.out = self.folder / "doc" / "datasheet_sg13g2.md"
        self.out.parent.mkdir()

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def assertNothingWritten(self):
        self.assertFalse(self.out.exists())
        self.assertEqual(sorted(path.name for path in self.out.parent.iterdir()), [])


class MarginTest(unittest.TestCase):
    def test_least_row_just_inside_and_just_outside(self):
        _, distance, percent = datasheet.assess([entry(38.001)], 38, None)
        self.assertAlmostEqual(distance, 0.001, places=9)
        self.assertAlmostEqual(percent, 100 * 0.001 / 38, places=9)
        _, distance, percent = datasheet.assess([entry(37.999)], 38, None)
        self.assertAlmostEqual(distance, -0.001, places=9)
        self.assertLess(percent, 0)

    def test_greatest_row_just_inside_and_just_outside(self):
        _, distance, percent = datasheet.assess([entry(249.99)], None, 250)
        self.assertAlmostEqual(distance, 0.01, places=9)
        self.assertAlmostEqual(percent, 0.004, places=9)
        _, distance, _ = datasheet.assess([entry(250.01)], None, 250)
        self.assertAlmostEqual(distance, -0.01, places=9)

    def test_table_states_met_and_missed_with_the_signed_margin(self):
        rows = [{"name": "dc_gain", "about": "gain", "unit": "dB", "min": 38, "max": None},
                {"name": "supply_current", "about": "current", "unit": "uA", "min": None, "max": 250}]
        by_name = {"dc_gain": [entry(37.5)], "supply_current": [{**entry(200.0), "row": "supply_current", "unit": "uA"}]}
        lines, _ = datasheet.spec_table(rows, by_name)
        self.assertIn("| dc_gain | gain | ≥ 38 | 37.5 | dB | tt cload=5e-12 | -0.5 | -1.32 | missed |", lines)
        self.assertIn("| supply_current | current | ≤ 250 | 200 | uA | tt cload=5e-12 | 50 | 20 | met |", lines)

    def test_worst_is_the_same_in_both_orders(self):
        low, high = entry(39.0, "ff_cold cload=5e-12"), entry(40.0, "ss_hot cload=5e-12")
        for entries in ([low, high], [high, low]):
            self.assertEqual(datasheet.assess(entries, 38, None)[0]["where"], "ff_cold cload=5e-12")
            self.assertEqual(datasheet.assess(entries, None, 41)[0]["where"], "ss_hot cload=5e-12")

    def test_a_tie_goes_to_the_first_figure(self):
        first, second = entry(39.0, "sf cload=5e-12"), entry(39.0, "fs cload=5e-12")
        self.assertEqual(datasheet.assess([first, second], 38, None)[0]["where"], "sf cload=5e-12")


class SvgTest(unittest.TestCase):
    def test_known_points_land_on_known_pixels(self):
        chart = datasheet.Chart((80, 60, 600, 200), (0.0, 10.0), (0.0, 100.0))
        self.assertAlmostEqual(chart.x(5.0), 380.0)
        self.assertAlmostEqual(chart.y(25.0), 210.0)
        self.assertIn("380.00,210.00", chart.polyline([0.0, 5.0], [0.0, 25.0], "#000"))
        log = datasheet.Chart((80, 60, 600, 200), (1.0, 1e6), (0.0, 1.0), x_log=True)
        self.assertAlmostEqual(log.x(1e3), 380.0)

    def test_ticks_and_labels(self):
        self.assertEqual(datasheet.nice_range(-57.3, 41.9), (-60, 60, 20))
        self.assertEqual(datasheet.log_ticks(1.0, 1e9)[::3], [1.0, 1e3, 1e6, 1e9])
        self.assertEqual([datasheet.si_label(value) for value in (1.0, 1e3, 1e7, 1e9)], ["1", "1k", "10M", "1G"])
        text = datasheet.svg(100, 50, "a < b", ["first & only line"], [])
        self.assertIn("<title>a &lt; b</title>", text)
        self.assertIn("first &amp; only line", text)

    def test_unity_gain_line_of_a_known_response(self):
        # 60 dB falling 20 dB a decade crosses 0 dB at 1 kHz, the middle of 1 Hz to 1 MHz
        frequency = [10 ** (index / 10) for index in range(61)]
        gain = [60 - 20 * math.log10(value) for value in frequency]
        self.assertAlmostEqual(datasheet.unity_crossing(frequency, gain), 1e3, delta=1e-6)
        text = datasheet.bode_svg(frequency, gain, [-90.0] * len(frequency), ["caption"])
        self.assertIn('<line x1="380.00" y1="60.00" x2="380.00" y2="250.00"', text)
        self.assertIn("unity gain at 0.001 MHz", text)


class ThdTest(unittest.TestCase):
    def test_spectrum_of_a_cubic_by_hand(self):
        # a A^3 / 4 = 0.025 in bin 3 * periods, A + 3 a A^3 / 4 = 1.075 in bin periods
        times, values = thd_cases.cubic(11)
        amplitudes = datasheet.spectrum(values, 11)
        self.assertEqual(len(amplitudes), (thd.HARMONICS + 1) * 11 + 1)
        self.assertAlmostEqual(amplitudes[11], 1.075, places=9)
        self.assertAlmostEqual(amplitudes[33], 0.025, places=9)
        centred = [value - sum(values) / len(values) for value in values]
        self.assertAlmostEqual(amplitudes[33], thd.amplitude(centred, 3, 11), places=9)
        others = [value for index, value in enumerate(amplitudes) if index not in (11, 33)]
        self.assertLess(max(others), 1e-9)

    def test_third_harmonic_is_marked_at_its_level(self):
        times, values = thd_cases.cubic(11)
        text, result = datasheet.thd_svg(times, values, thd_cases.F0, 11, ["caption"])
        level = 20 * math.log10(0.025 / 1.075)
        self.assertAlmostEqual(result, level, places=6)
        # the chart spans -200 to 10 dBc over 260 px from y = 70, and 0 to 1 MHz over 600 px from x = 80
        pixel = 70 + (10 - level) / 210 * 260
        self.assertIn(f'<circle cx="260.00" cy="{pixel:.2f}" r="4"', text)
        self.assertIn("THD -32.7 dB", text)

    def test_record_of_the_wrong_length_fails(self):
        times, values = thd_cases.cubic(10.5)
        with self.assertRaisesRegex(ValueError, "not coherent"):
            datasheet.thd_svg(times, values, thd_cases.F0, 11, ["caption"])


class DeckTest(unittest.TestCase):
    def test_wrdata_goes_after_the_analysis(self):
        deck = ".control\nop\nac dec 50 1 1e9\nmeas ac x find y at=1\n.endc\n.end\n"
        lines = datasheet.wave_deck(deck, "ac", "wave.txt", ["g"], ["let g = vdb(out)"]).splitlines()
        self.assertEqual(lines[2:7], ["ac dec 50 1 1e9", "let g = vdb(out)", "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt g"])
        with self.assertRaisesRegex(datasheet.DatasheetError, "no tran line"):
            datasheet.wave_deck(deck, "tran", "wave.txt", ["v(out)"])

    def test_rerun_figures_are_held_to_the_run(self):
        rows = [{"name": "dc_gain", "figure": "ac.gain_db"}]
        by_name = {"dc_gain": [entry(41.9357)]}
        datasheet.hold_to_figures("ac", {"gain_db": 41.9357}, rows, by_name, "schematic")
        with self.assertRaisesRegex(datasheet.DatasheetError, "gives gain_db = 42"):
            datasheet.hold_to_figures("ac", {"gain_db": 42.0}, rows, by_name, "schematic")
        with self.assertRaisesRegex(datasheet.DatasheetError, "printed no gain_db"):
            datasheet.hold_to_figures("ac", {}, rows, by_name, "schematic")
        with self.assertRaisesRegex(datasheet.DatasheetError, "simulates the extracted netlist"):
            datasheet.hold_to_figures("ac", {"gain_db": 41.9357}, rows, by_name, "extracted")


class PinTest(unittest.TestCase):
    def test_both_sheets_name_the_least_load_and_only_sg13g2_the_source_resistance(self):
        for kit, source_words in [("sg13g2", True), ("sky130", False)]:
            lines, _, _ = datasheet.pin_table(kit)
            inp = next(line for line in lines if line.startswith("| inp |"))
            out = next(line for line in lines if line.startswith("| out |"))
            self.assertIn("ideal source", inp)
            self.assertEqual("source resistance" in inp, source_words, kit)
            self.assertIn("least load", out)


class InputsTest(Folder):
    def test_input_range_is_quoted_with_its_source(self):
        text = datasheet.range_text(KIT, ROOT / "doc" / f"input_range_{KIT}.md")
        self.assertIn(f"input_range_{KIT}.md", text)
        self.assertRegex(text, r"from \d\.\d{3} V to \d\.\d{3} V")
        garbled = self.folder / "input_range.md"
        garbled.write_text("# Input common-mode range\n\nno summary line\n")
        for path in (garbled, self.folder / "absent.md"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.input_range(path)

    def test_wave_file_that_is_not_numbers_fails(self):
        wave = self.folder / "wave.txt"
        wave.write_text("time v(out)\n0 1\n1e-9 nan?\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "not all numbers"):
            datasheet.read_wave(wave, 2)
        with self.assertRaisesRegex(datasheet.DatasheetError, "wrote no"):
            datasheet.read_wave(self.folder / "absent.txt", 2)

    def test_front_of_genomes_only_fails_and_the_committed_point_is_found(self):
        population = ROOT / "tests" / "cases" / "size" / f"population_{KIT}.csv"
        with self.assertRaisesRegex(datasheet.DatasheetError, "no worst_gain_db and worst_fom"):
            datasheet.read_front(population)
        front = self.folder / "front.csv"
        front.write_text("# temvc size: kit sg13g2\npoint,feasible,worst_gain_db,worst_fom,vcm,N0_w_um,N0_l_um,N0_fingers\n"
                         "0,true,39.70,638.1,0.478,8.0,0.5,4\n1,false,39.80,600.0,0.478,8.0,0.5,6\n")
        _, points = datasheet.read_front(front)
        sizing = {"amplifier": {"vcm": 0.478}, "device": {"N0": {"w_um": 8.0, "l_um": 0.5, "fingers": 6}}}
        self.assertEqual(datasheet.committed_point(points, sizing), 1)
        sizing["device"]["N0"]["fingers"] = 5
        self.assertIsNone(datasheet.committed_point(points, sizing))
        rows = [{"name": "dc_gain", "min": 38}, {"name": "fom", "min": 1000}]
        text = datasheet.front_svg(front, rows, sizing)
        self.assertIn("gain limit 38 outside the plot", text)
        self.assertIn("the committed sizing is not on this front", text)

    def test_layout_of_a_small_cell_merges_each_layer(self):
        import klayout.db as db

        layout = db.Layout()
        layout.dbu = 0.001
        layers = {name: layout.layer(*numbers) for name, numbers in (("diff", (1, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)), ("via1", (19, 0)))}
        top = layout.create_cell("ota")
        for index, name in enumerate(("row_a", "row_b")):
            row = layout.create_cell(name)
            row.shapes(layers["diff"]).insert(db.Box(0, 0, 4000, 1000))
            row.shapes(layers["diff"]).insert(db.Box(3000, 0, 8000, 1000))
            row.shapes(layers["metal2"]).insert(db.Box(0, 1200, 8000, 1400))
            row.shapes(layers["via1"]).insert(db.Box(100, 1200, 300, 1400))
            top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, index * 3000)))
        top.shapes(layers["metal3"]).insert(db.Box(500, 0, 800, 5000))
        gds = self.folder / "ota.gds"
        layout.write(str(gds))
        text = datasheet.layout_svg(KIT, gds)
        self.assertEqual(text, datasheet.layout_svg(KIT, gds))
        diffusion = re.search(r'<path d="([^"]*)"[^>]*><title>diff</title>', text).group(1)
        self.assertEqual(diffusion.count("M"), 2, "the two overlapping boxes of each row merge")
        self.assertEqual(text.count("<title>"), 4)
        self.assertIn(">row_a</text>", text)
        self.assertIn(">row_b</text>", text)

        top.shapes(layers["metal3"]).clear()
        layout.write(str(gds))
        with self.assertRaisesRegex(datasheet.DatasheetError, "no shapes on metal3"):
            datasheet.layout_svg(KIT, gds)


class CheckTest(Folder):
    def write_doc(self):
        run_line, entries = figures.read(KIT, self.figures)
        rows = datasheet.spec_rows(KIT)
        text = datasheet.document(KIT, run_line, self.figures, rows, datasheet.held_figures(rows, entries), self.out.stem)
        self.out.write_text(text)
        plots = self.out.parent / self.out.stem
        plots.mkdir()
        for name in datasheet.PLOTS:
            (plots / f"{name}.svg").write_text("<svg/>")
        return text

    def check(self):
        return run_main([KIT, "--figures", self.figures, "--out", self.out, "--check"])

    def test_matching_doc_passes(self):
        text = self.write_doc()
        self.assertEqual(self.check(), (0, ""))
        self.assertIn("SIGNOFF PASS", text)
        self.assertIn("| dc_gain | open-loop DC gain | ≥ 38 | 41.8 | dB | tt cload=5e-12 | 3.8 | 10 | met |", text)
        self.assertIn(f"![Open-loop gain and phase of the ac bench](datasheet_{KIT}/bode.svg)", text)

    def test_changed_doc_or_figures_fail(self):
        text = self.write_doc()
        self.out.write_text(text.replace("41.8", "41.9", 1))
        status, errors = self.check()
        self.assertEqual(status, 1)
        self.assertIn("differs", errors)
        self.out.write_text(text)
        self.figures.write_text(figures_text(change=("gbw", 25.0)))
        status, errors = self.check()
        self.assertEqual(status, 1)
        self.assertIn("+| gbw |", errors)

    def test_missing_plot_or_doc_fails(self):
        self.write_doc()
        (self.out.parent / self.out.stem / "thd.svg").unlink()
        status, errors = self.check()
        self.assertEqual(status, 1)
        self.assertIn("thd.svg not found", errors)
        self.out.unlink()
        self.assertEqual(self.check()[0], 1)


class BadInputTest(Folder):
    def run_full(self, *extra):
        return run_main([KIT, "--figures", self.figures, "--out", self.out, *extra])

    def test_unknown_kit(self):
        status, errors = run_main(["nokit", "--figures", self.figures, "--out", self.out])
        self.assertEqual(status, 1)
        self.assertIn("unknown kit 'nokit'", errors)
        self.assertNothingWritten()

    def test_missing_and_garbled_figures(self):
        cases = {
            "absent": (None, "not found"),
            "header": (figures_text().replace("row,where,value", "row,place,value"), "header"),
            "value": (figures_text().replace(",41.8,", ",4l.8,"), "not a number"),
            "run line": ("\n".join(figures_text().splitlines()[1:]), "names its signoff run"),
            "row missing": (figures_text(drop=("gbw",)), "no figure of gbw"),
            "unknown row": (figures_text() + "gain,tt cload=5e-12,40,dB,schematic\n", "row gain, which no"),
            "unit": (figures_text().replace(",41.8,dB,", ",41.8,V,"), "in 'V'"),
        }
        for name, (text, message) in cases.items():
            with self.subTest(name):
                if text is None:
                    self.figures.unlink(missing_ok=True)
                else:
                    self.figures.write_text(text)
                status, errors = self.run_full("--check")
                self.assertEqual(status, 1)
                self.assertIn(message, errors)
                self.assertNothingWritten()

    def test_a_row_without_figures_fails(self):
        self.figures.write_text(figures_text(drop=("gbw",)))
        run_line, entries = figures.read(KIT, self.figures)
        rows = datasheet.spec_rows(KIT)
        with self.assertRaisesRegex(datasheet.DatasheetError, "figures hold no figure of gbw"):
            datasheet.held_figures(rows, entries)

    def run_folder(self, values=None):
        run_dir = self.folder / "run"
        (run_dir / "spec").mkdir(parents=True)
        body = figures_text().splitlines()[1:]
        (run_dir / "spec" / "values.csv").write_text("\n".join(values or body) + "\n")
        return run_dir

    def test_missing_or_other_run_folder(self):
        status, errors = self.run_full("--run-dir", self.folder / "absent")
        self.assertEqual(status, 1)
        self.assertIn("absent not found", errors)
        run_dir = self.run_folder(figures_text(change=("gbw", 25.0)).splitlines()[1:])
        status, errors = self.run_full("--run-dir", run_dir)
        self.assertEqual(status, 1)
        self.assertIn("is not the run it names", errors)
        self.assertNothingWritten()

    def test_missing_deck_and_failing_ngspice_write_nothing(self):
        run_dir = self.run_folder()
        front = self.folder / "front.csv"
        front.write_text("point,feasible,worst_gain_db,worst_fom\n0,true,39.7,638.1\n")
        gds = self.folder / "ota.gds"
        gds.write_bytes(b"")
        arguments = ["--run-dir", run_dir, "--front", front, "--gds", gds]
        status, errors = self.run_full(*arguments)
        self.assertEqual(status, 1)
        self.assertIn("holds no ac deck", errors)
        for bench in ("ac", "step", "thd"):
            deck = run_dir / "spec" / bench / "tt_cload_5e-12"
            deck.mkdir(parents=True)
            (deck / "run.sp").write_text(BROKEN_DECK)
            (deck / "cells.spice").write_text("* ota\n")
        status, errors = self.run_full(*arguments)
        self.assertEqual(status, 1)
        self.assertIn("ngspice exited with", errors)
        self.assertNothingWritten()


if __name__ == "__main__":
    unittest.main()
