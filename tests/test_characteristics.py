# ----------------------------------------------------------------------------
# test_characteristics.py   worst values of the datasheet table
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import characteristics as ch  # noqa: E402


class Worst(unittest.TestCase):
    def test_max_row_takes_largest_in_both_orders(self):
        row = {"name": "err", "max": 0.8}
        values = [("tt", 0.1), ("ff_hot", 0.5), ("ss_cold", -0.7)]
        self.assertEqual(ch.worst(values, row), ("ff_hot", 0.5))
        self.assertEqual(ch.worst(values[::-1], row), ("ff_hot", 0.5))

    def test_min_row_takes_smallest_in_both_orders(self):
        row = {"name": "gain", "min": 60}
        values = [("tt", 67.5), ("ff_hot", 63.2), ("ss_cold", 66.0)]
        self.assertEqual(ch.worst(values, row), ("ff_hot", 63.2))
        self.assertEqual(ch.worst(values[::-1], row), ("ff_hot", 63.2))

    def test_window_row_takes_furthest_from_centre(self):
        row = {"name": "step", "min": 0.5, "max": 0.8}
        values = [("tt", 0.595), ("ss_cold", 0.566), ("ff_cold", 0.632)]
        self.assertEqual(ch.worst(values, row), ("ss_cold", 0.566))
        self.assertEqual(ch.worst(values[::-1], row), ("ss_cold", 0.566))

    def test_no_values_fail(self):
        with self.assertRaises(ch.TableError):
            ch.worst([], {"name": "err", "max": 1})


class Values(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "values.csv"
        path.write_text(text)
        return path

    def test_garbled_value_fails(self):
        path = self.write("row,where,value,unit,netlist\nhold_settling,tt,abc,mV,schematic\n")
        with self.assertRaises(ch.TableError):
            ch.table(Path(__file__).resolve().parents[1] / "signoff" / "dhavek.toml", path, "test")

    def test_missing_columns_fail(self):
        path = self.write("name,value\nhold_settling,0.1\n")
        with self.assertRaises(ch.TableError):
            ch.table(Path(__file__).resolve().parents[1] / "signoff" / "dhavek.toml", path, "test")


if __name__ == "__main__":
    unittest.main()
