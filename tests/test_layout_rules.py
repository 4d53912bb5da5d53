# ----------------------------------------------------------------------------
# test_layout_rules.py   LU.b and wide-metal spacing scripts
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
LATCHUP = ROOT / "layout" / "check_latchup.py"
WIDE_METAL = ROOT / "layout" / "check_wide_metal.py"

# Layer numbers are written out again here, so a wrong number in the
# scripts cannot pass its own test.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="TOP"):
    """shapes: (layer, datatype) and a box in um, in drawing order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def lines(layer, width, space, run, count=2, y=0.0):
    return [(layer, (0, y + k * (width + space), run, y + k * (width + space) + width)) for k in range(count)]


class Script(unittest.TestCase):
    script = None

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_on(self, shapes, *extra):
        path = Path(self.folder.name) / "case.gds"
        write_gds(path, shapes)
        return self.run_file(path, *extra)

    def run_file(self, path, *extra):
        result = subprocess.run([sys.executable, str(self.script), str(path), *extra],
                                capture_output=True, text=True, timeout=120)
        figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
        return result.returncode, figures, result.stderr


# ---- LU.b ------------------------------------------------------------------------

class Latchup(Script):
    script = LATCHUP

    def test_near_tie_passes(self):
        code, figures, _ = self.run_on(tie(0, 0, 2, 10) + [(ACTIV, (12, 0, 22, 10))])
        self.assertEqual(code, 0)
        self.assertEqual(figures["lub_far_area_um2"], 0)
        self.assertEqual(figures["lub_far_regions"], 0)

    def test_far_from_only_tie_fails(self):
        code, figures, _ = self.run_on(tie(0, 0, 2, 10) + [(ACTIV, (32, 0, 42, 10))])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lub_far_area_um2"], 100.0, delta=2.0)
        self.assertEqual(figures["lub_far_regions"], 1)

    def test_part_beyond_reach(self):
        # a strip from 10 um to 40 um off the tie edge, 6 um tall, beyond x = 22 by 20 um
        code, figures, _ = self.run_on(tie(0, 0, 2, 10) + [(ACTIV, (12, 2, 42, 8))])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lub_far_area_um2"], 120.0, delta=2.4)
        self.assertEqual(figures["lub_far_regions"], 1)

    def test_reach_is_round(self):
        # N+ corner 15 um right and 15 um up of the tie corner is 21.2 um away
        code, figures, _ = self.run_on(tie(0, 0, 2, 2) + [(ACTIV, (17, 17, 27, 27))])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lub_far_area_um2"], 100.0, delta=2.0)
        # with the corner 18.4 um away, a 2.54 um2 lens of it lies within reach
        code, figures, _ = self.run_on(tie(0, 0, 2, 2) + [(ACTIV, (15, 15, 25, 25))])
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lub_far_area_um2"], 97.46, delta=0.3)

    def test_nplus_in_nwell_ignored(self):
        shapes = tie(0, 0, 2, 10) + [(NWELL, (30, -2, 44, 12)), (ACTIV, (32, 0, 42, 10))]
        code, figures, _ = self.run_on(shapes)
        self.assertEqual(code, 0)
        self.assertEqual(figures["lub_far_area_um2"], 0)

    def test_pplus_is_not_nplus(self):
        code, figures, _ = self.run_on(tie(0, 0, 2, 10) + tie(32, 0, 42, 10))
        self.assertEqual(code, 0)
        self.assertEqual(figures["lub_nplus_area_um2"], 0)

    def test_far_area_either_order(self):
        near = (ACTIV, (8, 0, 12, 10))
        far = (ACTIV, (-40, 0, -30, 10))
        for shapes in (tie(0, 0, 2, 10) + [near, far], [far, near] + tie(0, 0, 2, 10)):
            code, figures, _ = self.run_on(shapes)
            self.assertEqual(code, 1)
            self.assertAlmostEqual(figures["lub_far_area_um2"], 100.0, delta=2.0)
            self.assertEqual(figures["lub_far_regions"], 1)

    def test_ring_tie_reaches_inward_only(self):
        # a 2 um wide tie ring, 100 um square, around N+ 43 um inside it
        ring = db.Region(db.Box(0, 0, 100000, 100000)) - db.Region(db.Box(2000, 2000, 98000, 98000))
        path = Path(self.folder.name) / "ring.gds"
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("TOP")
        top.shapes(layout.layer(*ACTIV)).insert(ring)
        top.shapes(layout.layer(*PSD)).insert(ring.sized(200))
        top.shapes(layout.layer(*ACTIV)).insert(db.DBox(45, 45, 55, 55))
        layout.write(str(path))
        code, figures, _ = self.run_file(path)
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["lub_far_area_um2"], 100.0, delta=2.0)

    def test_no_tie_cannot_run(self):
        code, _, message = self.run_on([(ACTIV, (0, 0, 10, 10))])
        self.assertEqual(code, 2)
        self.assertIn("tie", message)

    def test_no_activ_cannot_run(self):
        code, _, message = self.run_on([(METAL1, (0, 0, 10, 10))])
        self.assertEqual(code, 2)
        self.assertIn("Activ", message)


# ---- wide-metal spacing -----------------------------------------------------------

class WideMetal(Script):
    script = WIDE_METAL

    def assert_count(self, shapes, layer_key, count):
        code, figures, message = self.run_on(shapes)
        self.assertEqual(code, 1 if count else 0, message)
        self.assertEqual(figures[layer_key], count)
        self.assertEqual(figures["wide_metal_violations"], count)

    def test_metal2_wide_lines(self):
        self.assert_count(lines(METAL2, 0.5, 0.20, 5), "metal2_violations", 1)
        self.assert_count(lines(METAL2, 0.5, 0.25, 5), "metal2_violations", 0)

    def test_metal2_narrow_lines_not_covered(self):
        self.assert_count(lines(METAL2, 0.2, 0.20, 5), "metal2_violations", 0)

    def test_metal2_wide_beside_narrow(self):
        shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.72, 5, 0.92))]
        self.assert_count(shapes, "metal2_violations", 1)
        shapes = [(METAL2, (0, 0, 5, 0.2)), (METAL2, (0, 0.42, 5, 0.92))]
        self.assert_count(shapes, "metal2_violations", 1)

    def test_metal2_run_length(self):
        self.assert_count(lines(METAL2, 0.5, 0.20, 1.0), "metal2_violations", 0)
        self.assert_count(lines(METAL2, 0.5, 0.20, 1.2), "metal2_violations", 1)

    def test_metal1_width_threshold(self):
        self.assert_count(lines(METAL1, 0.32, 0.20, 5), "metal1_violations", 1)
        self.assert_count(lines(METAL1, 0.30, 0.20, 5), "metal1_violations", 0)
        self.assert_count(lines(METAL1, 0.28, 0.20, 5), "metal1_violations", 0)

    def test_metal1_space_threshold(self):
        self.assert_count(lines(METAL1, 0.5, 0.21, 5), "metal1_violations", 1)
        self.assert_count(lines(METAL1, 0.5, 0.22, 5), "metal1_violations", 0)

    def test_very_wide_lines(self):
        self.assert_count(lines(METAL3, 12, 0.50, 12), "metal3_violations", 1)
        self.assert_count(lines(METAL3, 12, 0.65, 12), "metal3_violations", 0)
        self.assert_count(lines(METAL3, 12, 0.50, 9), "metal3_violations", 0)

    def test_topmetal2(self):
        self.assert_count(lines(TOPMETAL2, 6, 4, 60), "topmetal2_violations", 1)
        self.assert_count(lines(TOPMETAL2, 6, 5.2, 60), "topmetal2_violations", 0)
        self.assert_count(lines(TOPMETAL2, 6, 4, 40), "topmetal2_violations", 0)
        self.assert_count(lines(TOPMETAL2, 4, 4, 60), "topmetal2_violations", 0)
        self.assert_count(lines(TOPMETAL2, 6, 4, 60) + [(IND, (-1, -1, 61, 17))], "topmetal2_violations", 0)

    def test_known_count(self):
        # three wide Metal1 lines give two gaps, a narrow middle Metal4 line
        # shields the outer ones, and the Metal5 gap breaks both of its rules
        shapes = lines(METAL1, 0.5, 0.2, 5, count=3)
        shapes += lines(METAL2, 0.5, 0.2, 5) + lines(METAL2, 0.5, 0.3, 5, y=10)
        shapes += [(METAL4, (0, 0, 12, 12)), (METAL4, (0, 12.2, 12, 12.36)), (METAL4, (0, 12.56, 12, 24.56))]
        shapes += lines(METAL5, 12, 0.2, 12)
        code, figures, _ = self.run_on(shapes)
        self.assertEqual(code, 1)
        self.assertEqual(figures["metal1_violations"], 2)
        self.assertEqual(figures["metal2_violations"], 1)
        self.assertEqual(figures["metal3_violations"], 0)
        self.assertEqual(figures["metal4_violations"], 2)
        self.assertEqual(figures["metal5_violations"], 1)
        self.assertEqual(figures["wide_metal_violations"], 6)

    def test_no_metal_cannot_run(self):
        code, _, message = self.run_on([(ACTIV, (0, 0, 10, 10))])
        self.assertEqual(code, 2)
        self.assertIn("Metal", message)


# ---- files that cannot be checked ---------------------------------------------------

class BadInput(Script):

    def both(self, *arguments):
        for script in (LATCHUP, WIDE_METAL):
            self.script = script
            code, figures, message = self.run_file(*arguments)
            self.assertEqual(code, 2, script.name)
            self.assertEqual(figures, {})
            self.assertTrue(message.strip())

    def test_missing_file(self):
        self.both(Path(self.folder.name) / "absent.gds")

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(os.urandom(4096))
        self.both(path)

    def test_truncated_file(self):
        path = Path(self.folder.name) / "truncated.gds"
        write_gds(path, tie(0, 0, 2, 10) + lines(METAL2, 0.5, 0.2, 5))
        path.write_bytes(path.read_bytes()[:150])
        self.both(path)

    def test_empty_layout(self):
        path = Path(self.folder.name) / "empty.gds"
        write_gds(path, [])
        self.both(path)

    def test_missing_cell(self):
        path = Path(self.folder.name) / "case.gds"
        write_gds(path, tie(0, 0, 2, 10) + lines(METAL2, 0.5, 0.2, 5))
        self.both(path, "--cell", "NOCELL")

    def test_named_cell(self):
        path = Path(self.folder.name) / "case.gds"
        shapes = tie(0, 0, 2, 10) + [(ACTIV, (12, 0, 22, 10))] + lines(METAL2, 0.5, 0.3, 5)
        write_gds(path, shapes, cell="dhv_hold")
        for script in (LATCHUP, WIDE_METAL):
            self.script = script
            code, _, message = self.run_file(path, "--cell", "dhv_hold")
            self.assertEqual(code, 0, message)


# ---- layer numbers against the PDK ---------------------------------------------------

class PdkLayers(unittest.TestCase):
    def test_numbers_match_layer_properties(self):
        pdk_root = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
        properties = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
        if not properties.is_file():
            self.skipTest("SG13G2 layer properties not installed")
        sys.path.insert(0, str(ROOT / "layout"))
        from layers import LAYERS

        text = properties.read_text()
        pdk = {name: (int(layer), int(datatype)) for name, layer, datatype
               in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)", text)}
        for name, numbers in LAYERS.items():
            key = name if "." in name else name + ".drawing"
            self.assertEqual(pdk[key], numbers, name)
        drawn = [("Activ", ACTIV), ("pSD", PSD), ("NWell", NWELL), ("IND", IND), ("Metal1", METAL1),
                 ("Metal2", METAL2), ("Metal3", METAL3), ("Metal4", METAL4), ("Metal5", METAL5),
                 ("TopMetal2", TOPMETAL2)]
        for name, numbers in drawn:
            self.assertEqual(pdk[name + ".drawing"], numbers, name)


if __name__ == "__main__":
    unittest.main()
