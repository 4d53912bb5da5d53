# ----------------------------------------------------------------------------
# test_held_spectrum.py   held-sample spectrum and SFDR
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import held_spectrum as hs  # noqa: E402

CASES = ROOT / "tests" / "cases"


def tone(bins_and_levels, count=64):
    k = np.arange(count)
    return sum(amplitude * np.cos(2 * np.pi * bin_ * k / count + 0.3) for bin_, amplitude in bins_and_levels)


def clocked_record(path, samples, period=200e-9, step=0.5e-9, delay=60e-9):
    """A clock falling at 100 ns + n period and a difference that holds samples[n] from each edge."""
    time = np.arange(0, 100e-9 + period * (len(samples) + 1), step)
    phase = (time - 100e-9) % period
    clock = np.where((phase < period / 2) & (time >= 100e-9), 0.0, 1.2)
    index = np.clip(np.floor((time - 100e-9) / period).astype(int), 0, len(samples) - 1)
    difference = np.where(time >= 100e-9, np.asarray(samples)[index], 0.0)
    # a wrong value on the edge itself, so a sample taken early is caught
    difference = np.where((phase < delay / 2) & (time >= 100e-9), -1.0, difference)
    np.savetxt(path, np.column_stack([time, difference, time, clock]))


class Spectrum(unittest.TestCase):
    def test_known_sfdr(self):
        samples = tone([(31, 0.4), (29, 0.4 * 10 ** (-70 / 20))])
        self.assertAlmostEqual(hs.sfdr_db(samples, 31), 70.0, places=2)

    def test_amplitude_scale(self):
        amplitude = hs.spectrum(tone([(31, 0.4)]))
        self.assertAlmostEqual(amplitude[31], 0.4, places=9)

    def test_worst_spur_either_order(self):
        low = 0.4 * 10 ** (-80 / 20)
        high = 0.4 * 10 ** (-68 / 20)
        first = hs.sfdr_db(tone([(31, 0.4), (5, high), (29, low)]), 31)
        second = hs.sfdr_db(tone([(31, 0.4), (5, low), (29, high)]), 31)
        self.assertAlmostEqual(first, 68.0, places=2)
        self.assertAlmostEqual(second, 68.0, places=2)

    def test_dc_is_not_a_spur(self):
        samples = tone([(31, 0.4)]) + 0.05
        self.assertGreater(hs.sfdr_db(samples, 31), 200)

    def test_signal_not_largest_fails(self):
        with self.assertRaises(hs.DataError):
            hs.sfdr_db(tone([(31, 0.01), (3, 0.4)]), 31)


class Sampling(unittest.TestCase):
    def test_falling_not_rising(self):
        time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
        clock = np.array([1, 1, 0, 0, 1, 1], dtype=float)
        edges = hs.falling_edges(time, clock, 0.5)
        np.testing.assert_allclose(edges, [1.5])

    def test_samples_after_edge(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            values = tone([(31, 0.4)])
            clocked_record(path, values)
            time, (difference, clock) = hs.read_table(path, 2)
            held = hs.held_samples(time, clock, difference, 0, 64, 60e-9, 0.6)
            np.testing.assert_allclose(held, values, atol=1e-12)

    def test_too_few_holds_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            clocked_record(path, tone([(31, 0.4)])[:40])
            time, (difference, clock) = hs.read_table(path, 2)
            with self.assertRaises(hs.DataError):
                hs.held_samples(time, clock, difference, 0, 64, 60e-9, 0.6)


class Inputs(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "held_spectrum.py"), *args],
                              capture_output=True, text=True)

    def test_missing_file_fails(self):
        result = self.run_script(str(CASES / "no_such_record.dat"), "--start", "0")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("sfdr_db", result.stdout)

    def test_garbled_number_fails(self):
        result = self.run_script(str(CASES / "function_garbled.dat"), "--start", "0")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("sfdr_db", result.stdout)

    def test_short_row_fails(self):
        result = self.run_script(str(CASES / "function_short_row.dat"), "--start", "0")
        self.assertNotEqual(result.returncode, 0)

    def run_record(self, samples, edit=None):
        """Run the script on a clocked record, after an optional edit of its lines."""
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            clocked_record(path, samples)
            if edit:
                lines = path.read_text().splitlines()
                edit(lines)
                path.write_text("\n".join(lines) + "\n")
            return self.run_script(str(path), "--start", "0")

    def test_whole_record(self):
        result = self.run_record(tone([(31, 0.4), (29, 0.4e-3)]))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sfdr_db = 60.00", result.stdout)

    def test_repeated_time_point_kept_once(self):
        result = self.run_record(tone([(31, 0.4), (29, 0.4e-3)]),
                                 lambda lines: lines.insert(1000, lines[1000]))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sfdr_db = 60.00", result.stdout)

    def test_time_running_backwards_fails(self):
        def swap(lines):
            lines[1000], lines[1001] = lines[1001], lines[1000]
        result = self.run_record(tone([(31, 0.4)]), swap)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("sfdr_db", result.stdout)

if __name__ == "__main__":
    unittest.main()
