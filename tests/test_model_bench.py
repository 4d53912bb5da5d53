# ----------------------------------------------------------------------------
# test_model_bench.py   level drive and stop time of the model bench
# ----------------------------------------------------------------------------
import re
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import held_spectrum as hs  # noqa: E402
import model_bench as mb  # noqa: E402


def pwl_points(line):
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def clocked_record(levels, stop, step=0.5e-9):
    """Clock and difference up to stop: each hold of 100 ns holds its level, track holds zero."""
    time = np.arange(0, stop + step / 2, step)
    phase = (time - mb.FIRST_HOLD) % mb.PERIOD
    hold = (phase < mb.PERIOD / 2) & (time >= mb.FIRST_HOLD)
    clock = np.where(hold, 0.0, 1.2)
    index = np.clip(np.floor((time - mb.FIRST_HOLD) / mb.PERIOD).astype(int), 0, len(levels) - 1)
    return time, clock, np.where(hold, np.asarray(levels)[index], 0.0)


class LevelSource(unittest.TestCase):
    def test_known_points(self):
        time, value = pwl_points(mb.level_source([0.0, 0.4, -0.4]))
        np.testing.assert_allclose(time, [0, 149.5e-9, 150.5e-9, 349.5e-9, 350.5e-9], rtol=1e-12)
        np.testing.assert_allclose(value, [0.0, 0.0, 0.4, 0.4, -0.4])

    def test_each_level_stands_through_its_track(self):
        levels = mb.WARM_UP + mb.FITTING + mb.SHARED
        time, value = pwl_points(mb.level_source(levels))
        reads = mb.FIRST_HOLD + np.arange(len(levels)) * mb.PERIOD + mb.HOLD_READ
        track = reads - mb.HOLD_READ - mb.PERIOD / 4
        np.testing.assert_allclose(np.interp(track[1:], time, value), levels[1:])

    def test_no_levels_fail(self):
        with self.assertRaises(mb.BenchError):
            mb.level_source([])


class StopTime(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(mb.stop_time(1), 170e-9, places=18)
        self.assertAlmostEqual(mb.stop_time(22), 4370e-9, places=18)

    def test_last_hold_is_read(self):
        levels = [0.0, 0.4, -0.4, 0.0, 0.25]
        time, clock, difference = clocked_record(levels, mb.stop_time(len(levels)))
        held = hs.held_samples(time, clock, difference, 0.0, len(levels), mb.HOLD_READ, 0.6)
        np.testing.assert_allclose(held, levels)

    def test_one_hold_more_is_missing(self):
        levels = [0.0, 0.4, -0.4]
        time, clock, difference = clocked_record(levels, mb.stop_time(len(levels)))
        with self.assertRaises(hs.DataError):
            hs.held_samples(time, clock, difference, 0.0, len(levels) + 1, mb.HOLD_READ, 0.6)

    def test_no_levels_fail(self):
        with self.assertRaises(mb.BenchError):
            mb.stop_time(0)


if __name__ == "__main__":
    unittest.main()
