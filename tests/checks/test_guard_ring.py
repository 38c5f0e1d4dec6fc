import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "guard_ring"
LAYERS = CASES / "layers.toml"
SKY130_LAYERS = CASES / "layers_sky130.toml"
BUILD = ROOT / "build" / "test" / "guard_ring"

VC_ROW = '[[array]]\ncell = "vc_row"\ntap = "p"\nrail = "vss"\n'
P3_ROW = '[[array]]\ncell = "p3_row"\ntap = "n"\nrail = "t"\n'
N3_ROW = '[[array]]\ncell = "n3_row"\ntap = "p"\nrail = "vss"\n'

TOP_CASES = ROOT / "tests" / "cases" / "rings"
TOP_LAYERS = TOP_CASES / "layers.toml"


class GuardRingTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        drawn = subprocess.run(
            [sys.executable, str(CASES / "draw_cases.py"), str(cls.folder)],
            capture_output=True, text=True, timeout=120,
        )
        if drawn.returncode != 0:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise RuntimeError(f"draw_cases.py failed:\n{drawn.stderr}")

        cls.vc_rings = cls.write("vc_row.toml", VC_ROW)
        cls.p3_rings = cls.write("p3_row.toml", P3_ROW)
        cls.both_rings = cls.write("both_rows.toml", VC_ROW + "\n" + P3_ROW)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def write(cls, name, content):
        path = cls.folder / name
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
        return path

    def run_check(self, gds, layers=LAYERS, rings=None):
        if not isinstance(gds, Path):
            gds = self.folder / f"{gds}.gds"
        result = subprocess.run(
            [sys.executable, str(CHECK), "--gds", str(gds), "--layers", str(layers),
             "--rings", str(rings or self.vc_rings)],
            capture_output=True, text=True, timeout=120,
        )
        return result.returncode, result.stdout + result.stderr

    def assert_fails(self, phrase, code, *arguments, **options):
        returncode, output = self.run_check(*arguments, **options)
        self.assertEqual(returncode, code, output)
        self.assertIn(phrase, output)
        self.assertNotIn("guard_ring: pass", output)
        return output

    # drawn cases

    def test_intact_ring_passes(self):
        returncode, output = self.run_check("ring_ok")
        self.assertEqual(returncode, 0, output)
        self.assertIn("vc_row: pass", output)
        self.assertIn("labelled vss", output)

    def test_one_grid_gap_fails(self):
        output = self.assert_fails("ring is open", 1, "ring_gap")
        self.assertIn("vc_row: FAIL", output)
        self.assertIn("gap at (2.560, 0.500)-(2.860, 0.505) um", output)

    def test_no_ring_fails(self):
        self.assert_fails("vc_row: FAIL, no ring", 1, "no_ring")

    def test_ring_without_contacts_fails(self):
        self.assert_fails("has no contacts", 1, "no_contacts")

    def test_contacts_without_metal_fail(self):
        self.assert_fails("contacts without metal1", 1, "no_metal")

    def test_other_net_label_fails(self):
        self.assert_fails("labelled 'vdd', expected 'vss'", 1, "wrong_label")

    def test_cell_without_gates_fails(self):
        self.assert_fails("no gates", 1, "no_gates")

    def test_ntap_ring_in_nwell_passes(self):
        returncode, output = self.run_check("ntap_ok", rings=self.p3_rings)
        self.assertEqual(returncode, 0, output)
        self.assertIn("p3_row: pass, n-tap ring", output)

    def test_ntap_ring_needs_nsd_when_given(self):
        layers = self.write("layers_nsd.toml", LAYERS.read_text() + "nsd = [7, 0]\n")
        self.assert_fails("no n-tap diffusion", 1, "ntap_ok", layers=layers, rings=self.p3_rings)

    def test_tap_role_on_activ_passes(self):
        layers = self.write("layers_tap.toml", LAYERS.read_text() + "tap = [1, 0]\n")
        returncode, output = self.run_check("ring_ok", layers=layers)
        self.assertEqual(returncode, 0, output)
        self.assertIn("vc_row: pass", output)

    def test_ring_on_activ_fails_with_its_own_tap_layer(self):
        layers = self.write("layers_tap_apart.toml", LAYERS.read_text() + "tap = [2, 0]\n")
        self.assert_fails("drawn on activ [1, 0] instead of tap [2, 0]", 1, "ring_ok", layers=layers)

    def test_one_failing_array_fails_the_gds(self):
        output = self.assert_fails("guard_ring: FAIL, 1 of 2 arrays", 1, "two_arrays", rings=self.both_rings)
        self.assertIn("vc_row: pass", output)
        self.assertIn("p3_row: FAIL, no 't' label on the ring metal1", output)

    def test_failing_array_first_fails_the_gds(self):
        output = self.assert_fails("guard_ring: FAIL, 1 of 2 arrays", 1, "two_arrays_reversed", rings=self.both_rings)
        self.assertIn("vc_row: FAIL, p-tap ring is open", output)
        self.assertIn("p3_row: pass", output)

    # inputs that stop the check

    def test_missing_gds_fails(self):
        self.assert_fails("not found", 2, self.folder / "absent.gds")

    def test_garbled_gds_fails(self):
        garbled = self.write("garbled.gds", "this is not a stream\n")
        self.assert_fails("not a GDS stream", 2, garbled)

    def test_truncated_gds_fails(self):
        data = (self.folder / "ring_ok.gds").read_bytes()
        truncated = self.write("truncated.gds", data[: len(data) // 2])
        self.assert_fails("cannot read GDS", 2, truncated)

    def test_missing_layers_file_fails(self):
        output = self.assert_fails("not found", 2, "ring_ok", layers=self.folder / "absent.toml")
        self.assertIn("layers file", output)

    def test_layers_without_activ_fails(self):
        lines = [line for line in LAYERS.read_text().splitlines() if not line.startswith("activ")]
        layers = self.write("layers_no_activ.toml", "\n".join(lines) + "\n")
        self.assert_fails("lacks roles: activ", 2, "ring_ok", layers=layers)

    def test_garbled_layers_file_fails(self):
        layers = self.write("layers_garbled.toml", "[layers\nactiv = 1, 0\n")
        self.assert_fails("not valid TOML", 2, "ring_ok", layers=layers)

    def test_garbled_tap_entry_fails(self):
        layers = self.write("layers_bad_tap.toml", LAYERS.read_text() + "tap = [1]\n")
        self.assert_fails("role tap must be [layer, datatype]", 2, "ring_ok", layers=layers)

    def test_li1_without_mcon_fails(self):
        layers = self.write("layers_li1.toml", LAYERS.read_text() + "li1 = [3, 0]\n")
        self.assert_fails("has li1 but no mcon", 2, "ring_ok", layers=layers)

    def test_mcon_without_li1_fails(self):
        layers = self.write("layers_mcon.toml", LAYERS.read_text() + "mcon = [4, 0]\n")
        self.assert_fails("has mcon but no li1", 2, "ring_ok", layers=layers)

    def test_garbled_rings_file_fails(self):
        rings = self.write("rings_garbled.toml", b"\x00\x06\x00\x02 [[array")
        self.assert_fails("not valid TOML", 2, "ring_ok", rings=rings)

    def test_unknown_tap_fails(self):
        rings = self.write("rings_bad_tap.toml", VC_ROW.replace('"p"', '"x"'))
        self.assert_fails("tap must be", 2, "ring_ok", rings=rings)

    def test_absent_cell_fails(self):
        rings = self.write("rings_absent.toml", VC_ROW.replace("vc_row", "vc_rowx"))
        self.assert_fails("cell 'vc_rowx' not in the GDS", 1, "ring_ok", rings=rings)


class Sky130RingTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        drawn = subprocess.run(
            [sys.executable, str(CASES / "draw_sky130.py"), str(cls.folder)],
            capture_output=True, text=True, timeout=120,
        )
        if drawn.returncode != 0:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise RuntimeError(f"draw_sky130.py failed:\n{drawn.stderr}")

        cls.vc_rings = cls.folder / "vc_row.toml"
        cls.vc_rings.write_text(VC_ROW)
        cls.p3_rings = cls.folder / "p3_row.toml"
        cls.p3_rings.write_text(P3_ROW)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def layers_without(self, *roles):
        lines = [line for line in SKY130_LAYERS.read_text().splitlines() if line.split(" ")[0] not in roles]
        path = self.folder / f"layers_without_{'_'.join(roles)}.toml"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run_check(self, case, layers=SKY130_LAYERS, rings=None, top=None):
        command = [sys.executable, str(CHECK), "--gds", str(self.folder / f"{case}.gds"),
                   "--layers", str(layers), "--rings", str(rings or self.vc_rings)]
        if top is not None:
            command += ["--top", top]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        return result.returncode, result.stdout + result.stderr

    def assert_passes(self, case, *phrases, **options):
        returncode, output = self.run_check(case, **options)
        self.assertEqual(returncode, 0, output)
        for phrase in phrases:
            self.assertIn(phrase, output)
        self.assertNotIn("FAIL", output)
        return output

    def assert_fails(self, case, *phrases, **options):
        returncode, output = self.run_check(case, **options)
        self.assertEqual(returncode, 1, output)
        for phrase in phrases:
            self.assertIn(phrase, output)
        self.assertNotIn("guard_ring: pass", output)
        return output

    # tap, licon, li1, mcon and metal1 ring

    def test_ptap_ring_passes(self):
        self.assert_passes(
            "sky_ok",
            "vc_row: pass, p-tap ring at (-0.830, -0.830)-(2.020, 1.830) um around 2 gates, 24 contacts, 24 mcons, labelled vss",
        )

    def test_ntap_ring_passes(self):
        self.assert_passes("sky_ntap_ok", "p3_row: pass, n-tap ring", "labelled t", rings=self.p3_rings)

    def test_ntap_ring_without_nsd_fails(self):
        self.assert_fails("sky_ntap_no_nsd", "p3_row: FAIL, no ring, the cell has no n-tap diffusion", rings=self.p3_rings)

    def test_ring_on_diff_fails(self):
        self.assert_fails(
            "sky_tap_on_diff",
            "vc_row: FAIL, no ring, the cell has no p-tap diffusion, "
            "a p-tap ring is drawn on activ [65, 20] instead of tap [65, 44]",
        )

    def test_layers_without_tap_take_the_ring_from_activ(self):
        layers = self.layers_without("tap")
        self.assert_passes("sky_tap_on_diff", "vc_row: pass", layers=layers)
        self.assert_fails("sky_ok", "vc_row: FAIL, no ring", layers=layers)

    def test_ring_without_licons_fails(self):
        self.assert_fails("sky_no_licons", "has no contacts")

    def test_ring_without_li1_fails(self):
        self.assert_fails("sky_no_li1", "has 24 contacts without li1")

    def test_li1_flush_with_the_licon_passes(self):
        self.assert_passes("sky_li1_flush", "vc_row: pass")

    def test_li1_one_grid_short_of_the_licon_fails(self):
        self.assert_fails("sky_li1_short", "has 1 contact without li1, one at (1.770, 1.120)-(1.940, 1.125) um")

    def test_li1_island_without_mcon_fails(self):
        self.assert_fails("sky_island_no_mcon", "has li1 with no mcon to metal1 at (1.690, -0.330)-(2.020, 1.330) um")

    def test_first_li1_island_without_mcon_fails(self):
        self.assert_fails("sky_island_no_mcon_left", "has li1 with no mcon to metal1 at (-0.830, -0.330)-(-0.500, 1.330) um")

    def test_li1_island_with_one_mcon_passes(self):
        self.assert_passes("sky_island_one_mcon", "vc_row: pass", "24 contacts, 21 mcons")

    def test_mcons_without_metal1_fail(self):
        self.assert_fails("sky_no_metal", "has 24 mcons without metal1")

    def test_layers_without_li1_and_mcon_ask_for_metal1_over_the_licons(self):
        layers = self.layers_without("li1", "li1_pin", "li1_text", "mcon")
        self.assert_passes("sky_ok", "vc_row: pass", "24 contacts, labelled vss", layers=layers)
        self.assert_fails("sky_no_metal", "has 24 contacts without metal1", layers=layers)

    # top cell

    def test_ring_metal1_reaches_the_rail_passes(self):
        self.assert_passes(
            "sky_top_ok",
            "ota: vc_row at (20.000, 10.000) um, rail vss: pass, reaches the 'vss' label on metal3",
            "guard_ring: pass, 1 array, 1 rail check in ota",
            top="ota",
        )

    def test_ring_metal1_cut_off_from_the_rail_fails(self):
        self.assert_fails(
            "sky_top_no_via2",
            "vc_row: pass",
            "ota: vc_row at (20.000, 10.000) um, rail vss: FAIL, ring metal reaches metal1 and metal2",
            top="ota",
        )


class TopCellTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        BUILD.mkdir(parents=True, exist_ok=True)
        cls.folder = Path(tempfile.mkdtemp(dir=BUILD))
        drawn = subprocess.run(
            [sys.executable, str(TOP_CASES / "draw_top.py"), str(cls.folder)],
            capture_output=True, text=True, timeout=120,
        )
        if drawn.returncode != 0:
            shutil.rmtree(cls.folder, ignore_errors=True)
            raise RuntimeError(f"draw_top.py failed:\n{drawn.stderr}")

        cls.vc_rings = cls.folder / "vc_row.toml"
        cls.vc_rings.write_text(VC_ROW)
        cls.two_rings = cls.folder / "two_rows.toml"
        cls.two_rings.write_text(VC_ROW + "\n" + N3_ROW)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def layers_without(self, *roles):
        lines = [line for line in TOP_LAYERS.read_text().splitlines() if line.split(" ")[0] not in roles]
        path = self.folder / f"layers_without_{'_'.join(roles)}.toml"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run_check(self, case, layers=TOP_LAYERS, rings=None, top="ota"):
        command = [sys.executable, str(CHECK), "--gds", str(self.folder / f"{case}.gds"),
                   "--layers", str(layers), "--rings", str(rings or self.vc_rings)]
        if top is not None:
            command += ["--top", top]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        return result.returncode, result.stdout + result.stderr

    def assert_passes(self, case, *phrases, **options):
        returncode, output = self.run_check(case, **options)
        self.assertEqual(returncode, 0, output)
        for phrase in phrases:
            self.assertIn(phrase, output)
        self.assertNotIn("FAIL", output)
        return output

    def assert_fails(self, case, code, *phrases, **options):
        returncode, output = self.run_check(case, **options)
        self.assertEqual(returncode, code, output)
        for phrase in phrases:
            self.assertIn(phrase, output)
        self.assertNotIn("guard_ring: pass", output)
        return output

    # ring joined to its rail

    def test_column_with_via2_passes(self):
        self.assert_passes(
            "top_ok",
            "vc_row: pass",
            "ota: vc_row at (20.000, 10.000) um, rail vss: pass, reaches the 'vss' label on metal3 at (21.200, 16.800) um",
            "guard_ring: pass, 1 array, 1 rail check in ota",
        )

    def test_turned_placement_passes(self):
        self.assert_passes("top_turned", "ota: vc_row at (20.000, 10.000) um, rail vss: pass")

    def test_via2_one_grid_on_the_track_passes(self):
        self.assert_passes("top_via2_just_on", "rail vss: pass")

    def test_via2_abutting_the_track_fails(self):
        self.assert_fails("top_via2_just_off", 1, "rail vss: FAIL, ring metal reaches metal1 and metal2 within")

    # ring cut off or wrongly joined

    def test_missing_via2_fails(self):
        self.assert_fails(
            "top_no_via2", 1,
            "vc_row: pass",
            "ota: vc_row at (20.000, 10.000) um, rail vss: FAIL, ring metal reaches metal1 and metal2 within",
            "but no 'vss' label in ota, one sits off it at (21.200, 16.800) um",
            "guard_ring: FAIL, 0 of 1 array, 1 of 1 rail check in ota",
        )

    def test_other_net_label_on_the_column_fails(self):
        self.assert_fails("top_other_label", 1, "rail vss: FAIL, ring metal reaches 'inp' (metal3 label in ota), not 'vss'")

    def test_short_to_another_track_fails(self):
        self.assert_fails(
            "top_short", 1,
            "rail vss: FAIL, ring metal shorts 'vss' to 'xa' (metal3 label in ota), 'xa' (metal2 label inside a placed cell)",
        )

    def test_rail_label_only_inside_the_row_fails(self):
        output = self.assert_fails(
            "top_row_label_only", 1,
            "rail vss: FAIL, ring metal reaches metal1, metal2 and metal3",
            "and the 'vss' label inside a placed cell, but no 'vss' label in ota",
        )
        self.assertNotIn("sits off it", output)

    def test_rail_label_off_the_column_fails(self):
        self.assert_fails("top_label_off", 1, "but no 'vss' label in ota, one sits off it at (21.600, 16.800) um")

    def test_second_row_cut_off_fails(self):
        output = self.assert_fails(
            "top_two_rows", 1,
            "ota: n3_row at (30.000, 10.000) um, rail vss: FAIL",
            "guard_ring: FAIL, 0 of 2 arrays, 1 of 2 rail checks in ota",
            rings=self.two_rings,
        )
        self.assertIn("ota: vc_row at (20.000, 10.000) um, rail vss: pass", output)

    def test_first_row_cut_off_fails(self):
        output = self.assert_fails(
            "top_two_rows_reversed", 1,
            "ota: vc_row at (20.000, 10.000) um, rail vss: FAIL",
            "guard_ring: FAIL, 0 of 2 arrays, 1 of 2 rail checks in ota",
            rings=self.two_rings,
        )
        self.assertIn("ota: n3_row at (30.000, 10.000) um, rail vss: pass", output)

    def test_unplaced_array_fails(self):
        self.assert_fails("top_one_of_two_rows", 1, "ota: n3_row, rail vss: FAIL, not placed in ota", rings=self.two_rings)

    def test_top_cell_without_arrays_fails(self):
        self.assert_fails("top_no_rows", 1, "ota: FAIL, places none of the 1 listed array")

    def test_rows_alone_are_checked_without_top(self):
        output = self.assert_passes("top_no_via2", "vc_row: pass", "guard_ring: pass, 1 array", top=None)
        self.assertNotIn("ota", output)

    # inputs that stop the check

    def test_missing_top_cell_fails(self):
        self.assert_fails("top_ok", 2, "top cell 'otax' not in", top="otax")

    def test_layers_without_via2_fail(self):
        self.assert_fails("top_ok", 2, "lacks roles for the top cell: via2", layers=self.layers_without("via2"))

    def test_layers_without_metal3_labels_fail(self):
        layers = self.layers_without("metal3_pin", "metal3_text")
        self.assert_fails("top_ok", 2, "lacks a top-cell label role", layers=layers)

    def test_garbled_via2_entry_fails(self):
        layers = self.folder / "layers_bad_via2.toml"
        layers.write_text(TOP_LAYERS.read_text().replace("via2 = [29, 0]", "via2 = [29]"))
        self.assert_fails("top_ok", 2, "role via2 must be [layer, datatype]", layers=layers)

    def test_garbled_layers_file_fails(self):
        layers = self.folder / "layers_garbled.toml"
        layers.write_text("[layers\nvia2 = 29, 0\n")
        self.assert_fails("top_ok", 2, "not valid TOML", layers=layers)


if __name__ == "__main__":
    unittest.main()
