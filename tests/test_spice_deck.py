# ----------------------------------------------------------------------------
# test_spice_deck.py   figures, trim pins and decks of command benches
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_deck as sd  # noqa: E402

OUTPUT = """
Circuit: * offset
trimmed_mv = 0.25
code = -3
trimmed_mv = 1.75
untrimmed_mv    =  -4.2e-01
"""


class Figures(unittest.TestCase):
    def test_last_value_taken(self):
        found = sd.figures(OUTPUT, ["trimmed_mv", "code", "untrimmed_mv"])
        self.assertEqual(found, {"trimmed_mv": 1.75, "code": -3.0, "untrimmed_mv": -0.42})

    def test_missing_figure_fails(self):
        with self.assertRaises(sd.SimulationError):
            sd.figures(OUTPUT, ["trimmed_mv", "err_mv"])

    def test_garbled_value_fails(self):
        with self.assertRaises(sd.SimulationError):
            sd.figures("err_mv = 0.3.2\nmemory_mv = nan\n", ["err_mv"])


class TrimPins(unittest.TestCase):
    def test_twos_complement(self):
        self.assertEqual(sd.trim_pins(13), [1, 0, 1, 1, 0, 0])
        self.assertEqual(sd.trim_pins(-1), [1, 1, 1, 1, 1, 1])
        self.assertEqual(sd.trim_pins(-32), [0, 0, 0, 0, 0, 1])
        self.assertEqual(sd.trim_pins(0), [0, 0, 0, 0, 0, 0])

    def test_out_of_range_fails(self):
        for code in (32, -33, 2.5):
            with self.assertRaises(sd.SimulationError):
                sd.trim_pins(code)


class Deck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bench = Path(self.folder.name) / "bench.sp"
        self.bench.write_text("* title\n.include spice/dhv_sh.spice\nvt0     t0 0 0\nvt1 t1 0 0\n.end\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_pins_and_includes(self):
        text = sd.deck(self.bench, "/project", "/run/h.spice", "/run/c.spice",
                       [(r"^vt0\s+t0\s+0\s+0\s*$", "vt0 t0 0 {1*vdd}")])
        lines = text.splitlines()
        self.assertEqual(lines[:3], ["* title", ".include /run/h.spice", ".include /run/c.spice"])
        self.assertIn(".include /project/spice/dhv_sh.spice", lines)
        self.assertIn("vt0 t0 0 {1*vdd}", lines)
        self.assertIn("vt1 t1 0 0", lines)

    def test_code_drives_pins(self):
        text = sd.deck(self.bench, "/project", "h", "c", sd.trim_replacements(-31)[:2])
        self.assertIn("vt0 t0 0 {1*vdd}", text.splitlines())
        self.assertIn("vt1 t1 0 {0*vdd}", text.splitlines())

    def test_missing_pin_line_fails(self):
        with self.assertRaises(sd.SimulationError):
            sd.deck(self.bench, "/project", "h", "c", [(r"^vt5\s+t5\s+0\s+0\s*$", "x")])


class Command(unittest.TestCase):
    def test_without_signoff_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "yield_sample.py")],
                             env=environment, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("pass =", run.stdout)


if __name__ == "__main__":
    unittest.main()
